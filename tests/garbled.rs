// Garbled input to reduce, import and check

use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use odrin::model::red::RedFile;
use odrin::net::spef;
use odrin::seeded::SplitMix64;
use serde_json::Value;

const SEED: u64 = 0x6761_7262_6c65_6421;

/// Cases run at once, each an odrin process of its own.
const WORKERS: usize = 3;

/// The length of the very long tokens.
const LONG: usize = 500_000;

/// Messages longer than this must cut what they quote.
const MESSAGE_LIMIT: usize = 1_000;

const CORNER: &str = "tt_025C_1v80";

/// Committed nets that the SPEF garbles start from.
const NETS: [&str; 8] = ["net_ladder3", "net_branch3", "net_tree2", "net_m2_400u", "net_route_branch", "net_ladder10", "net_tree3", "net_m1_100u"];

/// Committed Magic runs that the import garbles start from, with their ports.
const DRAWN: [(&str, &str); 5] = [
    ("net_m1_100u", "drv,ld0"),
    ("net_m1_400u", "drv,ld0"),
    ("net_m2_100u", "drv,ld0"),
    ("net_m2_400u", "drv,ld0"),
    ("net_route_branch", "drv,ld0,ld1"),
];

const JUNK: [&str; 8] = ["@#!", "x9?", "%%", "1.2.3", "--", "0x1F", "1e", "\"\""];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

#[derive(Clone, Copy, PartialEq, Eq)]
enum Tool {
    Reduce,
    Import,
    Check,
}

impl Tool {
    fn name(self) -> &'static str {
        match self {
            Tool::Reduce => "reduce",
            Tool::Import => "import",
            Tool::Check => "check",
        }
    }
}

struct Case {
    name: String,
    tool: Tool,
    /// The garble in words, for the printout and the open list.
    what: String,
    /// Files written into the case's folder before the run; a name that ends
    /// in '/' is a folder.
    inputs: Vec<(String, Vec<u8>)>,
    /// Arguments; `@NAME` stands for NAME in the case's folder.
    args: Vec<String>,
    /// The arguments that name the garbled inputs and the output.
    named: Vec<String>,
    /// The value of -o, as in `args`.
    output: Option<String>,
    refuse: bool,
}

/// Seeds each case from its name, so that a case keeps its input when cases
/// are added or moved.
fn random(name: &str) -> SplitMix64 {
    let hash = name.bytes().fold(0xcbf2_9ce4_8422_2325u64, |h, b| (h ^ b as u64).wrapping_mul(0x0100_0000_01b3));
    SplitMix64::new(SEED ^ hash)
}

fn pick(random: &mut SplitMix64, count: usize) -> usize {
    random.int(0, count as i64 - 1) as usize
}

fn resolve(arg: &str, folder: &Path) -> String {
    match arg.strip_prefix('@') {
        Some(name) => folder.join(name).display().to_string(),
        None => arg.to_string(),
    }
}

fn read(path: &str) -> String {
    std::fs::read_to_string(root().join(path)).unwrap_or_else(|e| panic!("{path}: {e}"))
}

fn lines(text: &str) -> Vec<String> {
    text.lines().map(str::to_string).collect()
}

fn joined(lines: &[String]) -> Vec<u8> {
    let mut text = lines.join("\n");
    text.push('\n');
    text.into_bytes()
}

fn short(text: &str) -> String {
    let flat: String = text.chars().map(|c| if c.is_control() { ' ' } else { c }).collect();
    if flat.chars().count() <= 60 { flat } else { format!("{}...", flat.chars().take(57).collect::<String>()) }
}

fn with_token(line: &str, index: usize, token: &str) -> String {
    let mut tokens: Vec<&str> = line.split_whitespace().collect();
    tokens[index] = token;
    tokens.join(" ")
}

fn long_number() -> String {
    format!("1{}", "0".repeat(LONG - 1))
}

fn long_name() -> String {
    format!("n{}", "x".repeat(LONG - 1))
}

fn not_utf8(bytes: &[u8], at: usize) -> Vec<u8> {
    let mut garbled = bytes[..at].to_vec();
    garbled.extend_from_slice(&[0xff, 0xfe, 0xc3]);
    garbled.extend_from_slice(&bytes[at..]);
    garbled
}

/// One committed net's SPEF file, line by line.
struct Spef {
    file: String,
    net: String,
    lines: Vec<String>,
}

impl Spef {
    fn load(net: &str) -> Spef {
        Spef { file: format!("{net}.spef"), net: net.to_string(), lines: lines(&read(&format!("tests/cases/{net}.spef"))) }
    }

    fn keyword(&self, keyword: &str) -> usize {
        self.lines.iter().position(|l| l.trim() == keyword).unwrap_or_else(|| panic!("{}: no {keyword}", self.file))
    }

    fn keyword_prefix(&self, prefix: &str) -> usize {
        self.lines.iter().position(|l| l.starts_with(prefix)).unwrap_or_else(|| panic!("{}: no {prefix}", self.file))
    }

    /// The entry lines of a *CAP or *RES section.
    fn entries(&self, keyword: &str) -> Vec<usize> {
        let start = self.keyword(keyword);
        (start + 1..self.lines.len()).take_while(|&i| !self.lines[i].starts_with('*')).filter(|&i| !self.lines[i].trim().is_empty()).collect()
    }

    fn elements(&self) -> Vec<usize> {
        let mut all = self.entries("*CAP");
        all.extend(self.entries("*RES"));
        all
    }

    /// Lines that are neither blank nor comments.
    fn content(&self) -> Vec<usize> {
        (0..self.lines.len()).filter(|&i| !self.lines[i].trim().is_empty() && !self.lines[i].starts_with("//")).collect()
    }

    fn text(&self) -> Vec<u8> {
        joined(&self.lines)
    }

    fn last_id(&self, keyword: &str) -> usize {
        self.entries(keyword).iter().map(|&i| self.lines[i].split_whitespace().next().unwrap().parse::<usize>().unwrap()).max().unwrap()
    }

    /// The text with lines put in after the last entry of a section.
    fn appended(&self, keyword: &str, added: &[String]) -> Vec<u8> {
        let end = *self.entries(keyword).last().unwrap() + 1;
        let mut garbled = self.lines[..end].to_vec();
        garbled.extend(added.iter().cloned());
        garbled.extend(self.lines[end..].iter().cloned());
        joined(&garbled)
    }

    /// Some node of the net that a resistor reaches.
    fn node(&self, random: &mut SplitMix64) -> String {
        let entries = self.entries("*RES");
        let line = &self.lines[entries[pick(random, entries.len())]];
        line.split_whitespace().nth(1 + pick(random, 2)).unwrap().to_string()
    }
}

fn reduce_case(name: String, spef: &Spef, what: String, text: Vec<u8>, extra: &[&str], refuse: bool) -> Case {
    let input = format!("@{}", spef.file);
    let output = format!("@{}.red", spef.net);
    let mut args = vec!["reduce".to_string(), input.clone(), "-o".into(), output.clone()];
    args.extend(extra.iter().map(|a| a.to_string()));
    Case {
        name,
        tool: Tool::Reduce,
        what,
        inputs: vec![(spef.file.clone(), text)],
        args,
        named: vec![input, output.clone()],
        output: Some(output),
        refuse,
    }
}

