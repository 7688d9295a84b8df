// Index refinement: one-dimensional cuts per axis, then one pass over cell centres.
use std::collections::{BTreeMap, HashMap, HashSet};

use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

/// Gives, per point (x, y), one value per table.
pub type MeasureBatch<'a> = dyn FnMut(&[(f64, f64)]) -> Result<Vec<Vec<f64>>> + 'a;

/// A check point given to a verifier: the interpolated value per table and the miss allowed.
#[derive(Clone, Debug, PartialEq)]
pub struct Claim {
    pub x: f64,
    pub y: f64,
    pub predicted: Vec<f64>,
    pub allowed: Vec<f64>,
}

/// Answers, per claim and table, whether the true value lies within `allowed` of `predicted`.
pub type VerifyBatch<'a> = dyn FnMut(&[Claim]) -> Result<Vec<Vec<bool>>> + 'a;

/// How check points are judged: measured like grid points, or only verified against the
/// interpolation, which for a constraint takes two runs instead of a whole search.
pub enum Checks<'a, 'b> {
    Measure,
    Verify(&'a mut VerifyBatch<'b>),
}

#[derive(Clone, Copy, Debug)]
pub struct RefineLimits {
    /// part of the accuracy bound that interpolation may use; the rest is left for measurement error
    pub share: f64,
    /// most passes on the cuts; the centre pass comes after them
    pub passes: usize,
    /// most values on one axis
    pub max_points: usize,
}

impl RefineLimits {
    pub const STANDARD: RefineLimits = RefineLimits { share: 0.6, passes: 4, max_points: 15 };
}

/// An interval left unchecked or unsplit because its axis holds `max_points` values.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Whole {
    /// "index_1" or "index_2"
    pub axis: String,
    pub low: f64,
    pub high: f64,
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Refined {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// per table, [i1][i2]; a one-axis table has rows of length 1
    pub values: Vec<Vec<Vec<f64>>>,
    /// passes that ran checks, the centre pass included
    pub passes: usize,
    /// one line per interval split or left whole, with the check that asked for it, and one per
    /// verified check that failed its runs and was searched within the share
    pub splits: Vec<String>,
    /// per table, the largest miss over bound among checks whose intervals were not split afterwards
    pub worst_check: Vec<f64>,
    /// intervals that `validate` must sample, because the point limit stopped their checks or splits
    pub whole: Vec<Whole>,
    /// an interval was left whole, or the last cut pass allowed still split
    pub limited: bool,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
enum Axis {
    First,
    Second,
}

impl Axis {
    fn name(self) -> &'static str {
        match self {
            Axis::First => "index_1",
            Axis::Second => "index_2",
        }
    }
}

/// One interval of an axis as it stands in a pass.
#[derive(Clone, Copy, Debug)]
struct Span {
    axis: Axis,
    index: usize,
    low: f64,
    high: f64,
}

type SpanKey = (Axis, u64, u64);

impl Span {
    fn key(&self) -> SpanKey {
        (self.axis, self.low.to_bits(), self.high.to_bits())
    }

    fn middle(&self) -> f64 {
        0.5 * (self.low + self.high)
    }
}

fn spans(axis: Axis, values: &[f64]) -> Vec<Span> {
    values
        .windows(2)
        .enumerate()
        .map(|(index, pair)| Span { axis, index, low: pair[0], high: pair[1] })
        .collect()
}

/// A point compared with the mean of its corners, which is what bilinear interpolation
/// gives at an edge midpoint or a cell centre.
#[derive(Clone)]
struct Check {
    x: f64,
    y: f64,
    kind: &'static str,
    spans: Vec<Span>,
    corners: Vec<(f64, f64)>,
}

impl Check {
    /// The midpoint of `span` on the grid line through `at` on the other axis.
    fn edge(span: Span, at: f64) -> Check {
        let (x, y, corners) = match span.axis {
            Axis::First => (span.middle(), at, vec![(span.low, at), (span.high, at)]),
            Axis::Second => (at, span.middle(), vec![(at, span.low), (at, span.high)]),
        };
        Check { x, y, kind: "cut midpoint", spans: vec![span], corners }
    }

    /// An edge midpoint by its interval and grid line.
    fn edge_key(&self) -> EdgeKey {
        let span = self.spans[0];
        let at = match span.axis {
            Axis::First => self.y,
            Axis::Second => self.x,
        };
        (span.key(), at.to_bits())
    }

    fn centre(first: Span, second: Span) -> Check {
        Check {
            x: first.middle(),
            y: second.middle(),
            kind: "centre",
            spans: vec![first, second],
            corners: vec![(first.low, second.low), (first.low, second.high), (first.high, second.low), (first.high, second.high)],
        }
    }
}

type EdgeKey = (SpanKey, u64);

/// Measured values by point, so no point is asked for twice.
struct Measured<'r, 'm> {
    tables: usize,
    measure: &'r mut MeasureBatch<'m>,
    values: HashMap<(u64, u64), Vec<f64>>,
}

fn key(x: f64, y: f64) -> (u64, u64) {
    (x.to_bits(), y.to_bits())
}

impl Measured<'_, '_> {
    fn fetch(&mut self, points: &[(f64, f64)]) -> Result<()> {
        let mut wanted = HashSet::new();
        let missing: Vec<(f64, f64)> = points
            .iter()
            .copied()
            .filter(|&(x, y)| !self.values.contains_key(&key(x, y)) && wanted.insert(key(x, y)))
            .collect();
        if missing.is_empty() {
            return Ok(());
        }

        let rows =
            (self.measure)(&missing).with_context(|| format!("measuring a batch of {} points", missing.len()))?;
        ensure!(rows.len() == missing.len(), "a batch of {} points gave {} results", missing.len(), rows.len());
        for (&(x, y), row) in missing.iter().zip(rows) {
            ensure!(row.len() == self.tables, "point ({x}, {y}) gave {} values for {} tables", row.len(), self.tables);
            if let Some(bad) = row.iter().find(|value| !value.is_finite()) {
                bail!("point ({x}, {y}) gave the value {bad}");
            }
            self.values.insert(key(x, y), row);
        }
        Ok(())
    }

    fn at(&self, x: f64, y: f64) -> &[f64] {
        &self.values[&key(x, y)]
    }
}

/// Judges checks against interpolation, as misses over the bound per table.
struct Judge<'b, 'r, 'm, 'v, 'w> {
    tables: usize,
    share: f64,
    bound: &'b dyn Fn(usize, f64) -> f64,
    measured: Measured<'r, 'm>,
    checks_by: Checks<'v, 'w>,
    /// checks that failed their runs and were searched within the share, for the record
    searched: Vec<String>,
}

