use super::{count_above, count_below, odd_step, tap};
use crate::error::{Cause, Field, ParamError};
use crate::geom::Rect;
use crate::layout::{Cell, Library, PinDirection, PinUse};
use crate::netlist::{length_param, Subckt};
use crate::pdk::{rules, Device, Layer};
use crate::units::Nm;

pub const MAX_FINGERS: usize = 64;

/// One transistor: per-finger width, length and finger count.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Mos {
    pub device: Device,
    pub width: Nm,
    pub length: Nm,
    pub fingers: usize,
}

impl Mos {
    pub fn new(device: Device, width: Nm, length: Nm, fingers: i64) -> Result<Mos, ParamError> {
        if device.is_resistor() {
            let cause = Cause::Wrong {
                text: device.model().to_string(),
                why: "is not a transistor".to_string(),
            };
            return Err(ParamError::new(Field::Device, cause));
        }
        device.check_size(width, length)?;
        let what = format!("fingers of {device}");
        if fingers < 1 {
            return Err(count_below(Field::Fingers, fingers, 1, &what));
        }
        let most = MAX_FINGERS as i64;
        if fingers > most {
            return Err(count_above(Field::Fingers, fingers, most, &what));
        }
        Ok(Mos {
            device,
            width,
            length,
            fingers: fingers as usize,
        })
    }

    pub fn nmos(width: Nm, length: Nm) -> Result<Mos, ParamError> {
        Mos::new(Device::LvNmos, width, length, 1)
    }

    pub fn pmos(width: Nm, length: Nm) -> Result<Mos, ParamError> {
        Mos::new(Device::LvPmos, width, length, 1)
    }

    /// Kit parameters; the kit's w is the total width of all fingers.
    pub fn params(&self) -> Vec<(&'static str, String)> {
        vec![
            ("w", length_param(self.width * self.fingers as i64)),
            ("l", length_param(self.length)),
            ("ng", self.fingers.to_string()),
        ]
    }

    /// Adds the device to a schematic with terminals drain, gate, source, body.
    pub fn add_to(&self, subckt: &mut Subckt, name: &str, terminals: [&str; 4]) {
        subckt.add_device(name, self.device, &terminals, &self.params());
    }
}

/// Finger width below which the Activ is widened around each contact.
pub const DOG_BONE_BELOW: Nm = Nm::nm(300);
pub const CONT_PITCH: Nm = Nm::nm(340);
pub const GATE_HEAD: Nm = Nm::nm(300);
/// Metal1 under a drain via, kept above the minimum area.
pub const LANDING_HALF_WIDTH: Nm = Nm::nm(150);
pub const LANDING_HALF_HEIGHT: Nm = Nm::nm(155);
pub const BAR_HALF_WIDTH: Nm = Nm::nm(150);
pub const SOURCE_BAR: Nm = Nm::nm(300);
pub const PSD_GATE_MARGIN: Nm = Nm::nm(300);
pub const PSD_SIDE_MARGIN: Nm = Nm::nm(180);

/// Where the drawer put a device, for the cells that wire it up.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Placed {
    /// Channel strip, from y = 0 to the finger width.
    pub strip: Rect,
    /// Contact columns from left to right; even ones are sources.
    pub columns: Vec<Rect>,
    pub gate_pad: Rect,
    /// Source bar on Metal1, below the device.
    pub source_bar: Option<Rect>,
    /// Drain bar on Metal2 over the middle of the contacts.
    pub drain_bar: Option<Rect>,
    /// Lowest and highest Activ of the device.
    pub activ_low: Nm,
    pub activ_high: Nm,
}

/// Geometry of one transistor with its channel's lower left corner at the origin.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Drawing {
    pub dog_bone: bool,
    pub gate_to_contact: Nm,
    pub pitch: Nm,
    pub contacts_per_column: i64,
    pub contact_bottom: Nm,
    pub contact_span: Nm,
    pub middle: Nm,
    pub strap_low: Nm,
    pub strap_high: Nm,
    pub head: Nm,
    pub strip_length: Nm,
}

