// Method hash: everything that can change a number of a cell's fragment.
use crate::bench::netlist::dut_subckt;
use crate::cells::CellSpec;
use crate::kit::{self, Kit, SUPPORT_CELLS};
use crate::liberty::parse::{Attribute, Group};
use crate::liberty::view;
use anyhow::{anyhow, bail, Context, Result};
use sha2::{Digest, Sha256};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

const TREE: [&str; 4] = ["benches", "cells.toml", "src", "Cargo.lock"];

fn files(root: &Path, path: &Path, out: &mut Vec<PathBuf>) -> Result<()> {
    let full = root.join(path);
    if full.is_dir() {
        let mut entries: Vec<PathBuf> = std::fs::read_dir(&full).with_context(|| format!("reading {}", full.display()))?.map(|e| e.map(|e| path.join(e.file_name()))).collect::<Result<_, _>>()?;
        entries.sort();
        for entry in entries {
            files(root, &entry, out)?;
        }
    } else if full.is_file() {
        out.push(path.to_path_buf());
    } else {
        anyhow::bail!("{} is missing", full.display());
    }
    Ok(())
}

/// Each input of the method hash by name, with the SHA-256 of its content: the tree's method
/// files by path, the cell's netlists as the benches draw them, the device model files, the
/// ngspice version, and the parts of the corner's shipped Liberty we read (its header and the
/// timing groups that give the cell's grids and p).
pub fn inputs(root: &Path, kit: &Kit, section: &str, ngspice: &str, cell: &CellSpec, shipped: &Group, file: &str) -> Result<Vec<(String, String)>> {
    let mut list = Vec::new();
    for item in TREE {
        files(root, Path::new(item), &mut list)?;
    }
    let mut inputs = Vec::new();
    for path in &list {
        let content = std::fs::read(root.join(path)).with_context(|| format!("reading {}", path.display()))?;
        inputs.push((path.to_string_lossy().into_owned(), kit::sha256(&content)));
    }
    inputs.push((format!("netlist {}", cell.name), kit::sha256(dut_subckt(kit, &cell.name)?.as_bytes())));
    for support in SUPPORT_CELLS {
        inputs.push((format!("netlist {support}"), kit::sha256(kit.subckt(support)?.as_bytes())));
    }
    inputs.push((format!("models {section}"), kit.model_hash(section)?));
    inputs.push(("ngspice version".to_string(), kit::sha256(ngspice.as_bytes())));
    inputs.push(("liberty header".to_string(), kit::sha256(liberty_header(shipped).as_bytes())));
    for (arc, text) in shipped_arcs(shipped, file, cell)? {
        inputs.push((format!("liberty {arc}"), kit::sha256(text.as_bytes())));
    }
    Ok(inputs)
}

/// The method hash of a list of inputs: SHA-256 over one line per input, in name order, so
/// that two lists give the same hash exactly when `moved` finds nothing between them.
pub fn combine(inputs: &[(String, String)]) -> String {
    let mut sorted: Vec<&(String, String)> = inputs.iter().collect();
    sorted.sort();
    let mut hasher = Sha256::new();
    for (name, hash) in sorted {
        hasher.update(format!("{hash} {name}\n").as_bytes());
    }
    kit::hex(&hasher.finalize())
}

/// SHA-256 of everything that can change a number of the cell's fragment.
pub fn hash(root: &Path, kit: &Kit, section: &str, ngspice: &str, cell: &CellSpec, shipped: &Group, file: &str) -> Result<String> {
    Ok(combine(&inputs(root, kit, section, ngspice, cell, shipped, file)?))
}

/// A fragment's comment lines for the method hash: the hash, then one line per input.
pub fn comment(inputs: &[(String, String)]) -> Vec<String> {
    std::iter::once(format!("method hash {}", combine(inputs))).chain(inputs.iter().map(|(name, hash)| format!("input {hash} {name}"))).collect()
}

/// The library group without its cells: attributes, templates, operating conditions and the rest.
pub fn liberty_header(lib: &Group) -> String {
    let mut text = format!("{} {:?} {{\n", lib.kind, lib.args);
    for attribute in &lib.attributes {
        attribute_text(attribute, 1, &mut text);
    }
    for group in lib.groups.iter().filter(|group| group.kind != "cell") {
        group_text(group, 1, &mut text);
    }
    text.push_str("}\n");
    text
}

/// Every shipped timing group the cell's arcs take a grid or p from, once each, in the order
/// cells.toml names them.
pub fn shipped_groups(lib: &Group, file: &str, cell: &CellSpec) -> Result<String> {
    Ok(shipped_arcs(lib, file, cell)?.into_iter().map(|(_, text)| text).collect())
}