/// Garbles of the committed SPEF files: the kind, how many, whether each
/// must be refused, and the garble. A deleted line or a junk token can leave
/// a valid file, so those kinds may be accepted.
fn reduce_cases() -> Vec<Case> {
    type Garble = fn(&Spef, &mut SplitMix64) -> (String, Vec<u8>);
    let kinds: &[(&str, usize, bool, Garble)] = &[
        ("truncate", 8, true, |s, r| {
            // cut anywhere before *END, so that the net is never whole
            let text = s.text();
            let end = String::from_utf8_lossy(&text).find("*END").unwrap();
            let at = pick(r, end);
            (format!("{} cut at byte {at} of {}", s.file, text.len()), text[..at].to_vec())
        }),
        ("delete-line", 8, false, |s, r| {
            let content = s.content();
            let line = content[pick(r, content.len())];
            let mut garbled = s.lines.clone();
            garbled.remove(line);
            (format!("{} without line {} ('{}')", s.file, line + 1, short(&s.lines[line])), joined(&garbled))
        }),
        ("duplicate-line", 8, true, |s, r| {
            let content = s.content();
            let line = content[pick(r, content.len())];
            let mut garbled = s.lines.clone();
            garbled.insert(line, s.lines[line].clone());
            (format!("{} with line {} ('{}') twice", s.file, line + 1, short(&s.lines[line])), joined(&garbled))
        }),
        ("junk-token", 8, false, |s, r| {
            let content = s.content();
            let line = content[pick(r, content.len())];
            let tokens: Vec<&str> = s.lines[line].split_whitespace().collect();
            let index = pick(r, tokens.len());
            let junk = JUNK[pick(r, JUNK.len())];
            let mut garbled = s.lines.clone();
            garbled[line] = with_token(&s.lines[line], index, junk);
            (format!("{} with '{}' on line {} replaced by '{junk}'", s.file, short(tokens[index]), line + 1), joined(&garbled))
        }),
        ("huge-value", 8, true, |s, r| value(s, r, "1e300")),
        ("overflow", 4, true, |s, r| value(s, r, "1e400")),
        ("nan", 4, true, |s, r| value(s, r, "NaN")),
        ("infinity", 2, true, |s, r| value(s, r, "inf")),
        ("negative", 4, true, |s, r| {
            let elements = s.elements();
            let line = elements[pick(r, elements.len())];
            let old = s.lines[line].split_whitespace().last().unwrap().to_string();
            value_at(s, line, &format!("-{old}"))
        }),
        ("minus-zero", 4, true, |s, r| value(s, r, "-0")),
        ("tiny-value", 2, false, |s, r| value(s, r, "1e-300")),
        ("zero-resistance", 2, false, |s, r| {
            let entries = s.entries("*RES");
            value_at(s, entries[pick(r, entries.len())], "0")
        }),
        ("long-name", 3, true, |s, r| long_token(s, r, 1, &long_name(), "node name")),
        ("long-value", 2, true, |s, r| {
            let elements = s.elements();
            let line = elements[pick(r, elements.len())];
            let last = s.lines[line].split_whitespace().count() - 1;
            long_token_at(s, line, last, &long_number(), "value")
        }),
        ("long-design", 1, false, |s, _| {
            let line = s.keyword_prefix("*DESIGN ");
            let mut garbled = s.lines.clone();
            garbled[line] = format!("*DESIGN \"{}\"", "d".repeat(LONG));
            (format!("{} with a {LONG}-character *DESIGN name", s.file), joined(&garbled))
        }),
        ("repeated-res", 4, true, |s, r| repeated(s, r, "*RES")),
        ("repeated-cap", 4, true, |s, r| repeated(s, r, "*CAP")),
        ("no-cap", 4, true, |s, _| {
            let mut garbled = s.lines.clone();
            let entries = s.entries("*CAP");
            garbled.drain(s.keyword("*CAP")..=*entries.last().unwrap());
            (format!("{} without its *CAP section ({} entries)", s.file, entries.len()), joined(&garbled))
        }),
        ("no-res", 2, true, |s, _| {
            let mut garbled = s.lines.clone();
            let entries = s.entries("*RES");
            garbled.drain(s.keyword("*RES")..=*entries.last().unwrap());
            (format!("{} without its *RES section ({} entries)", s.file, entries.len()), joined(&garbled))
        }),
        ("no-end", 4, true, |s, _| {
            let mut garbled = s.lines.clone();
            let line = s.keyword("*END");
            garbled.remove(line);
            (format!("{} without its *END on line {}", s.file, line + 1), joined(&garbled))
        }),
        ("unreached-node", 4, true, |s, r| {
            let id = s.last_id("*CAP") + 1;
            let node = format!("{}:{}", s.net, 900 + pick(r, 99));
            let text = s.appended("*CAP", &[format!("{id} {node} 1.5")]);
            (format!("{} with *CAP {id} on node {node}, which no resistor reaches", s.file), text)
        }),
        ("island", 2, true, |s, r| {
            let (cap, res) = (s.last_id("*CAP") + 1, s.last_id("*RES") + 1);
            let first = 900 + pick(r, 50);
            let (a, b) = (format!("{}:{first}", s.net), format!("{}:{}", s.net, first + 50));
            let mut garbled = lines(&String::from_utf8(s.appended("*CAP", &[format!("{cap} {a} 1.5"), format!("{} {b} 2.5", cap + 1)])).unwrap());
            let end = garbled.iter().position(|l| l.trim() == "*END").unwrap();
            garbled.insert(end, format!("{res} {a} {b} 10"));
            (format!("{} with nodes {a} and {b} joined to each other by *RES {res} and to nothing else", s.file), joined(&garbled))
        }),
        ("self-loop", 2, true, |s, r| {
            let id = s.last_id("*RES") + 1;
            let node = s.node(r);
            (format!("{} with *RES {id} from {node} to itself", s.file), s.appended("*RES", &[format!("{id} {node} {node} 10")]))
        }),
        ("drop-field", 2, true, |s, r| {
            let elements = s.elements();
            let line = elements[pick(r, elements.len())];
            let mut tokens: Vec<&str> = s.lines[line].split_whitespace().collect();
            let index = 1 + pick(r, tokens.len() - 1);
            tokens.remove(index);
            let mut garbled = s.lines.clone();
            garbled[line] = tokens.join(" ");
            (format!("{} with field {} of line {} left out", s.file, index + 1, line + 1), joined(&garbled))
        }),
        ("net-twice", 2, true, |s, _| {
            let start = s.keyword_prefix("*D_NET ");
            let mut garbled = s.lines.clone();
            garbled.extend(s.lines[start..=s.keyword("*END")].iter().cloned());
            (format!("{} with net {} given twice", s.file, s.net), joined(&garbled))
        }),
        ("total-capacitance", 2, true, |s, r| {
            let line = s.keyword_prefix("*D_NET ");
            let token = ["NaN", "1e300"][pick(r, 2)];
            let mut garbled = s.lines.clone();
            garbled[line] = with_token(&s.lines[line], 2, token);
            (format!("{} with the *D_NET total capacitance on line {} set to {token}", s.file, line + 1), joined(&garbled))
        }),
        ("unit", 2, true, |s, r| {
            let (prefix, line_text) = [("*C_UNIT ", "*C_UNIT 1 XF"), ("*R_UNIT ", "*R_UNIT 0 OHM")][pick(r, 2)];
            let line = s.keyword_prefix(prefix);
            let mut garbled = s.lines.clone();
            garbled[line] = line_text.to_string();
            (format!("{} with line {} '{line_text}'", s.file, line + 1), joined(&garbled))
        }),
        ("not-utf8", 4, true, |s, r| {
            let text = s.text();
            let at = pick(r, text.len());
            (format!("{} with the bytes ff fe c3 put in at byte {at}", s.file), not_utf8(&text, at))
        }),
        ("crlf", 2, false, |s, _| {
            let text = String::from_utf8(s.text()).unwrap().replace('\n', "\r\n");
            (format!("{} with CR LF line ends ({} lines)", s.file, s.lines.len()), text.into_bytes())
        }),
        ("tabs", 2, false, |s, _| {
            let text = String::from_utf8(s.text()).unwrap().replace(' ', "\t");
            (format!("{} with every space a tab ({} lines)", s.file, s.lines.len()), text.into_bytes())
        }),
    ];

    let sources: Vec<Spef> = NETS.iter().map(|net| Spef::load(net)).collect();
    let mut cases = Vec::new();
    for &(kind, count, refuse, garble) in kinds {
        let first = random(kind).next() as usize;
        for number in 1..=count {
            let name = format!("reduce-{kind}-{number}");
            let source = &sources[(first + number) % sources.len()];
            let (what, text) = garble(source, &mut random(&name));
            cases.push(reduce_case(name, source, what, text, &[], refuse));
        }
    }

    // a zero capacitance of net_m1_100u written as -0
    let drawn = &sources[7];
    assert_eq!(drawn.lines[45], "19 net_m1_100u:17 0", "{} line 46", drawn.file);
    let (what, text) = value_at(drawn, 45, "-0");
    cases.push(reduce_case("reduce-minus-zero-line46".into(), drawn, what, text, &[], true));

    // empty and blank files
    let ladder = &sources[0];
    cases.push(reduce_case("reduce-empty-1".into(), ladder, "an empty net_ladder3.spef (0 bytes)".into(), Vec::new(), &[], true));
    cases.push(reduce_case("reduce-blank-1".into(), ladder, "a net_ladder3.spef of 3 blank lines".into(), b"\n  \n\t\n".to_vec(), &[], true));

    // port names with white space
    let branch = &sources[1];
    let spaced =
        [(ladder, "drv, ld0"), (ladder, " drv,ld0"), (ladder, "drv,ld0 "), (ladder, "drv ,ld0"), (ladder, "drv,\tld0"), (branch, "drv, ld0, ld1")];
    for (number, (source, ports)) in spaced.iter().enumerate() {
        let what = format!("{} with --ports '{}'", source.file, ports.replace('\t', "\\t"));
        cases.push(reduce_case(format!("reduce-port-space-{}", number + 1), source, what, source.text(), &["--ports", ports], false));
    }
    let what = format!("{} with --net nosuch", ladder.file);
    cases.push(reduce_case("reduce-unknown-net-1".into(), ladder, what, ladder.text(), &["--net", "nosuch"], true));
    let what = format!("{} with --ports drv,ld9", ladder.file);
    cases.push(reduce_case("reduce-unknown-port-1".into(), ladder, what, ladder.text(), &["--ports", "drv,ld9"], true));
    cases
}

