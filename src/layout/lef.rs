use super::{Cell, PinDirection, PinUse};
use crate::geom::Rect;
use crate::pdk::{Layer, ROUTING_LAYERS};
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
        .filter_map(|(layer, rects)| Some((layer.lef_name()?, rects)))
        .map(|(name, rects)| named_geometries(name, &rects))
        .collect()
}

fn named_geometries(name: &str, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: name.to_string(),
        geometries: rects.iter().map(rect_shape).collect(),
        ..Default::default()
    }
}

/// Device areas that routing must keep clear of, by routing layer: every
/// rppd body (PolyRes) on every layer of the kit, and every transistor
/// channel (GatPoly over Activ) on Metal1, found on the flattened cell.
/// Port metal on the same layer is cut out, so that no obstruction hides
/// part of a pin.
pub fn device_obstructions(cell: &Cell) -> Vec<(&'static str, Rect)> {
    let shapes = cell.flat_shapes();
    let on = |layer: Layer| shapes.iter().filter(move |shape| shape.layer == layer);
    let mut areas = Vec::new();
    for body in on(Layer::PolyRes) {
        for name in ROUTING_LAYERS {
            areas.push((name, body.rect));
        }
    }
    for gate in on(Layer::GatPoly) {
        for activ in on(Layer::Activ) {
            if let Some(channel) = gate.rect.intersection(&activ.rect) {
                areas.push((ROUTING_LAYERS[0], channel));
            }
        }
    }
    let ports: Vec<&str> = cell.pins.iter().map(|pin| pin.name.as_str()).collect();
    let port_metal: Vec<(&str, Rect)> = shapes
        .iter()
        .filter(|shape| shape.net.as_deref().is_some_and(|net| ports.contains(&net)))
        .filter_map(|shape| Some((shape.layer.lef_name()?, shape.rect)))
        .collect();
    let mut unique = Vec::new();
    for (layer, area) in areas {
        let mut pieces = vec![area];
        for (_, metal) in port_metal.iter().filter(|(name, _)| *name == layer) {
            pieces = pieces.iter().flat_map(|piece| piece.minus(metal)).collect();
        }
        for piece in pieces {
            if !unique.contains(&(layer, piece)) {
                unique.push((layer, piece));
            }
        }
    }
    unique
}

