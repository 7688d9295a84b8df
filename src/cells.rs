// cells.toml: our statement of each cell.
use crate::bench::netlist::dut_subckt;
use crate::kit::{self, Direction, Kit};
use crate::logic;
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
    ff: Option<FfMarks>,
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
    test_cell: Option<TestCellMarks>,
}

#[derive(Deserialize)]
struct TestCellMarks {
    next_state: Option<Spanned<String>>,
    #[serde(default)]
    signal_type: BTreeMap<Spanned<String>, String>,
}

#[derive(Deserialize)]
struct FfMarks {
    next_state: Option<Spanned<String>>,
    clear: Option<Spanned<String>>,
    preset: Option<Spanned<String>>,
}

#[derive(Deserialize)]
struct DelayMarks {
    pin: Spanned<String>,
    related_pin: Spanned<String>,
    #[serde(default)]
    side: Keys,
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
    #[serde(default)]
    arcs: Vec<ArcMarks>,
}

#[derive(Deserialize)]
struct ArcMarks {
    #[serde(default)]
    preamble: Keys,
    #[serde(default)]
    after: Keys,
    #[serde(default)]
    mirror: Vec<Spanned<String>>,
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
        if let Some(test_cell) = &self.test_cell {
            for (pin, signal) in &test_cell.signal_type {
                let role = if signal.starts_with("test_scan_out") { Role::Output } else { Role::Input };
                add("test pin", role, pin);
            }
        }
        for d in &self.delay {
            add("delay pin", Role::Output, &d.pin);
            add("delay related pin", Role::Input, &d.related_pin);
            for pin in d.side.keys() {
                add("side pin", Role::Input, pin);
            }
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
            for arc in &c.arcs {
                for pin in arc.preamble.keys() {
                    add("preamble pin", Role::Input, pin);
                }
                for pin in arc.after.keys() {
                    add("after pin", Role::Input, pin);
                }
                for pin in &arc.mirror {
                    add("mirrored pin", Role::Input, pin);
                }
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
    /// the cell as a plain flop for DFT tools, written as Liberty's test_cell
    pub test_cell: Option<TestCellSpec>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TestCellSpec {
    /// the ff's next state with scan disabled
    pub next_state: String,
    /// Liberty signal_type of each scan pin
    pub signal_type: BTreeMap<String, String>,
}

/// The scan signal types we write, each with the level that disables scan where it is an enable.
const SIGNAL_TYPES: [(&str, Option<bool>); 6] = [
    ("test_scan_in", None),
    ("test_scan_in_inverted", None),
    ("test_scan_out", None),
    ("test_scan_out_inverted", None),
    ("test_scan_enable", Some(false)),
    ("test_scan_enable_inverted", Some(true)),
];

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct DelaySpec {
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    /// levels the other inputs hold in the delay bench
    #[serde(default)]
    pub side: BTreeMap<String, u8>,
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
    /// this arc's own levels, over the constraint's
    #[serde(default)]
    pub preamble: BTreeMap<String, String>,
    #[serde(default)]
    pub after: BTreeMap<String, String>,
    /// pins whose levels are inverted in a second measurement of the arc, the larger value being written
    #[serde(default)]
    pub mirror: Vec<String>,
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
    /// the condition written on the timing groups, which the side state must meet
    pub when: Option<String>,
    pub arcs: Vec<ConstraintArc>,
}

/// Logic levels of one constraint arc, from its statement and the cell's next state.
#[derive(Clone, Debug, PartialEq)]
pub struct ArcLevels {
    /// the constrained pin's level at the measured clock edge when the arc is met
    pub value: bool,
    /// levels at the preamble's capture edge, of the pins the statement names
    pub preamble: BTreeMap<String, bool>,
    /// levels the pins move to once the preamble has captured
    pub after: BTreeMap<String, bool>,
    /// the state the preamble stores
    pub start: bool,
    /// the state the measured edge must store
    pub stored: bool,
}

/// The word of the other level.
fn inverted(word: &str) -> String {
    match word {
        "opposite" => "captured",
        "captured" => "opposite",
        "0" => "1",
        "1" => "0",
        other => other,
    }
    .to_string()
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

impl DelaySpec {
    pub fn is_clear(&self) -> bool {
        self.timing_type == "clear"
    }

    /// Liberty tables the arc writes, in the order its measurements give them. A clear arc
    /// only ever drives its output low.
    pub fn kinds(&self) -> &'static [&'static str] {
        if self.is_clear() {
            &["cell_fall", "fall_transition"]
        } else {
            &["cell_rise", "cell_fall", "rise_transition", "fall_transition"]
        }
    }

    /// The related pin's edge that starts the arc: a positive-unate clear starts from its pin
    /// falling, since it takes the output low.
    pub fn related_edge(&self) -> crate::spice::Edge {
        use crate::spice::Edge;
        match (self.timing_type.as_str(), self.timing_sense.as_str()) {
            ("clear", "positive_unate") => Edge::Fall,
            _ => Edge::Rise,
        }
    }
}

impl ConstraintArc {
    pub fn is_setup(&self) -> bool {
        self.timing_type.starts_with("setup")
    }
    /// Level of the constrained pin at the measured clock edge when the arc is met: the new
    /// level for setup, the old one for hold.
    pub fn pin_level(&self) -> bool {
        (self.edge == DataEdge::Rise) == self.is_setup()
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
            let line = line_of(text, marks.name.span().start);
            cell.check().with_context(|| format!("{file}:{line}: cell {}", cell.name))?;
            if let Err(problem) = cell.check_function().and_then(|_| cell.check_test_cell()) {
                let line = problem.place.line(marks, text).unwrap_or(line);
                bail!("{file}:{line}: cell {}: {}", cell.name, problem.message);
            }
            for (d, at) in cell.delay.iter().zip(&marks.delay) {
                cell.check_delay(d).with_context(|| format!("{file}:{}: cell {}: delay arc {}->{}", line_of(text, at.pin.span().start), cell.name, d.related_pin, d.pin))?;
            }
            for (c, at) in cell.constraint.iter().zip(&marks.constraint) {
                cell.check_constraint(c).with_context(|| format!("{file}:{}: cell {}: constraint on {}", line_of(text, at.pin.span().start), cell.name, c.pin))?;
            }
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

    /// Every input low except the side states of the cell and of one arc.
    pub fn held_levels(&self, side: &BTreeMap<String, u8>) -> BTreeMap<String, bool> {
        let mut levels: BTreeMap<String, bool> = self.inputs().into_iter().map(|p| (p, false)).collect();
        for (p, l) in self.side.iter().chain(side.iter()) {
            levels.insert(p.clone(), *l == 1);
        }
        levels
    }

    fn next_state(&self) -> Result<(&crate::liberty::Ff, logic::Expr)> {
        let ff = self.ff.as_ref().context("a flop needs an ff group")?;
        let next = logic::parse(&ff.next_state).context("ff next_state")?;
        Ok((ff, next))
    }

    /// The input that the delay bench toggles: the one that alone sets the next state while the
    /// other inputs hold the delay arc's side levels.
    pub fn delay_data_pin(&self, delay: &DelaySpec) -> Result<String> {
        let (ff, next) = self.next_state()?;
        let levels = self.held_levels(&delay.side);
        let mut found = Vec::new();
        for pin in levels.keys() {
            if Some(pin) == self.clock.as_ref() || self.side.contains_key(pin) || delay.side.contains_key(pin) {
                continue;
            }
            let follows = [false, true].iter().all(|&level| {
                let mut at = levels.clone();
                at.insert(pin.clone(), level);
                next.value(&at) == Some(level)
            });
            if follows {
                found.push(pin.clone());
            }
        }
        match found.as_slice() {
            [pin] => Ok(pin.clone()),
            [] => bail!("with {} no input alone sets next_state {}, so the delay bench has no data pin", shown(&levels), ff.next_state),
            many => bail!("with {} each of {} sets next_state {} alone; side levels must leave one", shown(&levels), many.join(" "), ff.next_state),
        }
    }

    /// The levels of one constraint arc. Both ends of its search must store different values,
    /// and the preamble must set the state whatever the flop held before.
    pub fn arc_levels(&self, c: &ConstraintSpec, arc: &ConstraintArc) -> Result<ArcLevels> {
        let value = arc.pin_level();
        let words = |common: &BTreeMap<String, String>, own: &BTreeMap<String, String>| -> Result<BTreeMap<String, bool>> {
            common.iter().chain(own.iter()).map(|(pin, word)| Ok((pin.clone(), preamble_level(word, value).with_context(|| format!("pin {pin}"))?))).collect()
        };
        let preamble = words(&c.preamble, &arc.preamble)?;
        let after = words(&c.after, &arc.after)?;
        let (ff, next) = self.next_state()?;

        // measured edge, with the constrained pin as it is when the arc is met and when it is not
        let mut levels = self.held_levels(&c.side);
        levels.extend(preamble.clone());
        levels.extend(after.clone());
        if arc.is_setup() && levels.get(&c.pin) == Some(&value) {
            bail!("{} {:?}: the preamble leaves {} at the value under test, so setup has no data edge", arc.timing_type, arc.edge, c.pin);
        }
        levels.remove(&c.pin);
        let held = shown(&levels);
        let stores = |state: bool, level: bool| -> Result<bool> {
            let mut at = levels.clone();
            at.insert(ff.state.clone(), state);
            at.insert(ff.state_inverted.clone(), !state);
            at.insert(c.pin.clone(), level);
            next.value(&at).with_context(|| format!("next_state {} is not decided by {}", ff.next_state, shown(&at)))
        };
        let mut reaches = false;
        for state in [false, true] {
            reaches |= stores(state, value)? != stores(state, !value)?;
        }
        if !reaches {
            bail!("{} {:?}: with {held} held, next_state {} does not depend on {}, so both ends of the search give one verdict", arc.timing_type, arc.edge, ff.next_state, c.pin);
        }

        // preamble edge
        let mut at_capture = self.held_levels(&c.side);
        at_capture.extend(preamble.clone());
        let start = next.value(&at_capture).with_context(|| format!("{} {:?}: the preamble leaves the state to the flop's history: next_state {} with {} depends on {}", arc.timing_type, arc.edge, ff.next_state, shown(&at_capture), ff.state))?;
        let (stored, missed) = (stores(start, value)?, stores(start, !value)?);
        if stored == missed {
            bail!(
                "{} {:?}: with {held} held over a stored {}, next_state {} stores {} whether {} is 0 or 1, so both ends of the search give one verdict",
                arc.timing_type,
                arc.edge,
                u8::from(start),
                ff.next_state,
                u8::from(stored),
                c.pin
            );
        }
        Ok(ArcLevels { value, preamble, after, start, stored })
    }

    /// The statements an arc is measured under: its own, and with `mirror` the same with the
    /// mirrored pins' levels inverted.
    pub fn variants(&self, c: &ConstraintSpec, arc: &ConstraintArc) -> Vec<(ConstraintSpec, ConstraintArc)> {
        let mut out = vec![(c.clone(), arc.clone())];
        if arc.mirror.is_empty() {
            return out;
        }
        let flip = |words: &BTreeMap<String, String>| -> BTreeMap<String, String> { words.iter().map(|(pin, word)| (pin.clone(), if arc.mirror.contains(pin) { inverted(word) } else { word.clone() })).collect() };
        let mirrored = ConstraintSpec { preamble: flip(&c.preamble), after: flip(&c.after), ..c.clone() };
        let own = ConstraintArc { preamble: flip(&arc.preamble), after: flip(&arc.after), mirror: Vec::new(), ..arc.clone() };
        out.push((mirrored, own));
        out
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
            for p in d.side.keys() {
                add(p);
            }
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

    /// Checks of the cell as a whole that need no kit.
    pub fn check(&self) -> Result<()> {
        let inputs = self.inputs();
        if self.kind == Kind::Flop {
            let (ff, next) = self.next_state()?;
            if self.clock.as_deref() != Some(ff.clocked_on.as_str()) {
                bail!("ff clocked_on {} is not the clock {:?}", ff.clocked_on, self.clock);
            }
            for word in next.names() {
                if !inputs.contains(&word) && word != ff.state && word != ff.state_inverted {
                    bail!("ff next_state names {word}, which is no input of the cell");
                }
            }
        }
        for (side, level) in &self.side {
            if *level > 1 {
                bail!("side state {side}={level} is not a logic level");
            }
        }
        for (node, value) in self.storage.iter().chain(self.initial.iter()) {
            if value != "Q" && value != "!Q" {
                bail!("storage node {node} holds {value}; it must be Q or !Q");
            }
        }
        Ok(())
    }

    /// A delay arc's output and side levels, and for a flop the pin its bench toggles.
    pub fn check_delay(&self, d: &DelaySpec) -> Result<()> {
        if !self.outputs.contains(&d.pin) {
            bail!("delay arc to {} names no output of the cell", d.pin);
        }
        for (side, level) in &d.side {
            if *level > 1 {
                bail!("side state {side}={level} is not a logic level");
            }
            if side == &d.related_pin || Some(side) == self.clock.as_ref() {
                bail!("side state {side} is the clock, which the delay bench cycles");
            }
        }
        if self.kind == Kind::Flop {
            self.delay_data_pin(d)?;
        }
        Ok(())
    }

    /// A constraint's pins, levels and arcs: every arc has its outcome and reference, and for a
    /// flop the levels must agree with the next state, so that a side state that contradicts
    /// the function fails here.
    pub fn check_constraint(&self, c: &ConstraintSpec) -> Result<()> {
        let inputs = self.inputs();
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
        let tables = std::iter::once((&c.preamble, &c.after)).chain(c.arcs.iter().map(|arc| (&arc.preamble, &arc.after)));
        for (pin, word) in tables.flat_map(|(preamble, after)| preamble.iter().chain(after.iter())) {
            if !inputs.contains(pin) {
                bail!("the preamble names {pin}, which is no input of the cell");
            }
            if Some(pin) == self.clock.as_ref() || pin == &c.related_pin {
                bail!("the preamble sets the clock {pin}, which it must cycle");
            }
            preamble_level(word, false).with_context(|| format!("preamble pin {pin}"))?;
        }
        if let Some(when) = &c.when {
            let condition = logic::parse(when).context("when")?;
            if condition.value(&self.held_levels(&c.side)) != Some(true) {
                let side: BTreeMap<String, bool> = c.side.iter().map(|(p, l)| (p.clone(), *l == 1)).collect();
                bail!("when \"{when}\" does not hold with the side state {}", shown(&side));
            }
        }
        for arc in &c.arcs {
            if !arc.timing_type.starts_with("setup") && !arc.timing_type.starts_with("hold") {
                bail!("unknown timing type {}", arc.timing_type);
            }
            match (arc.outcome, arc.reference) {
                (Outcome::Edge, Reference::None) => bail!("{} {:?}: an edge outcome needs a delay reference", arc.timing_type, arc.edge),
                (Outcome::NoEdge, r) if r != Reference::None => bail!("{} {:?}: an outcome with no edge times no delay", arc.timing_type, arc.edge),
                _ => {}
            }
            let own = c.preamble.contains_key(&c.pin) || arc.preamble.contains_key(&c.pin);
            if self.kind == Kind::Flop && !own {
                bail!("{} {:?}: the preamble gives no level for the constrained pin", arc.timing_type, arc.edge);
            }
            for pin in &arc.mirror {
                let named = [&c.preamble, &c.after, &arc.preamble, &arc.after].iter().any(|words| words.contains_key(pin));
                if !named {
                    bail!("{} {:?}: mirror names {pin}, to which the arc's preamble and after tables give no level", arc.timing_type, arc.edge);
                }
            }
            if self.kind != Kind::Flop {
                continue;
            }
            for (index, (c, own)) in self.variants(c, arc).into_iter().enumerate() {
                let mirrored = if index == 0 { String::new() } else { format!(" with {} mirrored", arc.mirror.join(" ")) };
                let levels = self.arc_levels(&c, &own);
                let levels = if index == 0 { levels? } else { levels.with_context(|| mirrored.trim().to_string())? };
                let changes = levels.stored != levels.start;
                match (arc.outcome, changes) {
                    (Outcome::Edge, false) => bail!("{} {:?}{mirrored}: an edge outcome, but the preamble already stores {}, the value the measured edge must store", arc.timing_type, arc.edge, u8::from(levels.stored)),
                    (Outcome::NoEdge, true) => bail!("{} {:?}{mirrored}: an outcome with no edge, but the measured edge must store {} over the preamble's {}", arc.timing_type, arc.edge, u8::from(levels.stored), u8::from(levels.start)),
                    _ => {}
                }
            }
        }
        Ok(())
    }
}

// The ff's function against the arcs

/// Where in cells.toml a function problem lies.
#[derive(Clone, Debug, PartialEq)]
enum Place {
    Ff(&'static str),
    /// a side state, of the arc where it is given there, else of the cell
    Side { owner: Owner, pin: String },
    ConstraintPin(usize),
    DelayPin(usize),
    /// the test cell's next state, or the signal type of a pin
    TestCell(Option<String>),
}

/// Where a side state is given.
#[derive(Clone, Copy, Debug, PartialEq)]
enum Owner {
    Cell,
    Constraint(usize),
    Delay(usize),
}

impl Place {
    fn line(&self, marks: &CellMarks, text: &str) -> Option<usize> {
        let key = |keys: &Keys, pin: &str| keys.keys().find(|k| k.get_ref() == pin).map(|k| line_of(text, k.span().start));
        let ff = marks.ff.as_ref();
        match self {
            Place::Ff("next_state") => ff?.next_state.as_ref().map(|m| line_of(text, m.span().start)),
            Place::Ff("clear") => ff?.clear.as_ref().map(|m| line_of(text, m.span().start)),
            Place::Ff(_) => ff?.preset.as_ref().map(|m| line_of(text, m.span().start)),
            Place::Side { owner: Owner::Constraint(index), pin } => key(&marks.constraint.get(*index)?.side, pin),
            Place::Side { owner: Owner::Delay(index), pin } => key(&marks.delay.get(*index)?.side, pin),
            Place::Side { owner: Owner::Cell, pin } => key(&marks.side, pin),
            Place::ConstraintPin(index) => marks.constraint.get(*index).map(|c| line_of(text, c.pin.span().start)),
            Place::DelayPin(index) => marks.delay.get(*index).map(|d| line_of(text, d.related_pin.span().start)),
            Place::TestCell(None) => marks.test_cell.as_ref()?.next_state.as_ref().map(|m| line_of(text, m.span().start)),
            Place::TestCell(Some(pin)) => marks.test_cell.as_ref()?.signal_type.keys().find(|k| k.get_ref() == pin).map(|k| line_of(text, k.span().start)),
        }
    }
}

#[derive(Debug)]
struct Problem {
    place: Place,
    message: String,
}

fn problem(place: Place, message: String) -> Problem {
    Problem { place, message }
}

/// Pin names of a Liberty function, in order of appearance.
fn function_pins(expression: &str) -> Vec<&str> {
    let mut pins: Vec<&str> = Vec::new();
    for word in expression.split(|c: char| !c.is_alphanumeric() && c != '_').filter(|w| !w.is_empty() && *w != "0" && *w != "1") {
        if !pins.contains(&word) {
            pins.push(word);
        }
    }
    pins
}

impl CellSpec {
    /// The ff's functions against the arcs: every pin they name is an input, each clear arc
    /// starts from the ff's clear, and no arc's held levels assert the clear or preset.
    fn check_function(&self) -> std::result::Result<(), Problem> {
        let Some(ff) = &self.ff else { return Ok(()) };
        let inputs = self.inputs();
        let state = [ff.state.as_str(), ff.state_inverted.as_str()];
        let mut functions: Vec<(&'static str, &str, logic::Expr)> = Vec::new();
        for (name, text) in [("next_state", Some(&ff.next_state)), ("clear", ff.clear.as_ref()), ("preset", ff.preset.as_ref())] {
            let Some(text) = text.map(String::as_str) else { continue };
            let unknown = |message: String| problem(Place::Ff(name), message);
            let known = |w: &&str| inputs.iter().any(|p| p == w) || (name == "next_state" && state.contains(w));
            if let Some(word) = function_pins(text).into_iter().find(|w| !known(w)) {
                return Err(unknown(format!("ff {name} names {word}, which is no input of the cell")));
            }
            let expr = logic::parse(text).map_err(|error| unknown(format!("ff {name} {text:?}: {error:#}")))?;
            functions.push((name, text, expr));
        }

        // clear arcs
        for (index, d) in self.delay.iter().enumerate().filter(|(_, d)| d.is_clear()) {
            let at = || Place::DelayPin(index);
            let Some(clear) = &ff.clear else {
                return Err(problem(at(), format!("clear arc from {} but the ff has no clear", d.related_pin)));
            };
            let sense = match clear.replace(' ', "") {
                text if text == format!("!{}", d.related_pin) => "positive_unate",
                text if text == d.related_pin => "negative_unate",
                _ => return Err(problem(at(), format!("clear arc from {}, but the ff's clear is {clear:?}", d.related_pin))),
            };
            if d.timing_sense != sense {
                return Err(problem(at(), format!("clear arc from {} is {}, but a clear of {clear:?} makes it {sense}", d.related_pin, d.timing_sense)));
            }
        }

        // held levels of every other arc
        let next_pins = function_pins(&ff.next_state);
        let mut arcs: Vec<(String, Owner, Place, Vec<&str>)> = Vec::new();
        for (index, c) in self.constraint.iter().enumerate() {
            let mut moving = vec![c.pin.as_str(), c.related_pin.as_str()];
            moving.extend(c.preamble.keys().chain(c.after.keys()).map(String::as_str));
            moving.extend(c.arcs.iter().flat_map(|arc| arc.preamble.keys().chain(arc.after.keys())).map(String::as_str));
            arcs.push((format!("the constraint on {}", c.pin), Owner::Constraint(index), Place::ConstraintPin(index), moving));
        }
        for (index, d) in self.delay.iter().enumerate().filter(|(_, d)| !d.is_clear()) {
            let mut moving = vec![d.related_pin.as_str()];
            moving.extend(next_pins.iter().copied().filter(|p| !d.side.contains_key(*p)));
            arcs.push((format!("the delay arc {}->{}", d.related_pin, d.pin), Owner::Delay(index), Place::DelayPin(index), moving));
        }
        for (arc, owner, place, moving) in arcs {
            let own = match owner {
                Owner::Constraint(index) => Some(&self.constraint[index].side),
                Owner::Delay(index) => Some(&self.delay[index].side),
                Owner::Cell => None,
            };
            let side = |pin: &str| -> Option<(Owner, u8)> {
                match own.and_then(|side| side.get(pin)) {
                    Some(level) => Some((owner, *level)),
                    None => self.side.get(pin).map(|level| (Owner::Cell, *level)),
                }
            };
            let levels: BTreeMap<String, bool> = inputs.iter().filter(|p| !moving.contains(&p.as_str())).map(|p| (p.clone(), side(p).is_some_and(|(_, level)| level == 1))).collect();
            for (name, text, expr) in functions.iter().filter(|(name, ..)| *name != "next_state") {
                let pins = function_pins(text);
                match expr.value(&levels) {
                    Some(false) => {}
                    Some(true) => {
                        return Err(match pins.iter().find_map(|p| side(p).map(|(at, level)| (p, at, level))) {
                            Some((pin, at, level)) => problem(
                                Place::Side { owner: at, pin: pin.to_string() },
                                format!("side state {pin}={level} contradicts the function: it asserts the ff's {name} ({text}) throughout {arc}"),
                            ),
                            None => problem(place, format!("{} held low asserts the ff's {name} ({text}) throughout {arc}; give it a side state", pins.join(", "))),
                        });
                    }
                    None => {
                        let moved: Vec<&str> = pins.iter().copied().filter(|p| moving.contains(p)).collect();
                        return Err(problem(place, format!("the ff's {name} ({text}) depends on {}, which {arc} moves", moved.join(", "))));
                    }
                }
            }
        }
        Ok(())
    }
}

impl CellSpec {
    /// The test cell against the ff: known signal types on pins of the right direction, one
    /// scan input and one scan enable, and a next state equal to the ff's with scan disabled.
    fn check_test_cell(&self) -> std::result::Result<(), Problem> {
        let Some(test) = &self.test_cell else { return Ok(()) };
        let at_next = || Place::TestCell(None);
        let Some(ff) = &self.ff else { return Err(problem(at_next(), "a test cell needs the cell's ff".into())) };
        let inputs = self.inputs();
        let mut disabled: Vec<(String, bool)> = Vec::new();
        let mut scan_in = 0;
        for (pin, signal) in &test.signal_type {
            let at = || Place::TestCell(Some(pin.clone()));
            let Some((_, level)) = SIGNAL_TYPES.iter().find(|(name, _)| name == signal) else {
                let known: Vec<&str> = SIGNAL_TYPES.iter().map(|(name, _)| *name).collect();
                return Err(problem(at(), format!("test cell pin {pin} has signal_type {signal}, which is none of {}", known.join(" "))));
            };
            let output = signal.starts_with("test_scan_out");
            if output && !self.outputs.contains(pin) {
                return Err(problem(at(), format!("test cell pin {pin} is a {signal}, but it is no output of the cell")));
            }
            if !output && !inputs.contains(pin) {
                return Err(problem(at(), format!("test cell pin {pin} is a {signal}, but it is no input of the cell")));
            }
            if let Some(level) = level {
                disabled.push((pin.clone(), *level));
            }
            scan_in += usize::from(signal.starts_with("test_scan_in"));
        }
        if disabled.len() != 1 || scan_in != 1 {
            return Err(problem(at_next(), format!("a test cell needs one scan enable and one scan input, and has {} and {scan_in}", disabled.len())));
        }

        // the ff with scan disabled, over every level of the names either function reads
        let scan = logic::parse(&ff.next_state).map_err(|error| problem(Place::Ff("next_state"), format!("ff next_state: {error:#}")))?;
        let plain = logic::parse(&test.next_state).map_err(|error| problem(at_next(), format!("test cell next_state {:?}: {error:#}", test.next_state)))?;
        let known = |name: &String| inputs.contains(name) || *name == ff.state || *name == ff.state_inverted;
        if let Some(name) = plain.names().iter().find(|name| !known(name)) {
            return Err(problem(at_next(), format!("test cell next_state names {name}, which is no input of the cell")));
        }
        let mut names = scan.names();
        names.extend(plain.names().into_iter().filter(|name| !scan.names().contains(name)));
        let (enable, off) = disabled[0].clone();
        names.retain(|name| *name != enable);
        for bits in 0..1u32 << names.len() {
            let mut levels: BTreeMap<String, bool> = names.iter().enumerate().map(|(index, name)| (name.clone(), bits >> index & 1 == 1)).collect();
            levels.insert(enable.clone(), off);
            if scan.value(&levels) != plain.value(&levels) {
                return Err(problem(at_next(), format!("test cell next_state {} differs from the ff's {} with {enable}={} at {}", test.next_state, ff.next_state, u8::from(off), shown(&levels))));
            }
        }
        Ok(())
    }
}

/// Levels as "A=1 B=0".
fn shown(levels: &BTreeMap<String, bool>) -> String {
    levels.iter().map(|(pin, level)| format!("{pin}={}", u8::from(*level))).collect::<Vec<_>>().join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn tree_text() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells.toml")).unwrap()
    }

    const SCAN_BLOCK: &str = "[[cell]]\nname = \"sky130_fd_sc_hd__sdfrtp_1\"";

    /// The tree's statement up to the scan flop, whose pins and clear repeat dfrtp_4's, so that
    /// a change made by text lands on the earlier cells alone.
    fn earlier_cells() -> String {
        let text = tree_text();
        text[..text.find(SCAN_BLOCK).expect("sdfrtp_1 in cells.toml")].to_string()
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
        // a fault of the cell as a whole names the cell's line, one of an arc the arc's own line
        let second = FLOP.replace("sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfxtp_1");
        let text = format!("{FLOP}{}", second.replace("clocked_on = \"CLK\"", "clocked_on = \"D\""));
        let error = format!("{:#}", Catalogue::parse(&text, "flop").unwrap_err());
        assert!(error.contains("flop:20: cell sky130_fd_sc_hd__dfxtp_1") && error.contains("clocked_on D"), "{error}");
        let text = format!("{FLOP}{}", second.replace("pin = \"Q\"", "pin = \"QN\""));
        let error = format!("{:#}", Catalogue::parse(&text, "flop").unwrap_err());
        assert!(error.contains("flop:27: cell sky130_fd_sc_hd__dfxtp_1: delay arc CLK->QN") && error.contains("names no output"), "{error}");
        let text = format!("{FLOP}{}", second.replace("preamble = { D = \"opposite\" }", "preamble = { D = \"later\" }"));
        let error = format!("{:#}", Catalogue::parse(&text, "flop").unwrap_err());
        assert!(error.contains("flop:31: cell sky130_fd_sc_hd__dfxtp_1: constraint on D") && error.contains("later"), "{error}");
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
        let text = earlier_cells().replacen("preamble = { D = \"opposite\" }", "side = { SCE = 0 }\npreamble = { D = \"opposite\" }", 1);
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell sky130_fd_sc_hd__dfxtp_2: side pin SCE is not a port", line_holding(&text, "SCE"))), "{error}");

        let text = earlier_cells().replacen("outputs = [\"Q\"]", "side = { SCE = 1 }\noutputs = [\"Q\"]", 1);
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}:", line_holding(&text, "SCE"))) && error.contains("side pin SCE"), "{error}");

        let text = earlier_cells().replacen("preamble = { D = \"opposite\" }", "side = { SCE = 0 }\npreamble = { D = \"opposite\", SCE = \"1\" }", 1);
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell sky130_fd_sc_hd__dfxtp_2: preamble pin SCE", line_holding(&text, "SCE = \"1\""))), "{error}");
    }

    #[test]
    fn an_output_or_supply_as_an_input_fails() {
        let text = tree_text().replacen("outputs = [\"Q\"]", "side = { Q = 1, VPWR = 1 }\noutputs = [\"Q\"]", 1);
        let error = kit_error(&text);
        let line = line_holding(&text, "VPWR = 1");
        assert!(error.contains(&format!("cells.toml:{line}: cell sky130_fd_sc_hd__dfxtp_2: side pin Q is not an input")), "{error}");
        assert!(error.contains(&format!("cells.toml:{line}: cell sky130_fd_sc_hd__dfxtp_2: side pin VPWR is not an input")), "{error}");
    }

    #[test]
    fn an_extra_output_fails_with_its_line() {
        let text = tree_text().replacen("outputs = [\"Q\"]", "outputs = [\"Q\", \"Q_N\"]", 1);
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell sky130_fd_sc_hd__dfxtp_2: output Q_N is not an output of the cell (the LEF gives Q)", line_holding(&text, "\"Q_N\""))), "{error}");

        let text = tree_text().replacen("functions = { Q = \"IQ\" }", "functions = { Q = \"IQ\", D = \"IQ\" }", 1);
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

    // dfrtp_4's clear against its side states and arcs

    const DFRTP: &str = "sky130_fd_sc_hd__dfrtp_4";

    fn parse_error(text: &str) -> String {
        format!("{:#}", Catalogue::parse(text, "cells.toml").unwrap_err())
    }

    #[test]
    fn a_side_state_that_asserts_the_clear_fails_with_its_line() {
        let text = earlier_cells();
        assert!(text.contains("side = { RESET_B = 1 }"));
        Catalogue::parse(&text, "cells.toml").unwrap();

        let held = text.replace("side = { RESET_B = 1 }", "side = { RESET_B = 0 }");
        let error = parse_error(&held);
        let line = line_holding(&held, "RESET_B = 0");
        assert!(error.contains(&format!("cells.toml:{line}: cell {DFRTP}: side state RESET_B=0 contradicts the function: it asserts the ff's clear (!RESET_B) throughout the constraint on D")), "{error}");

        // the constraint's own side state over the cell's
        let dfrtp = text.find(DFRTP).unwrap();
        let own = format!("{}{}", &text[..dfrtp], text[dfrtp..].replacen("preamble = { D = \"opposite\" }", "side = { RESET_B = 0 }\npreamble = { D = \"opposite\" }", 1));
        let error = parse_error(&own);
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: side state RESET_B=0", line_holding(&own, "RESET_B = 0"))), "{error}");
        let own_high = own.replace("side = { RESET_B = 0 }", "side = { RESET_B = 1 }");
        Catalogue::parse(&own_high, "cells.toml").unwrap();

        // no side state leaves RESET_B low in the bench
        let missing = text.replace("side = { RESET_B = 1 }\n", "");
        let error = parse_error(&missing);
        let pin = missing[missing.find(DFRTP).unwrap()..].find("pin = \"D\"").unwrap() + missing.find(DFRTP).unwrap();
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: RESET_B held low asserts the ff's clear (!RESET_B) throughout the constraint on D; give it a side state", line_of(&missing, pin))), "{error}");
    }

    #[test]
    fn a_clear_that_names_an_unknown_pin_fails_with_its_line() {
        let text = earlier_cells().replace("clear = \"!RESET_B\"", "clear = \"!RESET\"");
        let error = parse_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: ff clear names RESET, which is no input of the cell", line_holding(&text, "!RESET\""))), "{error}");

        let text = earlier_cells().replace("clear = \"!RESET_B\"", "clear = \"!(RESET_B\"");
        let error = parse_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: ff clear \"!(RESET_B\"", line_holding(&text, "!(RESET_B"))) && error.contains("expected )"), "{error}");

        // a pin the statement knows and the kit does not
        let text = earlier_cells().replace("related_pin = \"RESET_B\"", "related_pin = \"RESET\"").replace("clear = \"!RESET_B\"", "clear = \"!RESET\"").replace("side = { RESET_B = 1 }", "side = { RESET = 1 }");
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: delay related pin RESET is not a port", line_holding(&text, "related_pin = \"RESET\""))), "{error}");
    }

    #[test]
    fn a_clear_arc_must_follow_the_ff() {
        let text = earlier_cells();
        let at = |text: &str| line_holding(text, "related_pin = \"RESET_B\"");

        let swapped = text.replace("timing_sense = \"positive_unate\"", "timing_sense = \"negative_unate\"");
        let error = parse_error(&swapped);
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: clear arc from RESET_B is negative_unate, but a clear of \"!RESET_B\" makes it positive_unate", at(&swapped))), "{error}");

        let high = text.replace("clear = \"!RESET_B\"", "clear = \"RESET_B\"").replace("side = { RESET_B = 1 }", "side = { RESET_B = 0 }");
        let error = parse_error(&high);
        assert!(error.contains("clear arc from RESET_B is positive_unate, but a clear of \"RESET_B\" makes it negative_unate"), "{error}");
        let high = high.replace("timing_sense = \"positive_unate\"", "timing_sense = \"negative_unate\"");
        let catalogue = Catalogue::parse(&high, "cells.toml").unwrap();
        assert_eq!(catalogue.get(DFRTP).unwrap().delay[1].related_edge(), crate::spice::Edge::Rise);

        let none = text.replace(", clear = \"!RESET_B\"", "");
        let error = parse_error(&none);
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: clear arc from RESET_B but the ff has no clear", at(&none))), "{error}");

        let on_data = FLOP.replace("next_state = \"D\" }", "next_state = \"D\", clear = \"!D\" }");
        let error = parse_error(&on_data);
        assert!(error.contains("the ff's clear (!D) depends on D, which the constraint on D moves"), "{error}");
    }

    #[test]
    fn clear_arc_tables_and_edge() {
        let catalogue = Catalogue::parse(&tree_text(), "cells.toml").unwrap();
        let cell = catalogue.get(DFRTP).unwrap();
        let [clock, clear] = cell.delay.as_slice() else { panic!("{:?}", cell.delay) };
        assert!(!clock.is_clear() && clear.is_clear());
        assert_eq!(clock.kinds(), ["cell_rise", "cell_fall", "rise_transition", "fall_transition"]);
        assert_eq!(clear.kinds(), ["cell_fall", "fall_transition"]);
        assert_eq!(clock.related_edge(), crate::spice::Edge::Rise);
        assert_eq!(clear.related_edge(), crate::spice::Edge::Fall);
        assert_eq!(cell.inputs(), ["CLK", "RESET_B", "D"]);
    }

    /// A garbled statement of edfxtp_1 from tests/cases/cells, refused with its file, the line
    /// that holds `needle` and the cause.
    fn refused_case(name: &str, needle: &str, cause: &str) {
        let path = format!("{}/tests/cases/cells/{name}.toml", env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"));
        let file = format!("tests/cases/cells/{name}.toml");
        let error = format!("{:#}", Catalogue::parse(&text, &file).unwrap_err());
        let at = format!("{file}:{}: cell sky130_fd_sc_hd__edfxtp_1", line_holding(&text, needle));
        assert!(error.contains(&at) && error.contains(cause), "{name}: expected {at:?} and {cause:?} in\n{error}");
    }

    #[test]
    fn garbled_enable_flop_statements_fail_with_their_lines() {
        refused_case("side_contradicts_function", "pin = \"D\"", "with CLK=0 DE=0 held, next_state (D&DE) | (IQ&!DE) does not depend on D");
        refused_case("when_contradicts_side", "pin = \"D\"", "when \"!DE\" does not hold with the side state DE=1");
        refused_case("unknown_preamble_pin", "pin = \"DE\"", "the preamble names DX, which is no input of the cell");
        refused_case("no_edge_that_switches", "pin = \"DE\"", "setup_rising Rise: an outcome with no edge, but the measured edge must store 1 over the preamble's 0");
        refused_case("preamble_leaves_history", "pin = \"DE\"", "leaves the state to the flop's history");
        refused_case("delay_without_side", "pin = \"Q\"", "delay arc CLK->Q: with CLK=0 D=0 DE=0 no input alone sets next_state");
        refused_case("garbled_next_state", "name = ", "ff next_state");
        refused_case("mirror_without_level", "pin = \"DE\"", "hold_rising Fall: mirror names CLK, to which the arc's preamble and after tables give no level");
        // the same statement as the tree's, ungarbled, reads
        let text = tree_text();
        let block = &text[text.find("[[cell]]\nname = \"sky130_fd_sc_hd__edfxtp_1\"").unwrap()..];
        Catalogue::parse(block, "edfxtp").unwrap();
    }

    /// A garbled statement of `cell` from tests/cases/cells, refused with its file, the line
    /// that holds `needle` and the cause.
    fn refused_cell_case(cell: &str, name: &str, needle: &str, cause: &str) {
        let path = format!("{}/tests/cases/cells/{name}.toml", env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}"));
        let file = format!("tests/cases/cells/{name}.toml");
        let error = format!("{:#}", Catalogue::parse(&text, &file).unwrap_err());
        let at = format!("{file}:{}: cell {cell}", line_holding(&text, needle));
        assert!(error.contains(&at) && error.contains(cause), "{name}: expected {at:?} and {cause:?} in\n{error}");
    }

    #[test]
    fn garbled_scan_flop_statements_fail_with_their_lines() {
        let scan = "sky130_fd_sc_hd__sdfrtp_1";
        refused_cell_case(scan, "scan_unknown_pin", "pin = \"SCE\"", "the preamble names SCN, which is no input of the cell");
        refused_cell_case(scan, "scan_side_contradicts_function", "pin = \"D\"", "with CLK=0 RESET_B=1 SCD=0 SCE=1 held, next_state (D&!SCE) | (SCD&SCE) does not depend on D");
        refused_cell_case(scan, "scan_test_cell_next_state", "test_cell = ", "test cell next_state SCD differs from the ff's (D&!SCE) | (SCD&SCE) with SCE=0");
        refused_cell_case(scan, "scan_signal_type", "test_cell = ", "test cell pin SCD has signal_type scan_in, which is none of");
        let text = tree_text();
        Catalogue::parse(&text[text.find(SCAN_BLOCK).unwrap()..], "sdfrtp").unwrap();
    }

    #[test]
    fn test_cell_just_inside_and_just_past() {
        let text = tree_text();
        let block = &text[text.find(SCAN_BLOCK).unwrap()..];
        let line = "test_cell = { next_state = \"D\", signal_type = { SCD = \"test_scan_in\", SCE = \"test_scan_enable\", Q = \"test_scan_out\" } }";
        assert!(block.contains(line));
        let with = |test_cell: &str| Catalogue::parse(&block.replace(line, test_cell), "sdfrtp").map(|_| ()).map_err(|error| format!("{error:#}"));

        // the same function with scan disabled reads, whatever its spelling
        with(&line.replace("next_state = \"D\"", "next_state = \"D&!SCE\"")).unwrap();
        with(&line.replace("next_state = \"D\"", "next_state = \"D | (IQ&!IQ)\"")).unwrap();
        let error = with(&line.replace("next_state = \"D\"", "next_state = \"D|SCD\"")).unwrap_err();
        assert!(error.contains("sdfrtp:9:") && error.contains("differs from the ff's"), "{error}");
        let error = with(&line.replace("next_state = \"D\"", "next_state = \"DX\"")).unwrap_err();
        assert!(error.contains("names DX, which is no input"), "{error}");

        // an enable of the other sense disables scan at 1, so D is no longer what it stores
        let error = with(&line.replace("SCE = \"test_scan_enable\"", "SCE = \"test_scan_enable_inverted\"")).unwrap_err();
        assert!(error.contains("with SCE=1"), "{error}");
        with(&line.replace("SCE = \"test_scan_enable\"", "SCE = \"test_scan_enable_inverted\"").replace("next_state = \"D\"", "next_state = \"SCD\"")).unwrap();

        // one scan input and one enable, each on a pin of the right direction
        let error = with(&line.replace(", SCE = \"test_scan_enable\"", "")).unwrap_err();
        assert!(error.contains("needs one scan enable and one scan input, and has 0 and 1"), "{error}");
        let error = with(&line.replace("SCD = \"test_scan_in\"", "SCD = \"test_scan_enable\"")).unwrap_err();
        assert!(error.contains("has 2 and 0"), "{error}");
        let error = with(&line.replace("Q = \"test_scan_out\"", "Q = \"test_scan_in\"")).unwrap_err();
        assert!(error.contains("test cell pin Q is a test_scan_in, but it is no input"), "{error}");
        let error = with(&line.replace("SCD = \"test_scan_in\"", "SCD = \"test_scan_out\"")).unwrap_err();
        assert!(error.contains("test cell pin SCD is a test_scan_out, but it is no output"), "{error}");
        with(&line.replace("Q = \"test_scan_out\"", "Q = \"test_scan_out_inverted\"")).unwrap();
        assert!(with(&line.replace("next_state", "next")).is_err());
    }

    #[test]
    fn scan_flop_arc_levels() {
        let catalogue = Catalogue::parse(&tree_text(), "cells.toml").unwrap();
        let cell = catalogue.get("sdfrtp_1").unwrap();

        // the unselected data pin sits at the opposite of the value under test
        for (pin, other) in [("D", "SCD"), ("SCD", "D")] {
            let c = cell.constraint.iter().find(|c| c.pin == pin).unwrap();
            assert_eq!(c.arcs.len(), 4);
            for arc in &c.arcs {
                let levels = cell.arc_levels(c, arc).unwrap();
                assert_eq!((levels.start, levels.stored), (!levels.value, levels.value), "{pin} {} {:?}", arc.timing_type, arc.edge);
                assert_eq!(levels.preamble.get(other), Some(&!levels.value), "{pin} {} {:?}", arc.timing_type, arc.edge);
                assert_eq!(cell.variants(c, arc).len(), 1);
            }
        }

        // SCE: the preamble stores the side deselected at the measured edge, in both polarities
        let enable = cell.constraint.iter().find(|c| c.pin == "SCE").unwrap();
        let expected = [(("setup_rising", DataEdge::Rise), true), (("setup_rising", DataEdge::Fall), false), (("hold_rising", DataEdge::Rise), false), (("hold_rising", DataEdge::Fall), true)];
        for ((timing_type, edge), selected) in expected {
            let arc = enable.arcs.iter().find(|a| a.timing_type == timing_type && a.edge == edge).unwrap();
            assert_eq!(arc.outcome, Outcome::Edge);
            let variants = cell.variants(enable, arc);
            assert_eq!(variants.len(), 2, "{timing_type} {edge:?}");
            let mut stored = Vec::new();
            for (c, own) in &variants {
                let levels = cell.arc_levels(c, own).unwrap();
                assert_eq!(levels.value, selected, "{timing_type} {edge:?}");
                assert_ne!(levels.start, levels.stored, "{timing_type} {edge:?}");
                assert_ne!(levels.preamble["D"], levels.preamble["SCD"]);
                let side = if selected { "SCD" } else { "D" };
                assert_eq!(levels.stored, levels.preamble[side], "{timing_type} {edge:?}");
                stored.push(levels.stored);
            }
            assert_eq!(stored, [stored[0], !stored[0]], "{timing_type} {edge:?}: both levels stored");
        }

        // the delay bench toggles the selected pin, and the clear captures through D
        let pins: Vec<String> = cell.delay.iter().map(|d| cell.delay_data_pin(d).unwrap()).collect();
        assert_eq!(pins, ["D", "SCD", "D"]);
        assert_eq!(cell.delay.iter().map(|d| d.side.get("SCE").copied()).collect::<Vec<_>>(), [Some(0), Some(1), None]);
    }

    #[test]
    fn enable_flop_arc_levels() {
        let catalogue = Catalogue::parse(&tree_text(), "cells.toml").unwrap();
        let cell = catalogue.get("edfxtp_1").unwrap();
        let enable = cell.constraint.iter().find(|c| c.pin == "DE").unwrap();
        // (timing type, edge): DE at the clock, the preamble's state, the state to store
        let expected = [(("setup_rising", DataEdge::Rise), (true, false, true)), (("setup_rising", DataEdge::Fall), (false, false, false)), (("hold_rising", DataEdge::Rise), (false, false, false)), (("hold_rising", DataEdge::Fall), (true, false, true))];
        for ((timing_type, edge), (value, start, stored)) in expected {
            let arc = enable.arcs.iter().find(|a| a.timing_type == timing_type && a.edge == edge).unwrap();
            let levels = cell.arc_levels(enable, arc).unwrap();
            assert_eq!((levels.value, levels.start, levels.stored), (value, start, stored), "{timing_type} {edge:?}");
            // D differs from the preamble's state once it has moved
            assert_eq!(levels.after.get("D"), Some(&!start), "{timing_type} {edge:?}");
        }
        let data = cell.constraint.iter().find(|c| c.pin == "D").unwrap();
        for arc in &data.arcs {
            let levels = cell.arc_levels(data, arc).unwrap();
            assert_eq!((levels.stored, levels.start), (levels.value, !levels.value), "D {} {:?}", arc.timing_type, arc.edge);
        }
        // the mirrored statements store 0 over a preamble's 1
        for arc in enable.arcs.iter().filter(|a| !a.mirror.is_empty()) {
            let variants = cell.variants(enable, arc);
            assert_eq!(variants.len(), 2, "{} {:?}", arc.timing_type, arc.edge);
            let (c, own) = &variants[1];
            assert!(own.mirror.is_empty() && own.after.get("DE") == arc.after.get("DE"));
            let levels = cell.arc_levels(c, own).unwrap();
            assert_eq!((levels.start, levels.stored, levels.after.get("D")), (true, false, Some(&false)), "{} {:?}", arc.timing_type, arc.edge);
        }
        assert_eq!(cell.delay_data_pin(&cell.delay[0]).unwrap(), "D");
        let dfxtp = catalogue.get("dfxtp_2").unwrap();
        assert_eq!(dfxtp.delay_data_pin(&dfxtp.delay[0]).unwrap(), "D");
    }

    #[test]
    fn a_cell_missing_from_the_netlist_fails() {
        let text = FLOP.replace("sky130_fd_sc_hd__dfxtp_2", "nokit_cell");
        let error = kit_error(&text);
        assert!(error.contains("nokit_cell") && error.contains("not in the netlist"), "{error}");
    }
}
