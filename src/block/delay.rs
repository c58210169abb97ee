use crate::netlist::Subckt;
use crate::prim::mos::Mos;
use crate::units::Nm;

pub const CELL: &str = "delay_cell";
pub const PORTS: [&str; 7] = ["inp", "inn", "outp", "outn", "vdd", "ctrl", "vss"];

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Params {
    pub main_n: Mos,
    pub main_p: Mos,
    pub aux_n: Mos,
    pub aux_p: Mos,
}

impl Params {
    pub fn new(wn: Nm, wp: Nm, wn_aux: Nm, wp_aux: Nm, length: Nm) -> Result<Params, String> {
        let check = |name: &str, mos: Result<Mos, String>| mos.map_err(|e| format!("--{name}: {e}"));
        Ok(Params {
            main_n: check("wn", Mos::nmos(wn, length))?,
            main_p: check("wp", Mos::pmos(wp, length))?,
            aux_n: check("wn-aux", Mos::nmos(wn_aux, length))?,
            aux_p: check("wp-aux", Mos::pmos(wp_aux, length))?,
        })
    }
}

/// Main inverters inp to outp and inn to outn, and the auxiliary pair back
/// to back between the outputs. NMOS sources sit on ctrl, their bodies on vss.
pub fn schematic(params: &Params) -> Subckt {
    let mut subckt = Subckt::new(CELL, &PORTS);
    let halves = [("1", "inp", "outp", "outn"), ("2", "inn", "outn", "outp")];
    for (index, input, output, other) in halves {
        params.main_n.add_to(&mut subckt, &format!("MN{index}"), [output, input, "ctrl", "vss"]);
        params.main_p.add_to(&mut subckt, &format!("MP{index}"), [output, input, "vdd", "vdd"]);
        params.aux_n.add_to(&mut subckt, &format!("MNA{index}"), [output, other, "ctrl", "vss"]);
        params.aux_p.add_to(&mut subckt, &format!("MPA{index}"), [output, other, "vdd", "vdd"]);
    }
    subckt
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist::Target;
    use crate::pdk::Device;

    fn example() -> Params {
        let nm = Nm::nm;
        Params::new(nm(300), nm(600), nm(150), nm(300), nm(130)).unwrap()
    }

    #[test]
    fn eight_transistors_of_the_requested_sizes() {
        let subckt = schematic(&example());
        let devices: Vec<_> = subckt.devices().collect();
        assert_eq!(devices.len(), 8);
        let mut sizes: Vec<(Device, String)> = devices
            .iter()
            .map(|i| match &i.target {
                Target::Device { device, params } => (*device, params[0].1.clone()),
                _ => unreachable!(),
            })
            .collect();
        sizes.sort_by_key(|(d, w)| (d.model(), w.clone()));
        let expected = [
            (Device::LvNmos, "0.15u"),
            (Device::LvNmos, "0.15u"),
            (Device::LvNmos, "0.3u"),
            (Device::LvNmos, "0.3u"),
            (Device::LvPmos, "0.3u"),
            (Device::LvPmos, "0.3u"),
            (Device::LvPmos, "0.6u"),
            (Device::LvPmos, "0.6u"),
        ];
        for ((device, width), (want_device, want_width)) in sizes.iter().zip(expected) {
            assert_eq!((*device, width.as_str()), (want_device, want_width));
        }
    }

    #[test]
    fn sources_and_bodies() {
        let subckt = schematic(&example());
        for instance in subckt.devices() {
            let Target::Device { device, .. } = &instance.target else { unreachable!() };
            match device {
                Device::LvNmos => assert_eq!((instance.nets[2].as_str(), instance.nets[3].as_str()), ("ctrl", "vss")),
                Device::LvPmos => assert_eq!((instance.nets[2].as_str(), instance.nets[3].as_str()), ("vdd", "vdd")),
                _ => panic!("unexpected device"),
            }
        }
        let text = subckt.to_spice();
        assert!(text.contains("XMN1 outp inp ctrl vss sg13_lv_nmos w=0.3u l=0.13u ng=1"), "{text}");
        assert!(text.contains("XMPA2 outn outp vdd vdd sg13_lv_pmos w=0.3u"), "{text}");
    }

    #[test]
    fn refused_sizes_name_the_option() {
        let nm = Nm::nm;
        let message = Params::new(nm(300), nm(600), nm(145), nm(300), nm(130)).unwrap_err();
        assert!(message.starts_with("--wn-aux:"), "{message}");
    }
}
