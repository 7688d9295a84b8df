// The Liberty's own drive: constraints searched again with the clock and the constrained pin
// driven by copies of the written driver waveforms instead of the kit buffers.
use crate::bench::copy::{Copies, PinCopy, Shape};
use crate::bench::deck::Rung;
use crate::bench::drive::Calibration;
use crate::bench::Context;
use crate::cells::{CellSpec, ConstraintArc, ConstraintSpec};
use crate::liberty::{Cell, Library};
use crate::measure::characterise::{constraint_driven, Drives, Grid};
use crate::measure::flop::Style;
use crate::spice::Edge;
use anyhow::{bail, Context as _, Result};
use serde::Serialize;

/// Largest difference between the copy-driven and the buffer-driven constraint (ns).
pub const DRIVE_BOUND_NS: f64 = 0.5e-3;

/// One constraint point searched through the buffers and through the copies, in one style.
#[derive(Clone, Debug, Serialize)]
pub struct DriveCheck {
    pub cell: String,
    pub arc: String,
    pub table: String,
    pub x: f64,
    pub y: f64,
    pub buffered_ns: f64,
    pub copied_ns: f64,
    /// the table is left out of the Liberty and listed in signoff/pending as a miss
    pub listed: bool,
}

impl DriveCheck {
    /// The copies less the buffers: positive where the Liberty's drive needs the larger value
    pub fn error_ns(&self) -> f64 {
        self.copied_ns - self.buffered_ns
    }
    pub fn passes(&self) -> bool {
        self.error_ns().abs() <= DRIVE_BOUND_NS
    }
}

/// The point a table is checked at: its smallest related slew and its largest constrained
/// slew, where the data edge's shape counts most against a sharp clock.
pub fn drive_point(index_1: &[f64], index_2: &[f64]) -> Result<(f64, f64)> {
    match (index_1.first(), index_2.last()) {
        (Some(x), Some(y)) => Ok((*x, *y)),
        _ => bail!("a table with an empty index has no drive point"),
    }
}

/// The cell's written waveform for one direction at a slew (ns).
pub fn written_shape(library: &Library, cell: &Cell, edge: Edge, slew_ns: f64) -> Result<Shape> {
    let name = match edge {
        Edge::Rise => cell.driver_waveform_rise.as_deref(),
        Edge::Fall => cell.driver_waveform_fall.as_deref(),
    }
    .with_context(|| format!("{} names no driver waveform for {edge:?} edges", cell.name))?;
    let waveform = library.waveforms.iter().find(|w| w.name == name).with_context(|| format!("{} names driver waveform {name}, which the library does not hold", cell.name))?;
    let slews: Vec<f64> = waveform.slews.iter().map(|s| s * 1e-9).collect();
    let rows: Vec<Vec<f64>> = waveform.times.iter().map(|row| row.iter().map(|t| t * 1e-9).collect()).collect();
    Shape::at_slew(&slews, &waveform.voltages, &rows, slew_ns * 1e-9).with_context(|| format!("driver waveform {name}"))
}

/// Copies of the written waveforms on each pin at its slew (ns).
pub fn copies(library: &Library, cell: &Cell, pins: &[(&str, f64)]) -> Result<Copies> {
    let mut out = Copies::default();
    for (pin, slew) in pins {
        let copy = PinCopy { rise: written_shape(library, cell, Edge::Rise, *slew)?, fall: written_shape(library, cell, Edge::Fall, *slew)? };
        out.pins.insert(pin.to_string(), copy);
    }
    Ok(out)
}

/// The calibration a copy-driven pin stands on: the copy rung, no shaping capacitor, and no
/// delay, because the source sits at the pin.
pub fn copy_calibration(pin: &str, edge: Edge, slew_ns: f64) -> Calibration {
    Calibration { pin: pin.into(), edge, target: slew_ns * 1e-9, rung: Rung::Copy, shaping: 0.0, slew: slew_ns * 1e-9, delay: 0.0, shape: Vec::new(), runs: 0 }
}

