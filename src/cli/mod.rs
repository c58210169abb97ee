use crate::block::delay;
use crate::layout::Library;
use crate::netlist::Subckt;
use crate::output::{self, Views};
use crate::pdk::Device;
use crate::prim::mos::Mos;
use crate::prim::{guard, inverter_pair, mirror, rpair};
use crate::units::Nm;
use crate::{input, Error};
use std::path::{Path, PathBuf};

const USAGE: &str =
    "usage: glade prim rpair|guard|mos|inverter-pair|mirror|delay [--option value ...] [-o folder]";

/// Options of one command, each given at most once.
struct Options {
    command: String,
    values: Vec<(String, String)>,
    used: Vec<String>,
}

impl Options {
    fn parse(command: &str, args: &[String], known: &[&str]) -> Result<Options, Error> {
        let mut values: Vec<(String, String)> = Vec::new();
        let mut index = 0;
        while index < args.len() {
            let flag = &args[index];
            let key = match flag.as_str() {
                "-o" => "out".to_string(),
                _ => match flag.strip_prefix("--") {
                    Some(key) if !key.is_empty() => key.to_string(),
                    _ => return Err(input(format!("{command}: unexpected argument '{flag}'"))),
                },
            };
            if !known.contains(&key.as_str()) {
                return Err(input(format!(
                    "{command}: unknown option '{flag}'; options are --{}",
                    known.join(", --")
                )));
            }
            if values.iter().any(|(k, _)| *k == key) {
                return Err(input(format!("{command}: option '{flag}' is given twice")));
            }
            let value = args
                .get(index + 1)
                .filter(|v| *v != "-o" && !v.starts_with("--"))
                .ok_or_else(|| input(format!("{command}: option '{flag}' needs a value")))?;
            values.push((key, value.clone()));
            index += 2;
        }
        Ok(Options {
            command: command.to_string(),
            values,
            used: Vec::new(),
        })
    }

    fn text(&mut self, key: &str) -> Option<String> {
        self.used.push(key.to_string());
        self.values
            .iter()
            .find(|(k, _)| k == key)
            .map(|(_, v)| v.clone())
    }

    fn length(&mut self, key: &str, default: &str) -> Result<Nm, Error> {
        let text = self.text(key).unwrap_or_else(|| default.to_string());
        Nm::parse_um(&text).map_err(|e| input(format!("{}: --{key}: {e}", self.command)))
    }

    fn count(&mut self, key: &str, default: i64) -> Result<i64, Error> {
        match self.text(key) {
            None => Ok(default),
            Some(text) => text.trim().parse::<i64>().map_err(|_| {
                input(format!(
                    "{}: --{key}: '{text}' is not a whole number",
                    self.command
                ))
            }),
        }
    }

    fn out(&mut self, default: &str) -> PathBuf {
        PathBuf::from(self.text("out").unwrap_or_else(|| default.to_string()))
    }
}

pub fn run(args: &[String]) -> Result<String, Error> {
    let words: Vec<&str> = args.iter().take(2).map(|s| s.as_str()).collect();
    match words.as_slice() {
        ["prim", "rpair"] => prim_rpair(&args[2..]),
        ["prim", "guard"] => prim_guard(&args[2..]),
        ["prim", "inverter-pair"] => prim_inverter_pair(&args[2..]),
        ["prim", "delay"] => prim_delay(&args[2..]),
        ["prim", "mirror"] => prim_mirror(&args[2..]),
        ["prim", "mos"] => prim_mos(&args[2..]),
        ["prim", other] => Err(input(format!("unknown primitive '{other}'; {USAGE}"))),
        ["help"] | ["--help"] | ["-h"] => Ok(format!("{USAGE}\n")),
        _ => Err(input(USAGE)),
    }
}

fn report(paths: &[PathBuf]) -> String {
    paths
        .iter()
        .map(|p| format!("wrote {}\n", p.display()))
        .collect()
}