impl Judge<'_, '_, '_, '_, '_> {
    /// Corners, and check points when they are measured, go to `measure` in one batch and
    /// claims to `verify` in one more. A verified check that holds counts as a miss of 0.
    /// The points of those that fail go to `measure` in a last batch, and they are judged
    /// as measured checks, so misses rank by size and a failed claim that the search puts
    /// within the share splits nothing.
    fn misses(&mut self, checks: &[Check]) -> Result<Vec<Vec<f64>>> {
        if checks.is_empty() {
            return Ok(Vec::new());
        }

        let mut batch: Vec<(f64, f64)> = checks.iter().flat_map(|check| check.corners.iter().copied()).collect();
        if matches!(self.checks_by, Checks::Measure) {
            batch.extend(checks.iter().map(|check| (check.x, check.y)));
        }
        self.measured.fetch(&batch)?;

        let measured = &self.measured;
        let bound = self.bound;
        let allowed = |table: usize, value: f64| -> Result<f64> {
            let allowed = bound(table, value);
            ensure!(
                allowed.is_finite() && allowed > 0.0,
                "accuracy bound {allowed} for table {table} at value {value} is not above zero"
            );
            Ok(allowed)
        };
        let predicted = |check: &Check, table: usize| {
            let sum: f64 = check.corners.iter().map(|&(x, y)| measured.at(x, y)[table]).sum();
            sum / check.corners.len() as f64
        };

        let verify = match &mut self.checks_by {
            Checks::Measure => {
                let mut rows = Vec::with_capacity(checks.len());
                for check in checks {
                    let mut row = Vec::with_capacity(self.tables);
                    for table in 0..self.tables {
                        let value = measured.at(check.x, check.y)[table];
                        row.push((value - predicted(check, table)).abs() / allowed(table, value)?);
                    }
                    rows.push(row);
                }
                return Ok(rows);
            }
            Checks::Verify(verify) => verify,
        };

        let mut claims = Vec::with_capacity(checks.len());
        for check in checks {
            let mut claim = Claim { x: check.x, y: check.y, predicted: Vec::new(), allowed: Vec::new() };
            for table in 0..self.tables {
                let guess = predicted(check, table);
                claim.allowed.push(self.share * allowed(table, guess)?);
                claim.predicted.push(guess);
            }
            claims.push(claim);
        }
        let answers = verify(&claims)?;
        ensure!(answers.len() == claims.len(), "verifier answered {} of {} checks", answers.len(), claims.len());
        for answer in &answers {
            ensure!(answer.len() == self.tables, "verifier answered {} of {} tables", answer.len(), self.tables);
        }

        // failed claims, searched in full
        let failed: Vec<(f64, f64)> = claims
            .iter()
            .zip(&answers)
            .filter(|(_, answer)| answer.iter().any(|holds| !holds))
            .map(|(claim, _)| (claim.x, claim.y))
            .collect();
        self.measured.fetch(&failed)?;

        let mut rows = Vec::with_capacity(claims.len());
        for ((check, claim), answer) in checks.iter().zip(&claims).zip(&answers) {
            if answer.iter().all(|holds| *holds) {
                rows.push(vec![0.0; self.tables]);
                continue;
            }
            let values = self.measured.at(claim.x, claim.y);
            let mut row = Vec::with_capacity(self.tables);
            for table in 0..self.tables {
                row.push((values[table] - claim.predicted[table]).abs() / allowed(table, values[table])?);
            }
            if row.iter().all(|&ratio| ratio <= self.share) {
                let worst = row.iter().copied().fold(0.0, f64::max);
                self.searched.push(format!(
                    "{} at ({}, {}) failed its check runs and was searched within {worst:.3} of its bound",
                    check.kind, check.x, check.y
                ));
            }
            rows.push(row);
        }
        Ok(rows)
    }
}

/// Worst miss asking to split one interval.
struct Request {
    ratio: f64,
    reason: String,
}

fn request(requests: &mut BTreeMap<usize, Request>, span: Span, ratio: f64, reason: impl FnOnce() -> String) {
    if requests.get(&span.index).is_none_or(|held| ratio > held.ratio) {
        requests.insert(span.index, Request { ratio, reason: reason() });
    }
}

fn reason(table: usize, check: &Check, ratio: f64) -> String {
    format!("table {table} {} at ({}, {}) misses by {ratio:.3} of its bound", check.kind, check.x, check.y)
}

/// Split and whole lines, with each whole interval named once.
#[derive(Default)]
struct Notes {
    splits: Vec<String>,
    whole: Vec<Whole>,
    seen: HashSet<SpanKey>,
}

impl Notes {
    fn searched(&mut self, pass: usize, lines: &mut Vec<String>) {
        self.splits.extend(lines.drain(..).map(|line| format!("pass {pass}: {line}")));
    }

    fn leave_whole(&mut self, pass: usize, span: Span, max_points: usize, why: &str) {
        if self.seen.insert(span.key()) {
            self.splits.push(format!(
                "pass {pass}: {} interval {} to {} left whole at {max_points} points: {why}",
                span.axis.name(),
                span.low,
                span.high
            ));
            self.whole.push(Whole { axis: span.axis.name().to_string(), low: span.low, high: span.high });
        }
    }
}

/// Adds the midpoints of the worst requested intervals to `axis`, as many as `max_points`
/// allows, and leaves the rest whole. Gives the number of points added.
fn split_axis(
    axis: &mut Vec<f64>,
    which: Axis,
    requests: BTreeMap<usize, Request>,
    max_points: usize,
    pass: usize,
    notes: &mut Notes,
) -> usize {
    let mut ranked: Vec<(usize, Request)> = requests.into_iter().collect();
    ranked.sort_by(|a, b| b.1.ratio.total_cmp(&a.1.ratio));
    let room = max_points.saturating_sub(axis.len());
    let all = spans(which, axis);

    let mut added = Vec::new();
    for (rank, (interval, request)) in ranked.iter().enumerate() {
        let span = all[*interval];
        if rank < room {
            added.push(span.middle());
            notes.splits.push(format!(
                "pass {pass}: {} interval {} to {} split: {}",
                which.name(),
                span.low,
                span.high,
                request.reason
            ));
        } else {
            notes.leave_whole(pass, span, max_points, &request.reason);
        }
    }

    let count = added.len();
    axis.extend(added);
    axis.sort_by(f64::total_cmp);
    count
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if let Some(bad) = axis.iter().find(|value| !value.is_finite()) {
        bail!("{name} holds {bad}");
    }
    if let Some(pair) = axis.windows(2).find(|pair| pair[0] >= pair[1]) {
        bail!("{name} is not strictly increasing at {} then {}", pair[0], pair[1]);
    }
    Ok(())
}

/// First, middle and last values of an axis: the grid lines that carry its neighbour's cuts.
fn cut_lines(axis: &[f64]) -> Vec<f64> {
    let mut lines = vec![axis[0], axis[axis.len() / 2], axis[axis.len() - 1]];
    lines.dedup_by(|a, b| a.to_bits() == b.to_bits());
    lines
}

fn grid_points(xs: &[f64], ys: &[f64]) -> Vec<(f64, f64)> {
    xs.iter().flat_map(|&x| ys.iter().map(move |&y| (x, y))).collect()
}

/// A centre miss splits an axis whose edge midpoints in that cell miss by at least this share of it.
pub const CENTRE_SHARE: f64 = 0.25;

/// Refines the shared axes of `tables` tables until bilinear interpolation meets `share`
/// of `bound` on the cuts and at every cell centre. `measure` gives, per point, one value
/// per table; a one-axis table has an empty `index_2` and is measured at y = 0.
pub fn refine(
    index_1: &[f64],
    index_2: &[f64],
    tables: usize,
    bound: &dyn Fn(usize, f64) -> f64,
    measure: &mut MeasureBatch<'_>,
    limits: &RefineLimits,
) -> Result<Refined> {
    refine_with(index_1, index_2, tables, bound, measure, Checks::Measure, limits)
}

