// Index refinement on cell centres and edge midpoints.
use std::collections::{BTreeMap, HashMap, HashSet};

use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::liberty::Table;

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
    pub passes: usize,
    /// most values on one axis
    pub max_points: usize,
}

impl RefineLimits {
    pub const STANDARD: RefineLimits = RefineLimits { share: 0.6, passes: 4, max_points: 15 };
}

#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Refined {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// per table, [i1][i2]; a one-axis table has rows of length 1
    pub values: Vec<Vec<Vec<f64>>>,
    pub passes: usize,
    /// one line per interval split, or left whole by a limit, with the check that asked for it
    pub splits: Vec<String>,
    /// per table, the largest miss over bound in the last pass
    pub worst_check: Vec<f64>,
    /// a split was refused by the point limit, or the last allowed pass still split
    pub limited: bool,
}

#[derive(Clone, Copy, PartialEq)]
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

/// A point tested against interpolation and the intervals it splits when it misses.
struct Check {
    x: f64,
    y: f64,
    kind: &'static str,
    interval_1: Option<usize>,
    interval_2: Option<usize>,
}

/// Worst miss asking to split one interval.
struct Request {
    ratio: f64,
    reason: String,
}

/// Measured values by point, so no point is asked for twice.
struct Measured<'a> {
    tables: usize,
    measure: &'a mut MeasureBatch<'a>,
    values: HashMap<(u64, u64), Vec<f64>>,
}

fn key(x: f64, y: f64) -> (u64, u64) {
    (x.to_bits(), y.to_bits())
}

impl Measured<'_> {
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

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    if let Some(bad) = axis.iter().find(|value| !value.is_finite()) {
        bail!("{name} holds {bad}");
    }
    if let Some(pair) = axis.windows(2).find(|pair| pair[0] >= pair[1]) {
        bail!("{name} is not strictly increasing at {} then {}", pair[0], pair[1]);
    }
    Ok(())
}

fn midpoint(axis: &[f64], interval: usize) -> f64 {
    0.5 * (axis[interval] + axis[interval + 1])
}

fn grid_points(xs: &[f64], ys: &[f64]) -> Vec<(f64, f64)> {
    xs.iter().flat_map(|&x| ys.iter().map(move |&y| (x, y))).collect()
}

/// A centre miss splits an axis whose edge midpoints in that cell miss by at least this share of it.
pub const CENTRE_SHARE: f64 = 0.25;

/// Every interval midpoint along each grid line, and the centre of every cell.
fn checks(xs: &[f64], ys: &[f64]) -> Vec<Check> {
    let mut list = Vec::new();

    // edge midpoints along index_1
    for i in 0..xs.len().saturating_sub(1) {
        for &y in ys {
            list.push(Check { x: midpoint(xs, i), y, kind: "edge midpoint", interval_1: Some(i), interval_2: None });
        }
    }

    // edge midpoints along index_2
    for j in 0..ys.len().saturating_sub(1) {
        for &x in xs {
            list.push(Check { x, y: midpoint(ys, j), kind: "edge midpoint", interval_1: None, interval_2: Some(j) });
        }
    }

    // cell centres
    for i in 0..xs.len().saturating_sub(1) {
        for j in 0..ys.len().saturating_sub(1) {
            list.push(Check {
                x: midpoint(xs, i),
                y: midpoint(ys, j),
                kind: "centre",
                interval_1: Some(i),
                interval_2: Some(j),
            });
        }
    }
    list
}