/// The value of a random *CAP or *RES entry set to `token`.
fn value(spef: &Spef, random: &mut SplitMix64, token: &str) -> (String, Vec<u8>) {
    let elements = spef.elements();
    value_at(spef, elements[pick(random, elements.len())], token)
}

fn value_at(spef: &Spef, line: usize, token: &str) -> (String, Vec<u8>) {
    let last = spef.lines[line].split_whitespace().count() - 1;
    let mut garbled = spef.lines.clone();
    garbled[line] = with_token(&spef.lines[line], last, token);
    (format!("{} with the value on line {} ('{}') set to {token}", spef.file, line + 1, short(&spef.lines[line])), joined(&garbled))
}

/// A long token in place of field `index` of a random *CAP or *RES entry.
fn long_token(spef: &Spef, random: &mut SplitMix64, index: usize, token: &str, label: &str) -> (String, Vec<u8>) {
    let elements = spef.elements();
    long_token_at(spef, elements[pick(random, elements.len())], index, token, label)
}

fn long_token_at(spef: &Spef, line: usize, index: usize, token: &str, label: &str) -> (String, Vec<u8>) {
    let mut garbled = spef.lines.clone();
    garbled[line] = with_token(&spef.lines[line], index, token);
    (format!("{} with a {LONG}-character {label} on line {}", spef.file, line + 1), joined(&garbled))
}

/// One entry of a section given the number of another.
fn repeated(spef: &Spef, random: &mut SplitMix64, keyword: &str) -> (String, Vec<u8>) {
    let entries = spef.entries(keyword);
    let first = pick(random, entries.len() - 1);
    let second = first + 1 + pick(random, entries.len() - 1 - first);
    let id = spef.lines[entries[first]].split_whitespace().next().unwrap().to_string();
    let mut garbled = spef.lines.clone();
    garbled[entries[second]] = with_token(&spef.lines[entries[second]], 0, &id);
    let what = format!("{} with {keyword} number {id} on lines {} and {}", spef.file, entries[first] + 1, entries[second] + 1);
    (what, joined(&garbled))
}

/// One Magic run: the plain extraction and extresist's network.
struct Magic {
    net: String,
    ports: String,
    ext: Vec<String>,
    res: Vec<String>,
}

impl Magic {
    fn load(net: &str, ports: &str) -> Magic {
        Magic {
            net: net.to_string(),
            ports: ports.to_string(),
            ext: lines(&read(&format!("tests/cases/magic/{net}.ext"))),
            res: lines(&read(&format!("tests/cases/magic/{net}.res.ext"))),
        }
    }

    fn ext_name(&self) -> String {
        format!("{}.ext", self.net)
    }

    fn res_name(&self) -> String {
        format!("{}.res.ext", self.net)
    }

    /// The `resist` lines of the net's own network.
    fn resists(&self) -> Vec<usize> {
        let start = self.res.iter().position(|l| *l == format!("killnode \"{}\"", self.net)).unwrap();
        (start + 1..self.res.len()).take_while(|&i| !self.res[i].starts_with("killnode")).filter(|&i| self.res[i].starts_with("resist ")).collect()
    }

    fn node_line(&self) -> usize {
        self.ext.iter().position(|l| l.starts_with(&format!("node \"{}\" ", self.net))).unwrap()
    }
}

/// Which of the two files a garble changes.
#[derive(Clone, Copy)]
enum Side {
    Ext,
    Res,
}

fn import_case(name: String, magic: &Magic, what: String, ext: Vec<u8>, res: Vec<u8>, net: &str, ports: &str, refuse: bool) -> Case {
    let (ext_arg, res_arg) = (format!("@{}", magic.ext_name()), format!("@{}", magic.res_name()));
    let output = format!("@{}.spef", magic.net);
    Case {
        name,
        tool: Tool::Import,
        what,
        inputs: vec![(magic.ext_name(), ext), (magic.res_name(), res)],
        args: ["import", &ext_arg, &res_arg, "--net", net, "--ports", ports, "-o", &output].iter().map(|a| a.to_string()).collect(),
        named: vec![ext_arg, res_arg, output.clone()],
        output: Some(output),
        refuse,
    }
}