impl Mos {
    pub fn drawing(&self) -> Drawing {
        let w = self.width;
        let dog_bone = w < DOG_BONE_BELOW;
        // the gate keeps Gat.d to a dog-bone pad as well as Cnt.f to its contact
        let gate_to_contact = if dog_bone { Nm::nm(140) } else { Nm::nm(110) };
        let pitch = self.length + rules::CONT_SIZE + gate_to_contact * 2;
        let contacts_per_column = ((w.value() + 40) / CONT_PITCH.value()).max(1);
        let contact_span = CONT_PITCH * contacts_per_column - rules::CONT_SPACE;
        // an odd step count puts the stack one grid step below the centre
        let spare = w - contact_span;
        let low_step = odd_step(spare);
        let contact_bottom = (spare - low_step)
            .half()
            .expect("even without the low step");
        let middle = Nm::centre(contact_bottom, contact_bottom + contact_span)
            .expect("a contact stack spans an even number of grid steps");
        let strap_low =
            (contact_bottom - rules::METAL1_ENDCAP_CONT).min(middle - LANDING_HALF_HEIGHT);
        let strap_high = (contact_bottom + contact_span + rules::METAL1_ENDCAP_CONT)
            .max(middle + LANDING_HALF_HEIGHT);
        let head = (w + Nm::nm(180)).max(strap_high + Nm::nm(180));
        let strip_length = pitch * self.fingers as i64 + Nm::nm(300);
        Drawing {
            dog_bone,
            gate_to_contact,
            pitch,
            contacts_per_column,
            contact_bottom,
            contact_span,
            middle,
            strap_low,
            strap_high,
            head,
            strip_length,
        }
    }

    /// The contacts of one source or drain column at `x`, the lowest at
    /// `bottom` (the drawing's contact_bottom plus the channel's offset).
    pub fn column(d: &Drawing, x: Nm, bottom: Nm) -> Vec<Rect> {
        (0..d.contacts_per_column)
            .map(|j| {
                let y = bottom + CONT_PITCH * j;
                Rect::new(x, y, x + rules::CONT_SIZE, y + rules::CONT_SIZE)
            })
            .collect()
    }

    /// Contact count in the source and drain columns, gates aside.
    pub fn diffusion_contacts(&self) -> i64 {
        (self.fingers as i64 + 1) * self.drawing().contacts_per_column
    }

