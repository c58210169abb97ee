use super::odd_step;
use crate::geom::Rect;
use crate::layout::Cell;
use crate::pdk::{rules, Layer};
use crate::units::Nm;

pub const TAP_HEIGHT: Nm = Nm::nm(300);
pub const TAP_CONT_PITCH: Nm = Nm::nm(360);
pub const TAP_CONT_END: Nm = Nm::nm(100);

/// Contact offsets along a tap of this length, centred on the grid.
pub fn contact_offsets(length: Nm) -> Vec<Nm> {
    let usable = length - TAP_CONT_END * 2 - rules::CONT_SIZE;
    let count = usable.value() / TAP_CONT_PITCH.value() + 1;
    let spread = TAP_CONT_PITCH * (count - 1) + rules::CONT_SIZE;
    // an odd step count leaves one grid step more at the far end
    let spare = length - spread;
    let far_step = odd_step(spare);
    let start = (spare - far_step)
        .half()
        .expect("even without the far step");
    (0..count).map(|k| start + TAP_CONT_PITCH * k).collect()
}

/// A horizontal tap strip with one row of contacts under a Metal1 rail on
/// `net`; a p+ tap gets its pSD, an n+ one is left to the NWell around it.
pub fn strip(cell: &mut Cell, area: Rect, p_type: bool, net: &str) {
    cell.add(Layer::Activ, area);
    cell.add_net(Layer::Metal1, area, net);
    // an odd step count leaves one grid step more above the contacts
    let spare = area.height() - rules::CONT_SIZE;
    let top_step = odd_step(spare);
    let inset = (spare - top_step)
        .half()
        .expect("even without the top step");
    for offset in contact_offsets(area.width()) {
        let x = area.x0 + offset;
        let y = area.y0 + inset;
        cell.add(
            Layer::Cont,
            Rect::new(x, y, x + rules::CONT_SIZE, y + rules::CONT_SIZE),
        );
    }
    if p_type {
        cell.add(Layer::PSd, area.grow(rules::PSD_ENCLOSE_ACTIV_PWELL));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn contacts_fit_each_side() {
        for steps in [200, 201, 333, 1000] {
            let length = Nm::steps(steps);
            let offsets = contact_offsets(length);
            assert!(!offsets.is_empty());
            let first = offsets[0];
            let last = *offsets.last().unwrap() + rules::CONT_SIZE;
            assert!(first >= TAP_CONT_END, "{length}: first {first}");
            assert!(length - last >= TAP_CONT_END, "{length}: last {last}");
            assert!((first - (length - last)).abs() <= Nm::nm(5));
        }
    }

    #[test]
    fn an_odd_spare_step_goes_to_the_far_end() {
        for steps in [200, 201, 333, 334, 1000, 1001] {
            let length = Nm::steps(steps);
            let offsets = contact_offsets(length);
            let near = offsets[0];
            let far = length - (*offsets.last().unwrap() + rules::CONT_SIZE);
            assert_eq!(far - near, odd_step(far + near), "{length}");
        }
    }

    #[test]
    fn an_odd_spare_step_goes_above_the_contacts() {
        for height in [300, 305] {
            let mut cell = Cell::new("t");
            let area = Rect::new(Nm::ZERO, Nm::ZERO, Nm::nm(1000), Nm::nm(height));
            strip(&mut cell, area, true, "vss");
            let contact = cell.shapes_on(Layer::Cont).next().unwrap().rect;
            let (below, above) = (contact.y0 - area.y0, area.y1 - contact.y1);
            assert_eq!(above - below, odd_step(above + below), "{height}");
        }
    }
}