/// A garble of one side's lines, the other side left whole.
fn garbled_side(magic: &Magic, side: Side, garble: impl FnOnce(&[String], &str) -> (String, Vec<u8>)) -> (String, Vec<u8>, Vec<u8>) {
    match side {
        Side::Ext => {
            let (what, text) = garble(&magic.ext, &magic.ext_name());
            (what, text, joined(&magic.res))
        }
        Side::Res => {
            let (what, text) = garble(&magic.res, &magic.res_name());
            (what, joined(&magic.ext), text)
        }
    }
}

/// Garbles of the committed Magic runs. Magic's files have no end marker and
/// extresist's killnode lines are passed over, so a cut, a lost line or a
/// lost killnode may be accepted.
fn import_cases() -> Vec<Case> {
    type Garble = fn(&Magic, &mut SplitMix64) -> (String, Vec<u8>, Vec<u8>);
    let kinds: &[(&str, usize, bool, Garble)] = &[
        ("truncate-ext", 5, false, |m, r| {
            garbled_side(m, Side::Ext, |lines, file| {
                let text = joined(lines);
                let at = pick(r, text.len());
                (format!("{file} cut at byte {at} of {}", text.len()), text[..at].to_vec())
            })
        }),
        ("truncate-res", 5, false, |m, r| {
            garbled_side(m, Side::Res, |lines, file| {
                let text = joined(lines);
                let at = pick(r, text.len());
                (format!("{file} cut at byte {at} of {}", text.len()), text[..at].to_vec())
            })
        }),
        ("delete-line-ext", 3, false, |m, r| garbled_side(m, Side::Ext, |lines, file| delete_line(lines, file, r))),
        ("delete-line-res", 3, false, |m, r| garbled_side(m, Side::Res, |lines, file| delete_line(lines, file, r))),
        ("duplicate-line-ext", 2, false, |m, r| garbled_side(m, Side::Ext, |lines, file| duplicate_line(lines, file, r))),
        ("duplicate-line-res", 3, false, |m, r| garbled_side(m, Side::Res, |lines, file| duplicate_line(lines, file, r))),
        ("junk-token", 4, false, |m, r| {
            let side = if r.next() % 2 == 0 { Side::Ext } else { Side::Res };
            garbled_side(m, side, |lines, file| {
                let line = pick(r, lines.len());
                let tokens: Vec<&str> = lines[line].split_whitespace().collect();
                let index = pick(r, tokens.len());
                let junk = JUNK[pick(r, JUNK.len())];
                let mut garbled = lines.to_vec();
                garbled[line] = with_token(&lines[line], index, junk);
                (format!("{file} with '{}' on line {} replaced by '{junk}'", short(tokens[index]), line + 1), joined(&garbled))
            })
        }),
        ("junk-resistance", 2, true, |m, r| {
            let junk = JUNK[pick(r, JUNK.len())];
            resist_value(m, r, junk)
        }),
        ("huge-resistance", 3, true, |m, r| resist_value(m, r, "1e300")),
        ("huge-capacitance", 2, true, |m, _| node_cap(m, "1e300")),
        ("nan-resistance", 1, true, |m, r| resist_value(m, r, "NaN")),
        ("nan-capacitance", 1, true, |m, _| node_cap(m, "NaN")),
        ("negative-resistance", 2, true, |m, r| {
            let resists = m.resists();
            let line = resists[pick(r, resists.len())];
            let old = m.res[line].split_whitespace().last().unwrap().to_string();
            resist_line(m, line, &format!("-{old}"))
        }),
        ("negative-capacitance", 1, true, |m, _| {
            let old = m.ext[m.node_line()].split_whitespace().nth(3).unwrap().to_string();
            node_cap(m, &format!("-{old}"))
        }),
        ("zero-resistance", 1, false, |m, r| resist_value(m, r, "0")),
        ("long-token", 2, false, |m, r| {
            let side = if r.next() % 2 == 0 { Side::Ext } else { Side::Res };
            garbled_side(m, side, |lines, file| {
                let line = pick(r, lines.len());
                let tokens = lines[line].split_whitespace().count();
                let mut garbled = lines.to_vec();
                garbled[line] = with_token(&lines[line], pick(r, tokens), &long_name());
                (format!("{file} with a {LONG}-character token on line {}", line + 1), joined(&garbled))
            })
        }),
        ("not-utf8", 2, true, |m, r| {
            let side = if r.next() % 2 == 0 { Side::Ext } else { Side::Res };
            garbled_side(m, side, |lines, file| {
                let text = joined(lines);
                let at = pick(r, text.len());
                (format!("{file} with the bytes ff fe c3 put in at byte {at}"), not_utf8(&text, at))
            })
        }),
        ("no-node-line", 1, true, |m, _| {
            let line = m.node_line();
            garbled_side(m, Side::Ext, |lines, file| {
                let mut garbled = lines.to_vec();
                garbled.remove(line);
                (format!("{file} without the net's node line (line {})", line + 1), joined(&garbled))
            })
        }),
        ("no-killnode", 1, false, |m, _| {
            garbled_side(m, Side::Res, |lines, file| {
                let line = lines.iter().position(|l| *l == format!("killnode \"{}\"", m.net)).unwrap();
                let mut garbled = lines.to_vec();
                garbled.remove(line);
                (format!("{file} without the net's killnode line (line {})", line + 1), joined(&garbled))
            })
        }),
        ("crlf", 2, false, |m, _| {
            let crlf = |lines: &[String]| String::from_utf8(joined(lines)).unwrap().replace('\n', "\r\n").into_bytes();
            (format!("{} and {} with CR LF line ends", m.ext_name(), m.res_name()), crlf(&m.ext), crlf(&m.res))
        }),
    ];

    let sources: Vec<Magic> = DRAWN.iter().map(|(net, ports)| Magic::load(net, ports)).collect();
    let mut cases = Vec::new();
    for &(kind, count, refuse, garble) in kinds {
        let first = random(kind).next() as usize;
        for number in 1..=count {
            let name = format!("import-{kind}-{number}");
            let source = &sources[(first + number) % sources.len()];
            let (what, ext, res) = garble(source, &mut random(&name));
            cases.push(import_case(name, source, what, ext, res, &source.net, &source.ports, refuse));
        }
    }

    // empty files, the wrong files and the wrong names
    let m = &sources[2];
    let (ext, res) = (joined(&m.ext), joined(&m.res));
    let whole = |name: &str, what: String, ext: Vec<u8>, res: Vec<u8>, net: &str, ports: &str, refuse: bool| {
        import_case(name.to_string(), m, what, ext, res, net, ports, refuse)
    };
    cases.push(whole("import-empty-ext-1", format!("an empty {} (0 bytes)", m.ext_name()), Vec::new(), res.clone(), &m.net, &m.ports, true));
    cases.push(whole("import-empty-res-1", format!("an empty {} (0 bytes)", m.res_name()), ext.clone(), Vec::new(), &m.net, &m.ports, true));
    cases.push(whole(
        "import-ext-twice-1",
        format!("{} given for both files (line 1 'timestamp 0')", m.ext_name()),
        ext.clone(),
        ext.clone(),
        &m.net,
        &m.ports,
        true,
    ));
    cases.push(whole(
        "import-res-twice-1",
        format!("{} given for both files (line 1 'scale 1000 1 500000')", m.res_name()),
        res.clone(),
        res.clone(),
        &m.net,
        &m.ports,
        true,
    ));
    for (number, ports) in ["drv, ld0", "drv,ld0 ", " drv,ld0"].iter().enumerate() {
        let what = format!("{} with --ports '{ports}'", m.net);
        cases.push(whole(&format!("import-port-space-{}", number + 1), what, ext.clone(), res.clone(), &m.net, ports, false));
    }
    cases.push(whole("import-unknown-port-1", format!("{} with --ports drv,ld9", m.net), ext.clone(), res.clone(), &m.net, "drv,ld9", true));
    cases.push(whole("import-unknown-net-1", format!("{} with --net nosuch", m.net), ext.clone(), res.clone(), "nosuch", &m.ports, true));
    cases.push(whole("import-net-space-1", format!("{} with --net '{} '", m.net, m.net), ext, res, &format!("{} ", m.net), &m.ports, false));
    cases
}