fn prim_rpair(args: &[String]) -> Result<String, Error> {
    let mut options = Options::parse(
        "prim rpair",
        args,
        &["dev", "w", "l", "fingers", "dummies", "out"],
    )?;
    let device: Device = options
        .text("dev")
        .unwrap_or_else(|| "rppd".to_string())
        .parse()
        .map_err(|e| input(format!("prim rpair: {e}")))?;
    let width = options.length("w", "0.5")?;
    let length = options.length("l", "6")?;
    let fingers = options.count("fingers", 4)?;
    let dummies = options.count("dummies", 1)?;
    let out = options.out("build/rpair");
    let params = rpair::Params::new(device, width, length, fingers, dummies)
        .map_err(|e| input(format!("prim rpair: {e}")))?;
    write_one(&out, &rpair::layout(&params), &rpair::schematic(&params))
}

fn prim_guard(args: &[String]) -> Result<String, Error> {
    let mut options = Options::parse("prim guard", args, &["kind", "w", "h", "out"])?;
    let kind = options
        .text("kind")
        .ok_or_else(|| input("prim guard: --kind p or --kind n is required"))?;
    let kind: guard::Kind = kind
        .parse()
        .map_err(|e| input(format!("prim guard: {e}")))?;
    let width = options.length("w", guard::DEFAULT_INNER_WIDTH)?;
    let height = options.length("h", guard::DEFAULT_INNER_HEIGHT)?;
    let out = options.out(&format!("build/{}", kind.cell_name()));
    let params =
        guard::Params::new(kind, width, height).map_err(|e| input(format!("prim guard: {e}")))?;
    write_one(&out, &guard::layout(&params), &guard::schematic(&params))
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

fn prim_inverter_pair(args: &[String]) -> Result<String, Error> {
    let mut options = Options::parse("prim inverter-pair", args, &["wn", "wp", "out"])?;
    let wn = options.length("wn", "0.3")?;
    let wp = options.length("wp", "0.6")?;
    let out = options.out("build/inverter_pair");
    let params = inverter_pair::Params::new(wn, wp)
        .map_err(|e| input(format!("prim inverter-pair: {e}")))?;
    write_one(
        &out,
        &inverter_pair::layout(&params),
        &inverter_pair::schematic(&params),
    )
}

fn prim_delay(args: &[String]) -> Result<String, Error> {
    let mut options = Options::parse("prim delay", args, &["wn", "wp", "wn-aux", "wp-aux", "out"])?;
    let wn = options.length("wn", "0.3")?;
    let wp = options.length("wp", "0.6")?;
    let wn_aux = options.length("wn-aux", "0.15")?;
    let wp_aux = options.length("wp-aux", "0.3")?;
    let out = options.out("build/delay_cell");
    let params = delay::Params::new(wn, wp, wn_aux, wp_aux)
        .map_err(|e| input(format!("prim delay: {e}")))?;
    write_one(&out, &delay::layout(&params), &delay::schematic(&params))
}

fn prim_mirror(args: &[String]) -> Result<String, Error> {
    let mut options = Options::parse(
        "prim mirror",
        args,
        &["w", "l", "fingers", "dummies", "out"],
    )?;
    let width = options.length("w", "1")?;
    let length = options.length("l", "0.5")?;
    let fingers = options.count("fingers", 4)?;
    let dummies = options.count("dummies", 1)?;
    let out = options.out("build/mirror");
    let params = mirror::Params::new(width, length, fingers, dummies)
        .map_err(|e| input(format!("prim mirror: {e}")))?;
    write_one(&out, &mirror::layout(&params), &mirror::schematic(&params))
}

fn prim_mos(args: &[String]) -> Result<String, Error> {
    let mut options = Options::parse("prim mos", args, &["dev", "w", "l", "ng", "out"])?;
    let device: Device = options
        .text("dev")
        .ok_or_else(|| input("prim mos: --dev sg13_lv_nmos or --dev sg13_lv_pmos is required"))?
        .parse()
        .map_err(|e| input(format!("prim mos: {e}")))?;
    let width = options.length("w", "1")?;
    let length = options.length("l", "0.13")?;
    let fingers = options.count("ng", 1)?;
    let mos =
        Mos::new(device, width, length, fingers).map_err(|e| input(format!("prim mos: {e}")))?;
    let out = options.out(&format!("build/{}", mos.cell_name()));
    write_one(&out, &mos.layout(), &mos.schematic())
}