    /// Draws the device at `origin` with alternate source and drain columns.
    /// `nets` names the drain, gate and source metal.
    pub fn draw(&self, cell: &mut Cell, x0: Nm, y0: Nm, nets: [&str; 3], bars: bool) -> Placed {
        let d = self.drawing();
        let [drain, gate, source] = nets;
        let at = |xa: Nm, ya: Nm, xb: Nm, yb: Nm| Rect::new(x0 + xa, y0 + ya, x0 + xb, y0 + yb);
        let w = self.width;
        let l = self.length;
        let cont = rules::CONT_SIZE;
        let enclose = rules::ACTIV_ENCLOSE_CONT;

        let strip = at(Nm::ZERO, Nm::ZERO, d.strip_length, w);
        cell.add(Layer::Activ, strip);
        let mut columns = Vec::new();
        let mut activ_low = Nm::ZERO;
        let mut activ_high = w;
        for k in 0..=self.fingers as i64 {
            let x = enclose + d.pitch * k;
            if d.dog_bone {
                let pad = at(
                    x - enclose,
                    d.contact_bottom - enclose,
                    x + cont + enclose,
                    d.contact_bottom + cont + enclose,
                );
                activ_low = activ_low.min(pad.y0 - y0);
                activ_high = activ_high.max(pad.y1 - y0);
                cell.add(Layer::Activ, pad);
            }
            for contact in Mos::column(&d, x, d.contact_bottom) {
                cell.add(Layer::Cont, contact.translate(x0, y0));
            }
            let net = if k % 2 == 0 { source } else { drain };
            let strap = at(x, d.strap_low, x + cont, d.strap_high);
            cell.add_net(Layer::Metal1, strap, net);
            columns.push(strap);
        }

        // fingers and the gate head
        let gate_x = |i: i64| enclose + d.pitch * i + cont + d.gate_to_contact;
        // an odd step count leaves one grid step more poly right of the contact
        let left_step = odd_step(l - cont);
        let contact_inset = (l - cont - left_step)
            .half()
            .expect("even without the left step");
        let contact_x = |i: i64| gate_x(i) + contact_inset;
        let last = self.fingers as i64 - 1;
        for i in 0..=last {
            cell.add(
                Layer::GatPoly,
                at(gate_x(i), -Nm::nm(180), gate_x(i) + l, d.head),
            );
            let cx = contact_x(i);
            cell.add(
                Layer::Cont,
                at(cx, d.head + Nm::nm(70), cx + cont, d.head + Nm::nm(230)),
            );
        }
        let head_left = gate_x(0).min(contact_x(0) - Nm::nm(70));
        let head_right = (gate_x(last) + l).max(contact_x(last) + Nm::nm(230));
        cell.add(
            Layer::GatPoly,
            at(head_left, d.head, head_right, d.head + GATE_HEAD),
        );
        let gate_pad = at(
            contact_x(0) - Nm::nm(70),
            d.head,
            contact_x(last) + Nm::nm(230),
            d.head + GATE_HEAD,
        );
        cell.add_net(Layer::Metal1, gate_pad, gate);

        // source and drain bars
        let mut source_bar = None;
        let mut drain_bar = None;
        if bars {
            let last_source = (self.fingers as i64 / 2) * 2;
            for k in (0..=last_source).step_by(2) {
                let x = enclose + d.pitch * k;
                cell.add_net(
                    Layer::Metal1,
                    at(x, d.strap_low - Nm::nm(180), x + cont, d.strap_low),
                    source,
                );
            }
            let bar = at(
                enclose,
                d.strap_low - Nm::nm(180) - SOURCE_BAR,
                enclose + d.pitch * last_source + cont,
                d.strap_low - Nm::nm(180),
            );
            cell.add_net(Layer::Metal1, bar, source);
            source_bar = Some(bar);
            let half_via = rules::VIA1_SIZE
                .half()
                .expect("Via1 is an even number of grid steps");
            for k in (1..=self.fingers as i64).step_by(2) {
                let centre = enclose + d.pitch * k + Nm::nm(80);
                cell.add(
                    Layer::Via1,
                    at(
                        centre - half_via,
                        d.middle - half_via,
                        centre + half_via,
                        d.middle + half_via,
                    ),
                );
                cell.add_net(
                    Layer::Metal1,
                    at(
                        centre - LANDING_HALF_WIDTH,
                        d.middle - LANDING_HALF_HEIGHT,
                        centre + LANDING_HALF_WIDTH,
                        d.middle + LANDING_HALF_HEIGHT,
                    ),
                    drain,
                );
            }
            let bar = at(
                Nm::ZERO,
                d.middle - BAR_HALF_WIDTH,
                d.strip_length,
                d.middle + BAR_HALF_WIDTH,
            );
            cell.add_net(Layer::Metal2, bar, drain);
            drain_bar = Some(bar);
        }

        if self.device == Device::LvPmos {
            cell.add(
                Layer::PSd,
                at(
                    -PSD_SIDE_MARGIN,
                    activ_low - PSD_GATE_MARGIN,
                    d.strip_length + PSD_SIDE_MARGIN,
                    activ_high + PSD_GATE_MARGIN,
                ),
            );
        }
        Placed {
            strip,
            columns,
            gate_pad,
            source_bar,
            drain_bar,
            activ_low,
            activ_high,
        }
    }
}