fn delete_line(lines: &[String], file: &str, random: &mut SplitMix64) -> (String, Vec<u8>) {
    let line = pick(random, lines.len());
    let mut garbled = lines.to_vec();
    garbled.remove(line);
    (format!("{file} without line {} ('{}')", line + 1, short(&lines[line])), joined(&garbled))
}

fn duplicate_line(lines: &[String], file: &str, random: &mut SplitMix64) -> (String, Vec<u8>) {
    let line = pick(random, lines.len());
    let mut garbled = lines.to_vec();
    garbled.insert(line, lines[line].clone());
    (format!("{file} with line {} ('{}') twice", line + 1, short(&lines[line])), joined(&garbled))
}

/// The value of a random resistor of the net set to `token`.
fn resist_value(magic: &Magic, random: &mut SplitMix64, token: &str) -> (String, Vec<u8>, Vec<u8>) {
    let resists = magic.resists();
    resist_line(magic, resists[pick(random, resists.len())], token)
}

fn resist_line(magic: &Magic, line: usize, token: &str) -> (String, Vec<u8>, Vec<u8>) {
    let mut garbled = magic.res.clone();
    garbled[line] = with_token(&magic.res[line], 3, token);
    let what = format!("{} with the resistance on line {} ('{}') set to {token}", magic.res_name(), line + 1, short(&magic.res[line]));
    (what, joined(&magic.ext), joined(&garbled))
}

/// The net's capacitance on its node line set to `token`.
fn node_cap(magic: &Magic, token: &str) -> (String, Vec<u8>, Vec<u8>) {
    let line = magic.node_line();
    let mut garbled = magic.ext.clone();
    garbled[line] = with_token(&magic.ext[line], 3, token);
    let what = format!("{} with the net's capacitance on line {} set to {token}", magic.ext_name(), line + 1);
    (what, joined(&garbled), joined(&magic.res))
}

fn check_case(name: String, what: String, text: Vec<u8>) -> Case {
    let against = root().join("tests/cases/net_ladder3.spef").display().to_string();
    Case {
        name,
        tool: Tool::Check,
        what,
        inputs: vec![("net_ladder3.red".into(), text)],
        args: ["check", "@net_ladder3.red", "--against", &against, "--corner", CORNER].iter().map(|a| a.to_string()).collect(),
        named: vec!["@net_ladder3.red".into()],
        output: None,
        refuse: true,
    }
}

fn pretty(model: &Value) -> Vec<u8> {
    let mut text = serde_json::to_string_pretty(model).unwrap();
    text.push('\n');
    text.into_bytes()
}

/// The model with one entry of a matrix set to a placeholder, and the
/// placeholder's quotes replaced by `token`.
fn with_raw(model: &Value, pointer: &str, token: &str) -> Vec<u8> {
    let mut garbled = model.clone();
    *garbled.pointer_mut(pointer).unwrap_or_else(|| panic!("no {pointer}")) = Value::String("@@RAW@@".into());
    String::from_utf8(pretty(&garbled)).unwrap().replace("\"@@RAW@@\"", token).into_bytes()
}

fn scaled(model: &Value, key: &str, factor: f64) -> Value {
    let mut garbled = model.clone();
    for row in garbled[key].as_array_mut().unwrap() {
        for entry in row.as_array_mut().unwrap() {
            *entry = Value::from(entry.as_f64().unwrap() * factor);
        }
    }
    garbled
}

