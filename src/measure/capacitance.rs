// Input pin capacitance: charge over swing from an ideal ramp on the pin.
use crate::bench::deck::{fill, node, number, pad, pwl_text, Netlists};
use crate::bench::run::Point;
use crate::bench::timeline::Wave;
use crate::bench::Context;
use crate::kit;
use crate::spice::{probe::Full, AlterValue, Edge, Tran};
use anyhow::{Context as _, Result};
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

/// Charge drawn through the source over one edge, divided by the swing. Other inputs are held low.
pub fn pin_capacitance(ctx: &Context, cell: &str, pin: &str) -> Result<PinCapacitance> {
    let netlists = ctx.netlists(cell)?;
    let ports = kit::ports(&netlists.dut)?;
    let vdd = ctx.thresholds.vdd;
    let dut_ports: Vec<String> = ports
        .iter()
        .map(|p| match p.as_str() {
            "VGND" | "VNB" => "0".to_string(),
            "VPWR" | "VPB" => "vpwr".to_string(),
            p if p == pin => node(p),
            p if ctx.catalogue.get(cell).map(|c| c.outputs.iter().any(|o| o == p)).unwrap_or(false) => format!("{}_open", node(p)),
            p => format!("{}_held", node(p)),
        })
        .collect();
    let mut held = String::new();
    for p in &ports {
        if !["VGND", "VNB", "VPWR", "VPB"].contains(&p.as_str()) && p != pin && !dut_ports.iter().any(|d| d == &format!("{}_open", node(p))) {
            held.push_str(&format!("vheld_{0} {0}_held 0 0\n", node(p)));
        }
    }
    let rise_at = RAMP_START;
    let fall_at = rise_at + SETTLE;
    let wave = Wave { start: false, edges: vec![(rise_at, true), (fall_at, false)] };
    let source = pad(&wave.pwl(vdd)?)?;
    let source_name = format!("vsource_{}", node(pin));
    let tran = Tran { step: 1e-12, stop: fall_at + SETTLE, max_step: 10e-12 };
    let saves = format!("i({source_name}) v({})", node(pin));
    let deck = fill(
        &ctx.templates.input_capacitance,
        &[
            ("cell", cell.to_string()),
            ("pin", node(pin)),
            ("models", ctx.kit.models().display().to_string()),
            ("section", ctx.corner.process.clone()),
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
    let current = format!("{source_name}#branch");
    let point = Point {
        bench: format!("{cell} input capacitance {pin}"),
        deck,
        changes: vec![(source_name.clone(), AlterValue::Pwl(source))],
        watch: vec![current.clone(), node(pin)],
        tran,
    };
    let _ = number;
    ctx.simulate_point(&point, &mut Full, "input capacitance, charge over swing", |trace| {
        let charge = |from: f64, to: f64| trace.integral(&current, from, to);
        let rise = charge(rise_at - 0.1e-9, fall_at - 0.1e-9)?.abs() / vdd;
        let fall = charge(fall_at - 0.1e-9, fall_at + SETTLE)?.abs() / vdd;
        trace.cross(&node(pin), vdd / 2.0, Edge::Rise, 0.0, 1).context("pin never rises")?;
        Ok(PinCapacitance { rise, fall })
    })
}

fn subckts(netlists: &Netlists) -> String {
    format!("{}{}", netlists.dut, netlists.support)
}
