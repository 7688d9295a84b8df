// Input pin capacitance: charge over swing from an ideal ramp on the pin.
use crate::bench::deck::{fill, node, pad, pwl_text, Netlists};
use crate::bench::run::Point;
use crate::bench::timeline::Wave;
use crate::bench::Context;
use crate::kit::{self, Direction, SUPPORT_CELLS};
use crate::spice::{probe::Full, AlterValue, Edge, Tran};
use anyhow::{bail, Context as _, Result};
use serde::{Deserialize, Serialize};

/// Ramp of the source on the pin (rail to rail).
const RAMP_START: f64 = 0.2e-9;
const SETTLE: f64 = 1.0e-9;

#[derive(Clone, Copy, Debug, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    /// F
    pub rise: f64,
    pub fall: f64,
}

impl PinCapacitance {
    pub fn mean(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

/// Charge drawn through the source over one edge, divided by the swing.
pub fn pin_capacitance(ctx: &Context, cell: &str, pin: &str) -> Result<PinCapacitance> {
    let point = bench(ctx, cell, pin)?;
    let vdd = ctx.thresholds.vdd;
    let current = format!("vsource_{}#branch", node(pin));
    let fall_at = RAMP_START + SETTLE;
    ctx.simulate_point(&point, &mut Full, "input capacitance, charge over swing", |trace| {
        let charge = |from: f64, to: f64| trace.integral(&current, from, to);
        let rise = charge(RAMP_START - 0.1e-9, fall_at - 0.1e-9)?.abs() / vdd;
        let fall = charge(fall_at - 0.1e-9, fall_at + SETTLE)?.abs() / vdd;
        trace.cross(&node(pin), vdd / 2.0, Edge::Rise, 0.0, 1).context("pin never rises")?;
        Ok(PinCapacitance { rise, fall })
    })
}

/// The bench of one pin: every output open, every other input held low. Directions come from
/// the kit's LEF, because a support cell has no statement in cells.toml.
pub fn bench(ctx: &Context, cell: &str, pin: &str) -> Result<Point> {
    if !ctx.catalogue.cell.iter().any(|c| c.name == cell) && !SUPPORT_CELLS.contains(&cell) {
        bail!("cell {cell} is neither in cells.toml nor a support cell ({})", SUPPORT_CELLS.join(", "));
    }
    let netlists = ctx.netlists(cell)?;
    let pins = ctx.kit.pins(cell)?;
    let direction = |name: &str| pins.iter().find(|p| p.name == name).map(|p| p.direction);
    if direction(pin) != Some(Direction::Input) {
        bail!("{cell} pin {pin} is not an input in the kit's LEF");
    }

    // ports in .subckt order
    let mut dut_ports = Vec::new();
    let mut held = String::new();
    for port in kit::ports(&netlists.dut)? {
        let name = match port.as_str() {
            "VGND" | "VNB" => "0".to_string(),
            "VPWR" | "VPB" => "vpwr".to_string(),
            p if p == pin => node(p),
            p => match direction(p) {
                Some(Direction::Output) => format!("{}_open", node(p)),
                Some(Direction::Input) => {
                    held.push_str(&format!("vheld_{0} {0}_held 0 0\n", node(p)));
                    format!("{}_held", node(p))
                }
                Some(Direction::Inout) => bail!("{cell} port {p} is an inout that is not a supply"),
                None => bail!("{cell} port {p} is not a pin of the kit's LEF"),
            },
        };
        dut_ports.push(name);
    }

    let vdd = ctx.thresholds.vdd;
    let fall_at = RAMP_START + SETTLE;
    let wave = Wave { start: false, edges: vec![(RAMP_START, true), (fall_at, false)] };
    let source = pad(&wave.pwl(vdd)?)?;
    let source_name = format!("vsource_{}", node(pin));
    let tran = Tran { step: 1e-12, stop: fall_at + SETTLE, max_step: 10e-12, coarse: None };
    let saves = format!("i({source_name}) v({})", node(pin));
    let deck = fill(
        &ctx.templates.input_capacitance,
        &[
            ("cell", cell.to_string()),
            ("pin", node(pin)),
            ("models", ctx.model_section.clone()),
            ("subckts", subckts(&netlists)),
            ("temperature", format!("{}", ctx.corner.temperature)),
            ("options", "noinit".into()),
            ("vdd", format!("{vdd}")),
            ("pwl", pwl_text(&source)),
            ("dut_ports", dut_ports.join(" ")),
            ("saves", saves),
            ("analysis", format!(".{}", tran.line())),
        ],
    )?;
    let deck = deck.replace("xdut ", &format!("{held}xdut "));
    Ok(Point {
        bench: format!("{cell} input capacitance {pin}"),
        deck,
        changes: vec![(source_name.clone(), AlterValue::Pwl(source))],
        watch: vec![format!("{source_name}#branch"), node(pin)],
        tran,
    })
}

fn subckts(netlists: &Netlists) -> String {
    format!("{}{}", netlists.dut, netlists.support)
}