/// Garbles of the model that `odrin reduce` writes for net_ladder3, each of
/// which must be refused. Garbles that a check may accept are left out,
/// because an accepted model is played back in ngspice for about 13 s.
fn check_cases(text: &str) -> Vec<Case> {
    let model: Value = serde_json::from_str(text).unwrap();
    let order = model["order"].as_u64().unwrap() as usize;
    let bytes = text.as_bytes();
    let mut cases = Vec::new();
    let mut add = |kind: &str, what: String, text: Vec<u8>| {
        let number = cases.iter().filter(|c: &&Case| c.name.starts_with(&format!("check-{kind}-"))).count() + 1;
        cases.push(check_case(format!("check-{kind}-{number}"), what, text));
    };

    // cuts and bytes
    let end = text.rfind('}').unwrap();
    for number in 1..=6 {
        let at = pick(&mut random(&format!("check-truncate-{number}")), end);
        add("truncate", format!("net_ladder3.red cut at byte {at} of {}", bytes.len()), bytes[..at].to_vec());
    }
    add("empty", "an empty net_ladder3.red (0 bytes)".into(), Vec::new());
    let at = pick(&mut random("check-not-utf8-1"), bytes.len());
    add("not-utf8", format!("net_ladder3.red with the bytes ff fe c3 put in at byte {at}"), not_utf8(bytes, at));
    add("long-number", format!("net_ladder3.red with a {LONG}-digit number as g[0][0]"), with_raw(&model, "/g/0/0", &long_number()));
    add("nested", "net_ladder3.red with g nested 300 arrays deep".into(), with_raw(&model, "/g", &format!("{}{}", "[".repeat(300), "]".repeat(300))));
    let duplicated = text.replacen("\"q\":", "\"q\": 3,\n  \"q\":", 1);
    add("duplicate-key", "net_ladder3.red with the key q given twice (q 3 first)".into(), duplicated.into_bytes());

    // keys left out
    for key in model.as_object().unwrap().keys() {
        let mut garbled = model.clone();
        garbled.as_object_mut().unwrap().remove(key);
        add("drop-key", format!("net_ladder3.red without the key {key}"), pretty(&garbled));
    }

    // matrix rows and entries
    for key in ["g", "c", "b"] {
        let row = pick(&mut random(&format!("check-drop-row-{key}")), order);
        let mut garbled = model.clone();
        garbled[key].as_array_mut().unwrap().remove(row);
        add("drop-row", format!("net_ladder3.red without row {row} of {key} ({order} rows)"), pretty(&garbled));
    }
    for key in ["g", "c"] {
        let row = pick(&mut random(&format!("check-drop-entry-{key}")), order);
        let mut garbled = model.clone();
        garbled[key][row].as_array_mut().unwrap().pop();
        add("drop-entry", format!("net_ladder3.red with row {row} of {key} one entry short ({} of {order})", order - 1), pretty(&garbled));
    }
    for (pointer, token) in [("/g/0/0", "\"0.5\""), ("/c/1/1", "\"abc\""), ("/elmore/0/seconds", "\"1ps\"")] {
        add("string-number", format!("net_ladder3.red with {pointer} the string {token}"), with_raw(&model, pointer, token));
    }
    for pointer in ["/g/1/1", "/c/0/0", "/total_capacitance"] {
        add("overflow", format!("net_ladder3.red with {pointer} set to 1e400"), with_raw(&model, pointer, "1e400"));
    }

    // the model's values changed
    add("c-doubled", format!("net_ladder3.red with C-hat times 2 ({order} by {order})"), pretty(&scaled(&model, "c", 2.0)));
    add("c-zeroed", format!("net_ladder3.red with C-hat times 0 ({order} by {order})"), pretty(&scaled(&model, "c", 0.0)));
    add("g-scaled", format!("net_ladder3.red with G-hat times 10 ({order} by {order})"), pretty(&scaled(&model, "g", 10.0)));
    add("g-scaled", format!("net_ladder3.red with G-hat times 0.5 ({order} by {order})"), pretty(&scaled(&model, "g", 0.5)));
    add("b-scaled", format!("net_ladder3.red with B-hat times 3 ({order} by 2)"), pretty(&scaled(&model, "b", 3.0)));
    let mut garbled = model.clone();
    let entry = garbled["g"][0][0].as_f64().unwrap();
    garbled["g"][0][0] = Value::from(-entry);
    add("non-passive", format!("net_ladder3.red with g[0][0] negated ({entry:e} to {:e})", -entry), pretty(&garbled));
    let mut garbled = model.clone();
    let entry = garbled["c"][0][1].as_f64().unwrap();
    garbled["c"][0][1] = Value::from(entry + 1e-15);
    add("c-asymmetric", format!("net_ladder3.red with c[0][1] moved from {entry:e} to {:e} and c[1][0] kept", entry + 1e-15), pretty(&garbled));
    for key in ["moments_model", "moments_full"] {
        let mut garbled = model.clone();
        let entry = garbled[key][1][0][0].as_f64().unwrap();
        garbled[key][1][0][0] = Value::from(entry * 3.0);
        add("moments-edited", format!("net_ladder3.red with {key}[1][0][0] times 3"), pretty(&garbled));
    }

    // ports, names and header fields
    for (index, renamed) in [(0, "drv2"), (1, "ld9")] {
        let mut garbled = model.clone();
        let old = garbled["ports"][index]["name"].as_str().unwrap().to_string();
        garbled["ports"][index]["name"] = Value::from(renamed);
        add("port-renamed", format!("net_ladder3.red with port {old} renamed {renamed}"), pretty(&garbled));
    }
    let mut garbled = model.clone();
    garbled["ports"].as_array_mut().unwrap().swap(0, 1);
    add("ports-swapped", "net_ladder3.red with the load listed before the driver".into(), pretty(&garbled));
    let mut garbled = model.clone();
    garbled["ports"][0]["role"] = Value::from("load");
    add("role-changed", "net_ladder3.red with both of its 2 ports loads".into(), pretty(&garbled));
    for change in [1i64, -1] {
        let mut garbled = model.clone();
        garbled["order"] = Value::from(order as i64 + change);
        add("order-changed", format!("net_ladder3.red with order {} in place of {order}", order as i64 + change), pretty(&garbled));
    }
    let mut garbled = model.clone();
    garbled["format"] = Value::from(2);
    add("format-changed", "net_ladder3.red with format 2 in place of 1".into(), pretty(&garbled));
    let mut garbled = model.clone();
    garbled["fit_slew"] = Value::from(60e-12);
    add("fit-slew-on-grid", "net_ladder3.red with a fit slew of 60 ps, a slew of the held-out grid".into(), pretty(&garbled));
    let mut garbled = model.clone();
    garbled["net"] = Value::from("net_other");
    add("net-renamed", "net_ladder3.red with net net_other, played against net_ladder3".into(), pretty(&garbled));
    cases
}

fn output_cases() -> Vec<Case> {
    let spef = Spef::load("net_ladder3");
    let magic = Magic::load("net_m2_100u", "drv,ld0");
    let text = spef.text();
    let (ext, res) = (joined(&magic.ext), joined(&magic.res));

    // the output, the files beside the inputs, whether it must be refused
    let outputs: [(&str, &str, &[&str], bool); 7] = [
        ("folder", "@models", &["models/"], true),
        ("new-folder-slash", "newdir/", &[], true),
        ("dot", ".", &[], true),
        ("under-file", "file.txt/x", &["file.txt"], true),
        ("over-input", "", &[], true),
        ("new-folders", "@a/b/model", &[], false),
        ("long-name", "", &[], false),
    ];
    let mut cases = Vec::new();
    for tool in [Tool::Reduce, Tool::Import] {
        for (kind, output, beside, refuse) in outputs {
            let (mut case, extension) = match tool {
                Tool::Reduce => (reduce_case(String::new(), &spef, String::new(), text.clone(), &[], refuse), ".red"),
                _ => (import_case(String::new(), &magic, String::new(), ext.clone(), res.clone(), &magic.net, &magic.ports, refuse), ".spef"),
            };
            let output = match kind {
                "over-input" => case.args[1].clone(),
                "under-file" | "new-folders" => format!("{output}{extension}"),
                "long-name" => format!("@{}{extension}", "m".repeat(250 - extension.len())),
                _ => output.to_string(),
            };
            case.name = format!("{}-output-{kind}-1", tool.name());
            case.what = match kind {
                "folder" => "-o naming the existing folder models".into(),
                "over-input" => format!("-o naming its own input {}", output.trim_start_matches('@')),
                "under-file" => format!("-o {output} under a plain file of 5 bytes"),
                "long-name" => "-o naming a file of 250 characters, whose temporary name is longer than 255".into(),
                _ => format!("-o {}", output.trim_start_matches('@')),
            };
            for name in beside {
                let content = if name.ends_with('/') { Vec::new() } else { b"text\n".to_vec() };
                case.inputs.push((name.to_string(), content));
            }
            let position = case.args.iter().position(|a| a == "-o").unwrap() + 1;
            case.args[position] = output.clone();
            *case.named.last_mut().unwrap() = output.clone();
            case.output = Some(output);
            cases.push(case);
        }
    }
    cases
}

#[derive(Debug, Clone, PartialEq)]
enum Fault {
    Crash(String),
    NoMessage,
    NoPath,
    NoReason,
    TooLong(usize),
    Repeated(String),
    HiddenSpace(String),
    LeftBehind(Vec<String>),
    NotWhole(String),
    WronglyAccepted,
}

impl Fault {
    /// The tally the fault counts in.
    fn tally(&self) -> usize {
        match self {
            Fault::Crash(_) => 0,
            Fault::NoMessage | Fault::NoPath | Fault::NoReason => 1,
            Fault::TooLong(_) | Fault::Repeated(_) | Fault::HiddenSpace(_) => 2,
            Fault::LeftBehind(_) | Fault::NotWhole(_) => 3,
            Fault::WronglyAccepted => 4,
        }
    }

