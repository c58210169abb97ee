use crate::pdk::Device;
use crate::units::Nm;
use std::fmt::Write as _;
use std::path::Path;

#[derive(Debug, Clone, PartialEq)]
pub enum Target {
    /// A kit device, with the kit's parameter names.
    Device {
        device: Device,
        params: Vec<(String, String)>,
    },
    /// A subcircuit of the project; it never carries a multiplier.
    Subckt(String),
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

    pub fn add_subckt(&mut self, name: &str, subckt: &Subckt, nets: &[&str]) {
        assert_eq!(
            nets.len(),
            subckt.ports.len(),
            "{name}: port count of {}",
            subckt.name
        );
        self.instances.push(Instance {
            name: name.to_string(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            target: Target::Subckt(subckt.name.clone()),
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
                    writeln!(text, "{name} {} {subckt}", instance.nets.join(" ")).unwrap();
                }
            }
        }
        writeln!(text, ".ends {}", self.name).unwrap();
        text
    }
}

/// A SPICE file: the subcircuits in order, leaves first.
pub fn to_spice_file(title: &str, subckts: &[&Subckt]) -> String {
    let mut text = format!("* {title}\n");
    for subckt in subckts {
        text.push('\n');
        text.push_str(&subckt.to_spice());
    }
    text
}

pub fn write(path: &Path, title: &str, subckts: &[&Subckt]) -> Result<(), String> {
    std::fs::write(path, to_spice_file(title, subckts))
        .map_err(|e| format!("cannot write {}: {e}", path.display()))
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
        let leaf = Subckt::new("leaf", &["a", "b"]);
        let mut top = Subckt::new("top", &["a", "b"]);
        top.add_subckt("U1", &leaf, &["a", "b"]);
        top.add_subckt("X2", &leaf, &["b", "a"]);
        top.add_subckt("x3", &leaf, &["a", "a"]);
        let text = top.to_spice();
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[1..4], ["XU1 a b leaf", "X2 b a leaf", "x3 a a leaf"]);
    }

    #[test]
    #[should_panic]
    fn terminal_count_is_checked() {
        let mut cell = Subckt::new("bad", &["a"]);
        cell.add_device("R1", Device::Rppd, &["a", "vss"], &[]);
    }
}