/// Adds the midpoints of the worst requested intervals to `axis`, as many as `max_points`
/// allows, and notes the rest.
fn split_axis(
    axis: &mut Vec<f64>,
    which: Axis,
    requests: BTreeMap<usize, Request>,
    max_points: usize,
    pass: usize,
    splits: &mut Vec<String>,
) -> (usize, bool) {
    let mut ranked: Vec<(usize, Request)> = requests.into_iter().collect();
    ranked.sort_by(|a, b| b.1.ratio.total_cmp(&a.1.ratio));
    let room = max_points.saturating_sub(axis.len());

    let mut added = Vec::new();
    let mut limited = false;
    for (rank, (interval, request)) in ranked.iter().enumerate() {
        let (low, high) = (axis[*interval], axis[interval + 1]);
        if rank < room {
            added.push(midpoint(axis, *interval));
            splits.push(format!("pass {pass}: {} interval {low} to {high} split: {}", which.name(), request.reason));
        } else {
            limited = true;
            splits.push(format!(
                "pass {pass}: {} interval {low} to {high} left whole at {max_points} points: {}",
                which.name(),
                request.reason
            ));
        }
    }

    let count = added.len();
    axis.extend(added);
    axis.sort_by(f64::total_cmp);
    (count, limited)
}

/// Refines the shared axes of `tables` tables until bilinear interpolation meets `share`
/// of `bound` at every cell centre and edge midpoint. `measure` gives, per point, one
/// value per table; a one-axis table has an empty `index_2` and is measured at y = 0.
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

