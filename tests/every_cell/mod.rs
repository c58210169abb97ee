#![allow(dead_code)]

use crate::common::{glade, read_flat, read_top, scratch};
use glade::geom::Rect;
use glade::layout::gds::ReadCell;
use glade::pdk::Layer;
use glade::units::Nm;
use lef21::{LefGeometry, LefLayerGeometries, LefShape};
use std::fmt;
use std::path::PathBuf;
use std::sync::OnceLock;

/// Every cell glade makes: the examples, the other sizes that were run
/// through DRC and LVS, and one more rpair.
pub const COMMANDS: &[(&str, &[&str])] = &[
    (
        "rpair",
        &[
            "prim",
            "rpair",
            "--dev",
            "rppd",
            "--w",
            "0.5",
            "--l",
            "6",
            "--fingers",
            "4",
            "--dummies",
            "1",
        ],
    ),
    ("guard_p", &["prim", "guard", "--kind", "p"]),
    ("guard_n", &["prim", "guard", "--kind", "n"]),
    (
        "lv_nmos",
        &[
            "prim",
            "mos",
            "--dev",
            "sg13_lv_nmos",
            "--w",
            "1",
            "--l",
            "0.5",
            "--ng",
            "4",
        ],
    ),
    (
        "lv_pmos",
        &[
            "prim",
            "mos",
            "--dev",
            "sg13_lv_pmos",
            "--w",
            "0.295",
            "--l",
            "0.13",
            "--ng",
            "2",
        ],
    ),
    (
        "inverter_pair",
        &["prim", "inverter-pair", "--wn", "0.3", "--wp", "0.6"],
    ),
    (
        "mirror",
        &[
            "prim",
            "mirror",
            "--w",
            "1",
            "--l",
            "0.5",
            "--fingers",
            "4",
            "--dummies",
            "1",
        ],
    ),
    (
        "delay_cell",
        &[
            "prim", "delay", "--wn", "0.3", "--wp", "0.6", "--wn-aux", "0.15", "--wp-aux", "0.3",
        ],
    ),
    (
        "delay_cell",
        &[
            "prim", "delay", "--wn", "0.6", "--wp", "1.2", "--wn-aux", "0.3", "--wp-aux", "0.6",
        ],
    ),
    (
        "delay_cell",
        &[
            "prim", "delay", "--wn", "1.005", "--wp", "2.01", "--wn-aux", "0.295", "--wp-aux", "0.15",
        ],
    ),
    (
        "delay_cell_x4",
        &[
            "prim", "delay", "--wn", "1.2", "--wp", "2.4", "--wn-aux", "0.6", "--wp-aux", "1.2",
            "--name", "delay_cell_x4",
        ],
    ),
    (
        "delay_cell",
        &[
            "prim", "delay", "--wn", "4.8", "--wp", "4.8", "--wn-aux", "4.8", "--wp-aux", "4.8",
        ],
    ),
    (
        "inverter_pair",
        &["prim", "inverter-pair", "--wn", "1", "--wp", "2.005"],
    ),
    (
        "inverter_pair",
        &["prim", "inverter-pair", "--wn", "0.6", "--wp", "0.3"],
    ),
    (
        "mirror",
        &[
            "prim",
            "mirror",
            "--w",
            "0.3",
            "--l",
            "0.13",
            "--fingers",
            "8",
            "--dummies",
            "2",
        ],
    ),
    (
        "mirror",
        &[
            "prim",
            "mirror",
            "--w",
            "2.005",
            "--l",
            "1",
            "--fingers",
            "4",
            "--dummies",
            "0",
        ],
    ),
    (
        "mirror",
        &[
            "prim",
            "mirror",
            "--w",
            "0.645",
            "--l",
            "0.135",
            "--fingers",
            "4",
            "--dummies",
            "1",
        ],
    ),
    (
        "lv_nmos",
        &[
            "prim",
            "mos",
            "--dev",
            "sg13_lv_nmos",
            "--w",
            "0.15",
            "--ng",
            "1",
        ],
    ),
    (
        "lv_pmos",
        &[
            "prim",
            "mos",
            "--dev",
            "sg13_lv_pmos",
            "--w",
            "0.6",
            "--ng",
            "3",
        ],
    ),
    (
        "lv_nmos",
        &[
            "prim",
            "mos",
            "--dev",
            "sg13_lv_nmos",
            "--w",
            "0.645",
            "--l",
            "0.135",
            "--ng",
            "2",
        ],
    ),
    (
        "ring",
        &[
            "prim", "ring", "--stages", "15", "--wn", "0.3", "--wp", "0.6", "--wn-aux", "0.15",
            "--wp-aux", "0.3",
        ],
    ),
    (
        "vco_ring",
        &[
            "prim", "ring", "--stages", "15", "--wn", "2.4", "--wp", "4.8", "--wn-aux", "1.2",
            "--wp-aux", "2.4", "--name", "vco_ring",
        ],
    ),
    (
        "rpair",
        &[
            "prim",
            "rpair",
            "--w",
            "0.505",
            "--l",
            "6.005",
            "--fingers",
            "2",
            "--dummies",
            "2",
        ],
    ),
];

