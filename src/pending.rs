// signoff/pending: what is not met or not built yet, a row each
use crate::kit::Corner;
use crate::measure::characterise::{delay_bound, CONSTRAINT_BOUND_NS};
use anyhow::{bail, Context, Result};
use std::fmt;
use std::path::Path;

/// Checks that judge accuracy: signoff's arcs and reference (the kit median), our own
/// validate gate with its unseen points, and the timed paths' agreement.
const ACCURACY: [&str; 6] = ["accuracy", "arcs", "reference", "validate", "unseen", "agreement"];

/// Words of a listed miss's ITEM that make it a constraint, held to 2 ps.
const CONSTRAINT_WORDS: [&str; 5] = ["setup", "hold", "recovery", "removal", "constraint"];
const DELAY_KINDS: [&str; 4] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition"];
const DELAY_WORDS: [&str; 3] = ["delay", "slew", "transition"];

/// Units in which a reason can state a measured error.
const ERROR_UNITS: [&str; 10] = ["ps", "ns", "fs", "%", "mV", "V", "fF", "pF", "fJ", "pJ"];
const BOUND_WORDS: [&str; 5] = ["bound", "bounds", "limit", "limits", "tolerance"];
const PAST_WORDS: [&str; 5] = ["over", "past", "above", "beyond", "outside"];

/// A key as NAME:CHECK or NAME:CHECK:ITEM, its ITEM split at `/` into parts.
#[derive(Clone, Debug, PartialEq)]
pub struct Key {
    pub name: String,
    pub check: String,
    pub item: Vec<String>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: Key,
    pub reason: String,
    pub line: usize,
}

/// A row that may not stand on the list, and why.
#[derive(Debug)]
pub struct Refusal<'a> {
    pub row: &'a Row,
    pub why: String,
}

impl Key {
    pub fn parse(text: &str) -> Result<Key> {
        let segments: Vec<&str> = text.split(':').collect();
        let (name, check, item) = match segments.as_slice() {
            [name, check] => (*name, *check, None),
            [name, check, item] => (*name, *check, Some(*item)),
            _ => bail!("key {text} has no NAME:CHECK or NAME:CHECK:ITEM form"),
        };
        if name.is_empty() || check.is_empty() || name.contains('/') || check.contains('/') {
            bail!("key {text}: NAME and CHECK must be single words");
        }
        if check.contains('*') {
            bail!("key {text}: * is allowed in NAME and ITEM, not in CHECK");
        }
        let item: Vec<String> = item.map(|i| i.split('/').map(String::from).collect()).unwrap_or_default();
        if item.iter().any(String::is_empty) {
            bail!("key {text} has an empty part in its ITEM");
        }
        Ok(Key { name: name.to_string(), check: check.to_string(), item })
    }

    fn segments(&self) -> Vec<Vec<&str>> {
        let mut segments = vec![vec![self.name.as_str()], vec![self.check.as_str()]];
        if !self.item.is_empty() {
            segments.push(self.item.iter().map(String::as_str).collect());
        }
        segments
    }

    /// Whether the row says the cell itself is pending: `plan:cell:CELL`, or
    /// `NAME:liberty:CELL/CORNER/present` as signoff names a cell left out of the Liberty.
    pub fn holds_cell(&self, cell: &str, corner: &Corner) -> bool {
        match (self.check.as_str(), self.item.as_slice()) {
            ("cell", [name]) => glob(name, cell),
            ("liberty", [name, at, present]) => glob(name, cell) && names_corner(at, corner) && glob(present, "present"),
            _ => false,
        }
    }

    /// Whether the row covers one table `CELL/PIN/TIMING_TYPE/KIND`: its cell is pending, or the
    /// ITEM names the arc (CELL/PIN/TIMING_TYPE) or the table, with or without the corner after it.
    pub fn holds_arc(&self, arc: &[&str], corner: &Corner) -> bool {
        let Some(cell) = arc.first() else { return false };
        if self.holds_cell(cell, corner) {
            return true;
        }
        let mut named = vec![self.item.as_slice()];
        if let Some((last, rest)) = self.item.split_last() {
            if names_corner(last, corner) {
                named.push(rest);
            }
        }
        named.into_iter().any(|parts| (3..=arc.len()).contains(&parts.len()) && parts.iter().zip(arc).all(|(part, wanted)| glob(part, wanted)))
    }