impl Mos {
    /// Name of the cell that holds this device alone.
    pub fn cell_name(&self) -> &'static str {
        match self.device {
            Device::LvPmos => "lv_pmos",
            _ => "lv_nmos",
        }
    }

    /// The device alone with its body tap below it, ports d, g, s and b.
    pub fn layout(&self) -> Library {
        let mut cell = Cell::new(self.cell_name());
        let placed = self.draw(&mut cell, Nm::ZERO, Nm::ZERO, ["d", "g", "s"], true);
        let source_bar = placed.source_bar.expect("drawn with bars");
        let drain_bar = placed.drain_bar.expect("drawn with bars");
        let nm = Nm::nm;

        // the tap keeps pSD.i or pSD.j from the gate and Metal1 space to the source bar
        let top = (placed.activ_low - nm(330)).min(source_bar.y0 - nm(180));
        let length = self.drawing().strip_length;
        let body = Rect::new(Nm::ZERO, top - tap::TAP_HEIGHT, length, top);
        let pmos = self.device == Device::LvPmos;
        tap::strip(&mut cell, body, !pmos, "b");
        if pmos {
            cell.add(
                Layer::NWell,
                Rect::new(
                    -nm(310),
                    body.y0 - nm(240),
                    length + nm(310),
                    placed.activ_high.max(placed.gate_pad.y1 - nm(300)) + nm(310),
                ),
            );
        }
        cell.add_pin(
            "g",
            Layer::Metal1,
            placed.gate_pad,
            PinDirection::Input,
            PinUse::Signal,
        );
        cell.add_pin(
            "s",
            Layer::Metal1,
            source_bar,
            PinDirection::Inout,
            PinUse::Signal,
        );
        cell.add_pin(
            "d",
            Layer::Metal2,
            drain_bar,
            PinDirection::Inout,
            PinUse::Signal,
        );
        let body_use = if pmos { PinUse::Power } else { PinUse::Ground };
        cell.add_pin("b", Layer::Metal1, body, PinDirection::Inout, body_use);
        cell.into_library().expect("a flat cell places no other cell")
    }

    pub fn schematic(&self) -> Subckt {
        let mut subckt = Subckt::new(self.cell_name(), &["d", "g", "s", "b"]);
        self.add_to(&mut subckt, "M1", ["d", "g", "s", "b"]);
        subckt
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn nm(v: i64) -> Nm {
        Nm::nm(v)
    }

    #[test]
    fn smallest_sizes() {
        assert!(Mos::nmos(nm(150), nm(130)).is_ok());
        let error = Mos::nmos(nm(145), nm(130)).unwrap_err();
        assert_eq!(error.field, Field::Width);
        assert!(
            matches!(error.cause, Cause::BelowMinimum { value, minimum, .. }
                if value == nm(145) && minimum == nm(150)),
            "{error:?}"
        );
        let error = Mos::pmos(nm(300), nm(125)).unwrap_err();
        assert_eq!(error.field, Field::Length);
        assert!(
            matches!(error.cause, Cause::BelowMinimum { value, minimum, .. }
                if value == nm(125) && minimum == nm(130)),
            "{error:?}"
        );
    }

    #[test]
    fn largest_sizes() {
        assert!(Mos::new(Device::LvPmos, nm(10_000), nm(10_000), 64).is_ok());
        let error = Mos::pmos(nm(10_005), nm(130)).unwrap_err();
        assert_eq!(error.field, Field::Width);
        assert!(
            matches!(error.cause, Cause::AboveMaximum { maximum, .. } if maximum == nm(10_000)),
            "{error:?}"
        );
        let error = Mos::nmos(nm(300), nm(10_005)).unwrap_err();
        assert_eq!(error.field, Field::Length);
        assert!(
            matches!(error.cause, Cause::AboveMaximum { maximum, .. } if maximum == nm(10_000)),
            "{error:?}"
        );
    }

    #[test]
    fn refused_finger_counts() {
        let fingers = |count| Mos::new(Device::LvNmos, nm(300), nm(130), count);
        assert!(fingers(1).is_ok());
        assert!(fingers(64).is_ok());
        for count in [0, -1] {
            let error = fingers(count).unwrap_err();
            assert_eq!(error.field, Field::Fingers);
            assert!(
                matches!(error.cause, Cause::CountBelow { value, minimum: 1, .. } if value == count),
                "{error:?}"
            );
        }
        let error = fingers(65).unwrap_err();
        assert_eq!(error.field, Field::Fingers);
        assert!(
            matches!(
                error.cause,
                Cause::CountAbove {
                    value: 65,
                    maximum: 64,
                    ..
                }
            ),
            "{error:?}"
        );
        let error = Mos::new(Device::Rppd, nm(500), nm(6000), 1).unwrap_err();
        assert_eq!(error.field, Field::Device);
        assert!(matches!(error.cause, Cause::Wrong { .. }), "{error:?}");
        assert!(
            error.to_string().contains("rppd is not a transistor"),
            "{error}"
        );
    }

    /// The device is checked before the sizes, and the sizes before the count.
    #[test]
    fn first_fault_is_named() {
        let error = Mos::new(Device::Rppd, nm(145), nm(130), 0).unwrap_err();
        assert_eq!(error.field, Field::Device);
        let error = Mos::new(Device::LvNmos, nm(145), nm(130), 0).unwrap_err();
        assert_eq!(error.field, Field::Width);
        let error = Mos::new(Device::LvNmos, nm(150), nm(125), 65).unwrap_err();
        assert_eq!(error.field, Field::Length);
    }

    fn drawn(width: i64, length: i64, fingers: i64) -> (Mos, Cell, Placed) {
        let mos = Mos::new(Device::LvNmos, nm(width), nm(length), fingers).unwrap();
        let mut cell = Cell::new("t");
        let placed = mos.draw(&mut cell, Nm::ZERO, Nm::ZERO, ["d", "g", "s"], true);
        (mos, cell, placed)
    }

    fn count(cell: &Cell, layer: Layer, inside: impl Fn(&Rect) -> bool) -> usize {
        cell.shapes_on(layer).filter(|s| inside(&s.rect)).count()
    }

    #[test]
    fn fingers_and_contacts() {
        for (width, length, fingers, per_column) in [
            (300, 130, 1, 1),
            (1000, 500, 1, 3),
            (1000, 500, 4, 3),
            (600, 130, 2, 1),
            (640, 130, 3, 2),
        ] {
            let (mos, cell, placed) = drawn(width, length, fingers);
            let gates = cell
                .shapes_on(Layer::GatPoly)
                .filter(|s| s.rect.width() == nm(length) && s.rect.y0 < Nm::ZERO)
                .count();
            assert_eq!(gates, fingers as usize, "fingers of {width} x {fingers}");
            assert_eq!(placed.columns.len(), fingers as usize + 1);
            let strip = placed.strip;
            let diffusion = count(&cell, Layer::Cont, |r| {
                r.y1 <= strip.y1 + Nm::nm(100) && r.y0 >= strip.y0 - Nm::nm(100)
            });
            assert_eq!(
                diffusion as i64,
                (fingers + 1) * per_column,
                "diffusion contacts of {width} x {fingers}"
            );
            assert_eq!(mos.diffusion_contacts(), (fingers + 1) * per_column);
            let gate_contacts = count(&cell, Layer::Cont, |r| r.y0 > strip.y1 + Nm::nm(100));
            assert_eq!(gate_contacts, fingers as usize);
        }
    }

    #[test]
    fn smallest_width_is_a_dog_bone() {
        let (_, cell, placed) = drawn(150, 130, 1);
        assert_eq!(placed.strip.height(), nm(150));
        let contacts: Vec<Rect> = cell
            .shapes_on(Layer::Cont)
            .map(|s| s.rect)
            .filter(|r| r.y1 < nm(400))
            .collect();
        assert_eq!(contacts.len(), 2);
        for contact in &contacts {
            assert!(
                cell.shapes_on(Layer::Activ).any(|a| a
                    .rect
                    .grow(Nm::ZERO)
                    .contains(&contact.grow(rules::ACTIV_ENCLOSE_CONT))),
                "contact without 0.07 of Activ around it"
            );
        }
        assert!(Mos::nmos(nm(145), nm(130)).is_err());
    }

    /// A 0.295 finger has an odd number of grid steps, so its contact sits one
    /// grid step below the centre rather than off the grid.
    #[test]
    fn odd_step_width_puts_the_contact_one_step_low() {
        let (_, cell, placed) = drawn(295, 130, 1);
        let contact = cell
            .shapes_on(Layer::Cont)
            .map(|s| s.rect)
            .find(|r| r.y1 < nm(400))
            .unwrap();
        let below = contact.y0 - placed.strip.y0;
        let above = placed.strip.y1 - contact.y1;
        assert_eq!(above - below, nm(5));
        assert_eq!(contact.y0.value() % 5, 0);
        let (_, cell, placed) = drawn(695, 130, 1);
        let contacts: Vec<Rect> = cell
            .shapes_on(Layer::Cont)
            .map(|s| s.rect)
            .filter(|r| r.y1 < nm(800) && r.x0 < nm(300))
            .collect();
        let low = contacts.iter().map(|r| r.y0).min().unwrap() - placed.strip.y0;
        let high = placed.strip.y1 - contacts.iter().map(|r| r.y1).max().unwrap();
        assert_eq!(high - low, nm(5));
    }

    /// A 0.135 gate is an odd number of grid steps wider than its contact, so
    /// the contact has one grid step more poly on its right than on its left.
    #[test]
    fn odd_step_gate_puts_the_contact_one_step_left() {
        for (length, extra) in [(135, 5), (130, 0), (500, 0), (505, 5)] {
            let (_, cell, placed) = drawn(600, length, 2);
            let gates: Vec<Rect> = cell
                .shapes_on(Layer::GatPoly)
                .map(|s| s.rect)
                .filter(|r| r.y0 < Nm::ZERO)
                .collect();
            let contacts: Vec<Rect> = cell
                .shapes_on(Layer::Cont)
                .map(|s| s.rect)
                .filter(|r| r.y0 > placed.strip.y1)
                .collect();
            assert_eq!((gates.len(), contacts.len()), (2, 2));
            for (gate, contact) in gates.iter().zip(&contacts) {
                let left = contact.x0 - gate.x0;
                let right = gate.x1 - contact.x1;
                assert_eq!(right - left, nm(extra), "l = {length}");
            }
        }
    }

    #[test]
    fn pmos_gets_its_implant() {
        let mos = Mos::pmos(nm(600), nm(130)).unwrap();
        let mut cell = Cell::new("p");
        let placed = mos.draw(&mut cell, Nm::ZERO, Nm::ZERO, ["d", "g", "s"], false);
        let implant: Vec<Rect> = cell.shapes_on(Layer::PSd).map(|s| s.rect).collect();
        assert_eq!(implant.len(), 1);
        assert!(implant[0].contains(&placed.strip.grow(rules::PSD_ENCLOSE_ACTIV_PWELL)));
        let (_, nmos_cell, _) = drawn(600, 130, 1);
        assert_eq!(nmos_cell.shapes_on(Layer::PSd).count(), 0);
    }

    #[test]
    fn kit_line() {
        let mut cell = Subckt::new("t", &["d", "g", "s", "b"]);
        Mos::new(Device::LvPmos, nm(600), nm(130), 2)
            .unwrap()
            .add_to(&mut cell, "MP1", ["d", "g", "s", "b"]);
        assert!(cell
            .to_spice()
            .contains("XMP1 d g s b sg13_lv_pmos w=1.2u l=0.13u ng=2"));
    }
}
