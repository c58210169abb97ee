mod common;
mod every_cell;

use common::*;
use every_cell::{COMMANDS, REFUSED_SINCE_THE_SPLIT};
use std::fs;
use std::path::{Path, PathBuf};

#[derive(Debug)]
struct Row {
    line: usize,
    code: i32,
    fragment: String,
    args: Vec<String>,
}

/// Rows of the refusal table; a garbled row is an error, never a skip.
fn parse_table(text: &str) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let trimmed = raw.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let fields: Vec<&str> = trimmed.split(" | ").map(str::trim).collect();
        let [code, fragment, args] = fields[..] else {
            return Err(format!(
                "line {line}: {} fields, not 3: {raw}",
                fields.len()
            ));
        };
        let code = match code {
            "1" => 1,
            "2" => 2,
            other => {
                return Err(format!(
                    "line {line}: exit code '{other}' is neither 1 nor 2"
                ))
            }
        };
        if fragment.is_empty() {
            return Err(format!("line {line}: no message fragment"));
        }
        let args = match args {
            "" => return Err(format!("line {line}: no arguments; write (none)")),
            "(none)" => Vec::new(),
            words => words
                .split_whitespace()
                .map(|word| {
                    if word == "\"\"" {
                        String::new()
                    } else {
                        word.to_string()
                    }
                })
                .collect(),
        };
        rows.push(Row {
            line,
            code,
            fragment: fragment.to_string(),
            args,
        });
    }
    Ok(rows)
}