    fn names_accuracy(&self) -> bool {
        let accuracy = |word: &str| ACCURACY.iter().any(|a| a.eq_ignore_ascii_case(word));
        accuracy(&self.check) || self.item.iter().any(|part| accuracy(part) || part.to_lowercase().starts_with("kit_median"))
    }
}

impl fmt::Display for Key {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "{}:{}", self.name, self.check)?;
        if !self.item.is_empty() {
            write!(f, ":{}", self.item.join("/"))?;
        }
        Ok(())
    }
}

/// `*` stands for any run of characters inside one part.
fn glob(pattern: &str, text: &str) -> bool {
    let Some((head, rest)) = pattern.split_once('*') else { return pattern == text };
    let Some(mut tail) = text.strip_prefix(head) else { return false };
    let pieces: Vec<&str> = rest.split('*').collect();
    let (last, middle) = pieces.split_last().expect("split gives at least one piece");
    for piece in middle {
        match tail.find(piece) {
            Some(at) => tail = &tail[at + piece.len()..],
            None => return false,
        }
    }
    tail.ends_with(last)
}

/// signoff names a corner by its process (tt), we by its full name (tt_025C_1v80).
fn names_corner(part: &str, corner: &Corner) -> bool {
    glob(part, &corner.name) || glob(part, &corner.process)
}

pub fn read(path: &Path) -> Result<Vec<Row>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    parse(&text, &path.display().to_string())
}

pub fn parse(text: &str, file: &str) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate() {
        let line_number = number + 1;
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let mut parts = trimmed.splitn(2, char::is_whitespace);
        let key = parts.next().unwrap_or_default();
        let reason = parts.next().unwrap_or_default().trim().to_string();
        let key = Key::parse(key).with_context(|| format!("{file}:{line_number}"))?;
        if reason.is_empty() {
            bail!("{file}:{line_number}: row {key} gives no reason");
        }
        rows.push(Row { key, reason, line: line_number });
    }
    Ok(rows)
}

/// Whether a row lists this key exactly, part by part. A key given as CHECK:ITEM (a miss of
/// characterise, `miss:CELL/PIN/TIMING_TYPE/KIND/CORNER`) matches under any NAME.
pub fn lists(rows: &[Row], key: &str) -> bool {
    let wanted: Vec<Vec<&str>> = key.split(':').map(|segment| segment.split('/').collect()).collect();
    rows.iter().any(|row| {
        let segments = row.key.segments();
        segments.len() >= wanted.len()
            && segments[segments.len() - wanted.len()..]
                .iter()
                .zip(&wanted)
                .all(|(have, want)| have.len() == want.len() && have.iter().zip(want).all(|(part, wanted)| glob(part, wanted)))
    })
}

/// Whether a row says the cell itself is pending, so it may have no fragment.
pub fn lists_cell(rows: &[Row], cell: &str, corner: &Corner) -> bool {
    rows.iter().any(|row| row.key.holds_cell(cell, corner))
}

/// Whether a row covers the table `CELL/PIN/TIMING_TYPE/KIND`, so it may be left unwritten.
pub fn lists_arc(rows: &[Row], arc: &str, corner: &Corner) -> bool {
    let parts: Vec<&str> = arc.split('/').collect();
    rows.iter().any(|row| row.key.holds_arc(&parts, corner))
}

