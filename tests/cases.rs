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
    for name in ["net_branch3.spef", "net_ladder10.spef"] {
        let fresh = std::fs::read(folder.join(name)).unwrap();
        let committed = std::fs::read(format!("tests/cases/{}", name)).unwrap();
        assert!(fresh == committed, "{} differs from what generate.sh writes", name);
        println!("  {} matches", name);
    }
}
