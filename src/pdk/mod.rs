use crate::error::{Cause, Field, ParamError};
use crate::units::Nm;
use std::fmt;
use std::str::FromStr;

pub mod rules;

/// Drawing layers of SG13G2, numbers from the SG13G2 Layout Rules, section 2.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    NSd,
    Metal1,
    Metal1Pin,
    Metal1Text,
    PSd,
    Via1,
    SalBlock,
    Metal2,
    Metal2Pin,
    Metal2Text,
    Via2,
    Metal3,
    Metal3Pin,
    Metal3Text,
    Via3,
    Metal4,
    Metal4Pin,
    Metal4Text,
    NWell,
    ExtBlock,
    PolyRes,
    Substrate,
    Text,
}

impl Layer {
    pub const fn gds(self) -> (i16, i16) {
        match self {
            Layer::Activ => (1, 0),
            Layer::GatPoly => (5, 0),
            Layer::Cont => (6, 0),
            Layer::NSd => (7, 0),
            Layer::Metal1 => (8, 0),
            Layer::Metal1Pin => (8, 2),
            Layer::Metal1Text => (8, 25),
            Layer::Metal2 => (10, 0),
            Layer::Metal2Pin => (10, 2),
            Layer::Metal2Text => (10, 25),
            Layer::Via2 => (29, 0),
            Layer::Metal3 => (30, 0),
            Layer::Metal3Pin => (30, 2),
            Layer::Metal3Text => (30, 25),
            Layer::Via3 => (49, 0),
            Layer::Metal4 => (50, 0),
            Layer::Metal4Pin => (50, 2),
            Layer::Metal4Text => (50, 25),
            Layer::PSd => (14, 0),
            Layer::Via1 => (19, 0),
            Layer::SalBlock => (28, 0),
            Layer::NWell => (31, 0),
            Layer::Substrate => (40, 0),
            Layer::Text => (63, 0),
            Layer::ExtBlock => (111, 0),
            Layer::PolyRes => (128, 0),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL
            .iter()
            .copied()
            .find(|l| l.gds() == (layer, datatype))
    }

    pub const ALL: [Layer; 26] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::NSd,
        Layer::Metal1,
        Layer::Metal1Pin,
        Layer::Metal1Text,
        Layer::PSd,
        Layer::Via1,
        Layer::SalBlock,
        Layer::Metal2,
        Layer::Metal2Pin,
        Layer::Metal2Text,
        Layer::Via2,
        Layer::Metal3,
        Layer::Metal3Pin,
        Layer::Metal3Text,
        Layer::Via3,
        Layer::Metal4,
        Layer::Metal4Pin,
        Layer::Metal4Text,
        Layer::NWell,
        Layer::ExtBlock,
        Layer::PolyRes,
        Layer::Substrate,
        Layer::Text,
    ];

    /// Routing metals drawn here, with the names of the kit's technology LEF.
    pub fn lef_name(self) -> Option<&'static str> {
        match self {
            Layer::Metal1 => Some("Metal1"),
            Layer::Metal2 => Some("Metal2"),
            Layer::Metal3 => Some("Metal3"),
            Layer::Metal4 => Some("Metal4"),
            _ => None,
        }
    }

    pub fn pin_layers(self) -> Option<(Layer, Layer)> {
        match self {
            Layer::Metal1 => Some((Layer::Metal1Pin, Layer::Metal1Text)),
            Layer::Metal2 => Some((Layer::Metal2Pin, Layer::Metal2Text)),
            Layer::Metal3 => Some((Layer::Metal3Pin, Layer::Metal3Text)),
            Layer::Metal4 => Some((Layer::Metal4Pin, Layer::Metal4Text)),
            _ => None,
        }
    }
}

/// Every routing layer of the kit's technology LEF, lowest first.
pub const ROUTING_LAYERS: [&str; 7] = [
    "Metal1",
    "Metal2",
    "Metal3",
    "Metal4",
    "Metal5",
    "TopMetal1",
    "TopMetal2",
];

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub enum Device {
    LvNmos,
    LvPmos,
    Rppd,
}

