use crate::block::{delay, ring};
use crate::error::{Field, ParamError};
use crate::layout::Library;
use crate::netlist::Subckt;
use crate::output::{self, Views};
use crate::pdk::Device;
use crate::prim::mos::Mos;
use crate::prim::{guard, inverter_pair, mirror, rpair};
use crate::sizing::{self, Cause, Ring};
use crate::units::Nm;
use crate::{input, Error};
use clap::error::ErrorKind;
use clap::{Arg, ArgMatches, Command};
use std::ffi::OsString;
use std::path::{Path, PathBuf};

/// The example commands of the README, by primitive, and of size.
const EXAMPLES: [(&str, &[&str]); 8] = [
    (
        "rpair",
        &["glade prim rpair --dev rppd --w 0.5 --l 6 --fingers 4 --dummies 1 -o build/rpair"],
    ),
    (
        "guard",
        &[
            "glade prim guard --kind p [--w 5 --h 5] [-o build/guard_p]",
            "glade prim guard --kind n [--w 5 --h 5] [-o build/guard_n]",
        ],
    ),
    (
        "mos",
        &["glade prim mos --dev sg13_lv_nmos --w 1 --l 0.5 --ng 4 [-o build/lv_nmos]"],
    ),
    (
        "inverter-pair",
        &["glade prim inverter-pair --wn 0.3 --wp 0.6 [-o build/inverter_pair]"],
    ),
    (
        "mirror",
        &["glade prim mirror --w 1 --l 0.5 --fingers 4 --dummies 1 [-o build/mirror]"],
    ),
    (
        "delay",
        &[
            "glade prim delay --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3 [--name delay_cell] [-o build/delay_cell]",
            "glade prim delay --wn 1.2 --wp 2.4 --wn-aux 0.6 --wp-aux 1.2 --name delay_cell_x4 [-o build/delay_cell_x4]",
        ],
    ),
    (
        "ring",
        &[
            "glade prim ring --stages 15 --wn 0.3 --wp 0.6 --wn-aux 0.15 --wp-aux 0.3 [--name ring] [-o build/ring]",
            "glade prim ring --stages 15 --wn 2.4 --wp 4.8 --wn-aux 1.2 --wp-aux 2.4 --name vco_ring [-o build/vco_ring]",
        ],
    ),
    ("size", &["glade size --noise 5.5n --fmid 220M"]),
];

fn examples(wanted: impl Fn(&str) -> bool) -> String {
    let lines: Vec<String> = EXAMPLES
        .iter()
        .filter(|(command, _)| wanted(command))
        .flat_map(|(_, lines)| lines.iter().map(|line| format!("  {line}")))
        .collect();
    let heading = if lines.len() == 1 {
        "Example"
    } else {
        "Examples"
    };
    format!("{heading}:\n{}", lines.join("\n"))
}

fn length(name: &'static str, default: &'static str, help: &'static str) -> Arg {
    Arg::new(name)
        .long(name)
        .value_name("um")
        .default_value(default)
        .allow_negative_numbers(true)
        .help(help)
}

fn count(name: &'static str, default: &'static str, help: &'static str) -> Arg {
    Arg::new(name)
        .long(name)
        .value_name("count")
        .default_value(default)
        .allow_negative_numbers(true)
        .help(help)
}

fn out(default: &str) -> Arg {
    Arg::new("out")
        .short('o')
        .long("out")
        .value_name("folder")
        .value_parser(clap::value_parser!(OsString))
        .help(format!("output folder [default: {default}]"))
}

fn quantity(name: &'static str, unit: &'static str, help: &'static str) -> Arg {
    Arg::new(name)
        .long(name)
        .value_name(unit)
        .required(true)
        .allow_hyphen_values(true)
        .help(help)
}

fn primitive(name: &'static str, about: &'static str) -> Command {
    Command::new(name)
        .about(about)
        .after_help(examples(|command| command == name))
}

