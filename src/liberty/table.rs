// Lookup tables and their interpolation.
use serde::{Deserialize, Serialize};

/// A Liberty lookup table in library units (ns, pF). A one-axis table has an empty index_2
/// and one value per row.
#[derive(Clone, Debug, Serialize, Deserialize, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i1][i2]; a one-axis table has rows of length 1
    pub values: Vec<Vec<f64>>,
}

/// Decimals of a written index value, the same as the kit writes its own indices.
const INDEX_DECIMALS: i32 = 10;

/// An index value as it is written: rounded to ten decimals. A kit value, read from the
/// kit's ten-decimal text, comes back bit for bit, and an added one (0.025, a refined
/// midpoint, a slew converted from seconds) loses the float noise of its arithmetic.
pub fn index_value(value: f64) -> f64 {
    let scale = 10f64.powi(INDEX_DECIMALS);
    let rounded = (value * scale).round() / scale;
    // no negative zero
    if rounded == 0.0 {
        0.0
    } else {
        rounded
    }
}

/// The interval of `axis` that `x` falls in or, outside the axis, the end interval,
/// with the fraction of the way across it (below 0 or above 1 when extrapolating).
fn locate(axis: &[f64], x: f64) -> (usize, f64) {
    if axis.len() < 2 {
        return (0, 0.0);
    }
    let mut low = 0;
    while low + 2 < axis.len() && x > axis[low + 1] {
        low += 1;
    }
    let span = axis[low + 1] - axis[low];
    (low, (x - axis[low]) / span)
}

impl Table {
    /// Bilinear interpolation inside the table and linear extrapolation from the end
    /// intervals outside it, as OpenSTA does.
    pub fn at(&self, x: f64, y: f64) -> f64 {
        let (i, fx) = locate(&self.index_1, x);
        if self.index_2.len() < 2 {
            let v0 = self.values[i][0];
            if self.index_1.len() < 2 {
                return v0;
            }
            let v1 = self.values[i + 1][0];
            return v0 + fx * (v1 - v0);
        }
        let (j, fy) = locate(&self.index_2, y);
        if self.index_1.len() < 2 {
            let row = &self.values[0];
            return row[j] + fy * (row[j + 1] - row[j]);
        }
        let v00 = self.values[i][j];
        let v01 = self.values[i][j + 1];
        let v10 = self.values[i + 1][j];
        let v11 = self.values[i + 1][j + 1];
        (1.0 - fx) * (1.0 - fy) * v00 + (1.0 - fx) * fy * v01 + fx * (1.0 - fy) * v10 + fx * fy * v11
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    // corners all differ, axes unevenly spaced
    fn table() -> Table {
        Table {
            index_1: vec![0.01, 0.5, 1.5],
            index_2: vec![0.001, 0.01, 0.1],
            values: vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 11.0], vec![7.0, 13.0, 29.0]],
        }
    }

    #[test]
    fn index_values_lose_float_noise() {
        assert_eq!(index_value(0.084375 + 0.5 * (0.203125 - 0.084375)), 0.14375);
        assert_eq!(index_value(0.025e-9 * 1e9), 0.025);
        assert_eq!(index_value(1.5e-9 * 1e9), 1.5);
        assert_eq!(index_value(0.5 * (0.025 + 0.0531329)), 0.03906645);
        assert_eq!(index_value(-1e-12).to_bits(), 0f64.to_bits());
    }

    #[test]
    fn kit_index_values_pass_through() {
        for text in ["0.0100000000", "0.0230506000", "0.0230505800", "0.0531329300", "0.6507428000", "1.5000000000"] {
            let value: f64 = text.parse().unwrap();
            assert_eq!(index_value(value).to_bits(), value.to_bits(), "{text}");
        }
        for text in ["0.0005000000", "0.0014545500", "0.0013092120", "0.0034280750", "0.1611428000", "0.3030490000"] {
            let value: f64 = text.parse().unwrap();
            assert_eq!(index_value(value).to_bits(), value.to_bits(), "{text}");
        }
    }

    #[test]
    fn index_values_round_at_the_tenth_decimal() {
        // just below and just above half a unit of the last decimal
        assert_eq!(index_value(0.12345678904), 0.1234567890);
        assert_eq!(index_value(0.12345678906), 0.1234567891);
        assert_eq!(index_value(1.00000000004), 1.0);
        assert_eq!(index_value(1.00000000006), 1.0000000001);
    }

    #[test]
    fn grid_points_are_exact() {
        let t = table();
        for (i, x) in t.index_1.iter().enumerate() {
            for (j, y) in t.index_2.iter().enumerate() {
                assert_eq!(t.at(*x, *y), t.values[i][j]);
            }
        }
    }

    #[test]
    fn off_grid_both_axes_first_interval() {
        let t = table();
        // x a quarter of the way 0.01..0.5, y 0.3 of 0.001..0.01
        let x = 0.01 + 0.25 * 0.49;
        let y = 0.001 + 0.3 * 0.009;
        let expected = 0.75 * 0.7 * 1.0 + 0.75 * 0.3 * 2.0 + 0.25 * 0.7 * 3.0 + 0.25 * 0.3 * 5.0;
        assert!((t.at(x, y) - expected).abs() < 1e-12);
    }

    #[test]
    fn off_grid_last_interval_both_axes() {
        let t = table();
        let x = 0.5 + 0.6 * 1.0;
        let y = 0.01 + 0.2 * 0.09;
        let expected = 0.4 * 0.8 * 5.0 + 0.4 * 0.2 * 11.0 + 0.6 * 0.8 * 13.0 + 0.6 * 0.2 * 29.0;
        assert!((t.at(x, y) - expected).abs() < 1e-12);
    }

    #[test]
    fn extrapolates_from_end_intervals() {
        let t = table();
        // beyond the last x, on the first y
        let x = 2.5;
        let expected = 3.0 + (x - 0.5) / 1.0 * (7.0 - 3.0);
        assert!((t.at(x, 0.001) - expected).abs() < 1e-12);
        // below the first y, on the first x
        let y = 0.0;
        let expected = 1.0 + (y - 0.001) / 0.009 * (2.0 - 1.0);
        assert!((t.at(0.01, y) - expected).abs() < 1e-12);
    }

    #[test]
    fn one_axis() {
        let t = Table { index_1: vec![0.01, 0.5, 1.5], index_2: vec![], values: vec![vec![0.2], vec![0.8], vec![2.5]] };
        let x = 0.5 + 0.7;
        assert!((t.at(x, 0.0) - (0.8 + 0.7 * 1.7)).abs() < 1e-12);
    }
}
