mod common;

use common::*;
use glade::sizing::{self, Ring};
use std::collections::BTreeMap;

const NAMES: [&str; 13] = [
    "r1_fingers",
    "r1_joined",
    "r1_ohm",
    "r2_fingers",
    "r2_joined",
    "r2_ohm",
    "stages",
    "stages_exact",
    "fmid_mhz",
    "vring_0v6",
    "vring_1v0",
    "vring_1v0_headroom",
    "noise_nv",
];

/// The printed lines of an accepted run, by name, in the order printed.
fn run(args: &[&str], name: &str) -> Vec<(String, String)> {
    let folder = scratch(name);
    let run = glade(args, &folder);
    assert_eq!(
        run.status.code(),
        Some(0),
        "{args:?}: {}",
        String::from_utf8_lossy(&run.stderr)
    );
    assert!(run.stderr.is_empty(), "{args:?}");
    assert!(snapshot(&folder).is_empty(), "{args:?} wrote files");
    let text = String::from_utf8(run.stdout).unwrap();
    assert!(text.ends_with('\n'), "{text}");
    text.lines()
        .map(|line| {
            let (name, value) = line
                .split_once(" = ")
                .unwrap_or_else(|| panic!("'{line}' is not name = value"));
            assert!(!value.is_empty() && !value.contains(' '), "{line}");
            (name.to_string(), value.to_string())
        })
        .collect()
}

fn number(values: &BTreeMap<String, String>, name: &str) -> f64 {
    values[name]
        .parse()
        .unwrap_or_else(|_| panic!("{name} = {} is no number", values[name]))
}

fn decimals(values: &BTreeMap<String, String>, name: &str) -> usize {
    values[name]
        .split_once('.')
        .map_or(0, |(_, fraction)| fraction.len())
}

#[test]
fn example_prints_every_line() {
    let lines = run(&["size", "--noise", "5n", "--fmid", "200M"], "size_example");
    let names: Vec<&str> = lines.iter().map(|(name, _)| name.as_str()).collect();
    assert_eq!(names, NAMES);
    let values: BTreeMap<String, String> = lines.into_iter().collect();

    // fingers and how they are joined
    let finger = sizing::finger_ohm(sizing::TYPICAL.resistors, sizing::TYPICAL.temp_c);
    let mut ohms = Vec::new();
    for resistor in ["r1", "r2"] {
        let fingers: u32 = values[&format!("{resistor}_fingers")].parse().unwrap();
        assert!((1..=sizing::MOST_FINGERS).contains(&fingers));
        let joined = values[&format!("{resistor}_joined")].as_str();
        let drawn = match joined {
            "series" => finger * fingers as f64,
            "parallel" => finger / fingers as f64,
            other => panic!("{resistor}_joined = {other}"),
        };
        let printed = number(&values, &format!("{resistor}_ohm"));
        assert!(
            (printed - drawn).abs() <= 0.05,
            "{resistor}: {printed} against {drawn}"
        );
        assert_eq!(decimals(&values, &format!("{resistor}_ohm")), 1);
        ohms.push(drawn);
    }
    let (r1, r2) = (ohms[0], ohms[1]);
    assert!((r1 / r2 - sizing::R1_OVER_R2.value()).abs() < 1e-12);

    // noise of the drawn pair, within the target
    let noise = number(&values, "noise_nv");
    let expected = (4.0 * 1.380649e-23 * 300.15 * r1 * (1.0 + r1 / r2)).sqrt() * 1e9;
    assert!(
        (noise - expected).abs() <= 0.005,
        "{noise} against {expected}"
    );
    assert!(expected <= 5.0);
    assert_eq!(decimals(&values, "noise_nv"), 2);

    // stages and the frequency they give
    let stages: u32 = values["stages"].parse().unwrap();
    let exact = number(&values, "stages_exact");
    assert_eq!(stages % 2, 1);
    assert!((sizing::FEWEST_STAGES..=sizing::MOST_STAGES).contains(&stages));
    assert!(stages as f64 <= exact + 0.005 && exact < stages as f64 + 2.0);
    assert_eq!(decimals(&values, "stages_exact"), 2);
    let fmid = number(&values, "fmid_mhz");
    assert!(
        (fmid - 200.0 * exact / stages as f64).abs() <= 0.1,
        "{fmid}"
    );
    assert!(fmid >= 200.0);
    assert_eq!(decimals(&values, "fmid_mhz"), 1);

    // ring voltages
    let mid = number(&values, "vring_0v6");
    let top = number(&values, "vring_1v0");
    let headroom = number(&values, "vring_1v0_headroom");
    assert!(top < mid && mid < sizing::TYPICAL.vdd);
    assert!(headroom >= sizing::headroom_limit() - 0.0005);
    for name in ["vring_0v6", "vring_1v0", "vring_1v0_headroom"] {
        assert_eq!(decimals(&values, name), 3);
    }

    // the same numbers as the library
    let ring = Ring::study().unwrap();
    let sizing = sizing::size(ring, 5e-9, 200e6).unwrap();
    let text: String = NAMES
        .iter()
        .map(|name| format!("{name} = {}\n", values[*name]))
        .collect();
    assert_eq!(text, sizing.to_string());
}

#[test]
fn low_fmid_says_the_stages_are_capped() {
    let lines = run(&["size", "--noise", "5e-9", "--fmid", "1M"], "size_capped");
    let values: BTreeMap<String, String> = lines.iter().cloned().collect();
    assert_eq!(values["stages"], "31");
    assert_eq!(values["stages_capped"], "yes");
    assert!(number(&values, "stages_exact") > 31.0);
    let names: Vec<&str> = lines.iter().map(|(name, _)| name.as_str()).collect();
    let mut expected = NAMES.to_vec();
    expected.insert(7, "stages_capped");
    assert_eq!(names, expected);
}

#[test]
fn suffixes_and_exponents_agree() {
    let suffix = run(&["size", "--noise", "5n", "--fmid", "200M"], "size_suffix");
    let exponent = run(
        &["size", "--noise", "5e-9", "--fmid", "2e8"],
        "size_exponent",
    );
    assert_eq!(suffix, exponent);
}

#[test]
fn help_shows_the_example() {
    for args in [&["help", "size"][..], &["size", "--help"], &["size", "-h"]] {
        let folder = scratch(&format!("size_help_{}", args.join("_")));
        let run = glade(args, &folder);
        assert_eq!(run.status.code(), Some(0), "{args:?}");
        let text = String::from_utf8(run.stdout).unwrap();
        assert!(text.contains("Usage: glade size --noise"), "{text}");
        assert!(text.contains("glade size --noise 5.5n --fmid 220M"), "{text}");
    }
    let folder = scratch("size_help_glade");
    let text = String::from_utf8(glade(&["--help"], &folder).stdout).unwrap();
    assert!(text.contains("glade size --noise 5.5n --fmid 220M"), "{text}");
    let text = String::from_utf8(glade(&["prim", "--help"], &folder).stdout).unwrap();
    assert!(!text.contains("glade size"), "{text}");
}
