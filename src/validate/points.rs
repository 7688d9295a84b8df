// Points off the grid for the accuracy gate.
use anyhow::{bail, ensure, Result};

/// Each point sits this fraction of the way across its interval, or one minus it, so it is
/// at least 0.15 of the interval from a grid point and from the refinement midpoint.
pub const BAND: (f64, f64) = (0.15, 0.35);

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

/// `count` points (x, y) inside the grid's intervals, the same list for the same inputs.
/// The first point lies in the last interval of each axis. A one-axis table has an empty
/// `index_2` and y = 0.
pub fn unseen_points(index_1: &[f64], index_2: &[f64], count: usize, seed: u64) -> Result<Vec<(f64, f64)>> {
    check_axis("index_1", index_1)?;
    let one_axis = index_2.is_empty();
    if !one_axis {
        check_axis("index_2", index_2)?;
    }
    ensure!(count > 0, "no unseen points asked for");

    let intervals_1 = index_1.len() - 1;
    let intervals_2 = index_2.len().saturating_sub(1);
    let mut random = SplitMix64(seed);
    let mut points = Vec::with_capacity(count);
    for number in 0..count {
        let i = if number == 0 { intervals_1 - 1 } else { random.below(intervals_1) };
        let x = across(index_1, i, random.fraction());
        let y = if one_axis {
            0.0
        } else {
            let j = if number == 0 { intervals_2 - 1 } else { random.below(intervals_2) };
            across(index_2, j, random.fraction())
        };
        points.push((x, y));
    }
    Ok(points)
}

#[cfg(test)]
mod tests {
    use super::*;

    const INDEX_1: [f64; 4] = [0.01, 0.025, 0.5, 1.5];
    const INDEX_2: [f64; 3] = [0.0005, 0.01, 0.1];

    /// interval and fraction across it
    fn place(axis: &[f64], value: f64) -> (usize, f64) {
        let interval = axis.windows(2).position(|pair| value > pair[0] && value < pair[1]).expect("strictly inside");
        (interval, (value - axis[interval]) / (axis[interval + 1] - axis[interval]))
    }

    fn in_band(fraction: f64) -> bool {
        let near = fraction.min(1.0 - fraction);
        (BAND.0..=BAND.1).contains(&near)
    }

    #[test]
    fn points_sit_in_the_bands() {
        for count in [1, 2, 50] {
            let points = unseen_points(&INDEX_1, &INDEX_2, count, 7).unwrap();
            assert_eq!(points.len(), count);
            for &(x, y) in &points {
                let (_, fx) = place(&INDEX_1, x);
                let (_, fy) = place(&INDEX_2, y);
                assert!(in_band(fx) && in_band(fy), "({x}, {y}) at fractions {fx}, {fy}");
            }
        }
    }

    #[test]
    fn last_interval_of_each_axis() {
        for count in [1, 2, 50] {
            let points = unseen_points(&INDEX_1, &INDEX_2, count, 7).unwrap();
            assert!(points.iter().any(|&(x, _)| place(&INDEX_1, x).0 == INDEX_1.len() - 2));
            assert!(points.iter().any(|&(_, y)| place(&INDEX_2, y).0 == INDEX_2.len() - 2));
        }
    }

    #[test]
    fn every_interval_drawn_in_a_long_list() {
        let points = unseen_points(&INDEX_1, &INDEX_2, 200, 1).unwrap();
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
        let first = unseen_points(&INDEX_1, &INDEX_2, 20, 42).unwrap();
        assert_eq!(first, unseen_points(&INDEX_1, &INDEX_2, 20, 42).unwrap());
        let other = unseen_points(&INDEX_1, &INDEX_2, 20, 43).unwrap();
        assert_ne!(first, other);
        assert!(first.iter().all(|point| !other.contains(point)));
    }

    #[test]
    fn one_axis_points() {
        let points = unseen_points(&INDEX_1, &[], 10, 7).unwrap();
        assert_eq!(points.len(), 10);
        assert!(points.iter().all(|&(x, y)| y == 0.0 && in_band(place(&INDEX_1, x).1)));
        assert_eq!(place(&INDEX_1, points[0].0).0, INDEX_1.len() - 2);
    }

    #[test]
    fn splitmix_reference_values() {
        // first outputs for seed 1234567, from a separate Python version of the recurrence
        let mut random = SplitMix64(1234567);
        assert_eq!(random.next(), 6457827717110365317);
        assert_eq!(random.next(), 3203168211198807973);
    }

    #[test]
    fn garbled_input() {
        let error = unseen_points(&[0.5, 0.01], &INDEX_2, 5, 1).unwrap_err();
        assert!(format!("{error}").contains("index_1 is not strictly increasing"));
        assert!(unseen_points(&[0.01], &INDEX_2, 5, 1).is_err());
        assert!(unseen_points(&INDEX_1, &[0.01], 5, 1).is_err());
        assert!(unseen_points(&INDEX_1, &[0.01, f64::NAN], 5, 1).is_err());
        assert!(unseen_points(&INDEX_1, &INDEX_2, 0, 1).is_err());
    }
}