/// Sizes that passed DRC and LVS before delay_cell split its widths into
/// fingers and that glade refuses since then. They stay listed misses, run
/// by the ignored test `earlier_delay_sizes_are_drawn` in tests/cli.rs.
pub const REFUSED_SINCE_THE_SPLIT: &[(&str, &[&str])] = &[(
    "delay_cell",
    &[
        "prim", "delay", "--wn", "1.005", "--wp", "2", "--wn-aux", "0.295", "--wp-aux", "0.15",
    ],
)];

pub struct Built {
    pub name: &'static str,
    pub command: String,
    pub folder: PathBuf,
}

impl Built {
    pub fn view(&self, extension: &str) -> PathBuf {
        self.folder.join(format!("{}.{extension}", self.name))
    }

    pub fn spice(&self) -> String {
        std::fs::read_to_string(self.view("spice"))
            .unwrap_or_else(|e| panic!("{}: no netlist: {e}", self.command))
    }

    /// The top structure alone, which holds the labels of the ports.
    pub fn gds(&self) -> ReadCell {
        read_top(&self.view("gds"), self.name)
    }

    /// The whole cell, flattened.
    pub fn flat(&self) -> ReadCell {
        read_flat(&self.view("gds"), self.name)
    }

    pub fn lef(&self) -> lef21::LefMacro {
        let library = glade::layout::lef::read(&self.view("lef"))
            .unwrap_or_else(|e| panic!("{}: {e}", self.command));
        assert_eq!(library.macros.len(), 1, "{}", self.command);
        library.macros.into_iter().next().unwrap()
    }
}

/// Runs every command once for the test binary, each into its own folder.
pub fn every_cell() -> &'static [Built] {
    static BUILT: OnceLock<Vec<Built>> = OnceLock::new();
    BUILT.get_or_init(|| {
        let root = scratch(&format!("every_cell_{}", env!("CARGO_CRATE_NAME")));
        COMMANDS
            .iter()
            .enumerate()
            .map(|(index, (name, args))| {
                let folder = root.join(index.to_string());
                std::fs::create_dir_all(&folder).unwrap();
                let mut command = args.to_vec();
                command.extend_from_slice(&["-o", "out"]);
                let run = glade(&command, &folder);
                assert!(
                    run.status.success(),
                    "glade {}: {}",
                    args.join(" "),
                    String::from_utf8_lossy(&run.stderr)
                );
                Built {
                    name,
                    command: format!("glade {}", args.join(" ")),
                    folder: folder.join("out"),
                }
            })
            .collect()
    })
}

// geometry

pub fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect::new(Nm::nm(x0), Nm::nm(y0), Nm::nm(x1), Nm::nm(y1))
}

/// True when the union of `shapes` covers every point of `target`.
pub fn covered(target: &Rect, shapes: &[Rect]) -> bool {
    let pieces: Vec<Rect> = shapes
        .iter()
        .filter_map(|s| s.intersection(target))
        .collect();
    let edges = |low: fn(&Rect) -> Nm, high: fn(&Rect) -> Nm| {
        let mut values: Vec<i64> = [low(target), high(target)]
            .into_iter()
            .chain(pieces.iter().flat_map(|p| [low(p), high(p)]))
            .map(|v| v.value())
            .collect();
        values.sort();
        values.dedup();
        values
    };
    let xs = edges(|r| r.x0, |r| r.x1);
    let ys = edges(|r| r.y0, |r| r.y1);
    xs.windows(2).all(|x| {
        ys.windows(2).all(|y| {
            let (cx, cy) = (x[0] + x[1], y[0] + y[1]);
            pieces.iter().any(|p| {
                2 * p.x0.value() < cx
                    && cx < 2 * p.x1.value()
                    && 2 * p.y0.value() < cy
                    && cy < 2 * p.y1.value()
            })
        })
    })
}