pub fn command() -> Command {
    let rpair = primitive(
        "rpair",
        "Interdigitated rppd resistor pair inside a p+ ring",
    )
    .arg(
        Arg::new("dev")
            .long("dev")
            .value_name("device")
            .default_value("rppd")
            .help("resistor device"),
    )
    .arg(length("w", "0.5", "width of one finger"))
    .arg(length("l", "6", "length of one finger"))
    .arg(count("fingers", "4", "fingers of each resistor, even"))
    .arg(count(
        "dummies",
        "1",
        "dummy fingers at each end of the row",
    ))
    .arg(out("build/rpair"));
    let guard = primitive("guard", "Closed p+ or n+ guard ring")
        .arg(
            Arg::new("kind")
                .long("kind")
                .value_name("p|n")
                .required(true)
                .help("p+ substrate ring on vss or n+ ring in NWell on vdd"),
        )
        .arg(length(
            "w",
            guard::DEFAULT_INNER_WIDTH,
            "width of the opening inside the Activ",
        ))
        .arg(length(
            "h",
            guard::DEFAULT_INNER_HEIGHT,
            "height of the opening inside the Activ",
        ))
        .arg(out("build/guard_p or build/guard_n"));
    let mos = primitive("mos", "One transistor with its body tap")
        .arg(
            Arg::new("dev")
                .long("dev")
                .value_name("device")
                .required(true)
                .help("sg13_lv_nmos or sg13_lv_pmos"),
        )
        .arg(length("w", "1", "width of one finger"))
        .arg(length("l", "0.13", "gate length"))
        .arg(count("ng", "1", "number of fingers"))
        .arg(out("build/lv_nmos or build/lv_pmos"));
    let inverter_pair = primitive("inverter-pair", "Two inverters sharing vdd and vss rails")
        .arg(length("wn", "0.3", "NMOS width"))
        .arg(length("wp", "0.6", "PMOS width"))
        .arg(out("build/inverter_pair"));
    let mirror = primitive("mirror", "NMOS current mirror, ABBA interdigitated")
        .arg(length("w", "1", "width of one finger"))
        .arg(length("l", "0.5", "gate length"))
        .arg(count(
            "fingers",
            "4",
            "fingers of each device, a multiple of 4",
        ))
        .arg(count(
            "dummies",
            "1",
            "dummy fingers at each end of the row",
        ))
        .arg(out("build/mirror"));
    let delay = primitive("delay", "Differential delay cell of the ring VCO")
        .arg(length("wn", "0.3", "main NMOS width, split into fingers"))
        .arg(length("wp", "0.6", "main PMOS width, split into fingers"))
        .arg(length(
            "wn-aux",
            "0.15",
            "auxiliary NMOS width, split into fingers",
        ))
        .arg(length(
            "wp-aux",
            "0.3",
            "auxiliary PMOS width, split into fingers",
        ))
        .arg(
            Arg::new("name")
                .long("name")
                .value_name("cell")
                .default_value(delay::CELL)
                .help("name of the cell and its views"),
        )
        .arg(out("build/NAME"));
    let ring = primitive("ring", "Folded ring of delay cells with a start input")
        .arg(count("stages", "15", "delay cells in the loop, odd"))
        .arg(length("wn", "0.3", "main NMOS width of each delay cell"))
        .arg(length("wp", "0.6", "main PMOS width of each delay cell"))
        .arg(length("wn-aux", "0.15", "auxiliary NMOS width of each delay cell"))
        .arg(length("wp-aux", "0.3", "auxiliary PMOS width of each delay cell"))
        .arg(
            Arg::new("name")
                .long("name")
                .value_name("cell")
                .default_value(ring::CELL)
                .help("name of the cell and its views"),
        )
        .arg(out("build/NAME"));
    let prim = Command::new("prim")
        .about("Draw one primitive cell and write its SPICE, GDS and LEF views")
        .subcommand_required(true)
        .after_help(examples(|command| command != "size"))
        .subcommands([rpair, guard, mos, inverter_pair, mirror, delay, ring]);
    let size = Command::new("size")
        .about("Input resistors and ring stages of the VCO for a noise target and an fmid")
        .after_help(examples(|command| command == "size"))
        .arg(quantity(
            "noise",
            "V/sqrt(Hz)",
            "input-referred thermal noise of R1 and R2 at 27 C, with an optional SI suffix",
        ))
        .arg(quantity(
            "fmid",
            "Hz",
            "ring frequency at vin = 0.6 V, with an optional SI suffix",
        ));
    Command::new("glade")
        .about("Analog layout cells for IHP SG13G2")
        .subcommand_required(true)
        .after_help(examples(|_| true))
        .subcommands([prim, size])
}

