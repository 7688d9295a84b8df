// Points off the grid for the accuracy gate.
use anyhow::{bail, ensure, Result};
use serde::Deserialize;

/// Each point sits this fraction of the way across its interval, or one minus it, so it is
/// at least 0.15 of the interval from a grid point and from the refinement midpoint.
pub const BAND: (f64, f64) = (0.15, 0.35);

/// Least points per table of a cell characterised in this tree.
pub const DENSE_POINTS: usize = 12;
/// Points per table of a committed fragment.
pub const COMMITTED_POINTS: usize = 2;

/// Relative difference at which a record's interval end still names an axis value
const AXIS_MATCH: f64 = 1e-6;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Deserialize)]
pub enum Axis {
    #[serde(rename = "index_1")]
    Index1,
    #[serde(rename = "index_2")]
    Index2,
}

/// An interval that refinement could not split because its axis was full.
#[derive(Clone, Debug, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Whole {
    pub axis: Axis,
    pub low: f64,
    pub high: f64,
}

/// How many points a table gets, and where some of them must lie.
#[derive(Clone, Debug, PartialEq)]
pub enum Draw {
    /// characterised in this tree: at least 12, and one in each interval left whole
    Dense(Vec<Whole>),
    /// a committed fragment: 2
    Committed,
    /// exactly this many, on request
    Exactly(usize),
}

impl Draw {
    fn least(&self, whole: usize) -> usize {
        match self {
            Draw::Dense(_) => DENSE_POINTS.max(1 + whole),
            Draw::Committed => COMMITTED_POINTS,
            Draw::Exactly(count) => *count,
        }
    }

    fn whole(&self) -> &[Whole] {
        match self {
            Draw::Dense(whole) => whole,
            _ => &[],
        }
    }
}

/// SplitMix64, kept in the crate so that a seed gives the same list in every build.
struct SplitMix64(u64);

impl SplitMix64 {
    fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// uniform in [0, 1)
    fn unit(&mut self) -> f64 {
        (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }

    fn below(&mut self, count: usize) -> usize {
        ((self.unit() * count as f64) as usize).min(count - 1)
    }

    fn fraction(&mut self) -> f64 {
        let near = BAND.0 + (BAND.1 - BAND.0) * self.unit();
        if self.next() & 1 == 1 {
            1.0 - near
        } else {
            near
        }
    }
}

fn check_axis(name: &str, axis: &[f64]) -> Result<()> {
    ensure!(axis.len() >= 2, "{name} has {} values, so it has no interval to draw in", axis.len());
    if let Some(bad) = axis.iter().find(|value| !value.is_finite()) {
        bail!("{name} holds {bad}");
    }
    if let Some(pair) = axis.windows(2).find(|pair| pair[0] >= pair[1]) {
        bail!("{name} is not strictly increasing at {} then {}", pair[0], pair[1]);
    }
    Ok(())
}

fn across(axis: &[f64], interval: usize, fraction: f64) -> f64 {
    axis[interval] + fraction * (axis[interval + 1] - axis[interval])
}

/// The interval strictly holding `value`, if any.
fn interval_of(axis: &[f64], value: f64) -> Option<usize> {
    axis.windows(2).position(|pair| value > pair[0] && value < pair[1])
}

fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= AXIS_MATCH * a.abs().max(b.abs()).max(1.0)
}

/// Axis and interval number of a whole interval, which must be one interval of the table.
fn resolve(index_1: &[f64], index_2: &[f64], whole: &Whole) -> Result<(Axis, usize)> {
    let (name, axis) = match whole.axis {
        Axis::Index1 => ("index_1", index_1),
        Axis::Index2 => ("index_2", index_2),
    };
    ensure!(whole.low.is_finite() && whole.high.is_finite() && whole.low < whole.high, "whole interval {name} [{}, {}] is not an interval", whole.low, whole.high);
    let interval = axis.windows(2).position(|pair| same(pair[0], whole.low) && same(pair[1], whole.high));
    match interval {
        Some(interval) => Ok((whole.axis, interval)),
        None => bail!("whole interval {name} [{}, {}] is not an interval of the table's {name} {axis:?}", whole.low, whole.high),
    }
}