/// As `refine`, with the check points judged as `checks_by` says.
pub fn refine_with(
    index_1: &[f64],
    index_2: &[f64],
    tables: usize,
    bound: &dyn Fn(usize, f64) -> f64,
    measure: &mut MeasureBatch<'_>,
    checks_by: Checks<'_, '_>,
    limits: &RefineLimits,
) -> Result<Refined> {
    ensure!(!index_1.is_empty(), "index_1 is empty");
    check_axis("index_1", index_1)?;
    check_axis("index_2", index_2)?;
    ensure!(tables > 0, "no tables to refine");
    ensure!(limits.passes > 0, "refinement needs at least one pass to check the grid");
    ensure!(
        limits.share.is_finite() && limits.share > 0.0 && limits.share <= 1.0,
        "refinement share {} is outside (0, 1]",
        limits.share
    );
    let max_points = limits.max_points;

    let one_axis = index_2.is_empty();
    let mut xs = index_1.to_vec();
    let mut ys = if one_axis { vec![0.0] } else { index_2.to_vec() };
    let mut judge =
        Judge { tables, share: limits.share, bound, measured: Measured { tables, measure, values: HashMap::new() }, checks_by, searched: Vec::new() };
    let mut notes = Notes::default();
    let mut limited = false;
    let mut passes = 0;

    // Each interval is checked on the cuts once, in the pass after it appears. Its cut
    // midpoints interpolate between the same two points in every later pass, so a check
    // that held once holds for good.
    let cuts_1 = cut_lines(&ys);
    let cuts_2 = cut_lines(&xs);
    let mut checked: HashSet<SpanKey> = HashSet::new();
    let mut edges: HashMap<EdgeKey, Vec<f64>> = HashMap::new();
    let mut judged: Vec<(Vec<Span>, Vec<f64>)> = Vec::new();

    // cut passes
    while passes < limits.passes {
        let mut list = Vec::new();
        for (which, axis, cuts) in [(Axis::First, &xs, &cuts_1), (Axis::Second, &ys, &cuts_2)] {
            if axis.len() >= max_points {
                continue;
            }
            for span in spans(which, axis) {
                if checked.insert(span.key()) {
                    list.extend(cuts.iter().map(|&at| Check::edge(span, at)));
                }
            }
        }
        if list.is_empty() {
            break;
        }
        passes += 1;
        let pass = passes;

        let misses = judge.misses(&list)?;
        notes.searched(pass, &mut judge.searched);
        let mut requests_1: BTreeMap<usize, Request> = BTreeMap::new();
        let mut requests_2: BTreeMap<usize, Request> = BTreeMap::new();
        for (check, row) in list.iter().zip(misses) {
            let span = check.spans[0];
            let requests = match span.axis {
                Axis::First => &mut requests_1,
                Axis::Second => &mut requests_2,
            };
            for (table, &ratio) in row.iter().enumerate() {
                if ratio > limits.share {
                    request(requests, span, ratio, || reason(table, check, ratio));
                }
            }
            edges.insert(check.edge_key(), row.clone());
            judged.push((check.spans.clone(), row));
        }

        let added = split_axis(&mut xs, Axis::First, requests_1, max_points, pass, &mut notes)
            + split_axis(&mut ys, Axis::Second, requests_2, max_points, pass, &mut notes);
        if added == 0 {
            break;
        }
        if pass == limits.passes {
            limited = true;
            notes.splits.push(format!("pass {pass}: last cut pass allowed still split, its new intervals not checked on the cuts"));
        }
    }

    // An interval that appeared on a full axis never had its cut check.
    for (which, axis) in [(Axis::First, &xs), (Axis::Second, &ys)] {
        if axis.len() >= max_points {
            for span in spans(which, axis).into_iter().filter(|span| !checked.contains(&span.key())) {
                notes.leave_whole(passes, span, max_points, "no cut check run");
            }
        }
    }

    // centre pass
    if !one_axis && xs.len() > 1 && ys.len() > 1 {
        let (spans_1, spans_2) = (spans(Axis::First, &xs), spans(Axis::Second, &ys));
        if xs.len() >= max_points && ys.len() >= max_points {
            for span in spans_1.iter().chain(&spans_2) {
                notes.leave_whole(passes + 1, *span, max_points, "no centre check run");
            }
        } else {
            passes += 1;
            let pass = passes;
            let centres: Vec<Check> =
                spans_1.iter().flat_map(|&first| spans_2.iter().map(move |&second| Check::centre(first, second))).collect();
            let misses = judge.misses(&centres)?;
            notes.searched(pass, &mut judge.searched);
            let missed: Vec<(&Check, Vec<f64>)> = centres
                .iter()
                .zip(misses)
                .filter_map(|(check, row)| {
                    judged.push((check.spans.clone(), row.clone()));
                    row.iter().any(|&ratio| ratio > limits.share).then_some((check, row))
                })
                .collect();

            // edge midpoints of the missed cells that no cut covered, in one batch
            let sides = |check: &Check| {
                let (first, second) = (check.spans[0], check.spans[1]);
                [
                    Check::edge(first, second.low),
                    Check::edge(first, second.high),
                    Check::edge(second, first.low),
                    Check::edge(second, first.high),
                ]
            };
            let open = |side: &Check| match side.spans[0].axis {
                Axis::First => xs.len() < max_points,
                Axis::Second => ys.len() < max_points,
            };
            let mut wanted = Vec::new();
            let mut asked = HashSet::new();
            for (check, _) in &missed {
                for side in sides(check).into_iter().filter(|side| open(side)) {
                    let edge = side.edge_key();
                    if !edges.contains_key(&edge) && asked.insert(edge) {
                        wanted.push((edge, side));
                    }
                }
            }
            let list: Vec<Check> = wanted.iter().map(|(_, side)| side.clone()).collect();
            for ((edge, side), row) in wanted.into_iter().zip(judge.misses(&list)?) {
                judged.push((side.spans.clone(), row.clone()));
                edges.insert(edge, row);
            }
            notes.searched(pass, &mut judge.searched);

            // A missed centre splits the axes along which its cell's edge midpoints also
            // miss, and both when neither does, so a flat axis is not split for its
            // neighbour's curvature. A full axis is not sampled: its interval is asked to
            // split, which leaves it whole for validate, and the open axis splits only on
            // its own edges.
            let mut requests_1: BTreeMap<usize, Request> = BTreeMap::new();
            let mut requests_2: BTreeMap<usize, Request> = BTreeMap::new();
            for (check, row) in &missed {
                let [low_1, high_1, low_2, high_2] =
                    sides(check).map(|side| if open(&side) { Some(edges[&side.edge_key()].clone()) } else { None });
                for (table, &ratio) in row.iter().enumerate() {
                    if ratio <= limits.share {
                        continue;
                    }
                    let least = CENTRE_SHARE * ratio;
                    let along = |low: &Option<Vec<f64>>, high: &Option<Vec<f64>>| {
                        low.as_ref().zip(high.as_ref()).map(|(low, high)| low[table].max(high[table]) >= least)
                    };
                    let (split_1, split_2) = match (along(&low_1, &high_1), along(&low_2, &high_2)) {
                        (Some(false), Some(false)) => (true, true),
                        (Some(first), Some(second)) => (first, second),
                        (first, second) => (first.unwrap_or(true), second.unwrap_or(true)),
                    };
                    if split_1 {
                        request(&mut requests_1, check.spans[0], ratio, || reason(table, check, ratio));
                    }
                    if split_2 {
                        request(&mut requests_2, check.spans[1], ratio, || reason(table, check, ratio));
                    }
                }
            }
            split_axis(&mut xs, Axis::First, requests_1, max_points, pass, &mut notes);
            split_axis(&mut ys, Axis::Second, requests_2, max_points, pass, &mut notes);
        }
    }

    // new rows and columns; midpoints already measured are reused
    judge.measured.fetch(&grid_points(&xs, &ys))?;

    let standing: HashSet<SpanKey> =
        spans(Axis::First, &xs).iter().chain(&spans(Axis::Second, &ys)).map(Span::key).collect();
    let mut worst_check = vec![0.0; tables];
    for (spans, row) in &judged {
        if spans.iter().all(|span| standing.contains(&span.key())) {
            for (worst, &ratio) in worst_check.iter_mut().zip(row) {
                *worst = f64::max(*worst, ratio);
            }
        }
    }

    let Notes { splits, mut whole, .. } = notes;
    whole.sort_by(|a, b| a.axis.cmp(&b.axis).then(a.low.total_cmp(&b.low)));
    limited |= !whole.is_empty();
    let values = (0..tables)
        .map(|table| xs.iter().map(|&x| ys.iter().map(|&y| judge.measured.at(x, y)[table]).collect()).collect())
        .collect();
    Ok(Refined {
        index_1: xs,
        index_2: if one_axis { Vec::new() } else { ys },
        values,
        passes,
        splits,
        worst_check,
        whole,
        limited,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use anyhow::anyhow;
    use std::cell::RefCell;

    type Surface = Box<dyn Fn(f64, f64) -> f64>;

    /// Synthetic tables (values in ps) that log every batch asked for.
    struct Probe {
        surfaces: Vec<Surface>,
        batches: Vec<Vec<(f64, f64)>>,
    }

    impl Probe {
        fn new(surfaces: Vec<Surface>) -> Self {
            Probe { surfaces, batches: Vec::new() }
        }

        fn asked(&self) -> Vec<(f64, f64)> {
            self.batches.concat()
        }

        fn refine(&mut self, index_1: &[f64], index_2: &[f64], bound: f64, limits: &RefineLimits) -> Result<Refined> {
            let surfaces = &self.surfaces;
            let batches = &mut self.batches;
            let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
                batches.push(points.to_vec());
                Ok(points.iter().map(|&(x, y)| surfaces.iter().map(|f| f(x, y)).collect()).collect())
            };
            let refined = refine(index_1, index_2, self.surfaces.len(), &|_, _| bound, &mut measure, limits)?;
            self.assert_each_point_once();
            self.assert_values(&refined);
            Ok(refined)
        }

        fn assert_each_point_once(&self) {
            let asked = self.asked();
            let unique: HashSet<(u64, u64)> = asked.iter().map(|&(x, y)| key(x, y)).collect();
            assert_eq!(unique.len(), asked.len(), "a point was measured twice");
        }

        fn assert_values(&self, refined: &Refined) {
            let ys = if refined.index_2.is_empty() { vec![0.0] } else { refined.index_2.clone() };
            for (table, surface) in self.surfaces.iter().enumerate() {
                assert_eq!(refined.values[table].len(), refined.index_1.len());
                for (i, &x) in refined.index_1.iter().enumerate() {
                    assert_eq!(refined.values[table][i].len(), ys.len());
                    for (j, &y) in ys.iter().enumerate() {
                        assert_eq!(refined.values[table][i][j], surface(x, y));
                    }
                }
            }
        }
    }

    /// Points asked for off the grid the refinement started from.
    fn off_grid(asked: &[(f64, f64)], index_1: &[f64], index_2: &[f64]) -> Vec<(f64, f64)> {
        asked.iter().copied().filter(|(x, y)| !index_1.contains(x) || !index_2.contains(y)).collect()
    }

    /// A verifier that knows the surface.
    fn verify_on(surface: impl Fn(f64, f64) -> f64 + 'static) -> impl FnMut(&[Claim]) -> Result<Vec<Vec<bool>>> {
        move |claims: &[Claim]| {
            Ok(claims
                .iter()
                .map(|c| c.predicted.iter().zip(&c.allowed).map(|(p, a)| (surface(c.x, c.y) - p).abs() <= *a).collect())
                .collect())
        }
    }

    /// Refines one surface with verified checks, logging the claim batches.
    fn verified(
        surface: impl Fn(f64, f64) -> f64 + Clone + 'static,
        index_1: &[f64],
        index_2: &[f64],
        limits: &RefineLimits,
    ) -> (Refined, Vec<Vec<Claim>>) {
        let claims = RefCell::new(Vec::new());
        let on_grid = surface.clone();
        let mut measure =
            move |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(points.iter().map(|&(x, y)| vec![on_grid(x, y)]).collect()) };
        let mut judge = verify_on(surface);
        let mut verify = |batch: &[Claim]| -> Result<Vec<Vec<bool>>> {
            claims.borrow_mut().push(batch.to_vec());
            judge(batch)
        };
        let refined =
            refine_with(index_1, index_2, 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut verify), limits).unwrap();
        (refined, claims.into_inner())
    }

    const INDEX_1: [f64; 3] = [0.01, 0.5, 1.5];
    const INDEX_2: [f64; 3] = [0.001, 0.01, 0.1];
    const BOUND: f64 = 2.0;

    #[test]
    fn plane_does_not_split() {
        let mut probe = Probe::new(vec![Box::new(|x, y| 2.0 + 0.7 * x + 3.0 * y + 0.4 * x * y)]);
        let refined = probe.refine(&INDEX_1, &INDEX_2, BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, INDEX_1);
        assert_eq!(refined.index_2, INDEX_2);
        assert_eq!(refined.passes, 2);
        assert!(refined.splits.is_empty());
        assert!(refined.whole.is_empty());
        assert!(refined.worst_check[0] < 1e-9);
        assert!(!refined.limited);
        // one cut pass: 9 grid points and 12 cut midpoints; the centre pass: 4 centres
        assert_eq!(probe.batches.iter().map(Vec::len).collect::<Vec<_>>(), [21, 4]);
    }

    #[test]
    fn sharp_bend_splits_only_its_axis() {
        // a kink at x = 0.3 misses the midpoint of [0.2, 0.5] by 2 ps; y is a plane
        let mut probe = Probe::new(vec![Box::new(|x: f64, y| 40.0 * (0.3 - x).max(0.0) + 3.0 * y)]);
        let index_2 = [0.01, 0.025, 0.5, 1.5];
        let refined = probe.refine(&[0.0, 0.2, 0.5, 1.0], &index_2, BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.0, 0.2, 0.35, 0.5, 1.0]);
        assert_eq!(refined.index_2, index_2);
        assert_eq!(refined.splits.len(), 1, "{:?}", refined.splits);
        assert!(refined.splits[0].starts_with("pass 1: index_1 interval 0.2 to 0.5 split"));
        // the halves miss by 1 ps and 0 ps
        assert!((refined.worst_check[0] - 0.5).abs() < 1e-9);
        assert!(!refined.limited);
    }

    #[test]
    fn bowl_is_caught_at_the_centre() {
        // cut midpoints miss by 0.95 ps (x interval 1 wide, y interval 2 wide), the centre by 1.9 ps
        let mut probe = Probe::new(vec![Box::new(|x, y| 3.8 * x * x + 0.95 * y * y + 0.7 * x + 5.0)]);
        let refined = probe.refine(&[0.2, 1.2], &[0.5, 2.5], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.2, 0.7, 1.2]);
        assert_eq!(refined.index_2, [0.5, 1.5, 2.5]);
        assert_eq!(refined.splits.len(), 2);
        assert!(
            refined.splits.iter().all(|line| line.starts_with("pass 2") && line.contains("centre")),
            "{:?}",
            refined.splits
        );
        assert_eq!(refined.passes, 2);
        // every check lay on an interval split afterwards
        assert_eq!(refined.worst_check[0], 0.0);
        assert!(!refined.limited);
        // the new rows and columns are the cut midpoints and the centre, already measured
        assert_eq!(probe.asked().len(), 9);
    }

    #[test]
    fn bowl_is_caught_at_the_centre_when_verified() {
        let (refined, claims) =
            verified(|x, y| 3.8 * x * x + 0.95 * y * y + 0.7 * x + 5.0, &[0.2, 1.2], &[0.5, 2.5], &RefineLimits::STANDARD);
        assert_eq!(refined.index_1, [0.2, 0.7, 1.2]);
        assert_eq!(refined.index_2, [0.5, 1.5, 2.5]);
        assert_eq!(claims.iter().map(Vec::len).collect::<Vec<_>>(), [4, 1]);
    }

    // t² up to 1, then its tangent
    fn bend(t: f64) -> f64 {
        if t < 1.0 {
            t * t
        } else {
            2.0 * t - 1.0
        }
    }

    const FIVE: [f64; 5] = [0.0, 1.0, 2.0, 3.0, 4.0];

    #[test]
    fn edges_off_the_cuts_come_in_one_batch() {
        // only the cell [0, 1] x [0, 1] misses: 1.9 ps at its centre, 0.95 ps at its edge midpoints
        let mut probe = Probe::new(vec![Box::new(|x, y| 3.8 * bend(x) + 3.8 * bend(y))]);
        let refined = probe.refine(&FIVE, &FIVE, BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.0, 0.5, 1.0, 2.0, 3.0, 4.0]);
        assert_eq!(refined.index_2, [0.0, 0.5, 1.0, 2.0, 3.0, 4.0]);

        // cut pass, centre pass, the two edge midpoints on lines 1, then the new grid points
        assert_eq!(probe.batches.len(), 4);
        assert_eq!(probe.batches[2], [(0.5, 1.0), (1.0, 0.5)]);
        assert_eq!(probe.batches[1].iter().filter(|(x, y)| x.fract() == 0.5 && y.fract() == 0.5).count(), 16);
    }

    #[test]
    fn edges_off_the_cuts_when_verified() {
        let (refined, claims) = verified(|x, y| 3.8 * bend(x) + 3.8 * bend(y), &FIVE, &FIVE, &RefineLimits::STANDARD);
        assert_eq!(refined.index_1.len(), 6);
        assert_eq!(refined.index_2.len(), 6);
        // 4 intervals on 3 cuts per axis, 16 centres, 2 edge midpoints
        assert_eq!(claims.iter().map(Vec::len).collect::<Vec<_>>(), [24, 16, 2]);
    }

    #[test]
    fn centre_share_just_inside_and_just_past() {
        // f = a x² + b y² on one cell: edges miss a/4 and b/4, the centre (a + b)/4, so the
        // y edges reach a quarter of the centre's miss at b = a/3
        let a = 4.4;
        for (b, split_2) in [(a / 3.0 * 0.999, false), (a / 3.0 * 1.001, true)] {
            let mut probe = Probe::new(vec![Box::new(move |x, y| a * x * x + b * y * y)]);
            let refined = probe.refine(&[0.0, 1.0], &[0.0, 1.0], BOUND, &RefineLimits::STANDARD).unwrap();
            assert_eq!(refined.index_1, [0.0, 0.5, 1.0], "b = {b}");
            assert_eq!(refined.index_2.len() == 3, split_2, "b = {b}");
        }
    }

    #[test]
    fn centre_share_in_both_orders() {
        // as above with the axes swapped
        let a = 4.4;
        for (b, split_1) in [(a / 3.0 * 0.999, false), (a / 3.0 * 1.001, true)] {
            let mut probe = Probe::new(vec![Box::new(move |x, y| b * x * x + a * y * y)]);
            let refined = probe.refine(&[0.0, 1.0], &[0.0, 1.0], BOUND, &RefineLimits::STANDARD).unwrap();
            assert_eq!(refined.index_2, [0.0, 0.5, 1.0], "b = {b}");
            assert_eq!(refined.index_1.len() == 3, split_1, "b = {b}");
        }
    }

    #[test]
    fn share_threshold() {
        // every check on the x intervals misses by a / 4
        for (quarter, splits) in [(1.1999, false), (1.2001, true)] {
            let a = 4.0 * quarter;
            let mut probe = Probe::new(vec![Box::new(move |x, y| a * x * x + y + 0.3)]);
            let refined = probe.refine(&[0.0, 1.0], &[0.0, 1.0], BOUND, &RefineLimits::STANDARD).unwrap();
            assert_eq!(refined.index_1.len() == 3, splits, "miss {quarter}");
            // the centre misses as much as the x edges, so only index_1 splits
            assert_eq!(refined.index_2.len(), 2, "miss {quarter}");
        }
    }

    #[test]
    fn centre_share_threshold() {
        // edges miss 0.59 ps each, the centre just under and just over 1.2 ps
        for (centre, splits) in [(1.1999, false), (1.2001, true)] {
            let (a, b) = (4.0 * 0.59, 4.0 * (centre - 0.59));
            let mut probe = Probe::new(vec![Box::new(move |x, y| a * x * x + b * y * y)]);
            let refined = probe.refine(&[0.0, 1.0], &[0.0, 1.0], BOUND, &RefineLimits::STANDARD).unwrap();
            assert_eq!(refined.index_1.len() == 3 && refined.index_2.len() == 3, splits, "centre miss {centre}");
            assert_eq!(refined.index_1.len(), refined.index_2.len(), "centre miss {centre}");
        }
    }

    #[test]
    fn bound_taken_at_the_measured_value() {
        // delays near 100 ps: 5% is 5 ps, so a 2.9 ps miss stays under 0.6 of it
        let a = 4.0 * 2.9;
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
            Ok(points.iter().map(|&(x, _)| vec![100.0 + a * x * x]).collect())
        };
        let delay_bound = |_table: usize, value: f64| f64::max(0.05 * value, 2.0);
        let refined = refine(&[0.0, 1.0], &[], 1, &delay_bound, &mut measure, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.0, 1.0]);
        let refined = refine(&[0.0, 1.0], &[], 1, &|_, _| 2.0, &mut measure, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.0, 0.5, 1.0]);
    }

    #[test]
    fn pass_limit() {
        let limits = RefineLimits { max_points: 100, ..RefineLimits::STANDARD };

        // misses 25, 6.25, 1.56 ps split; the fourth pass (0.39 ps) splits nothing
        let mut probe = Probe::new(vec![Box::new(|x, _| 100.0 * x * x)]);
        let refined = probe.refine(&[0.0, 1.0], &[], BOUND, &limits).unwrap();
        assert_eq!(refined.passes, 4);
        assert_eq!(refined.index_1.len(), 9);
        assert!(!refined.limited);

        // ten times the curvature still splits in the fourth pass
        let mut probe = Probe::new(vec![Box::new(|x, _| 1000.0 * x * x)]);
        let refined = probe.refine(&[0.0, 1.0], &[], BOUND, &limits).unwrap();
        assert_eq!(refined.passes, 4);
        assert_eq!(refined.index_1.len(), 17);
        assert!(refined.limited);
        assert!(refined.whole.is_empty());
        assert!(refined.splits.last().unwrap().contains("last cut pass allowed"));
    }

    #[test]
    fn each_interval_is_checked_once() {
        let limits = RefineLimits { max_points: 100, ..RefineLimits::STANDARD };
        let (refined, claims) = verified(|x, _| 1000.0 * x * x, &[0.0, 1.0], &[], &limits);
        assert_eq!(refined.index_1.len(), 17);
        assert_eq!(claims.iter().map(Vec::len).collect::<Vec<_>>(), [1, 2, 4, 8]);
    }

    // curved only in [12, 13], missing there by 2 ps
    fn curved_at_twelve(x: f64) -> f64 {
        8.0 * (x - 12.0).max(0.0).powi(2) + 0.5 * x
    }

    fn whole(axis: &str, low: f64, high: f64) -> Whole {
        Whole { axis: axis.to_string(), low, high }
    }

    #[test]
    fn point_limit_allows_the_fifteenth() {
        let axis: Vec<f64> = (0..14).map(f64::from).collect();
        let mut probe = Probe::new(vec![Box::new(|x, _| curved_at_twelve(x))]);
        let refined = probe.refine(&axis, &[], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1.len(), 15);
        assert!(refined.index_1.contains(&12.5));
        assert_eq!(refined.passes, 1);

        // the halves are not checked, and are named for validate
        assert_eq!(refined.whole, [whole("index_1", 12.0, 12.5), whole("index_1", 12.5, 13.0)]);
        assert!(refined.limited);
        assert!(refined.splits[1].contains("left whole at 15 points: no cut check run"), "{:?}", refined.splits);
    }

    #[test]
    fn point_limit_refuses_the_sixteenth() {
        let axis: Vec<f64> = (0..15).map(f64::from).collect();
        let mut probe = Probe::new(vec![Box::new(|x, _| curved_at_twelve(x))]);
        let refined = probe.refine(&axis, &[], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, axis);
        assert!(refined.limited);
        assert_eq!(refined.passes, 0);

        // no check at all: the grid is all that is measured
        assert!(off_grid(&probe.asked(), &axis, &[0.0]).is_empty());
        assert_eq!(refined.whole.len(), 14);
        assert_eq!(refined.splits.len(), 14);
        assert!(refined.splits[12].contains("12 to 13 left whole at 15 points"), "{:?}", refined.splits);
    }

    #[test]
    fn full_axes_run_no_checks() {
        let full: Vec<f64> = (0..15).map(f64::from).collect();
        let mut probe = Probe::new(vec![Box::new(|x, y| curved_at_twelve(x) + curved_at_twelve(y))]);
        let refined = probe.refine(&full, &full, BOUND, &RefineLimits::STANDARD).unwrap();
        assert!(off_grid(&probe.asked(), &full, &full).is_empty());
        assert_eq!(refined.passes, 0);
        assert_eq!(refined.whole.len(), 28);
        assert!(refined.whole.contains(&whole("index_2", 12.0, 13.0)));
        assert!(refined.limited);

        // with verified checks, no claim either
        let (refined, claims) =
            verified(|x, y| curved_at_twelve(x) + curved_at_twelve(y), &full, &full, &RefineLimits::STANDARD);
        assert!(claims.is_empty());
        assert_eq!(refined.whole.len(), 28);
    }

    #[test]
    fn full_axis_keeps_its_neighbour_checked() {
        // index_1 is full, so only index_2 intervals are checked on the cuts
        let full: Vec<f64> = (0..15).map(f64::from).collect();
        let index_2 = [0.0, 1.0, 2.0];
        let mut probe = Probe::new(vec![Box::new(|x, y| curved_at_twelve(x) + 6.0 * y * y)]);
        let refined = probe.refine(&full, &index_2, BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, full);
        assert!(refined.index_2.len() > 3);
        let along_1 = probe.asked().iter().filter(|(x, y)| x.fract() == 0.5 && refined.index_2.contains(y)).count();
        assert_eq!(along_1, 0);
        assert_eq!(refined.whole.len(), 14);
        assert!(refined.whole.iter().all(|interval| interval.axis == "index_1"));
        assert!(refined.passes >= 2);
    }

    #[test]
    fn point_limit_keeps_the_worst_split() {
        // only one point fits; the worse interval wins with either one ahead
        let axis: Vec<f64> = (0..14).map(f64::from).collect();
        for (low, high, kept, left) in [(6.0, 8.0, 12.5, 0.5), (8.0, 6.0, 0.5, 12.5)] {
            let mut probe = Probe::new(vec![Box::new(move |x: f64, _| {
                low * (1.0 - x).max(0.0).powi(2) + high * (x - 12.0).max(0.0).powi(2) + 0.5 * x
            })]);
            let refined = probe.refine(&axis, &[], BOUND, &RefineLimits::STANDARD).unwrap();
            assert_eq!(refined.index_1.len(), 15);
            assert!(refined.index_1.contains(&kept) && !refined.index_1.contains(&left), "{:?}", refined.index_1);
            let refused = whole("index_1", left - 0.5, left + 0.5);
            assert!(refined.whole.contains(&refused), "{:?}", refined.whole);
            assert!(refined.splits.iter().any(|line| line.contains("left whole at 15 points: table 0 cut midpoint")));
            assert!(refined.limited);
        }
    }

    #[test]
    fn worst_cut_names_the_split() {
        // one interval on two cuts missing 1.5 and 2 ps, in both orders
        for (slope, worst) in [(2.0, "(0.5, 1)"), (-2.0, "(0.5, 0)")] {
            let start = if slope > 0.0 { 6.0 } else { 8.0 };
            let mut probe = Probe::new(vec![Box::new(move |x, y| (start + slope * y) * x * x)]);
            let refined = probe.refine(&[0.0, 1.0], &[0.0, 1.0], BOUND, &RefineLimits::STANDARD).unwrap();
            let line = refined.splits.iter().find(|line| line.contains("index_1 interval 0 to 1 split")).unwrap();
            assert!(line.contains(worst) && line.contains("misses by 1.000"), "{line}");
        }
    }

    #[test]
    fn log_axis_splits_where_it_bends() {
        // interval midpoints miss 2.57 ps in [0.01, 0.5] and 0.29 ps in [0.5, 1.5]
        let mut probe = Probe::new(vec![Box::new(|x: f64, _| 2.0 * x.ln())]);
        let refined = probe.refine(&INDEX_1, &[], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.01, 0.07125000000000001, 0.1325, 0.255, 0.5, 1.5]);
        assert!(refined.worst_check[0] <= 0.6);
        assert!(!refined.limited);
    }

    #[test]
    fn log_axis_leaves_a_flat_axis_whole() {
        // ln x along index_1 and a plane along index_2: only index_1 bends
        let mut probe = Probe::new(vec![Box::new(|x: f64, y| 2.0 * x.ln() + 30.0 * y)]);
        let refined = probe.refine(&INDEX_1, &INDEX_2, BOUND, &RefineLimits::STANDARD).unwrap();
        let added: Vec<f64> = refined.index_1.iter().copied().filter(|x| !INDEX_1.contains(x)).collect();
        assert!(!added.is_empty() && added.iter().all(|&x| x < 0.5), "{added:?}");
        assert_eq!(refined.index_2, INDEX_2, "{:#?}", refined.splits);
        assert!(!refined.limited);
    }

    #[test]
    fn tables_share_splits() {
        // the plane rides along with the curved table
        let mut probe =
            Probe::new(vec![Box::new(|x, y| 1.0 + 2.0 * x + 3.0 * y), Box::new(|x, y| 4.0 + 8.0 * x * x + 0.1 * y)]);
        let refined = probe.refine(&[0.0, 1.0, 2.0], &[0.0, 1.0], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.0, 0.5, 1.0, 1.5, 2.0]);
        // the curvature is along index_1 only
        assert_eq!(refined.index_2, [0.0, 1.0]);
        assert!(refined.splits.iter().all(|line| line.contains("table 1")));
        assert!(refined.worst_check[0] < 1e-9);
        assert!((refined.worst_check[1] - 0.5 / BOUND).abs() < 1e-9);
    }

    #[test]
    fn one_axis_refines_by_midpoints() {
        let mut probe = Probe::new(vec![Box::new(|x, _| 8.0 * x * x + x + 0.2)]);
        let refined = probe.refine(&[0.0, 1.0, 2.0], &[], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.0, 0.5, 1.0, 1.5, 2.0]);
        assert!(refined.index_2.is_empty());
        assert!(probe.asked().iter().all(|&(_, y)| y == 0.0));
        assert_eq!(refined.passes, 2);
    }

    #[test]
    fn failed_measure_fails_refine() {
        let mut measure = |_: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Err(anyhow!("ngspice stopped")) };
        let error = refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut measure, &RefineLimits::STANDARD).unwrap_err();
        assert!(format!("{error:#}").contains("ngspice stopped"));

        // too few results, and a NaN
        let mut short = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(vec![vec![1.0]; points.len() - 1]) };
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut short, &RefineLimits::STANDARD).is_err());
        let mut not_a_number =
            |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(vec![vec![f64::NAN]; points.len()]) };
        let error =
            refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut not_a_number, &RefineLimits::STANDARD).unwrap_err();
        assert!(format!("{error:#}").contains("NaN"));
        let mut one_value = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(vec![vec![1.0]; points.len()]) };
        let error = refine(&INDEX_1, &INDEX_2, 2, &|_, _| BOUND, &mut one_value, &RefineLimits::STANDARD).unwrap_err();
        assert!(format!("{error:#}").contains("1 values for 2 tables"));
    }

    #[test]
    fn every_batch_is_checked() {
        // the surface of edges_off_the_cuts_come_in_one_batch asks for four batches; a
        // failure or a short answer in any of them fails the refinement
        let surface = |x: f64, y: f64| 3.8 * bend(x) + 3.8 * bend(y);
        for fault in 1..=4 {
            for short in [false, true] {
                let mut count = 0;
                let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
                    count += 1;
                    let mut rows: Vec<Vec<f64>> = points.iter().map(|&(x, y)| vec![surface(x, y)]).collect();
                    if count == fault {
                        if !short {
                            bail!("ngspice stopped");
                        }
                        rows.pop();
                    }
                    Ok(rows)
                };
                let outcome = refine(&FIVE, &FIVE, 1, &|_, _| BOUND, &mut measure, &RefineLimits::STANDARD);
                assert!(outcome.is_err(), "batch {fault}, short {short}");
            }
        }
    }

    #[test]
    fn every_claim_batch_is_checked() {
        // cut pass, centres, edge midpoints
        let surface = |x: f64, y: f64| 3.8 * bend(x) + 3.8 * bend(y);
        for fault in 1..=3 {
            for short in [false, true] {
                let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
                    Ok(points.iter().map(|&(x, y)| vec![surface(x, y)]).collect())
                };
                let mut judge = verify_on(surface);
                let mut count = 0;
                let mut verify = |claims: &[Claim]| -> Result<Vec<Vec<bool>>> {
                    count += 1;
                    let mut answers = judge(claims)?;
                    if count == fault {
                        if !short {
                            bail!("ngspice stopped");
                        }
                        answers.pop();
                    }
                    Ok(answers)
                };
                let outcome = refine_with(
                    &FIVE,
                    &FIVE,
                    1,
                    &|_, _| BOUND,
                    &mut measure,
                    Checks::Verify(&mut verify),
                    &RefineLimits::STANDARD,
                );
                assert!(outcome.is_err(), "claim batch {fault}, short {short}");
            }
        }
    }

    #[test]
    fn garbled_input() {
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(vec![vec![1.0]; points.len()]) };
        let limits = RefineLimits::STANDARD;
        let error = refine(&[0.5, 0.01, 1.5], &INDEX_2, 1, &|_, _| BOUND, &mut measure, &limits).unwrap_err();
        assert!(format!("{error:#}").contains("index_1 is not strictly increasing"));
        let error = refine(&INDEX_1, &[0.001, 0.01, 0.01], 1, &|_, _| BOUND, &mut measure, &limits).unwrap_err();
        assert!(format!("{error:#}").contains("index_2 is not strictly increasing"));
        assert!(refine(&INDEX_1, &[0.001, f64::NAN], 1, &|_, _| BOUND, &mut measure, &limits).is_err());
        assert!(refine(&[0.01, f64::INFINITY], &INDEX_2, 1, &|_, _| BOUND, &mut measure, &limits).is_err());
        assert!(refine(&[], &INDEX_2, 1, &|_, _| BOUND, &mut measure, &limits).is_err());
        assert!(refine(&INDEX_1, &INDEX_2, 0, &|_, _| BOUND, &mut measure, &limits).is_err());
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| 0.0, &mut measure, &limits).is_err());
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| f64::NAN, &mut measure, &limits).is_err());
        let no_share = RefineLimits { share: 0.0, ..limits };
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut measure, &no_share).is_err());
        let too_much = RefineLimits { share: 1.01, ..limits };
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut measure, &too_much).is_err());
        let no_pass = RefineLimits { passes: 0, ..limits };
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut measure, &no_pass).is_err());
    }

    #[test]
    fn verified_checks_split_as_measured_ones() {
        let surfaces: [fn(f64, f64) -> f64; 4] = [
            |x, y| 2.0 * (x + 0.01).ln() + 30.0 * y,
            |x, y| 3.8 * (x - 0.2) * (x - 0.2) + 0.4 * y,
            |x, y| 3.8 * bend(x) + 3.8 * bend(y),
            |x, y| 40.0 * (0.3 - x).max(0.0) + 3.0 * y,
        ];
        for surface in surfaces {
            for (index_1, index_2) in [(&INDEX_1[..], &INDEX_2[..]), (&FIVE[..], &FIVE[..])] {
                let mut probe = Probe::new(vec![Box::new(surface)]);
                let measured = probe.refine(index_1, index_2, BOUND, &RefineLimits::STANDARD).unwrap();
                let (verified, _) = verified(surface, index_1, index_2, &RefineLimits::STANDARD);
                assert_eq!(verified.index_1, measured.index_1);
                assert_eq!(verified.index_2, measured.index_2);
            }
        }
    }

    #[test]
    fn verifier_just_inside_and_just_past_the_share() {
        // a single interval whose midpoint misses by 1.1999 or 1.2001 ps against 0.6 of 2 ps
        for (miss, splits) in [(1.1999, false), (1.2001, true)] {
            let a = 4.0 * miss;
            let (refined, _) = verified(move |x, _| a * x * x, &[0.0, 1.0], &[], &RefineLimits::STANDARD);
            assert_eq!(refined.index_1.len() == 3, splits, "miss {miss}");
        }
    }

    #[test]
    fn verified_point_limit_keeps_the_worst_split() {
        // both failed claims are searched, and the larger miss takes the one point left, in either order
        let axis: Vec<f64> = (0..14).map(f64::from).collect();
        for (low, high, kept, left) in [(6.0, 8.0, 12.5, 0.5), (8.0, 6.0, 0.5, 12.5)] {
            let surface =
                move |x: f64, _: f64| low * (1.0 - x).max(0.0).powi(2) + high * (x - 12.0).max(0.0).powi(2) + 0.5 * x;
            let (refined, _) = verified(surface, &axis, &[], &RefineLimits::STANDARD);
            assert_eq!(refined.index_1.len(), 15);
            assert!(refined.index_1.contains(&kept) && !refined.index_1.contains(&left), "{:?}", refined.index_1);
            assert!(refined.whole.contains(&whole("index_1", left - 0.5, left + 0.5)), "{:?}", refined.whole);
            let miss = low.min(high) / 4.0 / BOUND;
            assert!(
                refined.splits.iter().any(|line| line.contains("left whole") && line.contains(&format!("misses by {miss:.3}"))),
                "{:?}",
                refined.splits
            );
        }
    }

    /// Refines one surface with a verifier that fails every claim inside `(low, high)` of index_1.
    fn failing_inside(
        surface: impl Fn(f64, f64) -> f64 + Clone + 'static,
        index_1: &[f64],
        low: f64,
        high: f64,
    ) -> (Refined, Vec<(f64, f64)>) {
        let asked = RefCell::new(Vec::new());
        let on_grid = surface.clone();
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
            asked.borrow_mut().extend_from_slice(points);
            Ok(points.iter().map(|&(x, y)| vec![on_grid(x, y)]).collect())
        };
        let mut judge = verify_on(surface);
        let mut verify = |claims: &[Claim]| -> Result<Vec<Vec<bool>>> {
            let mut answers = judge(claims)?;
            for (answer, claim) in answers.iter_mut().zip(claims) {
                if claim.x > low && claim.x < high {
                    answer[0] = false;
                }
            }
            Ok(answers)
        };
        let refined =
            refine_with(index_1, &[], 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut verify), &RefineLimits::STANDARD)
                .unwrap();
        (refined, asked.into_inner())
    }

    #[test]
    fn failed_claim_on_a_straight_interval_splits_nothing() {
        // the claim on [0, 1] fails while the line holds there; the search finds it straight
        let axis: Vec<f64> = (0..14).map(f64::from).collect();
        let (refined, asked) = failing_inside(|x, _| curved_at_twelve(x), &axis, 0.0, 1.0);
        assert_eq!(refined.index_1.len(), 15);
        assert!(refined.index_1.contains(&12.5) && !refined.index_1.contains(&0.5), "{:?}", refined.index_1);
        assert!(
            refined.splits.iter().any(|line| line.starts_with("pass 1: cut midpoint at (0.5, 0) failed its check runs")
                && line.contains("searched within 0.000 of its bound")),
            "{:?}",
            refined.splits
        );
        assert!(!refined.whole.iter().any(|interval| interval.low == 0.0));

        // the searched point is asked for once, and the grid is what was measured
        let unique: HashSet<(u64, u64)> = asked.iter().map(|&(x, y)| key(x, y)).collect();
        assert_eq!(unique.len(), asked.len());
        assert!(asked.contains(&(0.5, 0.0)));
    }

    #[test]
    fn failed_claim_searched_just_inside_and_just_past_the_share() {
        // every claim fails; the search puts the midpoint 1.1999 or 1.2001 ps off the line
        for (miss, splits) in [(1.1999, false), (1.2001, true)] {
            let a = 4.0 * miss;
            let (refined, _) = failing_inside(move |x, _| a * x * x, &[0.0, 1.0], -1.0, 2.0);
            assert_eq!(refined.index_1.len() == 3, splits, "miss {miss}");
            let held = refined.splits.iter().any(|line| line.starts_with("pass 1: cut midpoint at (0.5, 0) failed"));
            assert_eq!(held, !splits, "miss {miss}: {:?}", refined.splits);
        }
    }

    #[test]
    fn failed_claim_whose_search_fails_fails_refine() {
        let mut count = 0;
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
            count += 1;
            if count == 2 {
                bail!("ngspice stopped");
            }
            Ok(points.iter().map(|&(x, _)| vec![x]).collect())
        };
        let mut failing = |claims: &[Claim]| -> Result<Vec<Vec<bool>>> { Ok(vec![vec![false]; claims.len()]) };
        let limits = RefineLimits::STANDARD;
        let error = refine_with(&[0.0, 1.0], &[], 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut failing), &limits)
            .unwrap_err();
        assert!(format!("{error:#}").contains("ngspice stopped"));
    }

    #[test]
    fn verifier_errors_and_short_answers_fail() {
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(points.iter().map(|&(x, _)| vec![x]).collect()) };
        let limits = RefineLimits::STANDARD;
        let mut failing = |_: &[Claim]| -> Result<Vec<Vec<bool>>> { Err(anyhow!("ngspice stopped")) };
        let error = refine_with(&[0.0, 1.0], &[], 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut failing), &limits).unwrap_err();
        assert!(format!("{error:#}").contains("ngspice stopped"));
        let mut short = |_: &[Claim]| -> Result<Vec<Vec<bool>>> { Ok(Vec::new()) };
        assert!(refine_with(&[0.0, 1.0], &[], 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut short), &limits).is_err());
        let mut two_tables = |claims: &[Claim]| -> Result<Vec<Vec<bool>>> { Ok(vec![vec![true, true]; claims.len()]) };
        let error =
            refine_with(&[0.0, 1.0], &[], 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut two_tables), &limits).unwrap_err();
        assert!(format!("{error:#}").contains("answered 2 of 1 tables"));
    }
}