/// How a test with a limit tighter than the table's stands against the list: Ok(true) for a
/// listed miss, Ok(false) for an unlisted case within the limit. A listed case within the limit
/// fails, so its row is taken out, and a miss past the table bound fails even when listed.
pub fn listed_miss(rows: &[Row], key: &str, error: f64, limit: f64, table_bound: f64) -> Result<bool> {
    let listed = lists(rows, key);
    if !(error.is_finite() && limit.is_finite() && table_bound.is_finite()) {
        bail!("{key}: error {error} against limit {limit} and table bound {table_bound} cannot be judged");
    }
    if error.abs() > table_bound {
        bail!("{key}: error {error} lies past the table bound {table_bound}, which a listed miss never passes");
    }
    match (error.abs() <= limit, listed) {
        (true, false) => Ok(false),
        (true, true) => bail!("{key} meets its limit {limit} now (error {error}); take its row out of signoff/pending"),
        (false, true) => Ok(true),
        (false, false) => bail!("{key}: error {error} lies past its limit {limit} and signoff/pending does not list it"),
    }
}

/// Rows that may not stand on the list: accuracy gates, and listed misses past their table bound.
pub fn refusals(rows: &[Row]) -> Vec<Refusal<'_>> {
    rows.iter().filter_map(|row| refusal(row).map(|why| Refusal { row, why })).collect()
}

/// A `tool:` reason may describe a figure, because it tells what the sign-off command does, but
/// it never lets an accuracy check stand on the list.
fn refusal(row: &Row) -> Option<String> {
    if row.key.names_accuracy() {
        return Some("names an accuracy check, which never stands on the list".to_string());
    }
    if row.reason.starts_with("tool:") {
        return None;
    }
    if row.key.check == "miss" {
        return miss_refusal(row);
    }
    error_against_bound(&row.reason).map(|clause| format!("gives a measured error against a bound (\"{clause}\"), so it is an accuracy gate"))
}

#[derive(Clone, Copy, Debug, PartialEq)]
enum Class {
    Constraint,
    Delay,
}

/// A constraint word wins over a delay word, because its bound is the tighter one.
fn class(item: &[String]) -> Option<Class> {
    let words = |part: &String| part.to_lowercase().split('_').map(String::from).collect::<Vec<_>>();
    if item.iter().any(|part| words(part).iter().any(|w| CONSTRAINT_WORDS.contains(&w.as_str()))) {
        Some(Class::Constraint)
    } else if item.iter().any(|part| DELAY_KINDS.contains(&part.as_str()) || words(part).iter().any(|w| DELAY_WORDS.contains(&w.as_str()))) {
        Some(Class::Delay)
    } else {
        None
    }
}

/// A listed miss states its measured error as `error N ps`, a delay also `(P%)` after it, and
/// stays within the table bound: 2 ps for a constraint, 5% or 2 ps for a delay or slew.
fn miss_refusal(row: &Row) -> Option<String> {
    let Some(class) = class(&row.key.item) else {
        return Some("names neither a constraint nor a delay, so it has no table bound".to_string());
    };
    let errors = match errors(&row.reason) {
        Ok(errors) if errors.is_empty() => return Some("gives no measured error as `error N ps`".to_string()),
        Ok(errors) => errors,
        Err(why) => return Some(why),
    };
    let past: Vec<String> = errors
        .iter()
        .filter_map(|&(error_ps, percent)| {
            let error_ns = error_ps.abs() * 1e-3;
            let bound_ns = match class {
                Class::Constraint => CONSTRAINT_BOUND_NS,
                Class::Delay => delay_bound(percent.map_or(0.0, |p| error_ns * 100.0 / p)),
            };
            let kind = match class {
                Class::Constraint => "constraint",
                Class::Delay => "delay",
            };
            (error_ns > bound_ns).then(|| format!("error {error_ps} ps lies past the {kind} table bound of {:.3} ps", bound_ns * 1e3))
        })
        .collect();
    (!past.is_empty()).then(|| past.join("; "))
}

fn words(text: &str) -> Vec<&str> {
    text.split_whitespace().map(|w| w.trim_matches(|c: char| matches!(c, ',' | ';' | ':' | '(' | ')' | '"')).trim_end_matches('.')).filter(|w| !w.is_empty()).collect()
}