impl Device {
    pub const ALL: [Device; 3] = [Device::LvNmos, Device::LvPmos, Device::Rppd];

    pub fn model(self) -> &'static str {
        match self {
            Device::LvNmos => "sg13_lv_nmos",
            Device::LvPmos => "sg13_lv_pmos",
            Device::Rppd => "rppd",
        }
    }

    /// Terminal names in the order of the kit's subcircuit.
    pub fn terminals(self) -> &'static [&'static str] {
        match self {
            Device::LvNmos | Device::LvPmos => &["d", "g", "s", "b"],
            Device::Rppd => &["1", "2", "bn"],
        }
    }

    pub fn is_resistor(self) -> bool {
        matches!(self, Device::Rppd)
    }

    pub fn min_width(self) -> Nm {
        match self {
            Device::LvNmos | Device::LvPmos => rules::ACTIV_MIN_WIDTH,
            Device::Rppd => rules::RPPD_MIN_WIDTH,
        }
    }

    pub fn min_length(self) -> Nm {
        match self {
            Device::LvNmos | Device::LvPmos => rules::GATE_MIN_LENGTH,
            Device::Rppd => rules::RPPD_MIN_LENGTH,
        }
    }

    /// Longest drawn length the generators accept for one finger.
    pub fn max_length(self) -> Nm {
        match self {
            Device::LvNmos | Device::LvPmos => Nm::nm(10_000),
            Device::Rppd => Nm::nm(100_000),
        }
    }

    pub fn max_width(self) -> Nm {
        match self {
            Device::LvNmos | Device::LvPmos => Nm::nm(10_000),
            Device::Rppd => Nm::nm(10_000),
        }
    }

    /// Refuses a width or length outside what the kit allows and the
    /// generators draw, width first.
    pub fn check_size(self, width: Nm, length: Nm) -> Result<(), ParamError> {
        let limits = [
            (Field::Width, width, self.min_width(), self.max_width()),
            (Field::Length, length, self.min_length(), self.max_length()),
        ];
        for (field, value, minimum, maximum) in limits {
            let what = format!("{} {}", self.model(), field.name());
            if value < minimum {
                let cause = Cause::BelowMinimum {
                    value,
                    minimum,
                    what,
                };
                return Err(ParamError::new(field, cause));
            }
            if value > maximum {
                let cause = Cause::AboveMaximum {
                    value,
                    maximum,
                    what,
                };
                return Err(ParamError::new(field, cause));
            }
        }
        Ok(())
    }
}

impl FromStr for Device {
    type Err = ParamError;
    fn from_str(text: &str) -> Result<Device, ParamError> {
        Device::ALL
            .iter()
            .copied()
            .find(|d| d.model() == text)
            .ok_or_else(|| {
                let cause = Cause::Unknown {
                    text: text.to_string(),
                    what: "SG13G2 devices".to_string(),
                    known: Device::ALL.iter().map(|d| d.model().to_string()).collect(),
                };
                ParamError::new(Field::Device, cause)
            })
    }
}

