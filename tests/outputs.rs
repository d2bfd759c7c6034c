// Outputs that would replace a user's files, a closed output and a run folder that cannot be made

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

const INV: &str = "sky130_fd_sc_hd__inv_1:sky130_fd_sc_hdll__inv_1";
const CORNER: &str = "tt_025C_1v80";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("odrin-outputs-{}-{}", name, std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn odrin(args: &[String]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_odrin")).args(args).current_dir(root()).output().unwrap()
}

fn text(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// Every entry under a folder, hidden ones too, with its contents; a folder
/// has none.
fn snapshot(folder: &Path) -> BTreeMap<String, Option<Vec<u8>>> {
    let mut found = BTreeMap::new();
    let mut stack = vec![folder.to_path_buf()];
    while let Some(place) = stack.pop() {
        for entry in std::fs::read_dir(&place).unwrap() {
            let path = entry.unwrap().path();
            let name = path.strip_prefix(folder).unwrap().display().to_string();
            if path.is_dir() {
                found.insert(name, None);
                stack.push(path);
            } else {
                found.insert(name, Some(std::fs::read(&path).unwrap()));
            }
        }
    }
    found
}

/// One refusal: the files made before the run, the arguments with `@` for
/// the case's folder, and the path that the message must name.
struct Case {
    name: &'static str,
    what: &'static str,
    files: Vec<(&'static str, String)>,
    folders: Vec<&'static str>,
    args: Vec<&'static str>,
    named: &'static str,
}

fn spef(net: &str) -> String {
    std::fs::read_to_string(root().join("tests/cases").join(format!("{net}.spef"))).unwrap()
}

fn cases() -> Vec<Case> {
    let cells = std::fs::read_to_string(root().join("tests/cases/cells_inv.txt")).unwrap();
    let ladder = spef("net_ladder3");
    let report = |nets: &'static str, output: &'static str| {
        vec!["report", "--cells", "tests/cases/cells_inv.txt", "--nets", nets, "--corner", CORNER, "--kit-points", "1", "-o", output]
    };
    let compare = vec!["compare", "--pair", INV, "--net", "tests/cases/net_ladder3.spef", "--corner", CORNER, "--sta-only", "-o", "@/out"];
    let stage = vec![("out/compare.csv", "rows\n".to_string())];
    let own = "out/sta/net_ladder3/hd_tt_025C_1v80";
    vec![
        Case {
            name: "report-cells",
            what: "report -o naming its own cell list",
            files: vec![("pairs.md", cells.clone())],
            folders: vec![],
            args: vec![
                "report",
                "--cells",
                "@/pairs.md",
                "--nets",
                "tests/cases/net_ladder3.spef",
                "--corner",
                CORNER,
                "--kit-points",
                "1",
                "-o",
                "@/pairs.md",
            ],
            named: "pairs.md",
        },
        Case {
            name: "report-net-file",
            what: "report -o naming a net file whose name ends in .md",
            files: vec![("net.md", ladder.clone())],
            folders: vec![],
            args: report("@/net.md", "@/net.md"),
            named: "net.md",
        },
        Case {
            name: "report-file-in-net-folder",
            what: "report -o naming a file in a folder given with --nets",
            files: vec![("nets/net_ladder3.spef", ladder.clone()), ("nets/notes.md", "mine\n".into())],
            folders: vec![],
            args: report("@/nets", "@/nets/notes.md"),
            named: "nets/notes.md",
        },
        Case {
            name: "report-results-hold-input",
            what: "report whose results folder holds its net file",
            files: vec![("findings/net_ladder3.spef", ladder.clone())],
            folders: vec![],
            args: report("@/findings/net_ladder3.spef", "@/findings.md"),
            named: "findings/net_ladder3.spef",
        },
        Case {
            name: "report-folder-for-file",
            what: "report results folder with a folder model_error_mine.svg holding keep.txt",
            files: vec![("findings/compare_inv_1.csv", "rows\n".into()), ("findings/model_error_mine.svg/keep.txt", "mine\n".into())],
            folders: vec![],
            args: report("tests/cases/net_ladder3.spef", "@/findings.md"),
            named: "findings/model_error_mine.svg",
        },
        Case {
            name: "compare-file-in-sta",
            what: "compare output folder with sta/README.md",
            files: [stage.clone(), vec![("out/sta/README.md", "mine\n".into())]].concat(),
            folders: vec![],
            args: compare.clone(),
            named: "out/sta/README.md",
        },
        Case {
            name: "compare-nested-file",
            what: "compare output folder with sta/mine/run_signoff.tcl",
            files: [stage.clone(), vec![("out/sta/mine/run_signoff.tcl", "mine\n".into())]].concat(),
            folders: vec![],
            args: compare.clone(),
            named: "out/sta/mine/run_signoff.tcl",
        },
        Case {
            name: "compare-file-for-folder",
            what: "compare output folder with a file where a net's folder goes",
            files: [stage.clone(), vec![("out/sta/net_ladder3", "mine\n".into())]].concat(),
            folders: vec![],
            args: compare.clone(),
            named: "out/sta/net_ladder3",
        },
        Case {
            name: "compare-file-beside-sta-files",
            what: "compare output folder with notes.txt among the files for sta",
            files: [
                stage.clone(),
                vec![
                    ("out/sta/net_ladder3/hd_tt_025C_1v80/run.tcl", "x\n".into()),
                    ("out/sta/net_ladder3/hd_tt_025C_1v80/notes.txt", "mine\n".into()),
                ],
            ]
            .concat(),
            folders: vec![own],
            args: compare.clone(),
            named: "hd_tt_025C_1v80/notes.txt",
        },
        Case {
            name: "compare-folder-for-file",
            what: "compare output folder with a folder named compare.csv",
            files: vec![("out/compare.csv/keep.txt", "mine\n".into())],
            folders: vec![],
            args: compare.clone(),
            named: "out/compare.csv",
        },
    ]
}

/// The names of the cases that signoff/pending lists as misses.
fn listed() -> Vec<String> {
    let text = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
    text.lines().filter_map(|l| l.strip_prefix("miss:test-outputs-")).map(|rest| rest.split_whitespace().next().unwrap_or("").to_string()).collect()
}

#[test]
fn outputs_that_would_replace_a_users_files_are_refused_and_nothing_moves() {
    let listed = listed();
    let cases = cases();
    println!("{} outputs over a user's files, each refused before any run with every file left as it was", cases.len());
    let mut unlisted = Vec::new();
    let mut fixed = Vec::new();
    for case in &cases {
        let folder = scratch(case.name);
        for place in &case.folders {
            std::fs::create_dir_all(folder.join(place)).unwrap();
        }
        for (name, content) in &case.files {
            let path = folder.join(name);
            std::fs::create_dir_all(path.parent().unwrap()).unwrap();
            std::fs::write(&path, content).unwrap();
        }
        let before = snapshot(&folder);
        let place = folder.display().to_string();
        let args: Vec<String> = case.args.iter().map(|a| a.replace('@', &place)).collect();
        let run = odrin(&args);
        let said = text(&run);
        let after = snapshot(&folder);

        // judge the run
        let mut faults = Vec::new();
        if run.status.success() {
            faults.push("accepted".to_string());
        }
        if !said.contains(case.named) {
            faults.push(format!("the message does not name {}", case.named));
        }
        if said.contains("ngspice session") || said.contains("sta read") {
            faults.push("refused only after a run".into());
        }
        if after != before {
            let changed: Vec<&String> = before.keys().chain(after.keys()).filter(|k| before.get(*k) != after.get(*k)).collect();
            faults.push(format!("files changed: {:?}", changed));
        }
        let listed = listed.iter().any(|l| l == case.name);
        match (faults.is_empty(), listed) {
            (true, false) => println!("  {}: {}: refused: {}", case.name, case.what, said.trim().lines().last().unwrap_or("")),
            (true, true) => {
                println!("  listed, now passes: {}", case.name);
                fixed.push(case.name);
            }
            (false, true) => println!("  listed miss: {}: {}: {}", case.name, case.what, faults.join("; ")),
            (false, false) => {
                println!("  MISS, not listed: {}: {}: {}", case.name, case.what, faults.join("; "));
                unlisted.push(format!("miss:test-outputs-{} {}: {}", case.name, case.what, faults.join("; ")));
            }
        }
        let _ = std::fs::remove_dir_all(&folder);
    }
    assert!(fixed.is_empty(), "listed in signoff/pending and now passing, so their rows must go: {:?}", fixed);
    assert!(unlisted.is_empty(), "failing cases not in signoff/pending:\n{}", unlisted.join("\n"));
}

#[test]
fn a_compare_replaces_its_own_output() {
    println!("odrin compare --sta-only twice into one folder, the second over the first");
    let folder = scratch("own");
    let output = folder.join("out").display().to_string();
    for round in 1..=2 {
        let args: Vec<String> = ["compare", "--pair", INV, "--net", "tests/cases/net_ladder3.spef", "--corner", CORNER, "--sta-only", "-o", &output]
            .iter()
            .map(|a| a.to_string())
            .collect();
        let run = odrin(&args);
        println!("  run {}: {}", round, text(&run).trim().lines().last().unwrap_or(""));
        assert!(run.status.success(), "{}", text(&run));
    }
    let names: Vec<String> = snapshot(&folder).into_keys().filter(|n| !n.starts_with("out/sta/")).collect();
    assert_eq!(names, ["out", "out/sta"]);
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_closed_output_ends_the_run_without_a_panic() {
    println!("odrin reduce with its standard output closed before it starts, as `| head -0` leaves it");
    let folder = scratch("closed");
    let model = folder.join("net_ladder3.red");
    let (reader, writer) = std::io::pipe().unwrap();
    drop(reader);
    let run = Command::new(env!("CARGO_BIN_EXE_odrin"))
        .args(["reduce", "tests/cases/net_ladder3.spef", "-o", model.to_str().unwrap()])
        .current_dir(root())
        .stdout(writer)
        .stderr(Stdio::piped())
        .output()
        .unwrap();
    let said = String::from_utf8_lossy(&run.stderr).to_string();
    println!("  exit {:?}: {}", run.status.code(), said.trim());
    assert_eq!(run.status.code(), Some(1), "{}", said);
    assert!(!said.contains("panicked") && !said.contains("RUST_BACKTRACE"), "{}", said);
    assert!(said.contains("standard output could not be written"), "{}", said);

    // the model is written whole, and nothing else is left
    let names: Vec<String> = snapshot(&folder).into_keys().collect();
    assert_eq!(names, ["net_ladder3.red"]);
    let read = odrin::model::red::RedFile::read(&model);
    assert!(read.is_ok(), "{:?}", read.err());
    let _ = std::fs::remove_dir_all(&folder);
}

#[test]
fn a_run_folder_that_cannot_be_made_is_named() {
    println!("odrin compare with a plain file where the run folders go");
    let folder = scratch("runs");
    std::fs::write(folder.join("odrin-runs"), "").unwrap();
    let args: Vec<String> = ["compare", "--pair", INV, "--net", "tests/cases/net_ladder3.spef", "--corner", CORNER, "--no-cache", "-o"]
        .iter()
        .map(|a| a.to_string())
        .chain([folder.join("out").display().to_string()])
        .collect();
    let run = Command::new(env!("CARGO_BIN_EXE_odrin")).args(&args).current_dir(root()).env("SIGNOFF_DIR", &folder).output().unwrap();
    let said = text(&run);
    println!("  {}", said.trim().lines().last().unwrap_or(""));
    assert!(!run.status.success());
    assert!(said.contains(&format!("cannot make the run folder {}/odrin-runs/", folder.display())), "{}", said);
    let names: Vec<String> = snapshot(&folder).into_keys().collect();
    assert_eq!(names, ["odrin-runs"], "no output is left");
    let _ = std::fs::remove_dir_all(&folder);
}