/// The points (x, y) of one table, the same list for the same inputs. The first lies in
/// the last interval of each axis, the next ones in the intervals left whole, and the rest
/// are drawn at random. A one-axis table has an empty `index_2` and y = 0.
pub fn draw(index_1: &[f64], index_2: &[f64], draw: &Draw, seed: u64) -> Result<Vec<(f64, f64)>> {
    check_axis("index_1", index_1)?;
    let one_axis = index_2.is_empty();
    if !one_axis {
        check_axis("index_2", index_2)?;
    }
    ensure!(*draw != Draw::Exactly(0), "no points asked for");
    let whole = draw.whole().iter().map(|w| resolve(index_1, index_2, w)).collect::<Result<Vec<_>>>()?;

    let intervals_1 = index_1.len() - 1;
    let intervals_2 = index_2.len().saturating_sub(1);
    let count = draw.least(whole.len());
    let mut random = SplitMix64(seed);
    let mut points = Vec::with_capacity(count);
    for number in 0..count {
        let (i, j) = match number {
            0 => (intervals_1 - 1, intervals_2.saturating_sub(1)),
            n if n <= whole.len() => match whole[n - 1] {
                (Axis::Index1, interval) => (interval, random.below(intervals_2.max(1))),
                (Axis::Index2, interval) => (random.below(intervals_1), interval),
            },
            _ => (random.below(intervals_1), random.below(intervals_2.max(1))),
        };
        let x = across(index_1, i, random.fraction());
        let y = if one_axis { 0.0 } else { across(index_2, j, random.fraction()) };
        points.push((x, y));
    }
    check(index_1, index_2, draw, &points)?;
    Ok(points)
}

