// cells.toml: our statement of each cell.
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::Path;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Catalogue {
    pub cell: Vec<CellSpec>,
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
        let catalogue: Catalogue = toml::from_str(text).with_context(|| format!("{file}: not a valid cells catalogue"))?;
        for cell in &catalogue.cell {
            cell.check().with_context(|| format!("{file}: cell {}", cell.name))?;
        }
        Ok(catalogue)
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

    #[test]
    fn every_constraint_has_outcome_and_reference() {
        let catalogue = Catalogue::read(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml"))).unwrap();
        assert!(!catalogue.cell.is_empty());
        for cell in &catalogue.cell {
            for c in &cell.constraint {
                for arc in &c.arcs {
                    assert!(matches!((arc.outcome, arc.reference), (Outcome::Edge, Reference::ClockToOutput | Reference::DataToOutput) | (Outcome::NoEdge, Reference::None)), "{} {}", cell.name, arc.timing_type);
                }
            }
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
}