/// Runs one command line, without the program name. Help text comes back
/// as the report, like the list of written files.
pub fn run<I, T>(args: I) -> Result<String, Error>
where
    I: IntoIterator<Item = T>,
    T: Into<OsString>,
{
    let args: Vec<OsString> = args.into_iter().map(Into::into).collect();
    let matches = match command()
        .try_get_matches_from(std::iter::once(OsString::from("glade")).chain(args.iter().cloned()))
    {
        Ok(matches) => matches,
        Err(error) => return clap_error(&error, &args),
    };
    let prim = match matches.subcommand() {
        Some(("prim", prim)) => prim,
        Some(("size", matches)) => return size(matches),
        _ => unreachable!("clap requires a subcommand"),
    };
    let (name, matches) = prim.subcommand().expect("clap requires a primitive");
    let options = Options {
        command: format!("prim {name}"),
        matches,
        fields: fields(name),
    };
    match name {
        "rpair" => prim_rpair(&options),
        "guard" => prim_guard(&options),
        "mos" => prim_mos(&options),
        "inverter-pair" => prim_inverter_pair(&options),
        "mirror" => prim_mirror(&options),
        "delay" => prim_delay(&options),
        "ring" => prim_ring(&options),
        other => unreachable!("primitive {other} has no drawer"),
    }
}

/// Folds clap's message into one line behind the command's words. The
/// first paragraph is kept, and the usage block and tips are dropped.
fn clap_error(error: &clap::Error, args: &[OsString]) -> Result<String, Error> {
    let text = error.render().to_string();
    if matches!(
        error.kind(),
        ErrorKind::DisplayHelp | ErrorKind::DisplayVersion
    ) {
        return Ok(text);
    }
    let message = text
        .lines()
        .take_while(|line| !line.trim().is_empty())
        .map(|line| line.trim().trim_start_matches("error: "))
        .collect::<Vec<_>>()
        .join(" ");
    let path = command_path(args);
    if path.is_empty() || error.kind() == ErrorKind::MissingSubcommand {
        Err(input(message))
    } else {
        Err(input(format!("{path}: {message}")))
    }
}

/// The subcommand words at the start of the arguments, such as "prim rpair".
fn command_path(args: &[OsString]) -> String {
    let mut command = command();
    let mut words = Vec::new();
    for arg in args {
        let Some(next) = command.find_subcommand(arg).cloned() else {
            break;
        };
        words.push(next.get_name().to_string());
        command = next;
    }
    words.join(" ")
}

/// The option that sets each library field, by command.
fn fields(command: &str) -> &'static [(Field, &'static str)] {
    match command {
        "rpair" => &[
            (Field::Device, "dev"),
            (Field::Width, "w"),
            (Field::Length, "l"),
            (Field::Fingers, "fingers"),
            (Field::Dummies, "dummies"),
        ],
        "guard" => &[
            (Field::Kind, "kind"),
            (Field::InnerWidth, "w"),
            (Field::InnerHeight, "h"),
        ],
        "mos" => &[
            (Field::Device, "dev"),
            (Field::Width, "w"),
            (Field::Length, "l"),
            (Field::Fingers, "ng"),
        ],
        "inverter-pair" => &[(Field::Wn, "wn"), (Field::Wp, "wp")],
        "mirror" => &[
            (Field::Width, "w"),
            (Field::Length, "l"),
            (Field::Fingers, "fingers"),
            (Field::Dummies, "dummies"),
        ],
        "delay" => &[
            (Field::Wn, "wn"),
            (Field::Wp, "wp"),
            (Field::WnAux, "wn-aux"),
            (Field::WpAux, "wp-aux"),
            (Field::Name, "name"),
        ],
        "ring" => &[
            (Field::Stages, "stages"),
            (Field::Wn, "wn"),
            (Field::Wp, "wp"),
            (Field::WnAux, "wn-aux"),
            (Field::WpAux, "wp-aux"),
            (Field::Name, "name"),
        ],
        _ => &[],
    }
}

struct Options<'a> {
    command: String,
    matches: &'a ArgMatches,
    fields: &'static [(Field, &'static str)],
}

