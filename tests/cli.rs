mod common;

use common::*;
use std::fs;

fn refused(args: &[&str], expected: &str) {
    let folder = scratch(&format!(
        "refused_{}",
        args.join("_").replace(['-', '.', '/'], "")
    ));
    let good = glade(&["prim", "rpair", "-o", "out"], &folder);
    assert!(good.status.success());
    let before = fs::read(folder.join("out/rpair.gds")).unwrap();
    let spice_before = fs::read(folder.join("out/rpair.spice")).unwrap();

    let mut command: Vec<&str> = args.to_vec();
    if !args.contains(&"-o") {
        command.extend_from_slice(&["-o", "out"]);
    }
    let run = glade(&command, &folder);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(2), "{args:?}: {stderr}");
    assert_eq!(stderr.trim_end().lines().count(), 1, "{args:?}: {stderr}");
    assert!(stderr.contains(expected), "{args:?}: {stderr}");
    assert!(run.stdout.is_empty());
    assert_eq!(
        fs::read(folder.join("out/rpair.gds")).unwrap(),
        before,
        "{args:?} touched the views"
    );
    assert_eq!(
        fs::read(folder.join("out/rpair.spice")).unwrap(),
        spice_before
    );
    let leftovers: Vec<_> = fs::read_dir(&folder)
        .unwrap()
        .filter_map(|e| e.ok())
        .map(|e| e.file_name())
        .collect();
    assert_eq!(leftovers.len(), 1, "{leftovers:?}");
}

#[test]
fn width_off_the_grid() {
    refused(
        &["prim", "rpair", "--w", "0.501"],
        "0.501 um is off the 5 nm grid",
    );
    refused(
        &["prim", "rpair", "--w", "0.499"],
        "0.499 um is off the 5 nm grid",
    );
}

#[test]
fn length_off_the_grid() {
    refused(
        &["prim", "rpair", "--l", "6.001"],
        "6.001 um is off the 5 nm grid",
    );
    refused(
        &["prim", "rpair", "--l", "5.999"],
        "5.999 um is off the 5 nm grid",
    );
}

#[test]
fn unknown_device() {
    refused(
        &["prim", "rpair", "--dev", "nokit"],
        "unknown device 'nokit'",
    );
}

#[test]
fn zero_fingers() {
    refused(&["prim", "rpair", "--fingers", "0"], "at least 2 fingers");
}

#[test]
fn odd_fingers() {
    refused(&["prim", "rpair", "--fingers", "3"], "--fingers 3 is odd");
}

#[test]
fn negative_dummies() {
    refused(
        &["prim", "rpair", "--dummies", "-1"],
        "--dummies -1 is negative",
    );
}

#[test]
fn narrow_or_short_resistor() {
    refused(
        &["prim", "rpair", "--w", "0.495"],
        "below the minimum of 0.5 um",
    );
    refused(
        &["prim", "rpair", "--l", "0.495"],
        "below the minimum of 0.5 um",
    );
}

#[test]
fn garbled_values() {
    refused(&["prim", "rpair", "--w", "half"], "'half' is not a length");
    refused(
        &["prim", "rpair", "--fingers", "four"],
        "'four' is not a whole number",
    );
    refused(&["prim", "rpair", "--fingers"], "needs a value");
    refused(&["prim", "rpair", "--size", "2"], "unknown option '--size'");
    refused(
        &["prim", "rpair", "--w", "0.5", "--w", "0.6"],
        "given twice",
    );
    refused(&["prim", "nokit"], "unknown primitive 'nokit'");
    refused(
        &["prim", "guard", "--kind", "nokit"],
        "unknown guard ring kind 'nokit'",
    );
    refused(&["prim", "guard"], "--kind p or --kind n is required");
    refused(
        &["prim", "guard", "--kind", "n", "--h", "1.095"],
        "--h 1.095 um is outside",
    );
    refused(
        &["prim", "guard", "--kind", "p", "--w", "0.995"],
        "--w 0.995 um is outside",
    );
}

#[test]
fn output_path_is_a_file() {
    let folder = scratch("output_file");
    fs::write(folder.join("taken"), "a file").unwrap();
    let run = glade(&["prim", "rpair", "-o", "taken"], &folder);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(2), "{stderr}");
    assert_eq!(stderr.trim_end().lines().count(), 1);
    assert!(
        stderr.contains("output path taken is an existing file"),
        "{stderr}"
    );
    assert_eq!(fs::read_to_string(folder.join("taken")).unwrap(), "a file");
    let run = glade(&["prim", "guard", "--kind", "p", "-o", "taken"], &folder);
    assert_eq!(run.status.code(), Some(2));
}

#[test]
fn rerun_replaces_the_views() {
    let folder = scratch("rerun");
    assert!(
        glade(&["prim", "rpair", "--fingers", "2", "-o", "out"], &folder)
            .status
            .success()
    );
    let small = fs::read(folder.join("out/rpair.gds")).unwrap();
    fs::write(folder.join("out/stale.txt"), "old").unwrap();
    assert!(
        glade(&["prim", "rpair", "--fingers", "4", "-o", "out"], &folder)
            .status
            .success()
    );
    assert_ne!(fs::read(folder.join("out/rpair.gds")).unwrap(), small);
    assert!(!folder.join("out/stale.txt").exists());
    let names: Vec<_> = fs::read_dir(&folder)
        .unwrap()
        .filter_map(|e| e.ok())
        .map(|e| e.file_name())
        .collect();
    assert_eq!(names.len(), 1, "{names:?}");
}