    fn words(&self, length: usize) -> String {
        match self {
            Fault::Crash(how) => format!("crashed ({how})"),
            Fault::NoMessage => "printed no 'odrin:' line on stderr".into(),
            Fault::NoPath => format!("its {length}-character message names neither the input nor the -o path"),
            Fault::NoReason => format!("its {length}-character message gives no reason after the path"),
            Fault::TooLong(_) => format!("its message runs to {length} characters"),
            Fault::Repeated(prefix) => format!("its {length}-character message repeats the prefix '{}'", short(prefix)),
            Fault::HiddenSpace(around) => format!("its {length}-character message quotes a name with white space bare ('{}')", short(around)),
            Fault::LeftBehind(names) => {
                let names: Vec<String> = names.iter().map(|n| if n.ends_with(".tmp") { "a hidden .tmp file".into() } else { n.clone() }).collect();
                format!("it left {} file(s) behind ({})", names.len(), names.join(", "))
            }
            Fault::NotWhole(why) => format!("its output is not whole ({why})"),
            Fault::WronglyAccepted => "it must have been refused".into(),
        }
    }
}

struct Outcome {
    status: String,
    accepted: bool,
    message: String,
    faults: Vec<Fault>,
}

impl Outcome {
    fn reason(&self, case: &Case) -> String {
        let verb = if self.faults.iter().any(|f| matches!(f, Fault::Crash(_))) {
            "ended on"
        } else if self.accepted {
            "accepted"
        } else {
            "refused"
        };
        let length = self.message.chars().count();
        let faults: Vec<String> = self.faults.iter().filter(|f| !matches!(f, Fault::WronglyAccepted)).map(|f| f.words(length)).collect();
        let mut reason = format!("odrin {} {verb} {} with {}", case.tool.name(), case.what, self.status);
        if !faults.is_empty() {
            reason.push_str(", and ");
            reason.push_str(&faults.join(", and "));
        }
        reason
    }
}

/// Every file and folder under `folder`, as paths relative to it.
fn listing(folder: &Path) -> Vec<String> {
    let mut found = Vec::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(next) = pending.pop() {
        for entry in std::fs::read_dir(&next).unwrap() {
            let path = entry.unwrap().path();
            let relative = path.strip_prefix(folder).unwrap().display().to_string();
            if path.is_dir() {
                pending.push(path);
                found.push(format!("{relative}/"));
            } else {
                found.push(relative);
            }
        }
    }
    found.sort();
    found
}

/// Text with each quoted part shortened to 'q', where white space shows.
fn unquoted(text: &str) -> String {
    let mut out = String::new();
    let mut quote = None;
    for c in text.chars() {
        match quote {
            Some(q) if c == q => {
                out.push('q');
                out.push(c);
                quote = None;
            }
            Some(_) => {}
            None if c == '\'' || c == '"' || c == '`' => {
                out.push(c);
                quote = Some(c);
            }
            None => out.push(c),
        }
    }
    out
}

fn message_faults(message: &str, named: &[String]) -> Vec<Fault> {
    let mut faults = Vec::new();
    let body = message.strip_prefix("odrin: ").unwrap_or(message);
    let count = message.chars().count();
    if count > MESSAGE_LIMIT {
        faults.push(Fault::TooLong(count));
    }

    // a path, then a reason
    let found = named.iter().filter(|n| !n.is_empty()).filter_map(|n| body.find(n.as_str()).map(|at| at + n.len())).min();
    if found.is_none() {
        faults.push(Fault::NoPath);
    }
    let rest = &body[found.unwrap_or(0)..];
    let words = rest.split(|c: char| !c.is_alphabetic()).any(|w| w.chars().count() >= 3);
    if !words || body.trim_end().ends_with(':') {
        faults.push(Fault::NoReason);
    }

    // the same prefix twice in a row
    let parts: Vec<&str> = body.split(": ").collect();
    if let Some(pair) = parts.windows(2).find(|p| p[0].trim().len() >= 2 && p[0] == p[1]) {
        faults.push(Fault::Repeated(format!("{0}: {0}:", pair[0])));
    }

    // white space that a bare name carries in
    let bare = format!("{}\n", unquoted(body));
    for pattern in ["  ", "\t", " :", " ,", " )", "( ", " \n"] {
        if let Some(at) = bare.find(pattern) {
            let start = bare[..at].char_indices().rev().nth(20).map(|(i, _)| i).unwrap_or(0);
            let end = bare[at..].char_indices().nth(20).map(|(i, _)| at + i).unwrap_or(bare.len());
            faults.push(Fault::HiddenSpace(bare[start..end].to_string()));
            break;
        }
    }
    faults
}

/// Whether an accepted run's output reads back whole.
fn whole_output(tool: Tool, path: &Path) -> Result<(), String> {
    if !path.is_file() {
        return Err(format!("no file at {}", path.display()));
    }
    match tool {
        Tool::Reduce => RedFile::read(path).map(|_| ()).map_err(|e| e.to_string()),
        Tool::Import => {
            let file = spef::read(path).map_err(|e| e.to_string())?;
            let net = file.nets.first().ok_or("no net")?;
            net.to_net(None).map(|_| ()).map_err(|e| e.to_string())
        }
        Tool::Check => Ok(()),
    }
}

fn run(case: &Case, folder: &Path) -> Outcome {
    std::fs::create_dir_all(folder).unwrap();
    let mut inputs = Vec::new();
    for (name, content) in &case.inputs {
        if name.ends_with('/') {
            std::fs::create_dir_all(folder.join(name)).unwrap();
        } else {
            std::fs::write(folder.join(name), content).unwrap();
        }
        inputs.push(name.clone());
    }
    let args: Vec<String> = case.args.iter().map(|a| resolve(a, folder)).collect();
    let result = Command::new(env!("CARGO_BIN_EXE_odrin")).args(&args).current_dir(folder).output().unwrap_or_else(|e| panic!("{}: {e}", case.name));
    let stderr = String::from_utf8_lossy(&result.stderr).to_string();
    let mut faults = Vec::new();

    // exit status
    let status = match result.status.code() {
        Some(code) => format!("exit status {code}"),
        None => {
            use std::os::unix::process::ExitStatusExt;
            format!("signal {}", result.status.signal().unwrap_or(0))
        }
    };
    let code = result.status.code();
    if !matches!(code, Some(0) | Some(1)) {
        faults.push(Fault::Crash(status.clone()));
    }
    if stderr.contains("panicked") {
        faults.push(Fault::Crash(format!("{status}, 'panicked' on stderr")));
    }
    let accepted = code == Some(0);

    // the message of a refusal
    let at = stderr.find("odrin: ").filter(|&i| i == 0 || stderr.as_bytes()[i - 1] == b'\n');
    let message = match at {
        Some(i) => stderr[i..].trim_end_matches(['\n', '\r']).to_string(),
        None => stderr.trim_end().to_string(),
    };
    if code == Some(1) {
        if at.is_none() {
            faults.push(Fault::NoMessage);
        } else {
            let named: Vec<String> =
                case.named.iter().flat_map(|n| [resolve(n, folder), resolve(n, folder).trim_end_matches('/').to_string()]).collect();
            faults.extend(message_faults(&message, &named));
        }
    }

    // files left in the folder; a playback keeps its run folder and cache under build/
    let left: Vec<String> = listing(folder)
        .into_iter()
        .filter(|name| !inputs.iter().any(|input| input == name || (input.ends_with('/') && name.starts_with(input.as_str()))))
        .filter(|name| !(case.tool == Tool::Check && name.starts_with("build/")))
        .collect();
    if accepted {
        let hidden: Vec<String> = left.iter().filter(|n| n.ends_with(".tmp")).cloned().collect();
        if !hidden.is_empty() {
            faults.push(Fault::LeftBehind(hidden));
        }
        if let Some(output) = &case.output {
            if let Err(why) = whole_output(case.tool, &folder.join(resolve(output, folder))) {
                faults.push(Fault::NotWhole(short(&why)));
            }
        }
        if case.refuse {
            faults.push(Fault::WronglyAccepted);
        }
    } else if !left.is_empty() {
        faults.push(Fault::LeftBehind(left));
    }
    faults.dedup();
    let message = message.replace(&folder.display().to_string(), "FOLDER");
    Outcome { status, accepted, message, faults }
}

