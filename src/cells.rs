// cells.toml: our statement of each cell.
use crate::bench::netlist::dut_subckt;
use crate::kit::{self, Direction, Kit};
use anyhow::{bail, Context, Result};
use serde::de::IgnoredAny;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;
use toml::Spanned;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Catalogue {
    pub cell: Vec<CellSpec>,
    #[serde(skip)]
    file: String,
    #[serde(skip)]
    mentions: Vec<Mention>,
}

/// What the kit's netlist must hold for a name of cells.toml.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Role {
    Input,
    Output,
    Node,
}

/// A pin or node that cells.toml names, with the line it is named on.
#[derive(Clone, Debug)]
struct Mention {
    cell: String,
    what: &'static str,
    role: Role,
    name: String,
    line: usize,
}

// Where each name stands in the text

type Keys = BTreeMap<Spanned<String>, IgnoredAny>;

#[derive(Deserialize)]
struct Marks {
    #[serde(default)]
    cell: Vec<CellMarks>,
}

#[derive(Deserialize)]
struct CellMarks {
    name: Spanned<String>,
    clock: Option<Spanned<String>>,
    #[serde(default)]
    outputs: Vec<Spanned<String>>,
    #[serde(default)]
    functions: Keys,
    #[serde(default)]
    storage: Keys,
    #[serde(default)]
    initial: Keys,
    #[serde(default)]
    side: Keys,
    #[serde(default)]
    delay: Vec<DelayMarks>,
    #[serde(default)]
    constraint: Vec<ConstraintMarks>,
}

#[derive(Deserialize)]
struct DelayMarks {
    pin: Spanned<String>,
    related_pin: Spanned<String>,
}

#[derive(Deserialize)]
struct ConstraintMarks {
    pin: Spanned<String>,
    related_pin: Spanned<String>,
    #[serde(default)]
    side: Keys,
    #[serde(default)]
    preamble: Keys,
    #[serde(default)]
    after: Keys,
}

/// Line number of a byte offset, from 1.
fn line_of(text: &str, offset: usize) -> usize {
    text[..offset.min(text.len())].matches('\n').count() + 1
}

impl CellMarks {
    fn mentions(&self, text: &str) -> Vec<Mention> {
        let mut out = Vec::new();
        let mut add = |what: &'static str, role: Role, name: &Spanned<String>| {
            out.push(Mention { cell: self.name.get_ref().clone(), what, role, name: name.get_ref().clone(), line: line_of(text, name.span().start) });
        };
        if let Some(clock) = &self.clock {
            add("clock", Role::Input, clock);
        }
        for output in &self.outputs {
            add("output", Role::Output, output);
        }
        for output in self.functions.keys() {
            add("function output", Role::Output, output);
        }
        for pin in self.side.keys() {
            add("side pin", Role::Input, pin);
        }
        for node in self.storage.keys() {
            add("storage node", Role::Node, node);
        }
        for node in self.initial.keys() {
            add("initial node", Role::Node, node);
        }
        for d in &self.delay {
            add("delay pin", Role::Output, &d.pin);
            add("delay related pin", Role::Input, &d.related_pin);
        }
        for c in &self.constraint {
            add("constrained pin", Role::Input, &c.pin);
            add("constraint related pin", Role::Input, &c.related_pin);
            for pin in c.side.keys() {
                add("side pin", Role::Input, pin);
            }
            for pin in c.preamble.keys() {
                add("preamble pin", Role::Input, pin);
            }
            for pin in c.after.keys() {
                add("after pin", Role::Input, pin);
            }
        }
        out
    }
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Flop,
    Latch,
    Gate,
    Combinational,
}


