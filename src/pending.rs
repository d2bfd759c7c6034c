// Rules of the open list

use std::collections::BTreeSet;
use std::path::Path;

use crate::benches::sample_nets;

/// Checks the rows of signoff/pending: every row is a key and a reason, no
/// key repeats, no accuracy row of the sign-off (spec or goals) stands on
/// the list, and no net of the fixed sample is listed as a miss, because a
/// miss there must fail CI. Returns a one-line summary.
pub fn check(text: &str, sample_nets: &[&str]) -> Result<String, Vec<String>> {
    let mut problems = Vec::new();
    let mut keys = BTreeSet::new();
    let mut counts = [0usize; 3];
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let row = line.trim();
        if row.is_empty() || row.starts_with('#') {
            continue;
        }
        let (key, reason) = match row.split_once(char::is_whitespace) {
            Some((key, reason)) if !reason.trim().is_empty() => (key, reason.trim()),
            _ => {
                problems.push(format!("line {}: a row needs a key and a reason: {}", number, row));
                continue;
            }
        };
        let Some((owner, item)) = key.split_once(':') else {
            problems.push(format!("line {}: key {} has no colon", number, key));
            continue;
        };
        if item.is_empty() {
            problems.push(format!("line {}: key {} names nothing after its colon", number, key));
            continue;
        }
        if !keys.insert(key.to_string()) {
            problems.push(format!("line {}: key {} stands twice", number, key));
        }
        match owner {
            "unbuilt" => counts[0] += 1,
            "miss" => {
                counts[1] += 1;
                if sample_nets.contains(&item) {
                    problems.push(format!("line {}: {} is a net of the fixed sample, so its miss fails CI and cannot be listed", number, item));
                }
                if !reason.chars().any(|c| c.is_ascii_digit()) {
                    problems.push(format!("line {}: the miss of {} must give its worst measured ratio", number, item));
                }
            }
            name if name.starts_with("odrin") => {
                counts[2] += 1;
                let check = item.split(':').next().unwrap_or("");
                if check == "spec" || check == "goals" {
                    problems.push(format!("line {}: {} is an accuracy row, which never stands on the open list", number, key));
                }
                if reason.is_empty() {
                    problems.push(format!("line {}: {} has no reason", number, key));
                }
            }
            other => problems.push(format!("line {}: key owner {} is none of unbuilt, miss or odrin", number, other)),
        }
    }
    if problems.is_empty() {
        Ok(format!("pending: {} unbuilt, {} miss, {} sign-off rows; the rules hold", counts[0], counts[1], counts[2]))
    } else {
        Err(problems)
    }
}

pub fn check_file(path: &Path) -> Result<String, String> {
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: {}", path.display(), e))?;
    check(&text, &sample_nets()).map_err(|problems| format!("{}:\n  {}", path.display(), problems.join("\n  ")))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SAMPLE: [&str; 1] = ["net_branch3"];

    #[test]
    fn a_miss_outside_the_sample_may_stand() {
        println!("miss of a net outside the sample");
        let text = "# open\nmiss:net_ladder100 worst wire ratio 1.4 with clkbuf_8 at ff\nunbuilt:import Magic import\n";
        assert!(check(text, &SAMPLE).is_ok());
    }

    #[test]
    fn a_miss_of_a_sample_net_fails() {
        println!("miss of a sample net");
        let problems = check("miss:net_branch3 worst stage ratio 1.2\n", &SAMPLE).unwrap_err();
        assert!(problems[0].contains("fixed sample"), "{:?}", problems);
    }

    #[test]
    fn an_accuracy_row_fails() {
        println!("spec and goals rows of the sign-off");
        for key in ["odrin:spec:branch3_buf_4_wire", "odrin-full:goals:x", "odrin:spec"] {
            let text = format!("{} still above the bound\n", key);
            assert!(check(&text, &SAMPLE).is_err(), "{}", key);
        }
        assert!(check("odrin:faults:x tool: the patch step cannot run here\n", &SAMPLE).is_ok());
    }

    #[test]
    fn garbled_rows_fail() {
        println!("rows with no reason, no colon, an unknown owner, a repeated key, a miss with no number");
        for text in [
            "unbuilt:import\n",
            "import the Magic path\n",
            "later:thing reason\n",
            "unbuilt:a one\nunbuilt:a two\n",
            "miss:net_x too slow\n",
            "unbuilt: nothing\n",
        ] {
            assert!(check(text, &SAMPLE).is_err(), "{:?}", text);
        }
    }

    #[test]
    fn a_missing_file_fails() {
        println!("missing pending file");
        assert!(check_file(Path::new("tests/cases/no_such_pending")).is_err());
    }
}