impl fmt::Display for Device {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.model())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn known_devices_parse() {
        assert_eq!("rppd".parse::<Device>().unwrap(), Device::Rppd);
        assert_eq!("sg13_lv_nmos".parse::<Device>().unwrap(), Device::LvNmos);
        assert_eq!("sg13_lv_pmos".parse::<Device>().unwrap(), Device::LvPmos);
    }

    #[test]
    fn unknown_kit_name_lists_the_variants() {
        let error = "nokit".parse::<Device>().unwrap_err();
        assert_eq!(error.field, Field::Device);
        let Cause::Unknown { text, known, .. } = &error.cause else {
            panic!("{error:?}");
        };
        assert_eq!(text, "nokit");
        assert_eq!(known.len(), Device::ALL.len());
        let message = error.to_string();
        assert!(message.contains("'nokit'"), "{message}");
        for device in Device::ALL {
            assert!(message.contains(device.model()), "{message}");
        }
        assert!("".parse::<Device>().is_err());
        assert!("SG13_LV_NMOS".parse::<Device>().is_err());
    }

    fn below(result: Result<(), ParamError>) -> (Field, Nm, Nm) {
        match result.unwrap_err() {
            ParamError {
                field,
                cause: Cause::BelowMinimum { value, minimum, .. },
            } => (field, value, minimum),
            other => panic!("{other:?}"),
        }
    }

    fn above(result: Result<(), ParamError>) -> (Field, Nm, Nm) {
        match result.unwrap_err() {
            ParamError {
                field,
                cause: Cause::AboveMaximum { value, maximum, .. },
            } => (field, value, maximum),
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn rppd_sizes() {
        let nm = Nm::nm;
        let rppd = Device::Rppd;
        assert!(rppd.check_size(nm(500), nm(6000)).is_ok());
        assert!(rppd.check_size(nm(500), nm(500)).is_ok());
        assert!(rppd.check_size(nm(10_000), nm(100_000)).is_ok());
        let width = below(rppd.check_size(nm(495), nm(6000)));
        assert_eq!(width, (Field::Width, nm(495), nm(500)));
        let length = below(rppd.check_size(nm(500), nm(495)));
        assert_eq!(length, (Field::Length, nm(495), nm(500)));
        let width = above(rppd.check_size(nm(10_005), nm(6000)));
        assert_eq!(width, (Field::Width, nm(10_005), nm(10_000)));
        let length = above(rppd.check_size(nm(500), nm(100_005)));
        assert_eq!(length, (Field::Length, nm(100_005), nm(100_000)));
    }

    #[test]
    fn transistor_sizes() {
        let nm = Nm::nm;
        for device in [Device::LvNmos, Device::LvPmos] {
            assert!(device.check_size(nm(150), nm(130)).is_ok());
            assert!(device.check_size(nm(10_000), nm(10_000)).is_ok());
            let width = below(device.check_size(nm(145), nm(130)));
            assert_eq!(width, (Field::Width, nm(145), nm(150)));
            let width = above(device.check_size(nm(10_005), nm(130)));
            assert_eq!(width, (Field::Width, nm(10_005), nm(10_000)));
            let length = below(device.check_size(nm(150), nm(125)));
            assert_eq!(length, (Field::Length, nm(125), nm(130)));
            let length = above(device.check_size(nm(150), nm(10_005)));
            assert_eq!(length, (Field::Length, nm(10_005), nm(10_000)));
        }
        let message = Device::LvPmos
            .check_size(nm(145), nm(130))
            .unwrap_err()
            .to_string();
        assert_eq!(
            message,
            "width: 0.145 um is below the 0.15 um minimum of sg13_lv_pmos width"
        );
    }

    #[test]
    fn width_is_named_before_length() {
        let nm = Nm::nm;
        let error = Device::LvNmos.check_size(nm(145), nm(125)).unwrap_err();
        assert_eq!(error.field, Field::Width);
        let error = Device::LvNmos.check_size(nm(10_005), nm(125)).unwrap_err();
        assert_eq!(error.field, Field::Width);
        let error = Device::LvNmos.check_size(nm(150), nm(125)).unwrap_err();
        assert_eq!(error.field, Field::Length);
    }

    #[test]
    fn drawn_metals_are_routing_layers() {
        for layer in Layer::ALL {
            if let Some(name) = layer.lef_name() {
                assert!(ROUTING_LAYERS.contains(&name), "{name}");
            }
        }
        assert_eq!(ROUTING_LAYERS[0], "Metal1");
    }

    #[test]
    fn layer_numbers_round_trip() {
        for layer in Layer::ALL {
            let (number, datatype) = layer.gds();
            assert_eq!(Layer::from_gds(number, datatype), Some(layer));
        }
        assert_eq!(Layer::from_gds(999, 0), None);
    }
}
