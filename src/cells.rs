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
            if let Err(problem) = cell.check_function() {
                let line = problem.place.line(marks, text).unwrap_or(line);
                bail!("{file}:{line}: cell {}: {}", cell.name, problem.message);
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

// The ff's function against the arcs

/// Where in cells.toml a function problem lies.
#[derive(Clone, Debug, PartialEq)]
enum Place {
    Ff(&'static str),
    /// a side state, of the constraint where it is given there, else of the cell
    Side { constraint: Option<usize>, pin: String },
    ConstraintPin(usize),
    DelayPin(usize),
}

impl Place {
    fn line(&self, marks: &CellMarks, text: &str) -> Option<usize> {
        let key = |keys: &Keys, pin: &str| keys.keys().find(|k| k.get_ref() == pin).map(|k| line_of(text, k.span().start));
        let ff = marks.ff.as_ref();
        match self {
            Place::Ff("next_state") => ff?.next_state.as_ref().map(|m| line_of(text, m.span().start)),
            Place::Ff("clear") => ff?.clear.as_ref().map(|m| line_of(text, m.span().start)),
            Place::Ff(_) => ff?.preset.as_ref().map(|m| line_of(text, m.span().start)),
            Place::Side { constraint: Some(index), pin } => key(&marks.constraint.get(*index)?.side, pin),
            Place::Side { constraint: None, pin } => key(&marks.side, pin),
            Place::ConstraintPin(index) => marks.constraint.get(*index).map(|c| line_of(text, c.pin.span().start)),
            Place::DelayPin(index) => marks.delay.get(*index).map(|d| line_of(text, d.related_pin.span().start)),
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
        let functions: Vec<(&'static str, &str)> = [("next_state", Some(&ff.next_state)), ("clear", ff.clear.as_ref()), ("preset", ff.preset.as_ref())]
            .into_iter()
            .filter_map(|(name, text)| text.map(|t| (name, t.as_str())))
            .collect();
        for (name, text) in &functions {
            let unknown = |message: String| problem(Place::Ff(name), message);
            if let Some(word) = function_pins(text).into_iter().find(|w| !inputs.iter().any(|p| p == w)) {
                return Err(unknown(format!("ff {name} names {word}, which is no input of the cell")));
            }
            let levels: BTreeMap<String, Option<bool>> = inputs.iter().map(|p| (p.clone(), None)).collect();
            logic::evaluate(text, &levels).map_err(|error| unknown(format!("ff {name} {text:?}: {error}")))?;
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
        let asynchronous: Vec<(&'static str, &str)> = functions.iter().copied().filter(|(name, _)| *name != "next_state").collect();
        let next_pins = function_pins(&ff.next_state);
        let mut arcs: Vec<(String, Option<usize>, Place, Vec<&str>)> = Vec::new();
        for (index, c) in self.constraint.iter().enumerate() {
            let mut moving = vec![c.pin.as_str(), c.related_pin.as_str()];
            moving.extend(c.preamble.keys().chain(c.after.keys()).map(String::as_str));
            arcs.push((format!("the constraint on {}", c.pin), Some(index), Place::ConstraintPin(index), moving));
        }
        for (index, d) in self.delay.iter().enumerate().filter(|(_, d)| !d.is_clear()) {
            let mut moving = vec![d.related_pin.as_str()];
            moving.extend(&next_pins);
            arcs.push((format!("the delay arc {}->{}", d.related_pin, d.pin), None, Place::DelayPin(index), moving));
        }
        for (arc, constraint, place, moving) in arcs {
            let own = constraint.map(|index| &self.constraint[index].side);
            let side = |pin: &str| -> Option<(Option<usize>, u8)> {
                match own.and_then(|side| side.get(pin)) {
                    Some(level) => Some((constraint, *level)),
                    None => self.side.get(pin).map(|level| (None, *level)),
                }
            };
            let levels: BTreeMap<String, Option<bool>> = inputs
                .iter()
                .map(|p| (p.clone(), if moving.contains(&p.as_str()) { None } else { Some(side(p).is_some_and(|(_, level)| level == 1)) }))
                .collect();
            for (name, text) in &asynchronous {
                let value = logic::evaluate(text, &levels).map_err(|error| problem(Place::Ff(name), format!("ff {name} {text:?}: {error}")))?;
                let pins = function_pins(text);
                match value {
                    Some(false) => {}
                    Some(true) => {
                        return Err(match pins.iter().find_map(|p| side(p).map(|(at, level)| (p, at, level))) {
                            Some((pin, at, level)) => problem(
                                Place::Side { constraint: at, pin: pin.to_string() },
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

/// Liberty function expressions in three-valued logic, where None is a level not fixed.
mod logic {
    use anyhow::{bail, Result};
    use std::collections::BTreeMap;

    #[derive(Clone, Debug, PartialEq)]
    enum Token {
        Name(String),
        Constant(bool),
        Not,
        Prime,
        And,
        Or,
        Xor,
        Open,
        Close,
    }

    fn tokens(text: &str) -> Result<Vec<Token>> {
        let mut out = Vec::new();
        let mut chars = text.chars().peekable();
        while let Some(&c) = chars.peek() {
            match c {
                ' ' | '\t' => {
                    chars.next();
                }
                '!' => out.push(Token::Not),
                '\'' => out.push(Token::Prime),
                '&' | '*' => out.push(Token::And),
                '|' | '+' => out.push(Token::Or),
                '^' => out.push(Token::Xor),
                '(' => out.push(Token::Open),
                ')' => out.push(Token::Close),
                c if c.is_alphanumeric() || c == '_' => {
                    let mut word = String::new();
                    while let Some(&c) = chars.peek().filter(|c| c.is_alphanumeric() || **c == '_') {
                        word.push(c);
                        chars.next();
                    }
                    out.push(match word.as_str() {
                        "0" => Token::Constant(false),
                        "1" => Token::Constant(true),
                        _ => Token::Name(word),
                    });
                    continue;
                }
                other => bail!("unexpected {other:?}"),
            }
            chars.next();
        }
        Ok(out)
    }

    struct Reader<'a> {
        tokens: Vec<Token>,
        at: usize,
        levels: &'a BTreeMap<String, Option<bool>>,
    }

    fn and(a: Option<bool>, b: Option<bool>) -> Option<bool> {
        match (a, b) {
            (Some(false), _) | (_, Some(false)) => Some(false),
            (Some(true), Some(true)) => Some(true),
            _ => None,
        }
    }

    fn or(a: Option<bool>, b: Option<bool>) -> Option<bool> {
        and(a.map(|v| !v), b.map(|v| !v)).map(|v| !v)
    }

    impl Reader<'_> {
        fn peek(&self) -> Option<&Token> {
            self.tokens.get(self.at)
        }

        fn or(&mut self) -> Result<Option<bool>> {
            let mut value = self.xor()?;
            while self.peek() == Some(&Token::Or) {
                self.at += 1;
                value = or(value, self.xor()?);
            }
            Ok(value)
        }

        fn xor(&mut self) -> Result<Option<bool>> {
            let mut value = self.and()?;
            while self.peek() == Some(&Token::Xor) {
                self.at += 1;
                let other = self.and()?;
                value = value.zip(other).map(|(a, b)| a ^ b);
            }
            Ok(value)
        }

        /// `&`, `*`, or two factors side by side
        fn and(&mut self) -> Result<Option<bool>> {
            let mut value = self.factor()?;
            loop {
                match self.peek() {
                    Some(Token::And) => self.at += 1,
                    Some(Token::Name(_) | Token::Constant(_) | Token::Not | Token::Open) => {}
                    _ => return Ok(value),
                }
                value = and(value, self.factor()?);
            }
        }

        fn factor(&mut self) -> Result<Option<bool>> {
            let token = self.peek().cloned();
            self.at += 1;
            let mut value = match token {
                Some(Token::Not) => self.factor()?.map(|v| !v),
                Some(Token::Open) => {
                    let value = self.or()?;
                    if self.peek() != Some(&Token::Close) {
                        bail!("unclosed (");
                    }
                    self.at += 1;
                    value
                }
                Some(Token::Constant(level)) => Some(level),
                Some(Token::Name(name)) => match self.levels.get(&name) {
                    Some(level) => *level,
                    None => bail!("{name} is no input of the cell"),
                },
                Some(other) => bail!("unexpected {other:?}"),
                None => bail!("ends early"),
            };
            while self.peek() == Some(&Token::Prime) {
                self.at += 1;
                value = value.map(|v| !v);
            }
            Ok(value)
        }
    }

    /// The value of `text` at these input levels.
    pub fn evaluate(text: &str, levels: &BTreeMap<String, Option<bool>>) -> Result<Option<bool>> {
        let mut reader = Reader { tokens: tokens(text)?, at: 0, levels };
        let value = reader.or()?;
        if let Some(token) = reader.peek() {
            bail!("unexpected {token:?}");
        }
        Ok(value)
    }

    #[cfg(test)]
    mod tests {
        use super::*;

        fn at(levels: &[(&str, Option<bool>)]) -> BTreeMap<String, Option<bool>> {
            levels.iter().map(|(p, l)| (p.to_string(), *l)).collect()
        }

        #[test]
        fn operators_and_precedence() {
            let levels = at(&[("A", Some(true)), ("B", Some(false)), ("C", Some(true))]);
            for (text, value) in [("!A", false), ("A'", false), ("A&B", false), ("A*C", true), ("A C", true), ("A|B", true), ("B+B", false), ("A^C", false), ("B|A&C", true), ("!(A&C)", false), ("(B|C)'", false), ("!!A", true), ("0|1", true)] {
                assert_eq!(evaluate(text, &levels).unwrap(), Some(value), "{text}");
            }
        }

        #[test]
        fn an_unfixed_level_decides_only_where_it_matters() {
            let levels = at(&[("A", None), ("B", Some(false)), ("C", Some(true))]);
            assert_eq!(evaluate("A&B", &levels).unwrap(), Some(false));
            assert_eq!(evaluate("B&A", &levels).unwrap(), Some(false));
            assert_eq!(evaluate("A|C", &levels).unwrap(), Some(true));
            assert_eq!(evaluate("A&C", &levels).unwrap(), None);
            assert_eq!(evaluate("!A", &levels).unwrap(), None);
            assert_eq!(evaluate("A^B", &levels).unwrap(), None);
        }

        #[test]
        fn garbled_functions_fail() {
            let levels = at(&[("A", Some(true))]);
            for text in ["", "A&", "(A", "A)", "A#", "&A", "X"] {
                assert!(evaluate(text, &levels).is_err(), "{text:?}");
            }
        }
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
        let text = tree_text().replacen("preamble = { D = \"opposite\" }", "side = { SCE = 0 }\npreamble = { D = \"opposite\" }", 1);
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell sky130_fd_sc_hd__dfxtp_2: side pin SCE is not a port", line_holding(&text, "SCE"))), "{error}");

        let text = tree_text().replacen("outputs = [\"Q\"]", "side = { SCE = 1 }\noutputs = [\"Q\"]", 1);
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}:", line_holding(&text, "SCE"))) && error.contains("side pin SCE"), "{error}");

        let text = tree_text().replacen("preamble = { D = \"opposite\" }", "side = { SCE = 0 }\npreamble = { D = \"opposite\", SCE = \"1\" }", 1);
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
        let text = tree_text();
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
        let text = tree_text().replace("clear = \"!RESET_B\"", "clear = \"!RESET\"");
        let error = parse_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: ff clear names RESET, which is no input of the cell", line_holding(&text, "!RESET\""))), "{error}");

        let text = tree_text().replace("clear = \"!RESET_B\"", "clear = \"!(RESET_B\"");
        assert!(parse_error(&text).contains("unclosed"), "{text}");

        // a pin the statement knows and the kit does not
        let text = tree_text().replace("related_pin = \"RESET_B\"", "related_pin = \"RESET\"").replace("clear = \"!RESET_B\"", "clear = \"!RESET\"").replace("side = { RESET_B = 1 }", "side = { RESET = 1 }");
        let error = kit_error(&text);
        assert!(error.contains(&format!("cells.toml:{}: cell {DFRTP}: delay related pin RESET is not a port", line_holding(&text, "related_pin = \"RESET\""))), "{error}");
    }

    #[test]
    fn a_clear_arc_must_follow_the_ff() {
        let text = tree_text();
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

    #[test]
    fn a_cell_missing_from_the_netlist_fails() {
        let text = FLOP.replace("sky130_fd_sc_hd__dfxtp_2", "nokit_cell");
        let error = kit_error(&text);
        assert!(error.contains("nokit_cell") && error.contains("not in the netlist"), "{error}");
    }
}