/// Refuses a list that is too short for its table or leaves out an interval it must cover.
pub fn check(index_1: &[f64], index_2: &[f64], draw: &Draw, points: &[(f64, f64)]) -> Result<()> {
    let whole = draw.whole().iter().map(|w| resolve(index_1, index_2, w)).collect::<Result<Vec<_>>>()?;
    let least = draw.least(whole.len());
    match draw {
        Draw::Exactly(count) => ensure!(points.len() == *count, "exactly {count} points were asked for and the list holds {}", points.len()),
        _ => ensure!(points.len() >= least, "the table needs at least {least} points and the list holds {}", points.len()),
    }

    // every point strictly inside the grid
    for &(x, y) in points {
        ensure!(interval_of(index_1, x).is_some(), "point ({x}, {y}) lies on or outside index_1");
        ensure!(index_2.is_empty() || interval_of(index_2, y).is_some(), "point ({x}, {y}) lies on or outside index_2");
    }

    // last interval of each axis
    ensure!(points.iter().any(|&(x, _)| interval_of(index_1, x) == Some(index_1.len() - 2)), "no point in the last interval of index_1");
    ensure!(index_2.is_empty() || points.iter().any(|&(_, y)| interval_of(index_2, y) == Some(index_2.len() - 2)), "no point in the last interval of index_2");

    // intervals left whole
    for (w, (axis, interval)) in draw.whole().iter().zip(whole) {
        let held = points.iter().any(|&(x, y)| match axis {
            Axis::Index1 => interval_of(index_1, x) == Some(interval),
            Axis::Index2 => interval_of(index_2, y) == Some(interval),
        });
        ensure!(held, "no point in the whole interval {:?} [{}, {}]", w.axis, w.low, w.high);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const INDEX_1: [f64; 4] = [0.01, 0.025, 0.5, 1.5];
    const INDEX_2: [f64; 3] = [0.0005, 0.01, 0.1];

    /// interval and fraction across it
    fn place(axis: &[f64], value: f64) -> (usize, f64) {
        let interval = interval_of(axis, value).expect("strictly inside");
        (interval, (value - axis[interval]) / (axis[interval + 1] - axis[interval]))
    }

    fn in_band(fraction: f64) -> bool {
        let near = fraction.min(1.0 - fraction);
        (BAND.0..=BAND.1).contains(&near)
    }

    fn whole(axis: Axis, low: f64, high: f64) -> Whole {
        Whole { axis, low, high }
    }

    #[test]
    fn points_sit_in_the_bands() {
        for count in [1, 2, 50] {
            let points = draw(&INDEX_1, &INDEX_2, &Draw::Exactly(count), 7).unwrap();
            assert_eq!(points.len(), count);
            for &(x, y) in &points {
                let (_, fx) = place(&INDEX_1, x);
                let (_, fy) = place(&INDEX_2, y);
                assert!(in_band(fx) && in_band(fy), "({x}, {y}) at fractions {fx}, {fy}");
            }
        }
    }

    #[test]
    fn counts_by_kind_of_cell() {
        assert_eq!(draw(&INDEX_1, &INDEX_2, &Draw::Dense(vec![]), 7).unwrap().len(), 12);
        assert_eq!(draw(&INDEX_1, &INDEX_2, &Draw::Committed, 7).unwrap().len(), 2);
        assert_eq!(draw(&INDEX_1, &INDEX_2, &Draw::Exactly(1), 7).unwrap().len(), 1);
        assert_eq!(draw(&INDEX_1, &INDEX_2, &Draw::Exactly(5), 7).unwrap().len(), 5);
    }

    #[test]
    fn twelve_and_two_just_past_the_limit() {
        let dense = draw(&INDEX_1, &INDEX_2, &Draw::Dense(vec![]), 7).unwrap();
        assert!(check(&INDEX_1, &INDEX_2, &Draw::Dense(vec![]), &dense).is_ok());
        let error = check(&INDEX_1, &INDEX_2, &Draw::Dense(vec![]), &dense[..11]).unwrap_err();
        assert!(format!("{error}").contains("at least 12 points and the list holds 11"), "{error}");

        let committed = draw(&INDEX_1, &INDEX_2, &Draw::Committed, 7).unwrap();
        assert!(check(&INDEX_1, &INDEX_2, &Draw::Committed, &committed).is_ok());
        let error = check(&INDEX_1, &INDEX_2, &Draw::Committed, &committed[..1]).unwrap_err();
        assert!(format!("{error}").contains("at least 2 points and the list holds 1"), "{error}");
    }

    #[test]
    fn exact_count_is_exact() {
        let points = draw(&INDEX_1, &INDEX_2, &Draw::Exactly(3), 7).unwrap();
        assert!(check(&INDEX_1, &INDEX_2, &Draw::Exactly(2), &points).is_err());
        assert!(check(&INDEX_1, &INDEX_2, &Draw::Exactly(4), &points).is_err());
    }

    #[test]
    fn no_points_asked_for() {
        let error = draw(&INDEX_1, &INDEX_2, &Draw::Exactly(0), 7).unwrap_err();
        assert!(format!("{error}").contains("no points"), "{error}");
    }

    #[test]
    fn last_interval_of_each_axis() {
        for kind in [Draw::Exactly(1), Draw::Committed, Draw::Dense(vec![]), Draw::Exactly(50)] {
            let points = draw(&INDEX_1, &INDEX_2, &kind, 7).unwrap();
            assert_eq!(place(&INDEX_1, points[0].0).0, INDEX_1.len() - 2);
            assert_eq!(place(&INDEX_2, points[0].1).0, INDEX_2.len() - 2);
        }

        // a list without one is refused, on either axis
        let low_x = vec![(0.02, 0.05), (0.03, 0.05)];
        assert!(format!("{}", check(&INDEX_1, &INDEX_2, &Draw::Committed, &low_x).unwrap_err()).contains("last interval of index_1"));
        let low_y = vec![(1.0, 0.005), (0.03, 0.005)];
        assert!(format!("{}", check(&INDEX_1, &INDEX_2, &Draw::Committed, &low_y).unwrap_err()).contains("last interval of index_2"));
    }

    #[test]
    fn each_whole_interval_holds_a_point() {
        let wholes = vec![whole(Axis::Index1, 0.01, 0.025), whole(Axis::Index2, 0.0005, 0.01), whole(Axis::Index1, 0.025, 0.5)];
        let kind = Draw::Dense(wholes.clone());
        for seed in 0..20 {
            let points = draw(&INDEX_1, &INDEX_2, &kind, seed).unwrap();
            assert_eq!(points.len(), 12);
            assert_eq!(place(&INDEX_1, points[1].0).0, 0);
            assert_eq!(place(&INDEX_2, points[2].1).0, 0);
            assert_eq!(place(&INDEX_1, points[3].0).0, 1);
            assert!(check(&INDEX_1, &INDEX_2, &kind, &points).is_ok());
        }

        // twelve points that all miss the first interval of index_1
        let apart: Vec<(f64, f64)> = (0..12).map(|n| (if n == 0 { 1.0 } else { 0.3 }, if n == 0 { 0.05 } else { 0.005 })).collect();
        let error = check(&INDEX_1, &INDEX_2, &Draw::Dense(vec![whole(Axis::Index1, 0.01, 0.025)]), &apart).unwrap_err();
        assert!(format!("{error}").contains("no point in the whole interval"), "{error}");
        assert!(check(&INDEX_1, &INDEX_2, &Draw::Dense(vec![whole(Axis::Index1, 0.025, 0.5)]), &apart).is_ok());
    }

    #[test]
    fn more_whole_intervals_than_twelve_points() {
        let axis: Vec<f64> = (0..16).map(|n| 0.01 * (n + 1) as f64).collect();
        let wholes: Vec<Whole> = axis.windows(2).map(|pair| whole(Axis::Index1, pair[0], pair[1])).collect();
        let points = draw(&axis, &INDEX_2, &Draw::Dense(wholes), 3).unwrap();
        assert_eq!(points.len(), 16);
        for interval in 0..15 {
            assert!(points.iter().any(|&(x, _)| place(&axis, x).0 == interval), "interval {interval}");
        }
    }

    #[test]
    fn exact_count_drops_the_whole_intervals() {
        let kind = Draw::Dense(vec![whole(Axis::Index1, 0.01, 0.025)]);
        let dense = draw(&INDEX_1, &INDEX_2, &kind, 7).unwrap();
        let exact = draw(&INDEX_1, &INDEX_2, &Draw::Exactly(1), 7).unwrap();
        assert_eq!(exact.len(), 1);
        assert_eq!(exact[0], dense[0]);
    }

    #[test]
    fn garbled_whole_entries() {
        for bad in [
            whole(Axis::Index1, 0.01, 0.5),
            whole(Axis::Index1, 0.025, 0.01),
            whole(Axis::Index2, 0.0005, 0.02),
            whole(Axis::Index1, f64::NAN, 0.025),
            whole(Axis::Index1, 1.5, 2.0),
        ] {
            assert!(draw(&INDEX_1, &INDEX_2, &Draw::Dense(vec![bad.clone()]), 7).is_err(), "{bad:?}");
        }
        assert!(draw(&INDEX_1, &[], &Draw::Dense(vec![whole(Axis::Index2, 0.0005, 0.01)]), 7).is_err());

        // a hair off the axis value still names it
        assert!(draw(&INDEX_1, &INDEX_2, &Draw::Dense(vec![whole(Axis::Index1, 0.0250000001, 0.5)]), 7).is_ok());

        // an unknown axis or a missing end does not read
        assert!(serde_json::from_str::<Whole>(r#"{"axis": "index_3", "low": 0.01, "high": 0.025}"#).is_err());
        assert!(serde_json::from_str::<Whole>(r#"{"axis": "index_1", "low": 0.01}"#).is_err());
        let read: Whole = serde_json::from_str(r#"{"axis": "index_2", "low": 0.0005, "high": 0.01}"#).unwrap();
        assert_eq!(read, whole(Axis::Index2, 0.0005, 0.01));
    }

    #[test]
    fn every_interval_drawn_in_a_long_list() {
        let points = draw(&INDEX_1, &INDEX_2, &Draw::Exactly(200), 1).unwrap();
        for i in 0..INDEX_1.len() - 1 {
            assert!(points.iter().any(|&(x, _)| place(&INDEX_1, x).0 == i), "index_1 interval {i}");
        }
        for j in 0..INDEX_2.len() - 1 {
            assert!(points.iter().any(|&(_, y)| place(&INDEX_2, y).0 == j), "index_2 interval {j}");
        }
        // both sides of the midpoint
        assert!(points.iter().any(|&(x, _)| place(&INDEX_1, x).1 < 0.5));
        assert!(points.iter().any(|&(x, _)| place(&INDEX_1, x).1 > 0.5));
    }

    #[test]
    fn seed_fixes_the_list() {
        let first = draw(&INDEX_1, &INDEX_2, &Draw::Exactly(20), 42).unwrap();
        assert_eq!(first, draw(&INDEX_1, &INDEX_2, &Draw::Exactly(20), 42).unwrap());
        let other = draw(&INDEX_1, &INDEX_2, &Draw::Exactly(20), 43).unwrap();
        assert_ne!(first, other);
        assert!(first.iter().all(|point| !other.contains(point)));
    }

    #[test]
    fn one_axis_points() {
        let points = draw(&INDEX_1, &[], &Draw::Exactly(10), 7).unwrap();
        assert_eq!(points.len(), 10);
        assert!(points.iter().all(|&(x, y)| y == 0.0 && in_band(place(&INDEX_1, x).1)));
        assert_eq!(place(&INDEX_1, points[0].0).0, INDEX_1.len() - 2);
        let whole_first = draw(&INDEX_1, &[], &Draw::Dense(vec![whole(Axis::Index1, 0.01, 0.025)]), 7).unwrap();
        assert_eq!(place(&INDEX_1, whole_first[1].0).0, 0);
    }

    #[test]
    fn splitmix_reference_values() {
        // first outputs for seed 1234567, from a separate Python version of the recurrence
        let mut random = SplitMix64(1234567);
        assert_eq!(random.next(), 6457827717110365317);
        assert_eq!(random.next(), 3203168211198807973);
    }

    #[test]
    fn garbled_axes() {
        let error = draw(&[0.5, 0.01], &INDEX_2, &Draw::Committed, 1).unwrap_err();
        assert!(format!("{error}").contains("index_1 is not strictly increasing"));
        assert!(draw(&[0.01], &INDEX_2, &Draw::Committed, 1).is_err());
        assert!(draw(&INDEX_1, &[0.01], &Draw::Committed, 1).is_err());
        assert!(draw(&INDEX_1, &[0.01, f64::NAN], &Draw::Committed, 1).is_err());
    }
}