/// The shipped timing groups one by one, each named by pin, related pin and timing type.
fn shipped_arcs(lib: &Group, file: &str, cell: &CellSpec) -> Result<Vec<(String, String)>> {
    let mut arcs: Vec<(&str, &str, &str)> = Vec::new();
    let delays = cell.delay.iter().map(|d| (d.pin.as_str(), d.related_pin.as_str(), d.timing_type.as_str()));
    let constraints = cell.constraint.iter().flat_map(|c| c.arcs.iter().map(move |arc| (c.pin.as_str(), c.related_pin.as_str(), arc.timing_type.as_str())));
    for arc in delays.chain(constraints) {
        if !arcs.contains(&arc) {
            arcs.push(arc);
        }
    }
    let mut out = Vec::new();
    for (pin, related_pin, timing_type) in arcs {
        let group = timing_group(lib, file, &cell.name, pin, related_pin, timing_type)?;
        let mut text = String::new();
        let _ = writeln!(text, "cell {:?} pin {pin:?} related_pin {related_pin:?} timing_type {timing_type:?}", cell.name);
        group_text(group, 1, &mut text);
        out.push((format!("{pin} {timing_type} from {related_pin}"), text));
    }
    Ok(out)
}

fn timing_group<'a>(lib: &'a Group, file: &str, cell: &str, pin: &str, related_pin: &str, timing_type: &str) -> Result<&'a Group> {
    let cell_group = view::cell(lib, cell).with_context(|| file.to_string())?;
    let pin_group = cell_group.child("pin", pin).ok_or_else(|| anyhow!("{file}:{}: cell {cell} has no pin {pin}", cell_group.line))?;
    let timings: Vec<&Group> = pin_group
        .children("timing")
        .filter(|timing| timing.simple("related_pin") == Some(related_pin) && timing.simple("timing_type").unwrap_or("combinational") == timing_type)
        .collect();
    match timings.as_slice() {
        [one] => Ok(one),
        [] => bail!("{file}:{}: cell {cell} pin {pin} has no {timing_type} timing from {related_pin}", pin_group.line),
        several => {
            let lines: Vec<String> = several.iter().map(|timing| timing.line.to_string()).collect();
            bail!("{file}: cell {cell} pin {pin} has several {timing_type} timings from {related_pin} (lines {})", lines.join(", "))
        }
    }
}

// Canonical text: layout, comments, quoting and number spelling drop out

fn group_text(group: &Group, depth: usize, text: &mut String) {
    let indent = "  ".repeat(depth);
    let _ = writeln!(text, "{indent}{} {:?} {{", group.kind, group.args);
    for attribute in &group.attributes {
        attribute_text(attribute, depth + 1, text);
    }
    for child in &group.groups {
        group_text(child, depth + 1, text);
    }
    let _ = writeln!(text, "{indent}}}");
}

fn attribute_text(attribute: &Attribute, depth: usize, text: &mut String) {
    let indent = "  ".repeat(depth);
    match attribute {
        Attribute::Simple { name, value, .. } => {
            let _ = writeln!(text, "{indent}{name} = {:?}", pieces(value));
        }
        Attribute::Complex { name, values, .. } => {
            let values: Vec<Vec<String>> = values.iter().map(|value| pieces(value)).collect();
            let _ = writeln!(text, "{indent}{name} ({values:?})");
        }
    }
}

/// The comma-separated pieces of a value, numbers in their shortest exact form.
fn pieces(value: &str) -> Vec<String> {
    value
        .split(',')
        .map(|piece| {
            let piece = piece.trim();
            match piece.parse::<f64>() {
                Ok(number) if number.is_finite() => format!("{number}"),
                _ => piece.to_string(),
            }
        })
        .collect()
}

/// The method hash written in a fragment's first comment.
pub fn written(text: &str) -> Option<String> {
    text.lines().take(20).find_map(|line| line.split("method hash ").nth(1)).map(|rest| rest.trim().trim_end_matches("*/").trim().to_string())
}

/// The inputs a fragment's first comment lists, by name with their hashes. A fragment written
/// before the list was kept gives none. A listed input must give a hash and a name.
pub fn written_inputs(text: &str) -> Result<Vec<(String, String)>> {
    let mut inputs = Vec::new();
    for line in crate::liberty::parse::leading_comment(text) {
        let Some(rest) = line.strip_prefix("input ") else { continue };
        match rest.split_once(' ') {
            Some((hash, name)) if hash.len() == 64 && hash.bytes().all(|b| b.is_ascii_hexdigit()) && !name.trim().is_empty() => inputs.push((name.to_string(), hash.to_string())),
            _ => bail!("comment line '{line}' is not 'input HASH NAME'"),
        }
    }
    Ok(inputs)
}