/// A number and its unit, as one word (3.1ps, 12%) or two (3.1 ps), and the index after it.
fn figure<'a>(words: &[&'a str], at: usize) -> Option<(f64, &'a str, usize)> {
    let word = words.get(at)?;
    if let Ok(value) = word.parse::<f64>() {
        return words.get(at + 1).map(|unit| (value, *unit, at + 2));
    }
    let split = word.find(|c: char| !(c.is_ascii_digit() || c == '.' || c == '-' || c == '+'))?;
    let value = word[..split].parse::<f64>().ok()?;
    Some((value, &word[split..], at + 1))
}

/// Every `error [of] N ps [(P%)]` of a reason, in ps.
fn errors(reason: &str) -> std::result::Result<Vec<(f64, Option<f64>)>, String> {
    let words = words(reason);
    let mut found = Vec::new();
    for (at, word) in words.iter().enumerate() {
        if !word.eq_ignore_ascii_case("error") {
            continue;
        }
        let start = if words.get(at + 1) == Some(&"of") { at + 2 } else { at + 1 };
        let Some((value, unit, next)) = figure(&words, start) else { continue };
        let scale = match unit {
            "ps" => 1.0,
            "ns" => 1e3,
            "fs" => 1e-3,
            _ => continue,
        };
        let percent = match figure(&words, next) {
            Some((p, "%", _)) if p.is_finite() && p > 0.0 => Some(p),
            Some((p, "%", _)) => return Err(format!("error {value} {unit} comes with {p}%, which gives no value to bound")),
            _ => None,
        };
        if !value.is_finite() {
            return Err(format!("error {value} {unit} is not a number"));
        }
        found.push((value * scale, percent));
    }
    Ok(found)
}