fn table() -> Vec<Row> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/refused_commands.txt");
    let text =
        fs::read_to_string(&path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let rows = parse_table(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert!(!rows.is_empty(), "{} holds no rows", path.display());
    rows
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
    fs::write(
        folder.join("out/notes.txt"),
        "loose notes beside the cells\n",
    )
    .unwrap();
    fs::write(folder.join("taken"), "a file").unwrap();
}

#[test]
fn refused_commands_leave_every_file() {
    let mut misses = Vec::new();
    let rows = table();
    for row in &rows {
        let folder = scratch(&format!("refused_line_{}", row.line));
        earlier_run(&folder);
        let before = snapshot(&folder);

        let args: Vec<&str> = row.args.iter().map(String::as_str).collect();
        let run = glade(&args, &folder);
        let mut problems = check_refusal(&run, row.code, &row.fragment);
        problems.extend(changes(&before, &snapshot(&folder)));
        if !problems.is_empty() {
            misses.push(format!(
                "line {} {args:?}: {}",
                row.line,
                problems.join("; ")
            ));
        }
    }
    assert!(
        misses.is_empty(),
        "{} of {} rows failed:\n{}",
        misses.len(),
        rows.len(),
        misses.join("\n")
    );
}

#[test]
fn garbled_table_rows_are_errors() {
    for garbled in [
        "2 | only two fields",
        "2 | fragment | prim rpair | extra",
        "3 | fragment | prim rpair",
        "0 | fragment | prim rpair",
        "two | fragment | prim rpair",
        "2 |  | prim rpair",
        "2 | fragment | ",
        "2 | fragment |",
        "2|fragment|prim rpair",
    ] {
        assert!(parse_table(garbled).is_err(), "{garbled}");
        let among_good = format!("# comment\n1 | x | (none)\n{garbled}\n");
        assert!(parse_table(&among_good).is_err(), "{garbled}");
    }

    let rows = parse_table("# comment\n\n2 | a | b | prim rpair -o \"\"\n1 | c | (none)\n");
    assert!(
        rows.is_err(),
        "a fragment holding ' | ' splits into four fields"
    );
    let rows =
        parse_table("# comment\n\n2 | <p|n> | prim rpair -o \"\"\n1 | c | (none)\n").unwrap();
    assert_eq!(rows.len(), 2);
    assert_eq!((rows[0].line, rows[0].code), (3, 2));
    assert_eq!(rows[0].fragment, "<p|n>");
    assert_eq!(rows[0].args, ["prim", "rpair", "-o", ""]);
    assert_eq!((rows[1].line, rows[1].code), (4, 1));
    assert!(rows[1].args.is_empty());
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
        (
            vec!["--fingers", "3", "-o", "out"],
            "--fingers 3: 3 is no multiple of 2",
        ),
        (
            vec!["--w", "0.501", "-o", "out"],
            "--w 0.501: 0.501 um is off the 5 nm grid",
        ),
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

/// The example commands of the README's Commands table, with the command
/// words before the options, such as "prim rpair" or "size".
fn readme_examples() -> Vec<(Vec<String>, String)> {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("README.md");
    let text = fs::read_to_string(&path).unwrap();
    let section = text
        .split("\n## ")
        .find(|section| section.starts_with("Commands\n"))
        .expect("README has a Commands section");
    let examples: Vec<(Vec<String>, String)> = section
        .lines()
        .filter_map(|line| line.strip_prefix("| `glade "))
        .map(|rest| {
            let command = format!("glade {}", rest.split('`').next().unwrap());
            let words = command
                .split_whitespace()
                .skip(1)
                .take_while(|word| !word.starts_with('-'))
                .map(str::to_string)
                .collect();
            (words, command)
        })
        .collect();
    for primitive in ["rpair", "guard", "mos", "inverter-pair", "mirror", "delay", "ring"] {
        assert!(
            examples.iter().any(|(words, _)| words == &["prim", primitive]),
            "README has no example of prim {primitive}"
        );
    }
    assert!(
        examples.iter().any(|(words, _)| words == &["size"]),
        "README has no example of size"
    );
    examples
}

fn help(args: &[&str]) -> String {
    let folder = scratch(&format!("help_{}", args.join("_")));
    let run = glade(args, &folder);
    assert_eq!(run.status.code(), Some(0), "{args:?}");
    assert!(run.stderr.is_empty(), "{args:?}");
    assert!(snapshot(&folder).is_empty(), "{args:?} wrote files");
    String::from_utf8(run.stdout).unwrap()
}

#[test]
fn help_shows_the_readme_examples() {
    let examples = readme_examples();
    for args in [&["--help"][..], &["-h"], &["help"]] {
        let text = help(args);
        for (_, example) in &examples {
            assert!(
                text.contains(example.as_str()),
                "{args:?} lacks {example}:\n{text}"
            );
        }
    }
    for args in [&["prim", "--help"][..], &["help", "prim"]] {
        let text = help(args);
        for (_, example) in examples.iter().filter(|(words, _)| words[0] == "prim") {
            assert!(
                text.contains(example.as_str()),
                "{args:?} lacks {example}:\n{text}"
            );
        }
    }
    for (words, example) in &examples {
        let words: Vec<&str> = words.iter().map(String::as_str).collect();
        let long = [&words[..], &["--help"]].concat();
        let short = [&words[..], &["-h"]].concat();
        let word = [&["help"][..], &words[..]].concat();
        for args in [long, short, word] {
            let text = help(&args);
            assert!(
                text.contains(example.as_str()),
                "{args:?} lacks {example}:\n{text}"
            );
            assert!(
                text.contains(&format!("Usage: glade {}", words.join(" "))),
                "{text}"
            );
        }
    }
}

#[test]
fn limits_are_accepted() {
    let folder = scratch("limits");
    for args in [
        &[
            "prim",
            "rpair",
            "--w",
            "0.5",
            "--l",
            "0.5",
            "--fingers",
            "2",
            "--dummies",
            "0",
        ][..],
        &[
            "prim",
            "rpair",
            "--w",
            "10",
            "--l",
            "100",
            "--fingers",
            "64",
            "--dummies",
            "8",
        ],
        &["prim", "guard", "--kind", "p", "--w", "1", "--h", "1"],
        &["prim", "guard", "--kind", "n", "--w", "1.1", "--h", "1.1"],
        &["prim", "guard", "--kind", "p", "--w", "1000", "--h", "1000"],
        &[
            "prim",
            "mos",
            "--dev",
            "sg13_lv_nmos",
            "--w",
            "0.15",
            "--l",
            "0.13",
            "--ng",
            "1",
        ],
        &[
            "prim",
            "mos",
            "--dev",
            "sg13_lv_pmos",
            "--w",
            "10",
            "--l",
            "10",
            "--ng",
            "64",
        ],
        &["prim", "inverter-pair", "--wn", "0.3", "--wp", "5"],
        &[
            "prim",
            "mirror",
            "--w",
            "0.3",
            "--l",
            "0.13",
            "--fingers",
            "4",
            "--dummies",
            "0",
        ],
        &[
            "prim",
            "mirror",
            "--w",
            "10",
            "--l",
            "10",
            "--fingers",
            "64",
            "--dummies",
            "8",
        ],
        &[
            "prim", "delay", "--wn", "4.8", "--wp", "1.2", "--wn-aux", "4.8", "--wp-aux", "1.2",
        ],
        &[
            "prim", "delay", "--wn", "0.3", "--wp", "0.3", "--wn-aux", "0.15", "--wp-aux", "0.15",
        ],
        &[
            "prim", "delay", "--wn", "4.8", "--wp", "4.8", "--wn-aux", "0.15", "--wp-aux", "0.15",
        ],
        &[
            "prim",
            "delay",
            "--name",
            "abcdefghijklmnopqrstuvwxyz012345",
        ],
        &["prim", "ring", "--stages", "5"],
        &["prim", "ring", "--stages", "31"],
        &["prim", "ring", "--name", "abcdefghijklmnopqrstuvwxyz"],
    ] {
        let mut command = args.to_vec();
        command.extend_from_slice(&["-o", "out"]);
        accepted(&command, &folder);
    }
}

/// The old upper limit of delay_cell, which glade refuses since the main
/// NMOS and PMOS share one finger count: 3 um needs three fingers, which
/// leaves 0.1 um for each PMOS finger.
#[test]
#[ignore = "delay_cell refuses --wn 3 with --wp 0.3 since its widths split into fingers"]
fn earlier_delay_limit_is_accepted() {
    let folder = scratch("earlier_delay_limit");
    accepted(
        &[
            "prim", "delay", "--wn", "3", "--wp", "0.3", "--wn-aux", "3", "--wp-aux", "0.15", "-o",
            "out",
        ],
        &folder,
    );
}

#[test]
#[ignore = "delay_cell refuses --wn 1.005 with --wp 2 since its widths split into fingers"]
fn earlier_delay_sizes_are_drawn() {
    let folder = scratch("earlier_delay_sizes");
    for (name, args) in REFUSED_SINCE_THE_SPLIT {
        let mut command = args.to_vec();
        command.extend_from_slice(&["-o", "out"]);
        accepted(&command, &folder);
        for view in ["spice", "gds", "lef"] {
            assert!(
                folder.join(format!("out/{name}.{view}")).is_file(),
                "{args:?}"
            );
        }
    }
}

#[test]
fn delay_name_sets_the_cell_and_its_folder() {
    let folder = scratch("delay_name");
    accepted(&["prim", "delay", "--name", "ring_stage"], &folder);
    let written = snapshot(&folder);
    let names: Vec<&Path> = written.keys().map(PathBuf::as_path).collect();
    assert_eq!(
        names,
        [
            Path::new("build"),
            Path::new("build/ring_stage"),
            Path::new("build/ring_stage/ring_stage.gds"),
            Path::new("build/ring_stage/ring_stage.lef"),
            Path::new("build/ring_stage/ring_stage.spice"),
        ]
    );
    let spice = fs::read_to_string(folder.join("build/ring_stage/ring_stage.spice")).unwrap();
    assert!(spice.contains(".subckt ring_stage "), "{spice}");
    let lef = fs::read_to_string(folder.join("build/ring_stage/ring_stage.lef")).unwrap();
    assert!(lef.contains("MACRO ring_stage"), "{lef}");
    read_top(
        &folder.join("build/ring_stage/ring_stage.gds"),
        "ring_stage",
    );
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
fn default_folders_hold_the_views() {
    let folder = scratch("default_folders");
    for (name, args) in COMMANDS {
        let run = glade(args, &folder);
        assert!(
            run.status.success(),
            "{args:?}: {}",
            String::from_utf8_lossy(&run.stderr)
        );
        for view in ["spice", "gds", "lef"] {
            let path = folder
                .join("build")
                .join(name)
                .join(format!("{name}.{view}"));
            assert!(path.is_file(), "{args:?}: {}", path.display());
        }
    }
}