#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellSpec {
    pub name: String,
    pub kind: Kind,
    pub clock: Option<String>,
    pub outputs: Vec<String>,
    pub ff: Option<crate::liberty::Ff>,
    #[serde(default)]
    pub functions: BTreeMap<String, String>,
    /// internal node -> "Q" or "!Q": the value it holds once the output has settled
    #[serde(default)]
    pub storage: BTreeMap<String, String>,
    /// nodes given a .nodeset at the operating point, and the value each holds ("Q" or "!Q")
    #[serde(default)]
    pub initial: BTreeMap<String, String>,
    /// static side inputs and their levels
    #[serde(default)]
    pub side: BTreeMap<String, u8>,
    #[serde(default)]
    pub delay: Vec<DelaySpec>,
    #[serde(default)]
    pub constraint: Vec<ConstraintSpec>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DelaySpec {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq, Hash, PartialOrd, Ord, serde::Serialize)]
#[serde(rename_all = "lowercase")]
pub enum DataEdge {
    Rise,
    Fall,
}

impl From<DataEdge> for crate::spice::Edge {
    fn from(edge: DataEdge) -> Self {
        match edge {
            DataEdge::Rise => crate::spice::Edge::Rise,
            DataEdge::Fall => crate::spice::Edge::Fall,
        }
    }
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Outcome {
    /// the right outcome has an output edge: pass-fail settling and pushout
    Edge,
    /// the output must keep its value: pass-fail band and glitch bound
    NoEdge,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq, Eq)]
#[serde(rename_all = "snake_case")]
pub enum Reference {
    ClockToOutput,
    DataToOutput,
    None,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintArc {
    pub timing_type: String,
    pub edge: DataEdge,
    pub outcome: Outcome,
    pub reference: Reference,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ConstraintSpec {
    pub pin: String,
    pub related_pin: String,
    #[serde(default)]
    pub side: BTreeMap<String, u8>,
    /// pin levels at the preamble's capture edge: "opposite" or "captured" (of the value the
    /// measured edge must store), "0" or "1"
    #[serde(default)]
    pub preamble: BTreeMap<String, String>,
    /// levels the pins move to once the preamble has captured, before the measured edge
    #[serde(default)]
    pub after: BTreeMap<String, String>,
    pub arcs: Vec<ConstraintArc>,
}

/// A level of cells.toml's preamble and after tables, for an arc that must store `captured`.
pub fn preamble_level(word: &str, captured: bool) -> Result<bool> {
    match word {
        "opposite" => Ok(!captured),
        "captured" => Ok(captured),
        "0" => Ok(false),
        "1" => Ok(true),
        other => bail!("preamble level {other} is none of opposite, captured, 0, 1"),
    }
}

impl ConstraintArc {
    pub fn is_setup(&self) -> bool {
        self.timing_type.starts_with("setup")
    }
    /// Liberty table kind: rise_constraint or fall_constraint
    pub fn table_kind(&self) -> &'static str {
        match self.edge {
            DataEdge::Rise => "rise_constraint",
            DataEdge::Fall => "fall_constraint",
        }
    }
}

impl Catalogue {
    pub fn read(path: &Path) -> Result<Catalogue> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Self::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, file: &str) -> Result<Catalogue> {
        let mut catalogue: Catalogue = toml::from_str(text).with_context(|| format!("{file}: not a valid cells catalogue"))?;
        let marks: Marks = toml::from_str(text).with_context(|| format!("{file}: not a valid cells catalogue"))?;

        // each cell once, by full and short name
        let mut seen: Vec<(&str, usize)> = Vec::new();
        for (cell, marks) in catalogue.cell.iter().zip(&marks.cell) {
            let line = line_of(text, marks.name.span().start);
            if let Some((_, first)) = seen.iter().find(|(short, _)| *short == cell.short()) {
                bail!("{file}:{line}: cell {} is given again (first at line {first})", cell.name);
            }
            seen.push((cell.short(), line));
        }

        for (cell, marks) in catalogue.cell.iter().zip(&marks.cell) {
            cell.check().with_context(|| format!("{file}:{}: cell {}", line_of(text, marks.name.span().start), cell.name))?;
        }
        catalogue.mentions = marks.cell.iter().flat_map(|cell| cell.mentions(text)).collect();
        catalogue.file = file.to_string();
        Ok(catalogue)
    }