/// The abstract of the flattened cell: every metal shape of a port's net
/// goes under its pin, all other metal and the device areas under OBS. The
/// size is the boundary where the cell has one, else the bounding box.
pub fn to_lef(cell: &Cell) -> Result<LefLibrary, String> {
    let outline = cell
        .outline()
        .ok_or_else(|| format!("cell {} is empty", cell.name))?;
    if outline.x0 != Nm::ZERO || outline.y0 != Nm::ZERO {
        return Err(format!("cell {} does not start at the origin", cell.name));
    }
    let shapes = cell.flat_shapes();
    let mut pins = Vec::new();
    let mut pin_names: Vec<&str> = Vec::new();
    for pin in &cell.pins {
        if pin_names.contains(&pin.name.as_str()) {
            continue;
        }
        pin_names.push(&pin.name);
        let mut by_layer: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for shape in &shapes {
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
    let mut obstructions: Vec<Vec<Rect>> = vec![Vec::new(); ROUTING_LAYERS.len()];
    let slot = |name: &str| ROUTING_LAYERS.iter().position(|n| *n == name);
    for shape in &shapes {
        let is_pin_net = shape
            .net
            .as_deref()
            .map(|net| pin_names.contains(&net))
            .unwrap_or(false);
        if let (false, Some(index)) = (is_pin_net, shape.layer.lef_name().and_then(slot)) {
            obstructions[index].push(shape.rect);
        }
    }
    for (name, area) in device_obstructions(cell) {
        let index = slot(name).expect("device obstructions are on routing layers");
        obstructions[index].push(area);
    }
    let mut lef_macro = LefMacro::new(cell.name.clone());
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign {
        cell_name: cell.name.clone(),
        pt: Some(LefPoint::new(decimal(Nm::ZERO), decimal(Nm::ZERO))),
        orient: None,
    });
    lef_macro.origin = Some(LefPoint::new(decimal(Nm::ZERO), decimal(Nm::ZERO)));
    lef_macro.size = Some((decimal(outline.width()), decimal(outline.height())));
    lef_macro.pins = pins;
    lef_macro.obs = ROUTING_LAYERS
        .iter()
        .zip(&obstructions)
        .filter(|(_, rects)| !rects.is_empty())
        .map(|(name, rects)| named_geometries(name, rects))
        .collect();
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

#[cfg(test)]
mod tests {
    use super::*;

    fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect::new(Nm::nm(x0), Nm::nm(y0), Nm::nm(x1), Nm::nm(y1))
    }

    fn resistor_and_transistor() -> Cell {
        let mut cell = Cell::new("t");
        cell.add(Layer::GatPoly, rect(0, -430, 500, 2430));
        cell.add(Layer::PolyRes, rect(0, 0, 500, 2000));
        cell.add(Layer::Activ, rect(1000, 0, 2000, 600));
        cell.add(Layer::GatPoly, rect(1300, -180, 1430, 780));
        cell.add_pin(
            "a",
            Layer::Metal1,
            rect(0, 2560, 500, 2860),
            PinDirection::Inout,
            PinUse::Signal,
        );
        cell
    }

    #[test]
    fn bodies_on_every_layer_and_channels_on_metal1() {
        let areas = device_obstructions(&resistor_and_transistor());
        let body = rect(0, 0, 500, 2000);
        for name in ROUTING_LAYERS {
            assert!(areas.contains(&(name, body)), "{name}");
        }
        assert!(areas.contains(&("Metal1", rect(1300, 0, 1430, 600))));
        assert_eq!(areas.len(), ROUTING_LAYERS.len() + 1, "{areas:?}");
    }

    #[test]
    fn port_metal_is_cut_out_of_a_channel() {
        let mut cell = resistor_and_transistor();
        cell.add_net(Layer::Metal1, rect(1000, 500, 2000, 700), "a");
        cell.add_net(Layer::Metal2, rect(1000, 0, 2000, 700), "a");
        cell.add_net(Layer::Metal1, rect(1000, 0, 2000, 100), "inner");
        let channels: Vec<Rect> = device_obstructions(&cell)
            .into_iter()
            .filter(|(name, _)| *name == "Metal1")
            .map(|(_, area)| area)
            .filter(|area| area.x0 >= Nm::nm(1000))
            .collect();
        assert_eq!(channels, vec![rect(1300, 0, 1430, 500)]);
    }

    #[test]
    fn poly_beside_or_abutting_activ_is_no_channel() {
        let mut cell = Cell::new("t");
        cell.add(Layer::Activ, rect(0, 0, 1000, 600));
        cell.add(Layer::GatPoly, rect(1000, -180, 1130, 780));
        cell.add(Layer::GatPoly, rect(200, 600, 330, 900));
        cell.add(Layer::GatPoly, rect(1500, -180, 1630, 780));
        assert!(device_obstructions(&cell).is_empty());
    }

    #[test]
    fn obstructions_go_under_obs_in_layer_order() {
        let cell = resistor_and_transistor()
            .into_library()
            .unwrap()
            .cells
            .remove(0);
        let library = to_lef(&cell).unwrap();
        let names: Vec<&str> = library.macros[0]
            .obs
            .iter()
            .map(|l| l.layer_name.as_str())
            .collect();
        assert_eq!(names, ROUTING_LAYERS);
        assert_eq!(library.macros[0].obs[0].geometries.len(), 2);
        assert_eq!(library.macros[0].pins.len(), 1);
    }

    #[test]
    fn a_placed_channel_is_obstructed_outside_the_exported_pin() {
        use crate::geom::{Orientation, Point, Transform};
        let mut child = Cell::new("child");
        child.add(Layer::Activ, rect(0, 0, 1000, 600));
        child.add(Layer::GatPoly, rect(300, -180, 430, 780));
        child.add_pin(
            "a",
            Layer::Metal1,
            rect(300, 500, 600, 700),
            PinDirection::Inout,
            PinUse::Signal,
        );
        let child = std::sync::Arc::new(child);
        let place = Transform::new(Orientation::R90, Point::new(Nm::nm(2000), Nm::ZERO));

        // channel (300, 0)-(430, 600) turns to (-600, 300)-(0, 430), then
        // moves 2000 right; the pin cuts off its top 100 nm, which is now
        // its left 100 nm
        let mut parent = Cell::new("parent");
        parent.place("C1", child.clone(), place).unwrap();
        assert_eq!(
            device_obstructions(&parent),
            vec![("Metal1", rect(1400, 300, 2000, 430))]
        );
        parent
            .export("C1", "a", "a", PinDirection::Inout, PinUse::Signal)
            .unwrap();
        assert_eq!(
            device_obstructions(&parent),
            vec![("Metal1", rect(1500, 300, 2000, 430))]
        );
    }
}