/// The inputs whose hash differs between two lists, and those in one list only.
pub fn moved(committed: &[(String, String)], tree: &[(String, String)]) -> Vec<String> {
    let mut out = Vec::new();
    for (name, hash) in tree {
        match committed.iter().find(|(other, _)| other == name) {
            Some((_, old)) if old != hash => out.push(format!("{name} changed")),
            Some(_) => {}
            None => out.push(format!("{name} added")),
        }
    }
    for (name, _) in committed.iter().filter(|(name, _)| !tree.iter().any(|(other, _)| other == name)) {
        out.push(format!("{name} removed"));
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::Catalogue;
    use crate::kit::Corner;

    const DFXTP: &str = "sky130_fd_sc_hd__dfxtp_2";

    struct Inputs {
        root: PathBuf,
        kit: Kit,
        cell: CellSpec,
        lib: Group,
        file: String,
    }

    fn inputs() -> Inputs {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::from_env().unwrap();
        let cell = Catalogue::read(&root.join("cells.toml")).unwrap().get(DFXTP).unwrap().clone();
        let path = kit.liberty(&Corner::parse("tt_025C_1v80").unwrap());
        let file = path.display().to_string();
        let lib = crate::liberty::parse::parse(&std::fs::read_to_string(&path).unwrap(), &file).unwrap();
        Inputs { root, kit, cell, lib, file }
    }

    fn method_hash(inputs: &Inputs, lib: &Group) -> String {
        hash(&inputs.root, &inputs.kit, "tt", "ngspice-test", &inputs.cell, lib, &inputs.file).unwrap()
    }

    fn set(group: &mut Group, attribute: &str, to: &str) {
        for item in group.attributes.iter_mut() {
            match item {
                Attribute::Simple { name, value, .. } if name == attribute => *value = to.to_string(),
                Attribute::Complex { name, values, .. } if name == attribute => values[0] = to.to_string(),
                _ => {}
            }
        }
    }

    fn setup_timing(lib: &mut Group) -> &mut Group {
        let cell = lib.groups.iter_mut().find(|g| g.kind == "cell" && g.args[0] == DFXTP).unwrap();
        let pin = cell.groups.iter_mut().find(|g| g.kind == "pin" && g.args[0] == "D").unwrap();
        pin.groups.iter_mut().find(|g| g.kind == "timing" && g.simple("timing_type") == Some("setup_rising")).unwrap()
    }

    #[test]
    fn shipped_liberty_enters_the_hash() {
        let inputs = inputs();
        let base = method_hash(&inputs, &inputs.lib);
        assert_eq!(method_hash(&inputs, &inputs.lib.clone()), base);

        let mut header = inputs.lib.clone();
        set(&mut header, "slew_derate_from_library", "0.5");
        assert_ne!(method_hash(&inputs, &header), base, "a header attribute");

        let mut grid = inputs.lib.clone();
        let table = setup_timing(&mut grid).groups.iter_mut().find(|g| g.kind == "rise_constraint").unwrap();
        set(table, "index_1", "0.0100000000, 0.5000000000, 1.4000000000");
        assert_ne!(method_hash(&inputs, &grid), base, "a shipped grid value");

        let mut p = inputs.lib.clone();
        set(setup_timing(&mut p), "violation_delay_degrade_pct", "20.000000000");
        assert_ne!(method_hash(&inputs, &p), base, "a shipped p");
    }

    #[test]
    fn other_cells_and_number_spelling_leave_the_text() {
        let inputs = inputs();
        let header = liberty_header(&inputs.lib);
        let groups = shipped_groups(&inputs.lib, &inputs.file, &inputs.cell).unwrap();
        assert!(groups.contains("violation_delay_degrade_pct = [\"10\"]"), "{groups}");
        assert!(!header.contains("cell ["));

        let mut other = inputs.lib.clone();
        let inverter = other.groups.iter_mut().find(|g| g.kind == "cell" && g.args[0] == "sky130_fd_sc_hd__inv_1").unwrap();
        set(inverter, "area", "99");
        assert_eq!(liberty_header(&other), header);
        assert_eq!(shipped_groups(&other, &inputs.file, &inputs.cell).unwrap(), groups);

        let mut spelled = inputs.lib.clone();
        set(&mut spelled, "nom_voltage", "1.8");
        set(setup_timing(&mut spelled), "violation_delay_degrade_pct", "1e1");
        assert_eq!(liberty_header(&spelled), header);
        assert_eq!(shipped_groups(&spelled, &inputs.file, &inputs.cell).unwrap(), groups);
    }

    #[test]
    fn missing_shipped_arc_fails() {
        let inputs = inputs();
        let mut cell = inputs.cell.clone();
        cell.constraint[0].related_pin = "nokit_pin".into();
        let error = format!("{:#}", shipped_groups(&inputs.lib, &inputs.file, &cell).unwrap_err());
        assert!(error.contains("nokit_pin") && error.contains("pin D"), "{error}");
    }

    #[test]
    fn canonical_pieces() {
        assert_eq!(pieces("0.0100000000, 1.5000000000"), vec!["0.01", "1.5"]);
        assert_eq!(pieces(" 1ns "), vec!["1ns"]);
        assert_eq!(pieces("inf"), vec!["inf"]);
        assert_ne!(pieces("0.0100000001"), pieces("0.01"));
    }

    #[test]
    fn written_hash_is_read_back() {
        let text = "/* generated by: anvil-window characterise --corner tt_025C_1v80 */\n/* method hash 0123abcd */\nlibrary (x) {\n";
        assert_eq!(written(text).as_deref(), Some("0123abcd"));
        assert_eq!(written("library (x) {\n"), None);
    }

    fn listed(pairs: &[(&str, char)]) -> Vec<(String, String)> {
        pairs.iter().map(|(name, digit)| (name.to_string(), digit.to_string().repeat(64))).collect()
    }

    #[test]
    fn the_hash_is_the_hash_of_its_inputs() {
        let inputs = inputs();
        let list = super::inputs(&inputs.root, &inputs.kit, "tt", "ngspice-test", &inputs.cell, &inputs.lib, &inputs.file).unwrap();
        assert_eq!(combine(&list), method_hash(&inputs, &inputs.lib));
        let names: Vec<&str> = list.iter().map(|(name, _)| name.as_str()).collect();
        for name in ["cells.toml", "Cargo.lock", "src/method.rs", "benches/cell.sp", "netlist sky130_fd_sc_hd__dfxtp_2", "netlist sky130_fd_sc_hd__inv_1", "models tt", "ngspice version", "liberty header", "liberty D setup_rising from CLK", "liberty Q rising_edge from CLK"] {
            assert!(names.contains(&name), "{name}: {names:?}");
        }
        let mut unique = names.clone();
        unique.sort();
        unique.dedup();
        assert_eq!(unique.len(), names.len());
    }

    #[test]
    fn listed_inputs_are_read_back() {
        let list = listed(&[("src/a.rs", 'a'), ("netlist cell x", 'b')]);
        let mut lines = vec!["generated by: anvil-window characterise".to_string()];
        lines.extend(comment(&list));
        let text: String = lines.iter().map(|line| format!("/* {line} */\n")).collect::<String>() + "library (\"x\") {\n}\n";
        assert_eq!(written(&text), Some(combine(&list)));
        assert_eq!(written_inputs(&text).unwrap(), list);
        assert_ne!(combine(&list), combine(&listed(&[("src/a.rs", 'a'), ("netlist cell x", 'c')])));
        assert_ne!(combine(&list), combine(&listed(&[("src/b.rs", 'a'), ("netlist cell x", 'b')])));
        assert_eq!(combine(&list), combine(&listed(&[("netlist cell x", 'b'), ("src/a.rs", 'a')])));
        assert!(written_inputs("/* method hash 0123 */\nlibrary (x) {\n").unwrap().is_empty());
    }

    #[test]
    fn garbled_input_lines_fail() {
        let hash = "a".repeat(64);
        assert!(written_inputs(&format!("/* input {hash} */\n")).is_err());
        assert!(written_inputs(&format!("/* input {hash}  */\n")).is_err());
        assert!(written_inputs(&format!("/* input {} src/a.rs */\n", &hash[1..])).is_err());
        assert!(written_inputs(&format!("/* input {}g src/a.rs */\n", &hash[1..])).is_err());
        assert_eq!(written_inputs(&format!("/* input {hash} src/a.rs */\n")).unwrap(), vec![("src/a.rs".to_string(), hash)]);
    }

    #[test]
    fn moved_inputs_are_named_both_ways() {
        let committed = listed(&[("src/a.rs", 'a'), ("src/b.rs", 'b'), ("models tt", 'c')]);
        let tree = listed(&[("src/a.rs", 'a'), ("src/b.rs", 'e'), ("src/c.rs", 'f'), ("models tt", 'c')]);
        assert_eq!(moved(&committed, &tree), vec!["src/b.rs changed", "src/c.rs added"]);
        assert_eq!(moved(&tree, &committed), vec!["src/b.rs changed", "src/c.rs removed"]);
        assert!(moved(&tree, &tree).is_empty());
    }
}
