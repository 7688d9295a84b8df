// PWL copies of the Liberty's normalized driver waveforms, driven straight onto a DUT pin.
use super::timeline::Wave;
use anyhow::{bail, Context as _, Result};
use std::collections::BTreeMap;

/// One edge as a tool draws it from a `normalized_driver_waveform` at one slew.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    /// (time from the 50% crossing (s), share of the swing), in time order
    pub points: Vec<(f64, f64)>,
}

impl Shape {
    /// A shape from the times (s) at which the edge reaches each share of its swing.
    pub fn from_times(shares: &[f64], times: &[f64]) -> Result<Shape> {
        if shares.len() != times.len() || shares.len() < 2 {
            bail!("a driver waveform needs two or more points, with one time per voltage ({} voltages, {} times)", shares.len(), times.len());
        }
        for pair in shares.windows(2) {
            if !(pair[1] > pair[0]) {
                bail!("driver waveform voltages must rise: {} then {}", pair[0], pair[1]);
            }
        }
        for pair in times.windows(2) {
            if !(pair[1] > pair[0]) {
                bail!("driver waveform times must rise: {:e} then {:e}", pair[0], pair[1]);
            }
        }
        if shares[0] > 0.5 || shares[shares.len() - 1] < 0.5 {
            bail!("driver waveform voltages {} to {} do not span the 50% point", shares[0], shares[shares.len() - 1]);
        }
        let after = shares.partition_point(|share| *share < 0.5);
        let middle = if shares[after] == 0.5 {
            times[after]
        } else {
            let (v0, v1, t0, t1) = (shares[after - 1], shares[after], times[after - 1], times[after]);
            t0 + (t1 - t0) * (0.5 - v0) / (v1 - v0)
        };
        Ok(Shape { points: times.iter().zip(shares).map(|(time, share)| (time - middle, *share)).collect() })
    }

    /// The shape at `slew`, interpolated linearly between the rows of a waveform table
    /// (`slews` ascending, one row of times (s) per slew) as a tool reads it. A slew outside
    /// the table is refused.
    pub fn at_slew(slews: &[f64], shares: &[f64], rows: &[Vec<f64>], slew: f64) -> Result<Shape> {
        if slews.is_empty() || slews.len() != rows.len() {
            bail!("driver waveform table has {} slews and {} rows", slews.len(), rows.len());
        }
        let (first, last) = (slews[0], slews[slews.len() - 1]);
        if !(slew >= first * (1.0 - 1e-9) && slew <= last * (1.0 + 1e-9)) {
            bail!("slew {:.6} ns lies outside the driver waveform table ({:.6} to {:.6} ns)", slew * 1e9, first * 1e9, last * 1e9);
        }
        let times: Vec<f64> = if slews.len() == 1 {
            rows[0].clone()
        } else {
            let upper = slews.partition_point(|s| *s < slew).clamp(1, slews.len() - 1);
            let lower = upper - 1;
            let weight = ((slew - slews[lower]) / (slews[upper] - slews[lower])).clamp(0.0, 1.0);
            rows[lower].iter().zip(&rows[upper]).map(|(a, b)| a + weight * (b - a)).collect()
        };
        Shape::from_times(shares, &times).with_context(|| format!("driver waveform at {:.6} ns", slew * 1e9))
    }
}

/// The rising and falling shapes drawn on one pin at its slew.
#[derive(Clone, Debug, PartialEq)]
pub struct PinCopy {
    pub rise: Shape,
    pub fall: Shape,
}

/// The pins of a bench that are driven by copies instead of their buffers.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Copies {
    pub pins: BTreeMap<String, PinCopy>,
}

impl Copies {
    pub fn drives(&self, pin: &str) -> bool {
        self.pins.contains_key(pin)
    }