/// The constraint at (x, y) ns with the clock and the constrained pin driven by copies of the
/// written waveforms; each run places its edges by the crossings it measures at the pins, as
/// the buffer-driven search does.
#[allow(clippy::too_many_arguments)]
pub fn copied_constraint(ctx: &Context, library: &Library, cell: &Cell, spec: &CellSpec, c: &ConstraintSpec, arc: &ConstraintArc, grid: &Grid, x: f64, y: f64, guess: Option<f64>, style: Style) -> Result<f64> {
    let copies = copies(library, cell, &[(c.related_pin.as_str(), x), (c.pin.as_str(), y)])?;
    let clock = copy_calibration(&c.related_pin, Edge::Rise, x);
    let data = copy_calibration(&c.pin, Edge::from(arc.edge), y);
    Ok(constraint_driven(ctx, spec, c, arc, grid, (&clock, &data, Some(&copies)), guess, style, None)?.liberty)
}

/// The same point through the kit buffers, in the same style.
#[allow(clippy::too_many_arguments)]
pub fn buffered_constraint(ctx: &Context, spec: &CellSpec, c: &ConstraintSpec, arc: &ConstraintArc, grid: &Grid, drives: &Drives, x: f64, y: f64, guess: Option<f64>, style: Style) -> Result<f64> {
    let clock = drives.get(&c.related_pin, Edge::Rise, x)?;
    let data = drives.get(&c.pin, Edge::from(arc.edge), y)?;
    Ok(constraint_driven(ctx, spec, c, arc, grid, (&clock, &data, None), guess, style, None)?.liberty)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::DriverWaveform;

    fn check(buffered: f64, copied: f64) -> DriveCheck {
        DriveCheck { cell: "c".into(), arc: "D/setup_rising".into(), table: "fall_constraint".into(), x: 0.01, y: 1.5, buffered_ns: buffered, copied_ns: copied, listed: false }
    }

    #[test]
    fn bound_just_inside_and_just_past_in_both_directions() {
        assert!(check(0.3710, 0.3710 + 0.49e-3).passes());
        assert!(!check(0.3710, 0.3710 + 0.51e-3).passes());
        assert!(check(0.3710, 0.3710 - 0.49e-3).passes());
        assert!(!check(0.3710, 0.3710 - 0.51e-3).passes());
        assert!((check(-0.0631, -0.0655).error_ns() + 2.4e-3).abs() < 1e-12);
    }

    #[test]
    fn drive_point_takes_the_fastest_clock_and_the_slowest_data() {
        assert_eq!(drive_point(&[0.01, 0.5, 1.5], &[0.01, 0.2, 1.5]).unwrap(), (0.01, 1.5));
        assert!(drive_point(&[], &[0.01]).is_err());
        assert!(drive_point(&[0.01], &[]).is_err());
    }

    fn library() -> (Library, Cell) {
        let waveform = |name: &str, scale: f64| DriverWaveform { name: name.into(), slews: vec![0.01, 1.5], voltages: vec![0.0, 0.5, 1.0], times: vec![vec![0.0, 0.01 * scale, 0.03 * scale], vec![0.0, 1.0 * scale, 2.6 * scale]] };
        let cell = Cell { name: "sky130_fd_sc_hd__dfxtp_2".into(), area: 1.0, pg_pins: Vec::new(), ff: None, driver_waveform_rise: Some("up".into()), driver_waveform_fall: Some("down".into()), pins: Vec::new(), test_cell: None };
        (Library { name: "l".into(), comment: Vec::new(), waveforms: vec![waveform("up", 1.0), waveform("down", 1.2)], cells: vec![cell.clone()] }, cell)
    }

    #[test]
    fn written_shapes_follow_the_cell_names() {
        let (library, cell) = library();
        let rise = written_shape(&library, &cell, Edge::Rise, 1.5).unwrap();
        let fall = written_shape(&library, &cell, Edge::Fall, 1.5).unwrap();
        assert!((rise.points[0].0 + 1.0e-9).abs() < 1e-18, "{rise:?}");
        assert!((fall.points[0].0 + 1.2e-9).abs() < 1e-18, "{fall:?}");
        let pins = copies(&library, &cell, &[("CLK", 0.01), ("D", 1.5)]).unwrap();
        assert!(pins.drives("CLK") && pins.drives("D") && !pins.drives("RESET_B"));
    }

    #[test]
    fn a_missing_waveform_or_slew_fails() {
        let (library, mut cell) = library();
        assert!(written_shape(&library, &cell, Edge::Rise, 1.6).is_err());
        cell.driver_waveform_fall = Some("nowhere".into());
        let error = format!("{:#}", written_shape(&library, &cell, Edge::Fall, 1.0).unwrap_err());
        assert!(error.contains("nowhere"), "{error}");
        cell.driver_waveform_rise = None;
        assert!(written_shape(&library, &cell, Edge::Rise, 1.0).is_err());
    }
}
