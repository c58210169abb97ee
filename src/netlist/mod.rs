use crate::pdk::Device;
use crate::units::Nm;
use std::fmt;
use std::fmt::Write as _;
use std::path::Path;
use std::sync::Arc;

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum NetlistError {
    /// Two different subcircuits under one name in one hierarchy.
    TwoSubcktsOneName(String),
}

impl fmt::Display for NetlistError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            NetlistError::TwoSubcktsOneName(name) => {
                write!(f, "two different subcircuits are named {name}")
            }
        }
    }
}

impl std::error::Error for NetlistError {}

#[derive(Debug, Clone, PartialEq)]
pub enum Target {
    /// A kit device, with the kit's parameter names.
    Device {
        device: Device,
        params: Vec<(String, String)>,
    },
    /// A subcircuit of the project; it never carries a multiplier.
    Subckt(Arc<Subckt>),
}

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub target: Target,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

pub fn length_param(value: Nm) -> String {
    format!("{}u", value)
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            instances: Vec::new(),
        }
    }

    pub fn add_device(
        &mut self,
        name: &str,
        device: Device,
        nets: &[&str],
        params: &[(&str, String)],
    ) {
        assert_eq!(
            nets.len(),
            device.terminals().len(),
            "{name}: {} takes {} terminals",
            device.model(),
            device.terminals().len()
        );
        self.instances.push(Instance {
            name: name.to_string(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            target: Target::Device {
                device,
                params: params
                    .iter()
                    .map(|(k, v)| (k.to_string(), v.clone()))
                    .collect(),
            },
        });
    }

    pub fn add_subckt(&mut self, name: &str, subckt: Arc<Subckt>, nets: &[&str]) {
        assert_eq!(
            nets.len(),
            subckt.ports.len(),
            "{name}: port count of {}",
            subckt.name
        );
        self.instances.push(Instance {
            name: name.to_string(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            target: Target::Subckt(subckt),
        });
    }

    pub fn devices(&self) -> impl Iterator<Item = &Instance> {
        self.instances
            .iter()
            .filter(|i| matches!(i.target, Target::Device { .. }))
    }

    pub fn to_spice(&self) -> String {
        let mut text = String::new();
        writeln!(text, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for instance in &self.instances {
            let name = if instance.name.starts_with(['X', 'x']) {
                instance.name.clone()
            } else {
                format!("X{}", instance.name)
            };
            match &instance.target {
                Target::Device { device, params } => {
                    let params: Vec<String> =
                        params.iter().map(|(k, v)| format!("{k}={v}")).collect();
                    writeln!(
                        text,
                        "{name} {} {} {}",
                        instance.nets.join(" "),
                        device.model(),
                        params.join(" ")
                    )
                    .unwrap();
                }
                Target::Subckt(subckt) => {
                    writeln!(text, "{name} {} {}", instance.nets.join(" "), subckt.name).unwrap();
                }
            }
        }
        writeln!(text, ".ends {}", self.name).unwrap();
        text
    }
}

fn gather<'a>(subckt: &'a Subckt, found: &mut Vec<&'a Subckt>) -> Result<(), NetlistError> {
    for instance in &subckt.instances {
        if let Target::Subckt(child) = &instance.target {
            if !found.iter().any(|known| *known == child.as_ref()) {
                gather(child, found)?;
            }
        }
    }
    match found.iter().find(|known| known.name == subckt.name) {
        Some(known) if *known == subckt => Ok(()),
        Some(_) => Err(NetlistError::TwoSubcktsOneName(subckt.name.clone())),
        None => {
            found.push(subckt);
            Ok(())
        }
    }
}

/// A SPICE file: every subcircuit of the hierarchies, leaves first and
/// each once.
pub fn to_spice_file(title: &str, subckts: &[&Subckt]) -> Result<String, NetlistError> {
    let mut found = Vec::new();
    for subckt in subckts {
        gather(subckt, &mut found)?;
    }
    let mut text = format!("* {title}\n");
    for subckt in found {
        text.push('\n');
        text.push_str(&subckt.to_spice());
    }
    Ok(text)
}

pub fn write(path: &Path, title: &str, subckts: &[&Subckt]) -> Result<(), String> {
    let text = to_spice_file(title, subckts).map_err(|e| e.to_string())?;
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_devices_are_x_lines_with_kit_parameters() {
        let mut cell = Subckt::new("pair", &["a", "b", "vss"]);
        cell.add_device(
            "RA1",
            Device::Rppd,
            &["a", "b", "vss"],
            &[
                ("w", length_param(Nm::nm(500))),
                ("l", length_param(Nm::nm(6000))),
                ("b", "0".into()),
            ],
        );
        let text = cell.to_spice();
        assert!(text.contains("XRA1 a b vss rppd w=0.5u l=6u b=0"), "{text}");
        assert!(text.starts_with(".subckt pair a b vss\n"));
        assert!(text.trim_end().ends_with(".ends pair"));
    }

    #[test]
    fn instance_names_get_exactly_one_x() {
        let leaf = Arc::new(Subckt::new("leaf", &["a", "b"]));
        let mut top = Subckt::new("top", &["a", "b"]);
        top.add_subckt("U1", leaf.clone(), &["a", "b"]);
        top.add_subckt("X2", leaf.clone(), &["b", "a"]);
        top.add_subckt("x3", leaf, &["a", "a"]);
        let text = top.to_spice();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[1..4], ["XU1 a b leaf", "X2 b a leaf", "x3 a a leaf"]);
    }

    fn inverter() -> Subckt {
        let mut cell = Subckt::new("inv", &["a", "y", "vdd", "vss"]);
        let size = || {
            [
                ("w", length_param(Nm::nm(300))),
                ("l", length_param(Nm::nm(130))),
            ]
        };
        cell.add_device("MN", Device::LvNmos, &["y", "a", "vss", "vss"], &size());
        cell.add_device("MP", Device::LvPmos, &["y", "a", "vdd", "vdd"], &size());
        cell
    }

    #[test]
    fn every_subcircuit_is_written_once_leaves_first() {
        let leaf = Arc::new(inverter());
        let mut pair = Subckt::new("pair", &["a", "y", "vdd", "vss"]);
        pair.add_subckt("I1", leaf.clone(), &["a", "m", "vdd", "vss"]);
        pair.add_subckt("I2", leaf.clone(), &["m", "y", "vdd", "vss"]);
        let pair = Arc::new(pair);
        let mut top = Subckt::new("top", &["a", "y", "vdd", "vss"]);
        top.add_subckt("P1", pair.clone(), &["a", "m", "vdd", "vss"]);
        top.add_subckt("P2", pair, &["m", "n", "vdd", "vss"]);
        top.add_subckt("I3", leaf, &["n", "y", "vdd", "vss"]);
        let text = to_spice_file("top", &[&top]).unwrap();
        let heads: Vec<&str> = text
            .lines()
            .filter(|line| line.starts_with(".subckt"))
            .collect();
        assert_eq!(
            heads,
            [
                ".subckt inv a y vdd vss",
                ".subckt pair a y vdd vss",
                ".subckt top a y vdd vss"
            ]
        );
        assert!(text.contains("XP2 m n vdd vss pair\n"), "{text}");
        assert!(!text.to_lowercase().contains("m="), "{text}");
    }

    #[test]
    fn two_subcircuits_under_one_name_are_refused() {
        let mut other = inverter();
        other.ports.reverse();
        for (first, second) in [(inverter(), other.clone()), (other, inverter())] {
            let mut top = Subckt::new("top", &["a", "y", "vdd", "vss"]);
            top.add_subckt("I1", Arc::new(first), &["a", "m", "vdd", "vss"]);
            top.add_subckt("I2", Arc::new(second), &["m", "y", "vdd", "vss"]);
            assert_eq!(
                to_spice_file("top", &[&top]),
                Err(NetlistError::TwoSubcktsOneName("inv".to_string()))
            );
        }
        let mut top = Subckt::new("inv", &["a", "y", "vdd", "vss"]);
        top.add_subckt("I1", Arc::new(inverter()), &["a", "y", "vdd", "vss"]);
        assert!(to_spice_file("inv", &[&top]).is_err());
    }

    #[test]
    #[should_panic]
    fn terminal_count_is_checked() {
        let mut cell = Subckt::new("bad", &["a"]);
        cell.add_device("R1", Device::Rppd, &["a", "vss"], &[]);
    }
}
