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

    pub const ALL: [Layer; 22] = [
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
            _ => None,
        }
    }

    pub fn pin_layers(self) -> Option<(Layer, Layer)> {
        match self {
            Layer::Metal1 => Some((Layer::Metal1Pin, Layer::Metal1Text)),
            Layer::Metal2 => Some((Layer::Metal2Pin, Layer::Metal2Text)),
            Layer::Metal3 => Some((Layer::Metal3Pin, Layer::Metal3Text)),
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

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct UnknownDevice(pub String);

impl fmt::Display for UnknownDevice {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let known: Vec<&str> = Device::ALL.iter().map(|d| d.model()).collect();
        write!(
            f,
            "unknown device '{}'; SG13G2 devices are {}",
            self.0,
            known.join(", ")
        )
    }
}

impl std::error::Error for UnknownDevice {}

/// A size outside what the kit allows for a device.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct IllegalSize(pub String);

impl fmt::Display for IllegalSize {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for IllegalSize {}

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

    pub fn check_size(self, width: Nm, length: Nm) -> Result<(), IllegalSize> {
        let name = self.model();
        if width < self.min_width() {
            return Err(IllegalSize(format!(
                "{name} width {width} um is below the minimum of {} um",
                self.min_width()
            )));
        }
        if width > self.max_width() {
            return Err(IllegalSize(format!(
                "{name} width {width} um is above the {} um the generators draw",
                self.max_width()
            )));
        }
        if length < self.min_length() {
            return Err(IllegalSize(format!(
                "{name} length {length} um is below the minimum of {} um",
                self.min_length()
            )));
        }
        if length > self.max_length() {
            return Err(IllegalSize(format!(
                "{name} length {length} um is above the {} um the generators draw",
                self.max_length()
            )));
        }
        Ok(())
    }
}

impl FromStr for Device {
    type Err = UnknownDevice;
    fn from_str(text: &str) -> Result<Device, UnknownDevice> {
        Device::ALL
            .iter()
            .copied()
            .find(|d| d.model() == text)
            .ok_or_else(|| UnknownDevice(text.to_string()))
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
        let message = "nokit".parse::<Device>().unwrap_err().to_string();
        assert!(message.contains("'nokit'"), "{message}");
        for device in Device::ALL {
            assert!(message.contains(device.model()), "{message}");
        }
    }

    #[test]
    fn rppd_sizes() {
        assert!(Device::Rppd.check_size(Nm::nm(500), Nm::nm(6000)).is_ok());
        assert!(Device::Rppd.check_size(Nm::nm(495), Nm::nm(6000)).is_err());
        assert!(Device::Rppd.check_size(Nm::nm(500), Nm::nm(495)).is_err());
        assert!(Device::Rppd.check_size(Nm::nm(500), Nm::nm(500)).is_ok());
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