impl Options<'_> {
    fn text(&self, key: &str) -> String {
        self.matches
            .get_one::<String>(key)
            .cloned()
            .unwrap_or_default()
    }

    /// A refused value, as `prim CMD: --OPTION VALUE: cause`.
    fn refusal(&self, key: &str, cause: impl std::fmt::Display) -> Error {
        let text = self.text(key);
        let value = if text.is_empty() { "''" } else { &text };
        input(format!("{}: --{key} {value}: {cause}", self.command))
    }

    fn length(&self, key: &str) -> Result<Nm, Error> {
        Nm::parse_um(&self.text(key)).map_err(|e| self.refusal(key, e))
    }

    fn count(&self, key: &str) -> Result<i64, Error> {
        let text = self.text(key);
        text.trim()
            .parse::<i64>()
            .map_err(|_| self.refusal(key, format!("'{text}' is not a whole number")))
    }

    fn device(&self) -> Result<Device, Error> {
        self.text("dev").parse().map_err(|e| self.refused(e))
    }

    fn out(&self, default: &str) -> PathBuf {
        self.matches
            .get_one::<OsString>("out")
            .map(PathBuf::from)
            .unwrap_or_else(|| PathBuf::from(default))
    }

    /// The option of a field, or the field's own name where the command has
    /// no option for it.
    fn option(&self, field: Field) -> &'static str {
        self.fields
            .iter()
            .find(|(known, _)| *known == field)
            .map_or(field.name(), |(_, option)| option)
    }

    fn refused(&self, error: ParamError) -> Error {
        let cause = error
            .cause
            .render(|field| format!("--{}", self.option(field)));
        self.refusal(self.option(error.field), cause)
    }
}

fn report(paths: &[PathBuf]) -> String {
    paths
        .iter()
        .map(|p| format!("wrote {}\n", p.display()))
        .collect()
}

fn write_one(out: &Path, layout: &Library, schematic: &Subckt) -> Result<String, Error> {
    let written = output::write_views(
        out,
        &[Views {
            layout,
            subckts: vec![schematic],
        }],
    )?;
    Ok(report(&written))
}

fn prim_rpair(options: &Options) -> Result<String, Error> {
    let device = options.device()?;
    let width = options.length("w")?;
    let length = options.length("l")?;
    let fingers = options.count("fingers")?;
    let dummies = options.count("dummies")?;
    let out = options.out("build/rpair");
    let params = rpair::Params::new(device, width, length, fingers, dummies)
        .map_err(|e| options.refused(e))?;
    write_one(&out, &rpair::layout(&params), &rpair::schematic(&params))
}

fn prim_guard(options: &Options) -> Result<String, Error> {
    let kind: guard::Kind = options
        .text("kind")
        .parse()
        .map_err(|e| options.refused(e))?;
    let width = options.length("w")?;
    let height = options.length("h")?;
    let out = options.out(&format!("build/{}", kind.cell_name()));
    let params = guard::Params::new(kind, width, height).map_err(|e| options.refused(e))?;
    write_one(&out, &guard::layout(&params), &guard::schematic(&params))
}

fn prim_mos(options: &Options) -> Result<String, Error> {
    let device = options.device()?;
    let width = options.length("w")?;
    let length = options.length("l")?;
    let fingers = options.count("ng")?;
    let mos = Mos::new(device, width, length, fingers).map_err(|e| options.refused(e))?;
    let out = options.out(&format!("build/{}", mos.cell_name()));
    write_one(&out, &mos.layout(), &mos.schematic())
}

fn prim_inverter_pair(options: &Options) -> Result<String, Error> {
    let wn = options.length("wn")?;
    let wp = options.length("wp")?;
    let out = options.out("build/inverter_pair");
    let params = inverter_pair::Params::new(wn, wp).map_err(|e| options.refused(e))?;
    write_one(
        &out,
        &inverter_pair::layout(&params),
        &inverter_pair::schematic(&params),
    )
}

fn prim_mirror(options: &Options) -> Result<String, Error> {
    let width = options.length("w")?;
    let length = options.length("l")?;
    let fingers = options.count("fingers")?;
    let dummies = options.count("dummies")?;
    let out = options.out("build/mirror");
    let params =
        mirror::Params::new(width, length, fingers, dummies).map_err(|e| options.refused(e))?;
    write_one(&out, &mirror::layout(&params), &mirror::schematic(&params))
}