pub fn on_layer(cell: &ReadCell, layer: Layer) -> Vec<Rect> {
    cell.shapes
        .iter()
        .filter(|(l, _)| *l == layer)
        .map(|(_, r)| *r)
        .collect()
}

// devices

/// One transistor finger or one resistor body.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct Device {
    pub model: String,
    pub length: Nm,
    pub width: Nm,
}

impl fmt::Display for Device {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        write!(f, "{} l={} w={}", self.model, self.length, self.width)
    }
}

pub fn device(model: &str, length: Nm, width: Nm) -> Device {
    Device {
        model: model.to_string(),
        length,
        width,
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Channel {
    pub rect: Rect,
    pub length: Nm,
    pub width: Nm,
}

/// Merges touching or overlapping intervals.
fn merge(mut spans: Vec<(Nm, Nm)>) -> Vec<(Nm, Nm)> {
    spans.sort();
    let mut merged: Vec<(Nm, Nm)> = Vec::new();
    for (low, high) in spans {
        match merged.last_mut() {
            Some(last) if low <= last.1 => last.1 = last.1.max(high),
            _ => merged.push((low, high)),
        }
    }
    merged
}

/// Every crossing of a GatPoly shape over Activ. The poly must cross the
/// Activ fully and stick out on both ends; its width across the crossing is
/// the gate length and the extent of Activ under it the channel width.
pub fn channels(cell: &ReadCell) -> Result<Vec<Channel>, String> {
    let activ = on_layer(cell, Layer::Activ);
    let mut found = Vec::new();
    for poly in on_layer(cell, Layer::GatPoly) {
        let pieces: Vec<Rect> = activ.iter().filter_map(|a| a.intersection(&poly)).collect();
        if pieces.is_empty() {
            continue;
        }
        let vertical = pieces.iter().all(|p| p.x0 == poly.x0 && p.x1 == poly.x1);
        let horizontal = pieces.iter().all(|p| p.y0 == poly.y0 && p.y1 == poly.y1);
        let spans = match (vertical, horizontal) {
            (true, false) => merge(pieces.iter().map(|p| (p.y0, p.y1)).collect()),
            (false, true) => merge(pieces.iter().map(|p| (p.x0, p.x1)).collect()),
            _ => return Err(format!("GatPoly {poly:?} does not cross Activ cleanly")),
        };
        for (low, high) in spans {
            let (rect, ends) = if vertical {
                (Rect::new(poly.x0, low, poly.x1, high), (poly.y0, poly.y1))
            } else {
                (Rect::new(low, poly.y0, high, poly.y1), (poly.x0, poly.x1))
            };
            if ends.0 >= low || ends.1 <= high {
                return Err(format!("GatPoly {poly:?} ends on Activ"));
            }
            let (length, width) = if vertical {
                (rect.width(), rect.height())
            } else {
                (rect.height(), rect.width())
            };
            found.push(Channel {
                rect,
                length,
                width,
            });
        }
    }
    Ok(found)
}

/// PMOS inside both pSD and NWell, NMOS outside either.
fn transistor_kind(cell: &ReadCell, channel: &Rect) -> Result<&'static str, String> {
    let implant = on_layer(cell, Layer::PSd);
    let well = on_layer(cell, Layer::NWell);
    let touches = |shapes: &[Rect]| shapes.iter().any(|s| s.overlaps(channel));
    match (
        covered(channel, &implant) && covered(channel, &well),
        touches(&implant) || touches(&well),
    ) {
        (true, _) => Ok("sg13_lv_pmos"),
        (false, false) => Ok("sg13_lv_nmos"),
        _ => Err(format!(
            "channel {channel:?} is partly under pSD or NWell, so it is neither kind"
        )),
    }
}

/// Every rppd body: the PolyRes marker inside a poly finger that runs past
/// both of its ends.
pub fn resistor_bodies(cell: &ReadCell) -> Result<Vec<Device>, String> {
    let poly = on_layer(cell, Layer::GatPoly);
    let mut found = Vec::new();
    for body in on_layer(cell, Layer::PolyRes) {
        let finger = poly
            .iter()
            .find(|p| p.contains(&body))
            .ok_or_else(|| format!("PolyRes {body:?} has no poly under it"))?;
        let along_y = finger.x0 == body.x0
            && finger.x1 == body.x1
            && finger.y0 < body.y0
            && finger.y1 > body.y1;
        let along_x = finger.y0 == body.y0
            && finger.y1 == body.y1
            && finger.x0 < body.x0
            && finger.x1 > body.x1;
        let (length, width) = match (along_y, along_x) {
            (true, false) => (body.height(), body.width()),
            (false, true) => (body.width(), body.height()),
            _ => {
                return Err(format!(
                    "PolyRes {body:?} is not a body between two heads of its poly"
                ))
            }
        };
        found.push(device("rppd", length, width));
    }
    Ok(found)
}

/// Every transistor finger and resistor body of a flattened layout.
pub fn layout_devices(cell: &ReadCell) -> Result<Vec<Device>, String> {
    if !cell.references.is_empty() {
        return Err(format!(
            "{} still places other cells and must be flattened first",
            cell.name
        ));
    }
    let mut found = Vec::new();
    for channel in channels(cell)? {
        let model = transistor_kind(cell, &channel.rect)?;
        found.push(device(model, channel.length, channel.width));
    }
    found.extend(resistor_bodies(cell)?);
    Ok(found)
}

/// The two sides as sorted multisets; the error names what each side has
/// that the other lacks.
pub fn compare(schematic: &[Device], layout: &[Device]) -> Result<(), String> {
    let mut only_schematic: Vec<Device> = schematic.to_vec();
    let mut only_layout = Vec::new();
    for item in layout {
        match only_schematic.iter().position(|s| s == item) {
            Some(index) => {
                only_schematic.remove(index);
            }
            None => only_layout.push(item.clone()),
        }
    }
    if only_schematic.is_empty() && only_layout.is_empty() {
        return Ok(());
    }
    only_schematic.sort();
    only_layout.sort();
    let list = |items: &[Device]| {
        items
            .iter()
            .map(|d| d.to_string())
            .collect::<Vec<_>>()
            .join(", ")
    };
    Err(format!(
        "schematic only: [{}]; layout only: [{}]",
        list(&only_schematic),
        list(&only_layout)
    ))
}

// schematic

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Schematic {
    pub name: String,
    pub ports: Vec<String>,
    /// Transistors expanded into their fingers, resistors one per body.
    pub devices: Vec<Device>,
}

fn length_value(line: &str, key: &str, text: &str) -> Result<Nm, String> {
    let Some(number) = text.strip_suffix('u') else {
        return Err(format!("{key}={text} is not in micrometres: {line}"));
    };
    let value = Nm::parse_um(number).map_err(|e| format!("{key}={text}: {e}: {line}"))?;
    if value <= Nm::ZERO {
        return Err(format!("{key}={text} is not positive: {line}"));
    }
    Ok(value)
}

fn instance(line: &str) -> Result<Vec<Device>, String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let (model, params) = match words.as_slice() {
        [_, _, _, _, _, model @ ("sg13_lv_nmos" | "sg13_lv_pmos"), params @ ..] => (*model, params),
        [_, _, _, _, model @ "rppd", params @ ..] => (*model, params),
        _ => return Err(format!("not a kit device line: {line}")),
    };
    let allowed: &[&str] = if model == "rppd" {
        &["w", "l", "b"]
    } else {
        &["w", "l", "ng"]
    };
    let mut values: Vec<(&str, &str)> = Vec::new();
    for param in params {
        let Some((key, value)) = param.split_once('=') else {
            return Err(format!("'{param}' is no parameter: {line}"));
        };
        if !allowed.contains(&key) {
            return Err(format!("parameter {key} is not read here: {line}"));
        }
        if values.iter().any(|(k, _)| *k == key) {
            return Err(format!("parameter {key} is given twice: {line}"));
        }
        values.push((key, value));
    }
    let get = |key: &str| {
        values
            .iter()
            .find(|(k, _)| *k == key)
            .map(|(_, v)| *v)
            .ok_or_else(|| format!("no {key}= on {line}"))
    };
    let width = length_value(line, "w", get("w")?)?;
    let length = length_value(line, "l", get("l")?)?;
    if model == "rppd" {
        if let Ok(bends) = get("b") {
            if bends != "0" {
                return Err(format!(
                    "b={bends}: bent resistors are not read here: {line}"
                ));
            }
        }
        return Ok(vec![device(model, length, width)]);
    }
    let fingers: i64 = get("ng")?
        .parse()
        .ok()
        .filter(|n| *n > 0)
        .ok_or_else(|| format!("ng is not a positive whole number: {line}"))?;
    if width.value() % fingers != 0 {
        return Err(format!(
            "w does not split into {fingers} whole fingers: {line}"
        ));
    }
    let finger = Nm::new(width.value() / fingers).map_err(|e| format!("w/ng is {e}: {line}"))?;
    Ok((0..fingers)
        .map(|_| device(model, length, finger))
        .collect())
}

