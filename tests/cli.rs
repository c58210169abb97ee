mod common;

use common::*;
use std::fs;
use std::path::{Path, PathBuf};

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

fn accepted(args: &[&str], folder: &Path) {
    let run = glade(args, folder);
    assert!(
        run.status.success(),
        "{args:?}: {}",
        String::from_utf8_lossy(&run.stderr)
    );
}

/// Problems with a refused run: its exit code, a stderr of other than one
/// line behind "glade: ", a missing fragment, a temporary name or any output.
fn check_refusal(run: &std::process::Output, code: i32, fragment: &str) -> Vec<String> {
    let stderr = String::from_utf8_lossy(&run.stderr);
    let mut problems = Vec::new();
    if run.status.code() != Some(code) {
        problems.push(format!("exit code {:?}, not {code}", run.status.code()));
    }
    if !stderr.starts_with("glade: ") || stderr.lines().count() != 1 || !stderr.ends_with('\n') {
        problems.push("stderr is not one line behind 'glade: '".to_string());
    }
    if !stderr.contains(fragment) {
        problems.push(format!("no '{fragment}' in the message"));
    }
    if stderr.contains(".tmp-") {
        problems.push("the message names a temporary file".to_string());
    }
    if !run.stdout.is_empty() {
        problems.push(format!(
            "stdout holds {}",
            String::from_utf8_lossy(&run.stdout)
        ));
    }
    problems
        .into_iter()
        .map(|problem| format!("{problem} (stderr: {})", stderr.trim_end()))
        .collect()
}

fn changes(
    before: &std::collections::BTreeMap<PathBuf, Option<Vec<u8>>>,
    after: &std::collections::BTreeMap<PathBuf, Option<Vec<u8>>>,
) -> Vec<String> {
    let mut changes = Vec::new();
    for (path, contents) in before {
        match after.get(path) {
            None => changes.push(format!("{} is gone", path.display())),
            Some(now) if now != contents => changes.push(format!("{} changed", path.display())),
            Some(_) => {}
        }
    }
    for path in after.keys().filter(|path| !before.contains_key(*path)) {
        changes.push(format!("{} is new", path.display()));
    }
    changes
}

/// Views of an earlier rpair run in out/, another cell's folder and a loose
/// file beside them, and the file taken.
fn earlier_run(folder: &Path) {
    accepted(&["prim", "rpair", "-o", "out"], folder);
    accepted(
        &["prim", "guard", "--kind", "p", "-o", "out/guard_p"],
        folder,
    );
    fs::write(folder.join("out/notes.txt"), "guard_p drawn by hand\n").unwrap();
    fs::write(folder.join("taken"), "a file").unwrap();
}

#[test]
fn other_cells_and_files_survive() {
    let folder = scratch("other_cells");
    accepted(
        &["prim", "guard", "--kind", "p", "-o", "build/guard_p"],
        &folder,
    );
    accepted(&["prim", "mirror", "-o", "build/mirror"], &folder);
    fs::write(folder.join("build/notes.txt"), "ring sizes\n").unwrap();
    fs::write(folder.join("build/inverter_pair.spice"), "* loose copy\n").unwrap();
    let before = snapshot(&folder.join("build"));

    accepted(&["prim", "rpair", "-o", "build"], &folder);
    let after = snapshot(&folder.join("build"));
    for (path, contents) in &before {
        assert_eq!(after.get(path), Some(contents), "{}", path.display());
    }
    let added: Vec<_> = after
        .keys()
        .filter(|path| !before.contains_key(*path))
        .collect();
    assert_eq!(
        added,
        [
            Path::new("rpair.gds"),
            Path::new("rpair.lef"),
            Path::new("rpair.spice")
        ]
    );
}

#[test]
fn rerun_replaces_the_views() {
    let folder = scratch("rerun");
    accepted(&["prim", "rpair", "--fingers", "2", "-o", "out"], &folder);
    let small = snapshot(&folder);
    fs::write(folder.join("out/stale.txt"), "old").unwrap();

    accepted(&["prim", "rpair", "--fingers", "4", "-o", "out"], &folder);
    let large = snapshot(&folder);
    for view in ["out/rpair.spice", "out/rpair.gds", "out/rpair.lef"] {
        assert_ne!(small[Path::new(view)], large[Path::new(view)], "{view}");
    }
    assert_eq!(fs::read(folder.join("out/stale.txt")).unwrap(), b"old");
    let names: Vec<_> = large.keys().collect();
    assert_eq!(
        names,
        [
            Path::new("out"),
            Path::new("out/rpair.gds"),
            Path::new("out/rpair.lef"),
            Path::new("out/rpair.spice"),
            Path::new("out/stale.txt")
        ]
    );
}

#[test]
fn refused_call_leaves_views() {
    let folder = scratch("refused_call");
    accepted(&["prim", "rpair", "--fingers", "2", "-o", "out"], &folder);
    fs::write(folder.join("out/stale.txt"), "old").unwrap();
    let before = snapshot(&folder);

    for (args, fragment) in [
        (vec!["--fingers", "3", "-o", "out"], "--fingers 3 is odd"),
        (vec!["--w", "0.501", "-o", "out"], "off the 5 nm grid"),
        (vec!["-o", "out/."], "output path 'out/.' ends in ."),
        (
            vec!["-o", "out/rpair.gds"],
            "output path 'out/rpair.gds' is a file",
        ),
        (
            vec!["-o", "out/rpair.gds/new"],
            "lies under 'out/rpair.gds'",
        ),
    ] {
        let command: Vec<&str> = ["prim", "rpair"].into_iter().chain(args).collect();
        let run = glade(&command, &folder);
        let mut problems = check_refusal(&run, 2, fragment);
        problems.extend(changes(&before, &snapshot(&folder)));
        assert!(problems.is_empty(), "{command:?}: {problems:?}");
    }
}

#[test]
fn bad_path_messages_name_the_path_as_given() {
    let folder = scratch("path_as_given");
    earlier_run(&folder);
    for (path, code) in [
        ("taken", 2),
        ("taken/", 2),
        ("taken/sub", 2),
        ("./taken/sub/", 2),
        (".", 2),
        ("..", 2),
        ("./", 2),
        ("out/..", 2),
        ("out/./", 2),
        ("", 2),
        ("/proc", 1),
        ("/proc/glade_out", 1),
        ("/proc/glade_out/", 1),
        ("/sys", 1),
    ] {
        let run = glade(&["prim", "rpair", "-o", path], &folder);
        let problems = check_refusal(&run, code, &format!("'{path}'"));
        assert!(problems.is_empty(), "-o '{path}': {problems:?}");
    }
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
    assert!(stderr.contains("output path 'taken' is a file"), "{stderr}");
    assert_eq!(fs::read_to_string(folder.join("taken")).unwrap(), "a file");
    let run = glade(&["prim", "guard", "--kind", "p", "-o", "taken"], &folder);
    assert_eq!(run.status.code(), Some(2));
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