    /// Every pin and node the statement names, against the cell's `.subckt` and LEF: inputs and
    /// outputs as ports with the LEF's direction, storage and initial nodes as internal nets.
    /// Every mismatch is listed with its line.
    pub fn check_kit(&self, kit: &Kit) -> Result<()> {
        let mut problems = Vec::new();
        for cell in &self.cell {
            let subckt = dut_subckt(kit, &cell.name).with_context(|| format!("{}: cell {}", self.file, cell.name))?;
            let ports = kit::ports(&subckt).with_context(|| format!("cell {}", cell.name))?;
            let nets = kit::internal_nets(&subckt).with_context(|| format!("cell {}", cell.name))?;
            let pins = kit.pins(&cell.name)?;
            let outputs = kit.outputs(&cell.name)?;
            let direction = |name: &str| pins.iter().find(|pin| pin.name == name).map(|pin| pin.direction);
            for mention in self.mentions.iter().filter(|m| m.cell == cell.name) {
                let name = mention.name.as_str();
                let problem = match mention.role {
                    Role::Output if !outputs.iter().any(|o| o == name) => format!("is not an output of the cell (the LEF gives {})", outputs.join(" ")),
                    Role::Input | Role::Output if !ports.iter().any(|p| p == name) => format!("is not a port of its .subckt ({})", ports.join(" ")),
                    Role::Input if direction(name) != Some(Direction::Input) => "is not an input of the cell in the LEF".to_string(),
                    Role::Node if ports.iter().any(|p| p == name) => "is a port of the .subckt, not an internal net".to_string(),
                    Role::Node if !nets.iter().any(|n| n == name) => "is no net of its .subckt".to_string(),
                    _ => continue,
                };
                problems.push(format!("{}:{}: cell {}: {} {name} {problem}", self.file, mention.line, cell.name, mention.what));
            }
        }
        if !problems.is_empty() {
            bail!("{} does not match the kit's netlist:\n{}", self.file, problems.join("\n"));
        }
        Ok(())
    }

    pub fn get(&self, name: &str) -> Result<&CellSpec> {
        self.cell.iter().find(|c| c.name == name || c.name.ends_with(&format!("__{name}"))).with_context(|| format!("cell {name} is not in cells.toml"))
    }
}

impl CellSpec {
    pub fn short(&self) -> &str {
        self.name.rsplit("__").next().unwrap_or(&self.name)
    }

    /// The .nodeset levels that start the output at `q`.
    pub fn initial_levels(&self, q: bool) -> Vec<(String, bool)> {
        self.initial.iter().map(|(node, sense)| (node.clone(), if sense == "Q" { q } else { !q })).collect()
    }

    /// Inputs named anywhere in the statement.
    pub fn inputs(&self) -> Vec<String> {
        let mut pins: Vec<String> = Vec::new();
        let mut add = |p: &str| {
            if !pins.iter().any(|q| q == p) {
                pins.push(p.to_string())
            }
        };
        if let Some(clock) = &self.clock {
            add(clock);
        }
        for d in &self.delay {
            add(&d.related_pin);
        }
        for c in &self.constraint {
            add(&c.pin);
            add(&c.related_pin);
            for p in c.side.keys() {
                add(p);
            }
        }
        for p in self.side.keys() {
            add(p);
        }
        pins
    }