/// Reads a cell's netlist: the cell is the last subcircuit, and each one
/// before it must be placed by a later one, so that its devices count once
/// for every placement. Every line must be a comment, a subcircuit's own
/// line, a kit device or a placement, else it fails.
pub fn parse_spice(text: &str) -> Result<Schematic, String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.trim();
        if let Some(rest) = line.strip_prefix('+') {
            let last = lines
                .last_mut()
                .ok_or_else(|| format!("continuation with nothing to continue: {raw}"))?;
            last.push(' ');
            last.push_str(rest.trim());
        } else if !line.is_empty() && !line.starts_with('*') {
            lines.push(line.to_string());
        }
    }
    let mut done: Vec<Schematic> = Vec::new();
    let mut placed: Vec<String> = Vec::new();
    let mut open: Option<Schematic> = None;
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let keyword = words[0].to_lowercase();
        if keyword == ".subckt" {
            if let Some(outer) = &open {
                return Err(format!("{line} opens inside {}", outer.name));
            }
            let name = words
                .get(1)
                .ok_or_else(|| format!("subcircuit without a name: {line}"))?;
            if done.iter().any(|known| known.name == *name) {
                return Err(format!("subcircuit {name} is defined twice"));
            }
            open = Some(Schematic {
                name: name.to_string(),
                ports: words[2..].iter().map(|p| p.to_string()).collect(),
                devices: Vec::new(),
            });
            continue;
        }
        let Some(current) = &mut open else {
            return Err(format!("line outside the subcircuit: {line}"));
        };
        if keyword == ".ends" {
            if words.len() > 2 || words.get(1).is_some_and(|n| *n != current.name) {
                return Err(format!("{line} does not close {}", current.name));
            }
            done.push(open.take().expect("a subcircuit is open"));
        } else if keyword.starts_with('x') {
            let child = words.last().and_then(|last| done.iter().find(|known| known.name == *last));
            match child {
                Some(child) if !line.contains('=') => {
                    let nodes = words.len() - 2;
                    if nodes != child.ports.len() {
                        return Err(format!(
                            "{} places {} with {nodes} nodes for {} ports: {line}",
                            current.name,
                            child.name,
                            child.ports.len()
                        ));
                    }
                    current.devices.extend(child.devices.iter().cloned());
                    placed.push(child.name.clone());
                }
                _ => current.devices.extend(instance(line)?),
            }
        } else {
            return Err(format!("cannot read: {line}"));
        }
    }
    if let Some(unclosed) = open {
        return Err(format!("subcircuit {} is never closed", unclosed.name));
    }
    let top = done.pop().ok_or("no subcircuit")?;
    if let Some(loose) = done.iter().find(|child| !placed.contains(&child.name)) {
        return Err(format!("subcircuit {} is placed nowhere below {}", loose.name, top.name));
    }
    Ok(top)
}