#[test]
fn example_command_writes_three_views() {
    let folder = scratch("example");
    let run = glade(
        &[
            "prim",
            "rpair",
            "--dev",
            "rppd",
            "--w",
            "0.5",
            "--l",
            "6",
            "--fingers",
            "4",
            "--dummies",
            "1",
            "-o",
            "build/rpair",
        ],
        &folder,
    );
    assert!(run.status.success());
    for view in ["rpair.spice", "rpair.gds", "rpair.lef"] {
        assert!(folder.join("build/rpair").join(view).is_file(), "{view}");
    }
    let run = glade(&["prim", "guard", "--kind", "p"], &folder);
    assert!(run.status.success());
    for view in ["guard_p.spice", "guard_p.gds", "guard_p.lef"] {
        assert!(folder.join("build/guard_p").join(view).is_file(), "{view}");
    }
}

#[test]
fn build_is_repeatable() {
    let folder = scratch("repeatable");
    assert!(glade(&["prim", "rpair", "-o", "one"], &folder)
        .status
        .success());
    assert!(glade(&["prim", "rpair", "-o", "two"], &folder)
        .status
        .success());
    for view in ["rpair.spice", "rpair.gds", "rpair.lef"] {
        assert_eq!(
            fs::read(folder.join("one").join(view)).unwrap(),
            fs::read(folder.join("two").join(view)).unwrap(),
            "{view}"
        );
    }
}

#[test]
fn refused_cell_sizes() {
    refused(
        &["prim", "inverter-pair", "--wn", "0.295"],
        "--wn 0.295 um is outside",
    );
    refused(
        &["prim", "inverter-pair", "--wp", "0.601"],
        "0.601 um is off the 5 nm grid",
    );
    refused(
        &["prim", "delay", "--wn-aux", "0.145"],
        "--wn-aux: sg13_lv_nmos width 0.145 um is below the minimum of 0.15 um",
    );
    refused(
        &["prim", "delay", "--wn-aux", "0.35"],
        "--wn-aux 0.35 um is wider than --wn 0.3 um",
    );
    refused(
        &["prim", "delay", "--wp", "0.25"],
        "--wp 0.25 um is outside",
    );
    refused(&["prim", "delay", "--wl", "0.2"], "unknown option '--wl'");
    refused(
        &["prim", "mirror", "--fingers", "6"],
        "--fingers 6 is no multiple of 4",
    );
    refused(
        &["prim", "mirror", "--dummies", "-1"],
        "--dummies -1 is negative",
    );
    refused(
        &["prim", "mirror", "--l", "0.125"],
        "length 0.125 um is below the minimum of 0.13 um",
    );
    refused(&["prim", "mirror", "--w", "0.295"], "--w 0.295 um is below");
}

#[test]
fn issue_commands_write_their_views() {
    let folder = scratch("issue_commands");
    for (args, name) in [
        (
            vec!["prim", "inverter-pair", "--wn", "0.3", "--wp", "0.6"],
            "inverter_pair",
        ),
        (
            vec![
                "prim",
                "mirror",
                "--w",
                "1",
                "--l",
                "0.5",
                "--fingers",
                "4",
                "--dummies",
                "1",
            ],
            "mirror",
        ),
        (vec!["prim", "guard", "--kind", "n"], "guard_n"),
        (
            vec![
                "prim",
                "mos",
                "--dev",
                "sg13_lv_pmos",
                "--w",
                "0.295",
                "--ng",
                "2",
            ],
            "lv_pmos",
        ),
        (
            vec![
                "prim", "delay", "--wn", "0.3", "--wp", "0.6", "--wn-aux", "0.15", "--wp-aux",
                "0.3",
            ],
            "delay_cell",
        ),
    ] {
        let run = glade(&args, &folder);
        assert!(
            run.status.success(),
            "{args:?}: {}",
            String::from_utf8_lossy(&run.stderr)
        );
        for view in ["spice", "gds", "lef"] {
            assert!(
                folder
                    .join("build")
                    .join(name)
                    .join(format!("{name}.{view}"))
                    .is_file(),
                "{name}.{view}"
            );
        }
    }
}

#[test]
fn refused_transistors() {
    refused(
        &["prim", "mos"],
        "--dev sg13_lv_nmos or --dev sg13_lv_pmos is required",
    );
    refused(&["prim", "mos", "--dev", "nokit"], "unknown device 'nokit'");
    refused(
        &["prim", "mos", "--dev", "rppd"],
        "rppd is not a transistor",
    );
    refused(
        &["prim", "mos", "--dev", "sg13_lv_nmos", "--w", "0.145"],
        "width 0.145 um is below the minimum of 0.15 um",
    );
    refused(
        &["prim", "mos", "--dev", "sg13_lv_pmos", "--l", "0.125"],
        "length 0.125 um is below the minimum of 0.13 um",
    );
    refused(
        &["prim", "mos", "--dev", "sg13_lv_nmos", "--ng", "0"],
        "needs at least one finger",
    );
    refused(
        &["prim", "mos", "--dev", "sg13_lv_nmos", "--w", "0.2951"],
        "0.2951 um is off the 5 nm grid",
    );
}
