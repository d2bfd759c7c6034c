// odrin info

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

fn info(file: &Path, extra: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_odrin")).arg("info").arg(file).args(extra).current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap()
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

/// net_ladder3 with one line replaced, in a scratch file.
fn edited_ladder(name: &str, from: &str, to: &str) -> PathBuf {
    let text = std::fs::read_to_string(case("net_ladder3.spef")).unwrap();
    assert!(text.contains(from), "net_ladder3 has no '{from}'");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("info-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
    path
}

#[test]
fn info_prints_one_line_for_a_good_net() {
    for (file, extra, expected) in [
        (case("net_branch3.spef"), vec![], "net net_branch3: 27 nodes, 26 resistors, 26 capacitors, 0 couplings, 3 ports, 776.292 ohm, 78.8499 fF\n"),
        (
            case("spef/port_nets.spef"),
            vec!["--net", "clk"],
            "net clk: 3 nodes, 2 resistors, 3 capacitors, 1 couplings, 2 ports, 19.750 ohm, 4.1000 fF\n",
        ),
    ] {
        let output = info(&file, &extra);
        let printed = String::from_utf8_lossy(&output.stdout);
        println!("info {} {}: {}", file.display(), extra.join(" "), printed.trim());
        assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
        assert_eq!(printed, expected);
    }
}

#[test]
fn info_refuses_a_garbled_file_with_its_line() {
    let cases = [
        (edited_ladder("number.spef", "48.2320543455447", "48.2x"), "number.spef:30: bad number '48.2x'"),
        (edited_ladder("section.spef", "*RES", "*RESISTORS"), "section.spef:28: unknown keyword *RESISTORS"),
        (edited_ladder("end.spef", "*END", ""), "the file ends inside net net_ladder3"),
        (edited_ladder("driver.spef", "*P drv I", "*P drv O"), "no driver among the *CONN entries"),
        (edited_ladder("island.spef", "*RES\n", "*RES\n4 x:1 x:2 5\n5 x:2 x:1 5\n"), "node x:1 has no resistive path to a port"),
        (edited_ladder("open.spef", "44.383102359704765", "0"), "open.spef:29: resistance '0' is 0 ohm, outside the range of 1e-6 to 1e9 ohm"),
        (case("no_such_file.spef"), "no_such_file.spef"),
    ];
    for (file, expected) in cases {
        let output = info(&file, &[]);
        let message = String::from_utf8_lossy(&output.stderr);
        println!("{}: {}", file.file_name().unwrap().to_string_lossy(), message.trim());
        assert!(!output.status.success());
        assert!(output.stdout.is_empty());
        assert!(message.contains(expected), "{message}");
    }

    // name a net that the file lacks
    let output = info(&case("spef/port_nets.spef"), &["--net", "nosuch"]);
    let message = String::from_utf8_lossy(&output.stderr);
    println!("port_nets.spef --net nosuch: {}", message.trim());
    assert!(!output.status.success() && message.contains("no net nosuch"), "{message}");
}