// pins

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct GdsPin {
    pub name: String,
    /// The pin layer, Metal1Pin to Metal4Pin.
    pub layer: Layer,
    pub rect: Rect,
    pub label: (i64, i64),
}

pub const PIN_LAYERS: [(Layer, Layer); 4] = [
    (Layer::Metal1Pin, Layer::Metal1Text),
    (Layer::Metal2Pin, Layer::Metal2Text),
    (Layer::Metal3Pin, Layer::Metal3Text),
    (Layer::Metal4Pin, Layer::Metal4Text),
];

/// Pins of a GDS cell: a shape on a pin layer with exactly one label on
/// the matching text layer at a point of the shape.
pub fn gds_pins(cell: &ReadCell) -> Result<Vec<GdsPin>, String> {
    let mut pins = Vec::new();
    let mut used: Vec<(Layer, Rect)> = Vec::new();
    for (text_layer, name, x, y) in &cell.labels {
        let pin_layer = PIN_LAYERS
            .iter()
            .find(|(_, t)| t == text_layer)
            .map(|(p, _)| *p)
            .ok_or_else(|| format!("label {name} is on {text_layer:?}, no pin text layer"))?;
        let holders: Vec<Rect> = on_layer(cell, pin_layer)
            .into_iter()
            .filter(|r| r.x0.value() <= *x && *x <= r.x1.value())
            .filter(|r| r.y0.value() <= *y && *y <= r.y1.value())
            .collect();
        let [shape] = holders.as_slice() else {
            return Err(format!(
                "label {name} at ({x}, {y}) lies on {} {pin_layer:?} shapes, not one",
                holders.len()
            ));
        };
        if used.contains(&(pin_layer, *shape)) {
            return Err(format!("pin shape {shape:?} carries more than one label"));
        }
        used.push((pin_layer, *shape));
        pins.push(GdsPin {
            name: name.clone(),
            layer: pin_layer,
            rect: *shape,
            label: (*x, *y),
        });
    }
    for (pin_layer, _) in PIN_LAYERS {
        for shape in on_layer(cell, pin_layer) {
            if !used.contains(&(pin_layer, shape)) {
                return Err(format!("{pin_layer:?} shape {shape:?} has no label"));
            }
        }
    }
    Ok(pins)
}

