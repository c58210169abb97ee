use super::{Cell, PinDirection, PinUse};
use crate::geom::Rect;
use crate::pdk::Layer;
use crate::units::Nm;
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass,
    LefPin, LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};
use std::collections::BTreeMap;
use std::path::Path;

fn decimal(value: Nm) -> LefDecimal {
    LefDecimal::new(value.value(), 3)
}

fn rect_shape(rect: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(decimal(rect.x0), decimal(rect.y0)),
        LefPoint::new(decimal(rect.x1), decimal(rect.y1)),
    ))
}

fn layer_geometries(by_layer: BTreeMap<Layer, Vec<Rect>>) -> Vec<LefLayerGeometries> {
    by_layer
        .into_iter()
        .filter_map(|(layer, rects)| {
            let name = layer.lef_name()?;
            Some(LefLayerGeometries {
                layer_name: name.to_string(),
                geometries: rects.iter().map(rect_shape).collect(),
                ..Default::default()
            })
        })
        .collect()
}

/// The abstract: every metal shape of a port's net goes under its pin, all
/// other metal under OBS.
pub fn to_lef(cell: &Cell) -> Result<LefLibrary, String> {
    let bbox = cell
        .bbox()
        .ok_or_else(|| format!("cell {} is empty", cell.name))?;
    if bbox.x0 != Nm::ZERO || bbox.y0 != Nm::ZERO {
        return Err(format!("cell {} does not start at the origin", cell.name));
    }
    let mut pins = Vec::new();
    let mut pin_names: Vec<&str> = Vec::new();
    for pin in &cell.pins {
        if pin_names.contains(&pin.name.as_str()) {
            continue;
        }
        pin_names.push(&pin.name);
        let mut by_layer: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for shape in &cell.shapes {
            if shape.net.as_deref() == Some(pin.name.as_str()) && shape.layer.lef_name().is_some() {
                by_layer.entry(shape.layer).or_default().push(shape.rect);
            }
        }
        let direction = match pin.direction {
            PinDirection::Input => LefPinDirection::Input,
            PinDirection::Output => LefPinDirection::Output { tristate: false },
            PinDirection::Inout => LefPinDirection::Inout,
        };
        let usage = match pin.usage {
            PinUse::Signal => LefPinUse::Signal,
            PinUse::Power => LefPinUse::Power,
            PinUse::Ground => LefPinUse::Ground,
        };
        pins.push(LefPin {
            name: pin.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: layer_geometries(by_layer),
            }],
            direction: Some(direction),
            use_: Some(usage),
            ..Default::default()
        });
    }
    let mut obstructions: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for shape in &cell.shapes {
        let is_pin_net = shape
            .net
            .as_deref()
            .map(|net| pin_names.contains(&net))
            .unwrap_or(false);
        if !is_pin_net && shape.layer.lef_name().is_some() {
            obstructions
                .entry(shape.layer)
                .or_default()
                .push(shape.rect);
        }
    }
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(decimal(Nm::ZERO), decimal(Nm::ZERO))),
        orient: None,
    });
    lef_macro.origin = Some(LefPoint::new(decimal(Nm::ZERO), decimal(Nm::ZERO)));
    lef_macro.size = Some((decimal(bbox.width()), decimal(bbox.height())));
    lef_macro.pins = pins;
    lef_macro.obs = layer_geometries(obstructions);
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros = vec![lef_macro];
    Ok(library)
}

pub fn to_text(cell: &Cell) -> Result<String, String> {
    let text = to_lef(cell)?
        .to_string()
        .map_err(|e| format!("cannot write the abstract of {}: {e}", cell.name))?;
    // lef21 puts a semicolon after the macro name, which LEF does not allow
    // and its own reader refuses, so it is taken out here
    let wrong = format!("MACRO {} ; ", cell.name);
    let text = text.replacen(&wrong, &format!("MACRO {}", cell.name), 1);
    Ok(format!("# {}, written by glade\n{text}", cell.name))
}

pub fn write(cell: &Cell, path: &Path) -> Result<(), String> {
    std::fs::write(path, to_text(cell)?)
        .map_err(|e| format!("cannot write {}: {e}", path.display()))
}

pub fn read(path: &Path) -> Result<LefLibrary, String> {
    LefLibrary::open(path).map_err(|e| format!("cannot read {}: {e}", path.display()))
}