/// The names of the cases that signoff/pending lists as misses.
fn listed() -> Vec<String> {
    let path = root().join("signoff/pending");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    text.lines().filter_map(|l| l.strip_prefix("miss:test-garbled-")).map(|rest| rest.split_whitespace().next().unwrap_or("").to_string()).collect()
}

#[derive(Default)]
struct Totals {
    inputs: usize,
    failing: usize,
    tallies: [usize; 5],
    accepted: usize,
    unlisted: Vec<String>,
    fixed: Vec<String>,
}

/// Runs a group of cases, WORKERS at a time, and prints each failing case.
fn run_group(label: &str, cases: &[Case], scratch: &Path, listed: &[String], totals: &mut Totals) {
    println!("{label}: {} cases", cases.len());
    let started = std::time::Instant::now();
    let next = AtomicUsize::new(0);
    let outcomes: Mutex<Vec<Option<Outcome>>> = Mutex::new((0..cases.len()).map(|_| None).collect());
    std::thread::scope(|scope| {
        for _ in 0..WORKERS {
            scope.spawn(|| {
                loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(case) = cases.get(index) else { break };
                    let folder = scratch.join(&case.name);
                    let outcome = run(case, &folder);
                    let listed = listed.contains(&case.name);
                    if outcome.faults.is_empty() {
                        std::fs::remove_dir_all(&folder).unwrap();
                        if listed {
                            println!("  listed, now passes: {}", case.name);
                        }
                    } else {
                        let state = if listed { "listed miss" } else { "MISS, not listed" };
                        println!("  {state}: {}: {}", case.name, outcome.reason(case));
                        println!("    message: {}", short_message(&outcome.message));
                    }
                    outcomes.lock().unwrap()[index] = Some(outcome);
                }
            });
        }
    });

    // tally the group
    let outcomes: Vec<Outcome> = outcomes.into_inner().unwrap().into_iter().map(|o| o.expect("every case ran")).collect();
    let mut accepted = Vec::new();
    let mut failing = 0;
    for (case, outcome) in cases.iter().zip(&outcomes) {
        totals.inputs += 1;
        let listed = listed.contains(&case.name);
        if outcome.accepted {
            totals.accepted += 1;
            accepted.push(case.name.as_str());
        }
        if outcome.faults.is_empty() {
            if listed {
                totals.fixed.push(case.name.clone());
            }
            continue;
        }
        failing += 1;
        totals.failing += 1;
        let mut tallies: Vec<usize> = outcome.faults.iter().map(Fault::tally).collect();
        tallies.sort();
        tallies.dedup();
        for tally in tallies {
            totals.tallies[tally] += 1;
        }
        if !listed {
            totals.unlisted.push(format!("miss:test-garbled-{} {}", case.name, outcome.reason(case)));
        }
    }
    println!(
        "{label}: {} cases in {:.1} s, {failing} failing, {} accepted: {}",
        cases.len(),
        started.elapsed().as_secs_f64(),
        accepted.len(),
        accepted.join(", ")
    );
}

fn short_message(message: &str) -> String {
    let flat = message.replace('\n', " | ");
    if flat.chars().count() <= 300 {
        flat
    } else {
        format!("{}... ({} characters)", flat.chars().take(300).collect::<String>(), flat.chars().count())
    }
}

#[test]
fn garbled_inputs_are_refused_cleanly() {
    let scratch = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("garbled");
    let _ = std::fs::remove_dir_all(&scratch);
    std::fs::create_dir_all(&scratch).unwrap();
    let listed = listed();
    println!("garbled input, seed {SEED:#x}, {WORKERS} cases at a time, in FOLDER = {}/NAME", scratch.display());

    // ngspice, which plays back every model that check accepts
    let version = Command::new("ngspice").arg("--version").output();
    assert!(version.is_ok_and(|v| v.status.success()), "ngspice does not run, and check plays back every model it accepts");

    // the model that the check garbles start from
    let model = scratch.join("net_ladder3.red");
    let result = Command::new(env!("CARGO_BIN_EXE_odrin"))
        .args(["reduce", "tests/cases/net_ladder3.spef", "-o", model.to_str().unwrap()])
        .current_dir(root())
        .output()
        .unwrap();
    assert!(result.status.success(), "odrin reduce net_ladder3: {}", String::from_utf8_lossy(&result.stderr));
    let model = std::fs::read_to_string(&model).unwrap();

    let groups = [
        ("reduce of garbled SPEF files", reduce_cases()),
        ("import of garbled Magic files", import_cases()),
        ("check of garbled models of net_ladder3", check_cases(&model)),
        ("reduce and import with awkward -o paths", output_cases()),
    ];
    let names: Vec<&str> = groups.iter().flat_map(|(_, cases)| cases.iter().map(|c| c.name.as_str())).collect();
    let mut unique = names.clone();
    unique.sort();
    unique.dedup();
    assert_eq!(unique.len(), names.len(), "case names repeat");
    let stale: Vec<&String> = listed.iter().filter(|name| !names.contains(&name.as_str())).collect();

    let mut totals = Totals::default();
    for (label, cases) in &groups {
        run_group(label, cases, &scratch, &listed, &mut totals);
    }

    println!(
        "{} inputs: {} crashes, {} messages without a file or reason, {} other message faults, {} with partial files, {} wrongly accepted, {} accepted, {} failing",
        totals.inputs, totals.tallies[0], totals.tallies[1], totals.tallies[2], totals.tallies[3], totals.tallies[4], totals.accepted, totals.failing
    );
    if !totals.unlisted.is_empty() {
        println!("rows for signoff/pending:");
        for row in &totals.unlisted {
            println!("{row}");
        }
    }
    let mut problems = Vec::new();
    if totals.inputs < 150 {
        problems.push(format!("only {} garbled inputs", totals.inputs));
    }
    if !stale.is_empty() {
        problems.push(format!("signoff/pending lists garbled cases that do not exist: {stale:?}"));
    }
    if !totals.fixed.is_empty() {
        problems.push(format!("listed in signoff/pending and now passing, so their rows must go: {:?}", totals.fixed));
    }
    if !totals.unlisted.is_empty() {
        problems.push(format!("{} failing cases are not in signoff/pending", totals.unlisted.len()));
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}
