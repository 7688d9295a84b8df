// signoff/pending: the list of what is not met or not built yet.
use anyhow::{bail, Context, Result};
use std::path::Path;

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: String,
    pub reason: String,
    pub line: usize,
}

/// Words that mark a row as an accuracy gate: the kit median (signoff's reference check and
/// its kit_median figures), the delay and slew arcs, the unseen points (validate) and the
/// timed paths' agreement.
const GATES: [&str; 6] = [":reference", ":arcs", "kit_median", "validate", "unseen", "agreement"];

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
        let key = parts.next().unwrap_or_default().to_string();
        let reason = parts.next().unwrap_or_default().trim().to_string();
        if !key.contains(':') {
            bail!("{file}:{line_number}: key {key} has no NAME:CHECK form");
        }
        if reason.is_empty() {
            bail!("{file}:{line_number}: row {key} gives no reason");
        }
        rows.push(Row { key, reason, line: line_number });
    }
    Ok(rows)
}

/// Rows that name an accuracy gate: such a gate never stands on the list.
pub fn gate_rows(rows: &[Row]) -> Vec<&Row> {
    rows.iter().filter(|r| GATES.iter().any(|g| r.key.to_lowercase().contains(g))).collect()
}

/// Whether a row lists this name (a cell, or an arc key), as its key or inside it.
pub fn lists(rows: &[Row], name: &str) -> bool {
    rows.iter().any(|r| r.key.contains(name))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rows_read() {
        let rows = parse("# comment\nplan:cell:x   not built yet\n\nanvil:liberty:y/tt/present  left out: 7% error\n", "p").unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].key, "anvil:liberty:y/tt/present");
        assert_eq!(rows[1].line, 4);
        assert!(lists(&rows, "y/tt"));
        assert!(!lists(&rows, "z"));
    }

    #[test]
    fn garbled_rows_fail() {
        assert!(parse("plan:cell:x\n", "p").is_err());
        assert!(parse("nokey reason here\n", "p").is_err());
    }

    #[test]
    fn gate_rows_are_found() {
        let rows = parse("anvil:reference:tt  median 30%\nplan:cell:x  not built\nplan:validate:dfxtp_2  2.5 ps\nanvil:arcs:dfxtp_2/CLK  slow\n", "p").unwrap();
        let gates: Vec<&str> = gate_rows(&rows).iter().map(|r| r.key.as_str()).collect();
        assert_eq!(gates, vec!["anvil:reference:tt", "plan:validate:dfxtp_2", "anvil:arcs:dfxtp_2/CLK"]);
        assert!(gate_rows(&parse("plan:path:two_flop  not built yet\n", "p").unwrap()).is_empty());
    }
}