/// The clause of a reason that gives a measured error against a bound, such as
/// "3.1 ps over the 2 ps bound" or "12% over".
fn error_against_bound(reason: &str) -> Option<&str> {
    reason.split(';').flat_map(|part| part.split(". ")).find(|clause| {
        let words = words(clause);
        let after_figures: Vec<usize> = (0..words.len()).filter_map(|at| figure(&words, at).filter(|(_, unit, _)| ERROR_UNITS.contains(unit)).map(|(_, _, next)| next)).collect();
        let bounded = words.iter().any(|w| BOUND_WORDS.contains(&w.to_lowercase().as_str()));
        let past = after_figures.iter().any(|next| words.get(*next).is_some_and(|w| PAST_WORDS.contains(&w.to_lowercase().as_str())));
        !after_figures.is_empty() && (bounded || past)
    }).map(str::trim)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_sc_hd__dfxtp_2";

    fn rows(text: &str) -> Vec<Row> {
        parse(text, "p").unwrap()
    }

    fn tt() -> Corner {
        Corner::parse("tt_025C_1v80").unwrap()
    }

    fn refused(text: &str) -> Vec<String> {
        let rows = rows(text);
        refusals(&rows).iter().map(|r| r.row.key.to_string()).collect()
    }

    #[test]
    fn rows_read() {
        let rows = rows("# comment\nplan:cell:x   not built yet\n\nanvil:liberty:y/tt/present  left out: 7% error\nplan:budget  two cores\n");
        assert_eq!(rows.len(), 3);
        assert_eq!(rows[1].key, Key { name: "anvil".into(), check: "liberty".into(), item: vec!["y".into(), "tt".into(), "present".into()] });
        assert_eq!(rows[1].key.to_string(), "anvil:liberty:y/tt/present");
        assert_eq!(rows[1].reason, "left out: 7% error");
        assert_eq!(rows[1].line, 4);
        assert!(rows[2].key.item.is_empty());
    }

    #[test]
    fn garbled_rows_fail() {
        for text in ["plan:cell:x\n", "nokey reason here\n", "plan::x  reason\n", ":cell:x  reason\n", "plan:cell:  reason\n", "plan:cell:x//y  reason\n", "plan:cell:x/  reason\n", "plan:cell:x:y  reason\n", "plan:*:x  reason\n", "plan/a:cell:x  reason\n"] {
            assert!(parse(text, "p").is_err(), "{text:?} was read");
        }
        let error = format!("{:#}", parse("plan:cell:x  fine\nplan::y  broken\n", "pending").unwrap_err());
        assert!(error.contains("pending:2"), "{error}");
    }

    #[test]
    fn keys_match_whole_segments() {
        let listed = rows("plan:cell:sky130_fd_sc_hd__inv_16  not built\nanvil:miss:x/D/setup_rising/rise_constraint/tt_025C_1v80  error 0.5 ps\nplan:miss:setup_against_dense_sweep  error 0.6 ps\n");
        assert!(lists(&listed, "plan:cell:sky130_fd_sc_hd__inv_16"));
        assert!(!lists(&listed, "plan:cell:sky130_fd_sc_hd__inv_1"));
        assert!(!lists(&listed, "plan:cell:sky130_fd_sc_hd__inv_166"));
        assert!(lists(&listed, "miss:x/D/setup_rising/rise_constraint/tt_025C_1v80"));
        assert!(!lists(&listed, "miss:x/D/setup_rising/rise_constraint/tt"));
        assert!(!lists(&listed, "miss:x/D/setup_rising/rise_constraint"));
        assert!(!lists(&listed, "miss:x/D/setup_rising/rise_constraint/tt_025C_1v80/more"));
        assert!(!lists(&listed, "iss:x/D/setup_rising/rise_constraint/tt_025C_1v80"));
        assert!(lists(&listed, "plan:miss:setup_against_dense_sweep"));
        assert!(!lists(&listed, "plan:miss:setup"));
        assert!(!lists(&listed, "lan:miss:setup_against_dense_sweep"));
        assert!(!lists(&listed, "other:miss:setup_against_dense_sweep"));
    }

    #[test]
    fn stars_stay_inside_one_part() {
        assert!(glob("inv_*", "inv_16"));
        assert!(glob("*_1", "inv_1"));
        assert!(!glob("*_1", "inv_16"));
        assert!(glob("a*b*c", "aXbYc"));
        assert!(!glob("a*b*c", "aXcYb"));
        assert!(glob("*", ""));
        assert!(!glob("ab*ba", "aba"));
        let listed = rows("*:cell:sky130_fd_sc_hd__inv_*  not built\n");
        assert!(lists(&listed, "plan:cell:sky130_fd_sc_hd__inv_16"));
        assert!(!lists(&listed, "plan:cell:sky130_fd_sc_hd__inv_16/scan"));
        assert!(lists_cell(&listed, "sky130_fd_sc_hd__inv_2", &tt()));
    }

    #[test]
    fn a_cell_is_pending_only_by_its_own_row() {
        let corner = tt();
        for (text, pending) in [
            ("plan:cell:sky130_fd_sc_hd__inv_1  not built", true),
            ("plan:cell:sky130_fd_sc_hd__inv_16  not built", false),
            ("plan:cell:sky130_fd_sc_hd__inv  not built", false),
            ("plan:cell:sky130_fd_sc_hd__inv_1/scan  scan path not built", false),
            ("plan:arc:sky130_fd_sc_hd__inv_1/A/cell_rise  not built", false),
            ("plan:fault:sky130_fd_sc_hd__inv_1  not planted", false),
            ("anvil:liberty:sky130_fd_sc_hd__inv_1/tt/present  left out: 7% error", true),
            ("anvil:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present  left out", true),
            ("anvil:liberty:sky130_fd_sc_hd__inv_1/ss/present  left out", false),
            ("anvil:liberty:sky130_fd_sc_hd__inv_16/tt/present  left out", false),
            ("anvil:liberty:sky130_fd_sc_hd__inv_1/tt  left out", false),
        ] {
            assert_eq!(lists_cell(&rows(text), "sky130_fd_sc_hd__inv_1", &corner), pending, "{text}");
        }
    }

    #[test]
    fn an_arc_row_covers_that_arc_alone() {
        let corner = tt();
        let setup = format!("{CELL}/D/setup_rising/rise_constraint");
        let hold = format!("{CELL}/D/hold_rising/rise_constraint");
        let delay = format!("{CELL}/Q/rising_edge/cell_rise");
        for (row, covered) in [
            (format!("plan:arc:{CELL}/D/setup_rising  not built"), vec![true, false, false]),
            (format!("anvil:miss:{CELL}/D/setup_rising/rise_constraint/tt_025C_1v80  error 0.5 ps"), vec![true, false, false]),
            (format!("anvil:miss:{CELL}/D/setup_rising/rise_constraint/ss_100C_1v60  error 0.5 ps"), vec![false, false, false]),
            (format!("plan:arc:{CELL}/D/setup  not built"), vec![false, false, false]),
            (format!("plan:arc:{CELL}/D  not built"), vec![false, false, false]),
            (format!("plan:arc:{CELL}  not built"), vec![false, false, false]),
            (format!("plan:cell:{CELL}/functional  not built"), vec![false, false, false]),
            (format!("plan:arc:{CELL}/Q/rising_edge/cell_rise  not built"), vec![false, false, true]),
            (format!("plan:arc:{CELL}/Q/rising_edge/cell_rise/extra  not built"), vec![false, false, false]),
            (format!("plan:arc:{CELL}/D/*/rise_constraint  not built"), vec![true, true, false]),
            (format!("plan:cell:{CELL}  not built"), vec![true, true, true]),
            (format!("plan:cell:{CELL}2  not built"), vec![false, false, false]),
            (format!("anvil:liberty:{CELL}/tt/present  left out"), vec![true, true, true]),
        ] {
            let listed = rows(&row);
            let got: Vec<bool> = [&setup, &hold, &delay].iter().map(|arc| lists_arc(&listed, arc, &corner)).collect();
            assert_eq!(got, covered, "{row}");
        }
    }

    #[test]
    fn accuracy_keys_are_gate_rows() {
        let gates = refused(
            "anvil:reference:tt  median 30%\nplan:cell:x  not built\nplan:validate:dfxtp_2  not met yet\nanvil:arcs:dfxtp_2/CLK  slow\nanvil:accuracy:dfxtp_2/D/setup_rising  not met yet\nplan:path:two_flop/agreement  not met yet\nanvil:goals:kit_median_error_tt_constraints_pct  31\nplan:unseen:dfxtp_2  not met yet\n",
        );
        assert_eq!(
            gates,
            [
                "anvil:reference:tt",
                "plan:validate:dfxtp_2",
                "anvil:arcs:dfxtp_2/CLK",
                "anvil:accuracy:dfxtp_2/D/setup_rising",
                "plan:path:two_flop/agreement",
                "anvil:goals:kit_median_error_tt_constraints_pct",
                "plan:unseen:dfxtp_2"
            ]
        );
        assert!(refused("plan:path:two_flop  not built yet\n").is_empty());
    }

    #[test]
    fn measured_errors_against_a_bound_are_gate_rows() {
        for text in [
            "plan:arc:x/D/setup_rising  3.1 ps over the 2 ps bound",
            "plan:cell:x  D setup 3.1ps against a limit of 2ps",
            "plan:cell:x  area fine; slew 12% over",
            "plan:budget:ci  CI fits, but Q rise is 2.4 ps past the table tolerance",
            "anvil:arcs:x/CLK  tool: signoff's arcs check reads the 20% threshold as 80%, 3.1 ps over the 2 ps bound",
            "anvil:reference:tt  tool: the kit median is read from the wrong corner",
        ] {
            assert_eq!(refused(text).len(), 1, "{text}");
        }
        for text in [
            "plan:cell:sky130_fd_sc_hd__dfrtp_4  not characterised yet (issue 3)",
            "plan:budget:ci_two_cores  CI took 33 min on 8 cores against the 45 min limit of issue 2; the tables fill their axes to the 15-point limit",
            "plan:corner:ss_100C_1v60  release 2: the driver ladder must be checked again against the 10 ps index slew there",
            "plan:whatif:internal_node_load  the 20 fF load on the master node is not run yet",
            "anvil:logic:x  tool: signoff's logic check drives CLK from the wrong rail, 3.1 ps over the 2 ps bound",
        ] {
            assert!(refused(text).is_empty(), "{text}");
        }
    }

    #[test]
    fn listed_miss_keeps_the_table_bound() {
        // constraints: 2 ps
        assert!(refused("plan:miss:setup_against_dense_sweep  worst error 1.99 ps against the test's 0.3 ps limit").is_empty());
        assert_eq!(refused("plan:miss:setup_against_dense_sweep  worst error 2.01 ps against the test's 0.3 ps limit").len(), 1);
        assert_eq!(refused("plan:miss:x/D/hold_rising/rise_constraint  error of -2.01 ps").len(), 1);
        assert!(refused("plan:miss:x/D/hold_rising/rise_constraint  error of 0.002 ns").is_empty());

        // delays and slews: 5% or 2 ps, whichever is larger
        assert!(refused("plan:miss:x/Q/rising_edge/cell_rise  error 3.1 ps (4.9%)").is_empty());
        assert_eq!(refused("plan:miss:x/Q/rising_edge/cell_rise  error 3.1 ps (5.1%)").len(), 1);
        assert!(refused("plan:miss:x/Q/rising_edge/rise_transition  error 1.99 ps (40%)").is_empty());
        assert_eq!(refused("plan:miss:x/Q/rising_edge/fall_transition  error 2.01 ps").len(), 1);
        assert!(refused("plan:miss:clock_to_q_delay  error 1.99 ps").is_empty());

        // a constraint word holds a mixed name to the tighter bound
        assert_eq!(refused("plan:miss:setup_delay_curve  error 3.1 ps (4.9%)").len(), 1);
    }

    #[test]
    fn listed_miss_judges_every_error_in_either_order() {
        assert_eq!(refused("plan:miss:x/D/setup_rising  error 0.5 ps at one point, error 2.5 ps at another").len(), 1);
        assert_eq!(refused("plan:miss:x/D/setup_rising  error 2.5 ps at one point, error 0.5 ps at another").len(), 1);
        assert!(refused("plan:miss:x/D/setup_rising  error 0.5 ps at one point, error 1.5 ps at another").is_empty());
    }

    #[test]
    fn listed_miss_without_a_figure_or_class_fails() {
        assert_eq!(refused("plan:miss:x/D/setup_rising  the search and the sweep disagree").len(), 1);
        assert_eq!(refused("plan:miss:x/D/setup_rising  error large").len(), 1);
        assert_eq!(refused("plan:miss:x/D/setup_rising  error 0.5 mV").len(), 1);
        assert_eq!(refused("plan:miss:x/Q/rising_edge/cell_rise  error 3 ps (0%)").len(), 1);
        assert_eq!(refused("plan:miss:odd_case  error 0.5 ps").len(), 1);
    }

    #[test]
    fn listed_miss_test_keeps_both_bounds() {
        let listed = rows("plan:miss:sweep  error 0.64 ps\n");
        assert!(listed_miss(&listed, "plan:miss:sweep", 0.64, 0.3, 2.0).unwrap());
        assert!(listed_miss(&listed, "plan:miss:sweep", -1.99, 0.3, 2.0).unwrap());
        assert!(listed_miss(&listed, "plan:miss:sweep", 2.01, 0.3, 2.0).is_err());
        assert!(listed_miss(&listed, "plan:miss:sweep", -2.01, 0.3, 2.0).is_err());
        assert!(listed_miss(&listed, "plan:miss:sweep", 0.29, 0.3, 2.0).is_err());
        assert!(!listed_miss(&listed, "plan:miss:other", 0.29, 0.3, 2.0).unwrap());
        assert!(listed_miss(&listed, "plan:miss:other", 0.31, 0.3, 2.0).is_err());
        assert!(listed_miss(&listed, "plan:miss:sweep_2", 0.64, 0.3, 2.0).is_err());
        assert!(listed_miss(&listed, "plan:miss:sweep", f64::NAN, 0.3, 2.0).is_err());
    }

    #[test]
    fn allowed_rows_pass() {
        assert!(refused(
            "plan:cell:sky130_fd_sc_hd__dlxtn_1  not characterised yet (issue 4)\nplan:budget:ci_two_cores  CI would take about 100 min on 2 cores against the 45 min of issue 2\nanvil:logic:x  tool: signoff drives the clock at the wrong rail\n"
        )
        .is_empty());
    }
}
