// The modules of odrin form layers: no top-level module reads one that reads it back.

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

/// Top-level modules of src/ that each one names as `crate::NAME`.
fn imports(src: &Path) -> BTreeMap<String, BTreeSet<String>> {
    let mut graph: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    let mut files = Vec::new();
    for entry in fs::read_dir(src).expect("src/") {
        let path = entry.expect("entry").path();
        if path.is_dir() {
            for inner in fs::read_dir(&path).expect("module folder") {
                files.push(inner.expect("entry").path());
            }
        } else {
            files.push(path);
        }
    }
    for path in files {
        if path.extension().and_then(|e| e.to_str()) != Some("rs") {
            continue;
        }
        let relative = path.strip_prefix(src).expect("under src/");
        let module = relative.components().next().expect("a name").as_os_str().to_string_lossy().trim_end_matches(".rs").to_string();
        if module == "lib" || module == "main" {
            continue;
        }
        let text = fs::read_to_string(&path).expect("source file");
        let uses = graph.entry(module.clone()).or_default();
        for (at, _) in text.match_indices("crate::") {
            let name: String = text[at + 7..].chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
            if !name.is_empty() && name != module {
                uses.insert(name);
            }
        }
    }
    graph
}

/// A circle of modules, if there is one.
fn circle(graph: &BTreeMap<String, BTreeSet<String>>) -> Option<Vec<String>> {
    fn visit(node: &str, graph: &BTreeMap<String, BTreeSet<String>>, path: &mut Vec<String>, done: &mut BTreeSet<String>) -> Option<Vec<String>> {
        if let Some(start) = path.iter().position(|n| n == node) {
            let mut found = path[start..].to_vec();
            found.push(node.to_string());
            return Some(found);
        }
        if done.contains(node) {
            return None;
        }
        path.push(node.to_string());
        for next in graph.get(node).into_iter().flatten() {
            if let Some(found) = visit(next, graph, path, done) {
                return Some(found);
            }
        }
        path.pop();
        done.insert(node.to_string());
        None
    }
    let mut done = BTreeSet::new();
    graph.keys().find_map(|node| visit(node, graph, &mut Vec::new(), &mut done))
}

fn graph_of(edges: &[(&str, &str)]) -> BTreeMap<String, BTreeSet<String>> {
    let mut graph: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for (from, to) in edges {
        graph.entry(from.to_string()).or_default().insert(to.to_string());
        graph.entry(to.to_string()).or_default();
    }
    graph
}

#[test]
fn a_circle_is_found_whichever_module_comes_first() {
    println!("circles of two and three modules, named in both orders, and a graph with none");
    assert_eq!(circle(&graph_of(&[("a", "b"), ("b", "a")])).unwrap(), ["a", "b", "a"]);
    assert_eq!(circle(&graph_of(&[("b", "a"), ("a", "b")])).unwrap(), ["a", "b", "a"]);
    assert_eq!(circle(&graph_of(&[("a", "b"), ("b", "c"), ("c", "b")])).unwrap(), ["b", "c", "b"]);
    assert!(circle(&graph_of(&[("a", "b"), ("b", "c"), ("a", "c")])).is_none());
}

#[test]
fn no_module_of_odrin_reads_one_that_reads_it_back() {
    let graph = imports(&Path::new(env!("CARGO_MANIFEST_DIR")).join("src"));
    eprintln!("layers: {} top-level modules read", graph.len());
    assert!(graph.contains_key("playback") && graph.contains_key("kit_tables") && graph.contains_key("stage"), "{:?}", graph.keys());
    assert!(graph["kit_tables"].contains("stage") && graph["playback"].contains("stage"));
    if let Some(found) = circle(&graph) {
        panic!("modules read each other: {}", found.join(" -> "));
    }
}