fn prim_delay(options: &Options) -> Result<String, Error> {
    let wn = options.length("wn")?;
    let wp = options.length("wp")?;
    let wn_aux = options.length("wn-aux")?;
    let wp_aux = options.length("wp-aux")?;
    let params = delay::Params::new(&options.text("name"), wn, wp, wn_aux, wp_aux)
        .map_err(|e| options.refused(e))?;
    let out = options.out(&format!("build/{}", params.name));
    write_one(&out, &delay::layout(&params), &delay::schematic(&params))
}

fn prim_ring(options: &Options) -> Result<String, Error> {
    let stages = options.count("stages")?;
    let wn = options.length("wn")?;
    let wp = options.length("wp")?;
    let wn_aux = options.length("wn-aux")?;
    let wp_aux = options.length("wp-aux")?;
    let params = ring::Params::new(&options.text("name"), stages, wn, wp, wn_aux, wp_aux)
        .map_err(|e| options.refused(e))?;
    let out = options.out(&format!("build/{}", params.name));
    write_one(&out, &ring::layout(&params), &ring::schematic(&params))
}

fn size(matches: &ArgMatches) -> Result<String, Error> {
    let options = Options {
        command: "size".to_string(),
        matches,
        fields: &[],
    };
    let quantity = |key: &str| {
        sizing::parse_si(&options.text(key)).map_err(|e| options.refusal(key, e))
    };
    let noise = quantity("noise")?;
    let fmid = quantity("fmid")?;

    let ring = Ring::study().map_err(|e| Error::Failed(format!("size: {e}")))?;
    match sizing::size(ring, noise, fmid) {
        Ok(sizing) => Ok(sizing.to_string()),
        Err(refusal) => {
            let key = match refusal.cause() {
                Cause::Noise => "noise",
                Cause::Fmid => "fmid",
            };
            Err(options.refusal(key, refusal))
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Every option named for a field is an option of its command.
    #[test]
    fn field_options_exist() {
        let glade = command();
        let prim = glade.find_subcommand("prim").unwrap();
        for primitive in prim.get_subcommands() {
            let name = primitive.get_name();
            let table = fields(name);
            assert!(!table.is_empty(), "prim {name} maps no field");
            for (field, option) in table {
                assert!(
                    primitive
                        .get_arguments()
                        .any(|arg| arg.get_long() == Some(option)),
                    "prim {name}: {field:?} maps to --{option}, which it lacks"
                );
            }
        }
        assert!(fields("nokit").is_empty());
    }

    fn refusal(args: &[&str]) -> String {
        match run(args.iter().copied()) {
            Err(Error::Input(message)) => message,
            other => panic!("{args:?}: {other:?}"),
        }
    }

    #[test]
    fn messages_name_the_option_and_its_value() {
        let cases: [(&[&str], &str); 6] = [
            (
                &["prim", "delay", "--wn-aux", "0.145", "-o", "/nonexistent/out"],
                "prim delay: --wn-aux 0.145: 0.145 um is below the 0.15 um minimum of sg13_lv_nmos width",
            ),
            (
                &["prim", "delay", "--wp-aux", "0.605"],
                "prim delay: --wp-aux 0.605: 0.605 um is wider than --wp 0.6 um",
            ),
            (
                &["prim", "mos", "--dev", "sg13_lv_nmos", "--ng", "0"],
                "prim mos: --ng 0: 0 is below 1, the fewest fingers of sg13_lv_nmos",
            ),
            (
                &["prim", "guard", "--kind", "p", "--h", "0.995"],
                "prim guard: --h 0.995: 0.995 um is below the 1 um minimum of the opening of guard_p",
            ),
            (
                &["prim", "rpair", "--w", ""],
                "prim rpair: --w '': '' is not a length in micrometres",
            ),
            (
                &["prim", "mirror", "--dummies", "1x"],
                "prim mirror: --dummies 1x: '1x' is not a whole number",
            ),
        ];
        for (args, message) in cases {
            assert_eq!(refusal(args), message);
        }
    }
}