    /// The source of `pin` for a logic waveform whose edge times are the 50% crossings at
    /// the pin: each edge is the pin's shape for its direction, scaled to `vdd`.
    ///
    /// A slow edge's tail can reach past the start of the pin's next edge, because the shape
    /// runs to within 0.2% of the rail. The next edge then cuts the tail where it starts. An
    /// edge that would start before the previous edge's 50% point is refused.
    pub fn pwl(&self, pin: &str, wave: &Wave, vdd: f64) -> Result<Vec<(f64, f64)>> {
        let copy = self.pins.get(pin).with_context(|| format!("no driver waveform copy for {pin}"))?;
        let volts = |level: bool| if level { vdd } else { 0.0 };
        let mut points = vec![(0.0, volts(wave.start))];
        let mut level = wave.start;
        let mut previous_middle = 0.0;
        for &(time, next) in &wave.edges {
            if next == level {
                bail!("{pin}: edge at {time:e} s does not change the level");
            }
            let shape = if next { &copy.rise } else { &copy.fall };
            let begin = time + shape.points[0].0;
            if begin <= previous_middle {
                bail!("{pin}: the copied edge at {time:e} s starts at {begin:e} s, before the previous edge's 50% point at {previous_middle:e} s");
            }
            while points.len() > 1 && points.last().unwrap().0 >= begin {
                points.pop();
            }
            previous_middle = time;
            for (offset, share) in &shape.points {
                let value = if next { share * vdd } else { (1.0 - share) * vdd };
                points.push((time + offset, value));
            }
            // hold the rail past the shape's last point
            if points.last().unwrap().1 != volts(next) {
                let end = points.last().unwrap().0;
                points.push((end + 1e-12, volts(next)));
            }
            level = next;
        }
        Ok(points)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ramp() -> Shape {
        // 0 to 100% in 40 ps, with a slow last tenth
        Shape::from_times(&[0.0, 0.1, 0.5, 0.9, 1.0], &[0.0, 4e-12, 20e-12, 36e-12, 60e-12]).unwrap()
    }

    #[test]
    fn shape_centres_on_its_half_point() {
        let shape = ramp();
        assert_eq!(shape.points[2], (0.0, 0.5));
        assert_eq!(shape.points[0], (-20e-12, 0.0));
        assert!((shape.points[4].0 - 40e-12).abs() < 1e-24 && shape.points[4].1 == 1.0, "{shape:?}");
        // a half point between two voltages
        let shape = Shape::from_times(&[0.0, 0.4, 0.6, 1.0], &[0.0, 10e-12, 30e-12, 50e-12]).unwrap();
        assert!((shape.points[1].0 + 10e-12).abs() < 1e-24, "{shape:?}");
    }

    #[test]
    fn next_edge_cuts_a_long_tail() {
        // the rise's tail runs to 40 ps past its 50% point, and the fall starts 20 ps before its own
        let fall = Shape::from_times(&[0.0, 0.5, 1.0], &[0.0, 20e-12, 50e-12]).unwrap();
        let copies = Copies { pins: [("D".to_string(), PinCopy { rise: ramp(), fall })].into() };
        let points = copies.pwl("D", &Wave { start: false, edges: vec![(1e-9, true), (1.05e-9, false)] }, 1.8).unwrap();
        assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0), "{points:?}");
        // the rise keeps its points up to 16 ps past 50%, then the fall starts at 1.03 ns from VDD
        let kept: Vec<f64> = points.iter().map(|(t, _)| ((t - 1e-9) * 1e12 * 1e3).round() / 1e3).collect();
        assert_eq!(kept[1..], [-20.0, -16.0, 0.0, 16.0, 30.0, 50.0, 80.0]);
        assert_eq!(points[5].1, 1.8);
    }

    #[test]
    fn bad_waveforms_are_refused() {
        assert!(Shape::from_times(&[0.0, 1.0], &[0.0]).is_err());
        assert!(Shape::from_times(&[0.0, 0.6, 0.5, 1.0], &[0.0, 1e-12, 2e-12, 3e-12]).is_err());
        assert!(Shape::from_times(&[0.0, 0.5, 1.0], &[0.0, 2e-12, 2e-12]).is_err());
        assert!(Shape::from_times(&[0.6, 1.0], &[0.0, 1e-12]).is_err());
    }

    #[test]
    fn slew_interpolation_off_the_rows_and_in_the_last_interval() {
        // three rows whose times all differ; 0.5 shares the half point at the row's middle time
        let slews = [10e-12, 100e-12, 1000e-12];
        let shares = [0.0, 0.5, 1.0];
        let rows = vec![vec![0.0, 10e-12, 30e-12], vec![0.0, 100e-12, 250e-12], vec![0.0, 1000e-12, 2600e-12]];
        // a quarter of the way into the first interval
        let shape = Shape::at_slew(&slews, &shares, &rows, 32.5e-12).unwrap();
        assert!((shape.points[0].0 + 32.5e-12).abs() < 1e-21, "{shape:?}");
        assert!((shape.points[2].0 - (20e-12 + 0.25 * (150e-12 - 20e-12))).abs() < 1e-21, "{shape:?}");
        // in the last interval
        let shape = Shape::at_slew(&slews, &shares, &rows, 550e-12).unwrap();
        assert!((shape.points[0].0 + 550e-12).abs() < 1e-21, "{shape:?}");
        assert!((shape.points[2].0 - (150e-12 + 0.5 * (1600e-12 - 150e-12))).abs() < 1e-21, "{shape:?}");
        // on a row and at the ends
        for (slew, after) in [(100e-12, 150e-12), (1000e-12, 1600e-12), (10e-12, 20e-12)] {
            let shape = Shape::at_slew(&slews, &shares, &rows, slew).unwrap();
            assert!((shape.points[2].0 - after).abs() < 1e-21, "{slew:e}: {shape:?}");
        }
        // outside the table
        assert!(Shape::at_slew(&slews, &shares, &rows, 9e-12).is_err());
        assert!(Shape::at_slew(&slews, &shares, &rows, 1100e-12).is_err());
    }

    #[test]
    fn copies_draw_each_edge_by_its_direction() {
        let fall = Shape::from_times(&[0.0, 0.5, 1.0], &[0.0, 30e-12, 50e-12]).unwrap();
        let copies = Copies { pins: [("CLK".to_string(), PinCopy { rise: ramp(), fall })].into() };
        let wave = Wave { start: false, edges: vec![(1e-9, true), (2e-9, false)] };
        let points = copies.pwl("CLK", &wave, 1.8).unwrap();
        assert_eq!(points[0], (0.0, 0.0));
        // the rise: 50% at 1 ns, 90% 16 ps later
        let at = |time: f64| points.iter().find(|(t, _)| (t - time).abs() < 1e-18).unwrap().1;
        assert!((at(1e-9) - 0.9).abs() < 1e-12);
        assert!((at(1.016e-9) - 1.8 * 0.9).abs() < 1e-12);
        // the fall: 50% at 2 ns, down to 0 V 20 ps later
        assert!((at(2e-9) - 0.9).abs() < 1e-12);
        assert_eq!(points.last().unwrap().1, 0.0);
        assert!(points.windows(2).all(|pair| pair[1].0 > pair[0].0));
        // an edge that starts before the previous edge's 50% point, a pin with no copy and an
        // edge that keeps its level are refused
        assert!(copies.pwl("CLK", &Wave { start: false, edges: vec![(1e-9, true), (1.015e-9, false)] }, 1.8).is_err());
        assert!(copies.pwl("D", &wave, 1.8).is_err());
        assert!(copies.pwl("CLK", &Wave { start: true, edges: vec![(1e-9, true)] }, 1.8).is_err());
    }
}
