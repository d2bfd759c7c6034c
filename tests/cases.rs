// Generated nets of tests/cases

use std::path::PathBuf;
use std::process::Command;

#[test]
fn generated_nets_are_what_their_generator_writes() {
    println!("tests/cases/generate.sh into a scratch folder, compared with the committed nets");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("cases-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let status = Command::new("sh")
        .arg("tests/cases/generate.sh")
        .arg(env!("CARGO_BIN_EXE_odrin"))
        .arg(&folder)
        .status()
        .unwrap();
    assert!(status.success());
    for name in [
        "net_branch3.spef",
        "net_ladder3.spef",
        "net_ladder10.spef",
        "net_ladder100.spef",
        "net_tree2.spef",
        "net_tree3.spef",
        "bus/bus2.spef",
        "bus/bus3.spef",
    ] {
        let fresh = std::fs::read(folder.join(name)).unwrap();
        let committed = std::fs::read(format!("tests/cases/{}", name)).unwrap();
        assert!(fresh == committed, "{} differs from what generate.sh writes", name);
        println!("  {} matches", name);
    }
}

#[test]
fn tree_branch_counts_must_match_the_loads() {
    println!("odrin gen tree with one branch length, one for each load, and one too few or too many");
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(format!("branches-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let run = |branches: &str| {
        let output = folder.join(format!("tree_{}.spef", branches.replace(',', "_")));
        let result = Command::new(env!("CARGO_BIN_EXE_odrin"))
            .args(["gen", "tree", "--name", "t", "--loads", "3", "--trunk-sections", "2", "--branch-sections", branches])
            .args(["--ohms", "10", "--ff", "1", "-o"])
            .arg(&output)
            .output()
            .unwrap();
        (result, output)
    };
    for good in ["4", "4,2,1"] {
        let (result, output) = run(good);
        assert!(result.status.success(), "{}", String::from_utf8_lossy(&result.stderr));
        assert!(output.exists());
    }
    for bad in ["4,2", "4,2,1,1"] {
        let (result, output) = run(bad);
        let message = String::from_utf8_lossy(&result.stderr);
        println!("  {}: {}", bad, message.trim());
        assert!(!result.status.success());
        assert!(message.contains("for 3 loads"), "{}", message);
        assert!(!output.exists());
    }
}