/// Every port must have exactly one pin in each view, and every pin a port.
pub fn pin_problems(ports: &[String], gds: &[String], lef: &[String]) -> Vec<String> {
    let mut problems = Vec::new();
    for (index, port) in ports.iter().enumerate() {
        if ports[..index].contains(port) {
            problems.push(format!("port {port} is listed twice"));
        }
    }
    for (view, pins) in [("GDS", gds), ("LEF", lef)] {
        for port in ports {
            let count = pins.iter().filter(|p| *p == port).count();
            if count != 1 {
                problems.push(format!("port {port} has {count} {view} pins"));
            }
        }
        for pin in pins {
            if !ports.contains(pin) {
                problems.push(format!("{view} pin {pin} has no port"));
            }
        }
    }
    problems.dedup();
    problems
}

// lef

fn lef_nm(value: &lef21::LefDecimal) -> Result<Nm, String> {
    Nm::parse_um(&value.to_string()).map_err(|e| e.to_string())
}

/// Rectangles of LEF layer geometries, each with its layer name.
pub fn lef_rects(layers: &[LefLayerGeometries]) -> Result<Vec<(String, Rect)>, String> {
    let mut found = Vec::new();
    for layer in layers {
        if !layer.vias.is_empty() {
            return Err(format!("vias on {} are not read here", layer.layer_name));
        }
        for geometry in &layer.geometries {
            let LefGeometry::Shape(LefShape::Rect(a, b)) = geometry else {
                return Err(format!(
                    "{geometry:?} on {} is no rectangle",
                    layer.layer_name
                ));
            };
            found.push((
                layer.layer_name.clone(),
                Rect::new(lef_nm(&a.x)?, lef_nm(&a.y)?, lef_nm(&b.x)?, lef_nm(&b.y)?),
            ));
        }
    }
    Ok(found)
}

/// Port rectangles of every pin of a macro, with the layer name.
pub fn lef_pin_rects(lef_macro: &lef21::LefMacro) -> Result<Vec<(String, String, Rect)>, String> {
    let mut found = Vec::new();
    for pin in &lef_macro.pins {
        for port in &pin.ports {
            for (layer, rect) in lef_rects(&port.layers)? {
                found.push((pin.name.clone(), layer, rect));
            }
        }
    }
    Ok(found)
}