/// As `refine`, with the check points judged as `checks` says. A verified check that holds
/// counts as a miss of 0 in `worst_check`, and one that fails as twice the share.
pub fn refine_with(
    index_1: &[f64],
    index_2: &[f64],
    tables: usize,
    bound: &dyn Fn(usize, f64) -> f64,
    measure: &mut MeasureBatch<'_>,
    mut checks_by: Checks<'_, '_>,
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

    let one_axis = index_2.is_empty();
    let mut xs = index_1.to_vec();
    let mut ys = if one_axis { vec![0.0] } else { index_2.to_vec() };
    let mut measured = Measured { tables, measure, values: HashMap::new() };
    let mut splits = Vec::new();
    let mut worst_check = vec![0.0; tables];
    let mut limited = false;
    let mut passes = 0;

    while passes < limits.passes {
        passes += 1;
        let pass = passes;

        // grid and checks in one batch
        let list = checks(&xs, &ys);
        let mut batch = grid_points(&xs, &ys);
        if matches!(checks_by, Checks::Measure) {
            batch.extend(list.iter().map(|check| (check.x, check.y)));
        }
        measured.fetch(&batch)?;

        let interpolated: Vec<Table> = (0..tables)
            .map(|table| Table {
                index_1: xs.clone(),
                index_2: if one_axis { Vec::new() } else { ys.clone() },
                values: xs.iter().map(|&x| ys.iter().map(|&y| measured.at(x, y)[table]).collect()).collect(),
            })
            .collect();

        // compare
        worst_check = vec![0.0; tables];
        let mut ratios: HashMap<(u64, u64), Vec<f64>> = HashMap::new();
        match &mut checks_by {
            Checks::Measure => {
                for check in &list {
                    let mut row = Vec::with_capacity(tables);
                    for (table, grid) in interpolated.iter().enumerate() {
                        let value = measured.at(check.x, check.y)[table];
                        let allowed = bound(table, value);
                        ensure!(
                            allowed.is_finite() && allowed > 0.0,
                            "accuracy bound {allowed} for table {table} at value {value} is not above zero"
                        );
                        let ratio = (value - grid.at(check.x, check.y)).abs() / allowed;
                        worst_check[table] = f64::max(worst_check[table], ratio);
                        row.push(ratio);
                    }
                    ratios.insert(key(check.x, check.y), row);
                }
            }
            Checks::Verify(verify) => {
                let mut claims = Vec::with_capacity(list.len());
                for check in &list {
                    let mut claim = Claim { x: check.x, y: check.y, predicted: Vec::new(), allowed: Vec::new() };
                    for (table, grid) in interpolated.iter().enumerate() {
                        let predicted = grid.at(check.x, check.y);
                        let allowed = bound(table, predicted);
                        ensure!(
                            allowed.is_finite() && allowed > 0.0,
                            "accuracy bound {allowed} for table {table} at value {predicted} is not above zero"
                        );
                        claim.predicted.push(predicted);
                        claim.allowed.push(limits.share * allowed);
                    }
                    claims.push(claim);
                }
                let answers = verify(&claims)?;
                ensure!(answers.len() == claims.len(), "verifier answered {} of {} checks", answers.len(), claims.len());
                for (check, answer) in list.iter().zip(answers) {
                    ensure!(answer.len() == tables, "verifier answered {} of {tables} tables", answer.len());
                    let row: Vec<f64> = answer.iter().map(|holds| if *holds { 0.0 } else { 2.0 * limits.share }).collect();
                    for (table, ratio) in row.iter().enumerate() {
                        worst_check[table] = f64::max(worst_check[table], *ratio);
                    }
                    ratios.insert(key(check.x, check.y), row);
                }
            }
        }
        let ratio_at = |x: f64, y: f64, table: usize| ratios[&key(x, y)][table];

        let mut requests_1: BTreeMap<usize, Request> = BTreeMap::new();
        let mut requests_2: BTreeMap<usize, Request> = BTreeMap::new();
        for check in &list {
            for table in 0..tables {
                let ratio = ratio_at(check.x, check.y, table);
                if ratio <= limits.share {
                    continue;
                }
                let reason = || {
                    format!(
                        "table {table} {} at ({}, {}) misses by {:.3} of its bound",
                        check.kind, check.x, check.y, ratio
                    )
                };

                // A centre splits the axes along which its cell's edge midpoints also miss, and
                // both when neither does, so a flat axis is not split for its neighbour's curvature.
                let (mut split_1, mut split_2) = (check.interval_1.is_some(), check.interval_2.is_some());
                if let (Some(i), Some(j)) = (check.interval_1, check.interval_2) {
                    let along_1 = ratio_at(midpoint(&xs, i), ys[j], table).max(ratio_at(midpoint(&xs, i), ys[j + 1], table));
                    let along_2 = ratio_at(xs[i], midpoint(&ys, j), table).max(ratio_at(xs[i + 1], midpoint(&ys, j), table));
                    let share = CENTRE_SHARE * ratio;
                    (split_1, split_2) = match (along_1 >= share, along_2 >= share) {
                        (false, false) => (true, true),
                        pair => pair,
                    };
                }
                for (interval, wanted, requests) in
                    [(check.interval_1, split_1, &mut requests_1), (check.interval_2, split_2, &mut requests_2)]
                {
                    let Some(interval) = interval else { continue };
                    if !wanted {
                        continue;
                    }
                    let worse = requests.get(&interval).is_none_or(|held| ratio > held.ratio);
                    if worse {
                        requests.insert(interval, Request { ratio, reason: reason() });
                    }
                }
            }
        }

        // split
        let (added_1, limited_1) = split_axis(&mut xs, Axis::First, requests_1, limits.max_points, pass, &mut splits);
        let (added_2, limited_2) = split_axis(&mut ys, Axis::Second, requests_2, limits.max_points, pass, &mut splits);
        limited |= limited_1 || limited_2;
        if added_1 + added_2 == 0 {
            break;
        }
        if pass == limits.passes {
            limited = true;
            splits.push(format!("pass {pass}: last pass allowed still split, grid not checked again"));
        }
    }

    // new rows and columns; midpoints already measured are reused
    measured.fetch(&grid_points(&xs, &ys))?;

    let values = (0..tables)
        .map(|table| xs.iter().map(|&x| ys.iter().map(|&y| measured.at(x, y)[table]).collect()).collect())
        .collect();
    Ok(Refined {
        index_1: xs,
        index_2: if one_axis { Vec::new() } else { ys },
        values,
        passes,
        splits,
        worst_check,
        limited,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use anyhow::anyhow;

    type Surface = Box<dyn Fn(f64, f64) -> f64>;

    /// Synthetic tables (values in ps) that log every point asked for.
    struct Probe {
        surfaces: Vec<Surface>,
        asked: Vec<(f64, f64)>,
    }

    impl Probe {
        fn new(surfaces: Vec<Surface>) -> Self {
            Probe { surfaces, asked: Vec::new() }
        }

        fn refine(&mut self, index_1: &[f64], index_2: &[f64], bound: f64, limits: &RefineLimits) -> Result<Refined> {
            let surfaces = &self.surfaces;
            let asked = &mut self.asked;
            let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> {
                asked.extend_from_slice(points);
                Ok(points.iter().map(|&(x, y)| surfaces.iter().map(|f| f(x, y)).collect()).collect())
            };
            let refined = refine(index_1, index_2, self.surfaces.len(), &|_, _| bound, &mut measure, limits)?;
            self.assert_each_point_once();
            self.assert_values(&refined);
            Ok(refined)
        }

        fn assert_each_point_once(&self) {
            let unique: HashSet<(u64, u64)> = self.asked.iter().map(|&(x, y)| key(x, y)).collect();
            assert_eq!(unique.len(), self.asked.len(), "a point was measured twice");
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

    const INDEX_1: [f64; 3] = [0.01, 0.5, 1.5];
    const INDEX_2: [f64; 3] = [0.001, 0.01, 0.1];
    const BOUND: f64 = 2.0;

    #[test]
    fn plane_does_not_split() {
        let mut probe = Probe::new(vec![Box::new(|x, y| 2.0 + 0.7 * x + 3.0 * y + 0.4 * x * y)]);
        let refined = probe.refine(&INDEX_1, &INDEX_2, BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, INDEX_1);
        assert_eq!(refined.index_2, INDEX_2);
        assert_eq!(refined.passes, 1);
        assert!(refined.splits.is_empty());
        assert!(refined.worst_check[0] < 1e-9);
        assert!(!refined.limited);
        // 9 grid points, 12 edge midpoints, 4 centres
        assert_eq!(probe.asked.len(), 25);
    }

    #[test]
    fn centre_check_splits_what_edges_miss() {
        // edge midpoints miss by 0.95 ps (x interval 1 wide, y interval 2 wide), the centre by 1.9 ps
        let mut probe = Probe::new(vec![Box::new(|x, y| 3.8 * x * x + 0.95 * y * y + 0.7 * x + 5.0)]);
        let refined = probe.refine(&[0.2, 1.2], &[0.5, 2.5], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, [0.2, 0.7, 1.2]);
        assert_eq!(refined.index_2, [0.5, 1.5, 2.5]);
        assert_eq!(refined.splits.len(), 2);
        assert!(
            refined.splits.iter().all(|line| line.contains("pass 1") && line.contains("centre")),
            "{:?}",
            refined.splits
        );
        assert_eq!(refined.passes, 2);
        // halved intervals: centre misses 1.9 / 4 ps
        assert!((refined.worst_check[0] - 0.475 / BOUND).abs() < 1e-9);
        assert!(!refined.limited);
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
        assert!(refined.splits.last().unwrap().contains("last pass allowed"));
    }

    // curved only in [12, 13], missing there by 2 ps
    fn curved_at_twelve(x: f64) -> f64 {
        8.0 * (x - 12.0).max(0.0).powi(2) + 0.5 * x
    }

    #[test]
    fn point_limit_allows_the_fifteenth() {
        let axis: Vec<f64> = (0..14).map(f64::from).collect();
        let mut probe = Probe::new(vec![Box::new(|x, _| curved_at_twelve(x))]);
        let refined = probe.refine(&axis, &[], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1.len(), 15);
        assert!(refined.index_1.contains(&12.5));
        assert!(!refined.limited);
    }

    #[test]
    fn point_limit_refuses_the_sixteenth() {
        let axis: Vec<f64> = (0..15).map(f64::from).collect();
        let mut probe = Probe::new(vec![Box::new(|x, _| curved_at_twelve(x))]);
        let refined = probe.refine(&axis, &[], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1, axis);
        assert!(refined.limited);
        assert_eq!(refined.passes, 1);
        assert!(refined.splits[0].contains("left whole at 15 points"), "{:?}", refined.splits);
    }

    #[test]
    fn point_limit_keeps_the_worst_split() {
        // [0, 1] misses by 1.5 ps, [12, 13] by 2 ps; only one point fits
        let axis: Vec<f64> = (0..14).map(f64::from).collect();
        let mut probe = Probe::new(vec![Box::new(|x, _| curved_at_twelve(x) + 6.0 * (1.0 - x).max(0.0).powi(2))]);
        let refined = probe.refine(&axis, &[], BOUND, &RefineLimits::STANDARD).unwrap();
        assert_eq!(refined.index_1.len(), 15);
        assert!(refined.index_1.contains(&12.5) && !refined.index_1.contains(&0.5));
        assert!(refined.limited);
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
        assert!(probe.asked.iter().all(|&(_, y)| y == 0.0));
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
    fn garbled_input() {
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(vec![vec![1.0]; points.len()]) };
        let limits = RefineLimits::STANDARD;
        let error = refine(&[0.5, 0.01, 1.5], &INDEX_2, 1, &|_, _| BOUND, &mut measure, &limits).unwrap_err();
        assert!(format!("{error:#}").contains("index_1 is not strictly increasing"));
        assert!(refine(&INDEX_1, &[0.001, f64::NAN], 1, &|_, _| BOUND, &mut measure, &limits).is_err());
        assert!(refine(&[], &INDEX_2, 1, &|_, _| BOUND, &mut measure, &limits).is_err());
        assert!(refine(&INDEX_1, &INDEX_2, 0, &|_, _| BOUND, &mut measure, &limits).is_err());
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| 0.0, &mut measure, &limits).is_err());
        let no_share = RefineLimits { share: 0.0, ..limits };
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut measure, &no_share).is_err());
        let no_pass = RefineLimits { passes: 0, ..limits };
        assert!(refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut measure, &no_pass).is_err());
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

    #[test]
    fn verified_checks_split_as_measured_ones() {
        for surface in [
            Box::new(|x: f64, y: f64| 2.0 * x.ln() + 30.0 * y) as Box<dyn Fn(f64, f64) -> f64>,
            Box::new(|x: f64, y: f64| 3.8 * (x - 0.2) * (x - 0.2) + 0.4 * y),
        ] {
            let surface = std::rc::Rc::new(surface);
            let measured = {
                let s = surface.clone();
                let mut measure = move |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(points.iter().map(|&(x, y)| vec![s(x, y)]).collect()) };
                refine(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut measure, &RefineLimits::STANDARD).unwrap()
            };
            let s = surface.clone();
            let mut measure = move |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(points.iter().map(|&(x, y)| vec![s(x, y)]).collect()) };
            let s = surface.clone();
            let mut verify = verify_on(move |x, y| s(x, y));
            let verified = refine_with(&INDEX_1, &INDEX_2, 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut verify), &RefineLimits::STANDARD).unwrap();
            assert_eq!(verified.index_1, measured.index_1);
            assert_eq!(verified.index_2, measured.index_2);
        }
    }

    #[test]
    fn verifier_just_inside_and_just_past_the_share() {
        // a single interval whose midpoint misses by 1.1999 or 1.2001 ps against 0.6 of 2 ps
        for (miss, splits) in [(1.1999, false), (1.2001, true)] {
            let a = 4.0 * miss;
            let mut measure = move |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(points.iter().map(|&(x, _)| vec![a * x * x]).collect()) };
            let mut verify = verify_on(move |x, _| a * x * x);
            let refined = refine_with(&[0.0, 1.0], &[], 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut verify), &RefineLimits::STANDARD).unwrap();
            assert_eq!(refined.index_1.len() == 3, splits, "miss {miss}");
        }
    }

    #[test]
    fn verifier_errors_and_short_answers_fail() {
        let mut measure = |points: &[(f64, f64)]| -> Result<Vec<Vec<f64>>> { Ok(points.iter().map(|&(x, _)| vec![x]).collect()) };
        let mut failing = |_: &[Claim]| -> Result<Vec<Vec<bool>>> { Err(anyhow!("ngspice stopped")) };
        assert!(refine_with(&[0.0, 1.0], &[], 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut failing), &RefineLimits::STANDARD).is_err());
        let mut short = |_: &[Claim]| -> Result<Vec<Vec<bool>>> { Ok(Vec::new()) };
        assert!(refine_with(&[0.0, 1.0], &[], 1, &|_, _| BOUND, &mut measure, Checks::Verify(&mut short), &RefineLimits::STANDARD).is_err());
    }
}
