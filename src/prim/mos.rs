use crate::netlist::{length_param, Subckt};
use crate::pdk::Device;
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
    pub fn new(device: Device, width: Nm, length: Nm, fingers: i64) -> Result<Mos, String> {
        if device.is_resistor() {
            return Err(format!("{device} is not a transistor"));
        }
        device.check_size(width, length).map_err(|e| e.to_string())?;
        if fingers < 1 {
            return Err(format!("{device} needs at least one finger, not {fingers}"));
        }
        if fingers as usize > MAX_FINGERS {
            return Err(format!("{device} with {fingers} fingers is above the {MAX_FINGERS} drawn"));
        }
        Ok(Mos {
            device,
            width,
            length,
            fingers: fingers as usize,
        })
    }

    pub fn nmos(width: Nm, length: Nm) -> Result<Mos, String> {
        Mos::new(Device::LvNmos, width, length, 1)
    }

    pub fn pmos(width: Nm, length: Nm) -> Result<Mos, String> {
        Mos::new(Device::LvPmos, width, length, 1)
    }

    /// Kit parameters; w is the width of one finger, as in the kit's model.
    pub fn params(&self) -> Vec<(&'static str, String)> {
        vec![
            ("w", length_param(self.width)),
            ("l", length_param(self.length)),
            ("ng", self.fingers.to_string()),
        ]
    }

    /// Adds the device to a schematic with terminals drain, gate, source, body.
    pub fn add_to(&self, subckt: &mut Subckt, name: &str, terminals: [&str; 4]) {
        subckt.add_device(name, self.device, &terminals, &self.params());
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
        let message = Mos::nmos(nm(145), nm(130)).unwrap_err();
        assert!(message.contains("width 0.145 um is below the minimum of 0.15 um"), "{message}");
        let message = Mos::pmos(nm(300), nm(125)).unwrap_err();
        assert!(message.contains("length 0.125 um is below the minimum of 0.13 um"), "{message}");
    }

    #[test]
    fn refused_finger_counts() {
        assert!(Mos::new(Device::LvNmos, nm(300), nm(130), 0).is_err());
        assert!(Mos::new(Device::LvNmos, nm(300), nm(130), -1).is_err());
        assert!(Mos::new(Device::LvNmos, nm(300), nm(130), 65).is_err());
        assert!(Mos::new(Device::Rppd, nm(500), nm(6000), 1).unwrap_err().contains("not a transistor"));
    }

    #[test]
    fn kit_line() {
        let mut cell = Subckt::new("t", &["d", "g", "s", "b"]);
        Mos::new(Device::LvPmos, nm(600), nm(130), 2).unwrap().add_to(&mut cell, "MP1", ["d", "g", "s", "b"]);
        assert!(cell.to_spice().contains("XMP1 d g s b sg13_lv_pmos w=0.6u l=0.13u ng=2"));
    }
}