    /// Checks that need no kit: every constraint has its outcome and reference, pins are known,
    /// and side states do not contradict the function.
    pub fn check(&self) -> Result<()> {
        let inputs = self.inputs();
        for d in &self.delay {
            if !self.outputs.contains(&d.pin) {
                bail!("delay arc to {} names no output of the cell", d.pin);
            }
        }
        if self.kind == Kind::Flop {
            let ff = self.ff.as_ref().context("a flop needs an ff group")?;
            if self.clock.as_deref() != Some(ff.clocked_on.as_str()) {
                bail!("ff clocked_on {} is not the clock {:?}", ff.clocked_on, self.clock);
            }
            for word in ff.next_state.split(|c: char| !c.is_alphanumeric() && c != '_').filter(|w| !w.is_empty()) {
                if !inputs.iter().any(|p| p == word) {
                    bail!("ff next_state names {word}, which is no input of the cell");
                }
            }
        }
        for (node, value) in self.storage.iter().chain(self.initial.iter()) {
            if value != "Q" && value != "!Q" {
                bail!("storage node {node} holds {value}; it must be Q or !Q");
            }
        }
        for c in &self.constraint {
            if c.pin == c.related_pin {
                bail!("constraint on {} is related to itself", c.pin);
            }
            if c.arcs.is_empty() {
                bail!("constraint on {} has no arcs", c.pin);
            }
            for (side, level) in c.side.iter().chain(self.side.iter()) {
                if *level > 1 {
                    bail!("side state {side}={level} is not a logic level");
                }
                if side == &c.pin || side == &c.related_pin {
                    bail!("side state {side} contradicts the constraint, which moves that pin");
                }
            }
            for (pin, word) in c.preamble.iter().chain(c.after.iter()) {
                if !inputs.contains(pin) {
                    bail!("constraint on {}: preamble names {pin}, which is no input of the cell", c.pin);
                }
                if Some(pin) == self.clock.as_ref() || pin == &c.related_pin {
                    bail!("constraint on {}: the preamble sets the clock {pin}, which it must cycle", c.pin);
                }
                preamble_level(word, false).with_context(|| format!("constraint on {}, preamble pin {pin}", c.pin))?;
            }
            if self.kind == Kind::Flop && !c.preamble.contains_key(&c.pin) {
                bail!("constraint on {}: the preamble gives no level for the constrained pin", c.pin);
            }
            for arc in &c.arcs {
                if !arc.timing_type.starts_with("setup") && !arc.timing_type.starts_with("hold") {
                    bail!("constraint on {}: unknown timing type {}", c.pin, arc.timing_type);
                }
                match (arc.outcome, arc.reference) {
                    (Outcome::Edge, Reference::None) => bail!("constraint {} {:?} on {}: an edge outcome needs a delay reference", arc.timing_type, arc.edge, c.pin),
                    (Outcome::NoEdge, r) if r != Reference::None => bail!("constraint {} {:?} on {}: an outcome with no edge times no delay", arc.timing_type, arc.edge, c.pin),
                    _ => {}
                }
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tree_text() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml")).unwrap()
    }

    /// The text with only the `index`th occurrence of `from` replaced.
    fn replace_nth(text: &str, from: &str, to: &str, index: usize) -> String {
        let (start, _) = text.match_indices(from).nth(index).unwrap();
        format!("{}{to}{}", &text[..start], &text[start + from.len()..])
    }

    #[test]
    fn every_constraint_has_outcome_and_reference() {
        let text = tree_text();
        let catalogue = Catalogue::parse(&text, "cells.toml").unwrap();
        assert!(!catalogue.cell.is_empty());
        let arcs: usize = catalogue.cell.iter().flat_map(|cell| &cell.constraint).map(|c| c.arcs.len()).sum();
        assert!(arcs > 0);
        for cell in &catalogue.cell {
            for c in &cell.constraint {
                for arc in &c.arcs {
                    assert!(matches!((arc.outcome, arc.reference), (Outcome::Edge, Reference::ClockToOutput | Reference::DataToOutput) | (Outcome::NoEdge, Reference::None)), "{} {}", cell.name, arc.timing_type);
                }
            }
        }

        // each arc of the tree's statement, given the wrong pair, must be refused
        let edges = text.matches("outcome = \"edge\"").count();
        let quiet = text.matches("outcome = \"no_edge\"").count();
        assert_eq!(edges + quiet, arcs);
        for index in 0..edges {
            let wrong = replace_nth(&text, "outcome = \"edge\"", "outcome = \"no_edge\"", index);
            let error = format!("{:#}", Catalogue::parse(&wrong, "cells.toml").unwrap_err());
            assert!(error.contains("times no delay"), "arc {index}: {error}");
        }
        for reference in ["reference = \"clock_to_output\"", "reference = \"data_to_output\""] {
            for index in 0..text.matches(reference).count() {
                let wrong = replace_nth(&text, reference, "reference = \"none\"", index);
                let error = format!("{:#}", Catalogue::parse(&wrong, "cells.toml").unwrap_err());
                assert!(error.contains("needs a delay reference"), "{reference} {index}: {error}");
            }
        }
        for index in 0..quiet {
            let wrong = replace_nth(&text, "outcome = \"no_edge\"", "outcome = \"edge\"", index);
            assert!(Catalogue::parse(&wrong, "cells.toml").is_err(), "no_edge arc {index}");
        }
    }

    const FLOP: &str = r#"
[[cell]]
name = "sky130_fd_sc_hd__dfxtp_2"
kind = "flop"
clock = "CLK"
outputs = ["Q"]
ff = { state = "IQ", state_inverted = "IQ_N", clocked_on = "CLK", next_state = "D" }
[[cell.delay]]
related_pin = "CLK"
pin = "Q"
timing_type = "rising_edge"
timing_sense = "non_unate"
[[cell.constraint]]
pin = "D"
related_pin = "CLK"
preamble = { D = "opposite" }
arcs = [ { timing_type = "setup_rising", edge = "rise", outcome = "edge", reference = "clock_to_output" } ]
"#;

    #[test]
    fn a_good_statement_reads() {
        let c = Catalogue::parse(FLOP, "flop").unwrap();
        assert_eq!(c.cell[0].inputs(), vec!["CLK", "D"]);
        assert_eq!(c.get("dfxtp_2").unwrap().short(), "dfxtp_2");
        assert!(c.get("nokit_cell").is_err());
    }

    #[test]
    fn edge_outcome_without_reference_fails() {
        let text = FLOP.replace("reference = \"clock_to_output\"", "reference = \"none\"");
        let error = format!("{:#}", Catalogue::parse(&text, "flop").unwrap_err());
        assert!(error.contains("needs a delay reference"), "{error}");
    }

    #[test]
    fn no_edge_outcome_with_reference_fails() {
        let text = FLOP.replace("outcome = \"edge\"", "outcome = \"no_edge\"");
        assert!(Catalogue::parse(&text, "flop").is_err());
    }

    #[test]
    fn unknown_pin_in_next_state_fails() {
        let text = FLOP.replace("next_state = \"D\"", "next_state = \"DX\"");
        let error = format!("{:#}", Catalogue::parse(&text, "flop").unwrap_err());
        assert!(error.contains("DX"), "{error}");
    }

    #[test]
    fn side_state_on_the_moving_pin_fails() {
        let text = FLOP.replace("preamble = { D = \"opposite\" }", "side = { D = 1 }\npreamble = { D = \"opposite\" }");
        let error = format!("{:#}", Catalogue::parse(&text, "flop").unwrap_err());
        assert!(error.contains("contradicts"), "{error}");
    }

    #[test]
    fn unknown_key_and_garbled_text_fail() {
        assert!(Catalogue::parse(&FLOP.replace("kind = \"flop\"", "kind = \"flop\"\ncolour = 1"), "flop").is_err());
        assert!(Catalogue::parse("[[cell]\nname = ", "garbled").is_err());
        assert!(Catalogue::parse(&FLOP.replace("kind = \"flop\"", "kind = \"nokit\""), "flop").is_err());
    }

    #[test]
    fn preamble_levels_are_checked() {
        assert_eq!(preamble_level("opposite", true).unwrap(), false);
        assert_eq!(preamble_level("captured", true).unwrap(), true);
        assert_eq!(preamble_level("1", false).unwrap(), true);
        assert!(preamble_level("high", false).is_err());
        let missing = FLOP.replace("preamble = { D = \"opposite\" }\n", "");
        assert!(format!("{:#}", Catalogue::parse(&missing, "flop").unwrap_err()).contains("no level for the constrained pin"));
        let unknown = FLOP.replace("preamble = { D = \"opposite\" }", "preamble = { D = \"opposite\", SCE = \"0\" }");
        assert!(format!("{:#}", Catalogue::parse(&unknown, "flop").unwrap_err()).contains("SCE"));
        let clock = FLOP.replace("preamble = { D = \"opposite\" }", "preamble = { D = \"opposite\", CLK = \"1\" }");
        assert!(Catalogue::parse(&clock, "flop").is_err());
        let garbled = FLOP.replace("preamble = { D = \"opposite\" }", "preamble = { D = \"later\" }");
        assert!(Catalogue::parse(&garbled, "flop").is_err());
    }

    #[test]
    fn delay_to_unknown_output_fails() {
        assert!(Catalogue::parse(&FLOP.replace("pin = \"Q\"", "pin = \"QN\""), "flop").is_err());
    }

    #[test]
    fn a_cell_given_twice_fails() {
        let twice = format!("{FLOP}{FLOP}");
        let error = format!("{:#}", Catalogue::parse(&twice, "flop").unwrap_err());
        assert!(error.contains("flop:20:") && error.contains("given again (first at line 3)"), "{error}");
        let short = format!("{FLOP}{}", FLOP.replace("sky130_fd_sc_hd__dfxtp_2", "dfxtp_2"));
        assert!(format!("{:#}", Catalogue::parse(&short, "flop").unwrap_err()).contains("given again"));
        let other = format!("{FLOP}{}", FLOP.replace("sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfxtp_1"));
        assert_eq!(Catalogue::parse(&other, "flop").unwrap().cell.len(), 2);
    }

    #[test]
    fn a_failed_check_names_the_cell_line() {
        let text = format!("{FLOP}{}", FLOP.replace("sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfxtp_1").replace("pin = \"Q\"", "pin = \"QN\""));
        let error = format!("{:#}", Catalogue::parse(&text, "flop").unwrap_err());
        assert!(error.contains("flop:20: cell sky130_fd_sc_hd__dfxtp_1") && error.contains("QN"), "{error}");
    }

    #[test]
    fn names_are_placed_on_their_lines() {
        let catalogue = Catalogue::parse(FLOP, "flop").unwrap();
        let place = |what: &str, name: &str| catalogue.mentions.iter().find(|m| m.what == what && m.name == name).map(|m| (m.line, m.role));
        assert_eq!(place("clock", "CLK"), Some((5, Role::Input)));
        assert_eq!(place("output", "Q"), Some((6, Role::Output)));
        assert_eq!(place("delay related pin", "CLK"), Some((9, Role::Input)));
        assert_eq!(place("delay pin", "Q"), Some((10, Role::Output)));
        assert_eq!(place("constrained pin", "D"), Some((14, Role::Input)));
        assert_eq!(place("constraint related pin", "CLK"), Some((15, Role::Input)));
        assert_eq!(place("preamble pin", "D"), Some((16, Role::Input)));
        assert_eq!(catalogue.mentions.len(), 7);
    }

    // The tree's statement against the kit, each change on a line of its own

    /// The line of `text` that holds `needle`, which must occur once.
    fn line_holding(text: &str, needle: &str) -> usize {
        assert_eq!(text.matches(needle).count(), 1, "{needle}");
        line_of(text, text.find(needle).unwrap())
    }

    fn kit_error(text: &str) -> String {
        let kit = Kit::from_env().unwrap();
        format!("{:#}", Catalogue::parse(text, "cells.toml").unwrap().check_kit(&kit).unwrap_err())
    }

    #[test]
    fn the_tree_statement_matches_the_kit() {
        let kit = Kit::from_env().unwrap();
        Catalogue::parse(&tree_text(), "cells.toml").unwrap().check_kit(&kit).unwrap();
    }

    #[test]
    fn pins_the_cell_lacks_fail_with_their_lines() {
        let text = tree_text().replace("preamble = { D = \"opposite\" }", "side = { SCE = 0 }\npreamble = { D = \"opposite\" }");
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell sky130_fd_sc_hd__dfxtp_2: side pin SCE is not a port", line_holding(&text, "SCE"))), "{error}");

        let text = tree_text().replace("outputs = [\"Q\"]", "side = { SCE = 1 }\noutputs = [\"Q\"]");
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}:", line_holding(&text, "SCE"))) && error.contains("side pin SCE"), "{error}");

        let text = tree_text().replace("preamble = { D = \"opposite\" }", "side = { SCE = 0 }\npreamble = { D = \"opposite\", SCE = \"1\" }");
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell sky130_fd_sc_hd__dfxtp_2: preamble pin SCE", line_holding(&text, "SCE = \"1\""))), "{error}");
    }

    #[test]
    fn an_output_or_supply_as_an_input_fails() {
        let text = tree_text().replace("outputs = [\"Q\"]", "side = { Q = 1, VPWR = 1 }\noutputs = [\"Q\"]");
        let error = kit_error(&text);
        let line = line_holding(&text, "VPWR = 1");
        assert!(error.contains(&format!("cells.toml:{line}: cell sky130_fd_sc_hd__dfxtp_2: side pin Q is not an input")), "{error}");
        assert!(error.contains(&format!("cells.toml:{line}: cell sky130_fd_sc_hd__dfxtp_2: side pin VPWR is not an input")), "{error}");
    }

    #[test]
    fn an_extra_output_fails_with_its_line() {
        let text = tree_text().replace("outputs = [\"Q\"]", "outputs = [\"Q\", \"Q_N\"]");
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell sky130_fd_sc_hd__dfxtp_2: output Q_N is not an output of the cell (the LEF gives Q)", line_holding(&text, "\"Q_N\""))), "{error}");

        let text = tree_text().replace("functions = { Q = \"IQ\" }", "functions = { Q = \"IQ\", D = \"IQ\" }");
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}:", line_holding(&text, "D = \"IQ\""))) && error.contains("function output D is not an output"), "{error}");
    }

    #[test]
    fn storage_nodes_the_cell_lacks_fail_with_their_lines() {
        let text = tree_text().replacen("\"a_634_159#\" = \"Q\"", "\"a_634_158#\" = \"Q\"", 1);
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell sky130_fd_sc_hd__dfxtp_2: storage node a_634_158# is no net", line_holding(&text, "a_634_158#"))), "{error}");

        let text = tree_text().replace("initial = { \"a_891_413#\" = \"Q\"", "initial = { \"nokit_node\" = \"Q\"");
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}:", line_holding(&text, "nokit_node"))) && error.contains("initial node nokit_node is no net"), "{error}");

        let text = tree_text().replace("initial = { \"a_891_413#\" = \"Q\"", "initial = { \"Q\" = \"Q\"");
        assert!(kit_error(&text).contains("initial node Q is a port of the .subckt"));
    }

    #[test]
    fn a_cell_missing_from_the_netlist_fails() {
        let text = FLOP.replace("sky130_fd_sc_hd__dfxtp_2", "nokit_cell");
        let error = kit_error(&text);
        assert!(error.contains("nokit_cell") && error.contains("not in the netlist"), "{error}");
    }
}
