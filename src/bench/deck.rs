// Deck templates filled in for one bench and one point.
use crate::kit::{self, Kit};
use crate::measure::characterise::LOAD_BUFFER;
use crate::spice::{AlterValue, Tran};
use anyhow::{bail, Context as _, Result};
use serde::{Deserialize, Serialize};
use std::collections::BTreeMap;
use std::path::Path;

/// Every PWL source has this many points, so that `alter` always sends a vector of one length.
pub const PWL_POINTS: usize = 32;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Rung {
    Inv1,
    Inv4,
    Inv16,
}

impl Rung {
    /// Weakest first.
    pub const LADDER: [Rung; 3] = [Rung::Inv1, Rung::Inv4, Rung::Inv16];

    pub fn cell(self) -> &'static str {
        match self {
            Rung::Inv1 => "sky130_fd_sc_hd__inv_1",
            Rung::Inv4 => "sky130_fd_sc_hd__inv_4",
            Rung::Inv16 => "sky130_fd_sc_hd__inv_16",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum LoadStyle {
    /// a kit buf_1 input plus a capacitor
    Buffered,
    /// a plain capacitor, for loads below the buf_1 input capacitance
    Plain,
}

/// The circuit of one bench: what `alter` cannot change.
#[derive(Clone, Debug, PartialEq, Eq, Hash, Serialize, Deserialize)]
pub struct BenchSpec {
    pub cell: String,
    pub rungs: BTreeMap<String, Rung>,
    pub loads: BTreeMap<String, LoadStyle>,
    /// internal nodes watched by the probe, as in the kit netlist
    pub storage: Vec<String>,
    /// internal nodes and the levels they are given by .nodeset at the operating point
    pub initial: Vec<(String, bool)>,
}

impl BenchSpec {
    pub fn id(&self) -> String {
        let rungs: Vec<String> = self.rungs.iter().map(|(p, r)| format!("{p}={r:?}")).collect();
        let loads: Vec<String> = self.loads.iter().map(|(p, l)| format!("{p}={l:?}")).collect();
        let initial: Vec<String> = self.initial.iter().map(|(n, l)| format!("{n}={}", u8::from(*l))).collect();
        format!("{} {} {} storage={} initial={}", self.cell, rungs.join(","), loads.join(","), self.storage.join(","), initial.join(","))
    }

    /// Vectors the probe watches, in a fixed order.
    pub fn watch(&self) -> Vec<String> {
        let mut names: Vec<String> = Vec::new();
        for pin in self.rungs.keys() {
            names.push(node(pin));
            names.push(format!("source_{}", node(pin)));
        }
        for pin in self.loads.keys() {
            names.push(node(pin));
        }
        for n in &self.storage {
            names.push(format!("xdut.{}", n.to_lowercase()));
        }
        names.push("vdut#branch".into());
        names
    }
}

/// Values that change from point to point.
#[derive(Clone, Debug, PartialEq)]
pub struct Values {
    /// source waveform per input pin, (s, V)
    pub sources: BTreeMap<String, Vec<(f64, f64)>>,
    /// shaping capacitor per input pin (F)
    pub shaping: BTreeMap<String, f64>,
    /// load capacitor per output (F)
    pub loads: BTreeMap<String, f64>,
    pub tran: Tran,
}

pub fn node(pin: &str) -> String {
    pin.to_lowercase()
}

#[derive(Clone, Debug)]
pub struct Templates {
    pub cell: String,
    pub driver: String,
    pub load_buffered: String,
    pub load_plain: String,
    pub input_capacitance: String,
}

impl Templates {
    pub fn read(folder: &Path) -> Result<Templates> {
        let read = |name: &str| std::fs::read_to_string(folder.join(name)).with_context(|| format!("reading bench template {}", folder.join(name).display()));
        Ok(Templates {
            cell: read("cell.sp")?,
            driver: read("driver.sp")?,
            load_buffered: read("load_buffered.sp")?,
            load_plain: read("load_plain.sp")?,
            input_capacitance: read("input_capacitance.sp")?,
        })
    }
}

/// Replaces every {name}; a placeholder left unfilled is an error.
pub fn fill(template: &str, values: &[(&str, String)]) -> Result<String> {
    // one pass over the template, so braces inside a filled value (a model section) stay as they are
    let mut text = String::with_capacity(template.len());
    let mut rest = template;
    while let Some(start) = rest.find('{') {
        text.push_str(&rest[..start]);
        let after = &rest[start + 1..];
        let end = after.find('}').with_context(|| format!("bench template has an unclosed placeholder at {:?}", &rest[start..rest.len().min(start + 20)]))?;
        let name = &after[..end];
        let (_, value) = values.iter().find(|(known, _)| *known == name).with_context(|| format!("bench template leaves {{{name}}} unfilled"))?;
        text.push_str(value);
        rest = &after[end + 1..];
    }
    text.push_str(rest);
    Ok(text)
}

pub fn number(value: f64) -> String {
    format!("{value:.6e}")
}

pub fn pwl_text(points: &[(f64, f64)]) -> String {
    points.iter().map(|(t, v)| format!("{} {}", number(*t), number(*v))).collect::<Vec<_>>().join(" ")
}

/// Pads a PWL to PWL_POINTS by holding its last value.
pub fn pad(points: &[(f64, f64)]) -> Result<Vec<(f64, f64)>> {
    if points.is_empty() || points.len() > PWL_POINTS {
        bail!("a source waveform has {} points; 1 to {PWL_POINTS} are allowed", points.len());
    }
    for pair in points.windows(2) {
        if pair[1].0 <= pair[0].0 {
            bail!("source waveform times must rise: {:e} then {:e}", pair[0].0, pair[1].0);
        }
    }
    let mut out = points.to_vec();
    let (last_time, last_value) = *points.last().unwrap();
    while out.len() < PWL_POINTS {
        let k = (out.len() - points.len() + 1) as f64;
        out.push((last_time + k * 1e-9, last_value));
    }
    Ok(out)
}

pub struct Netlists {
    pub dut: String,
    pub support: String,
}

impl Netlists {
    pub fn read(kit: &Kit, cell: &str) -> Result<Netlists> {
        let dut = super::netlist::dut_subckt(kit, cell)?;
        let mut support = String::new();
        for c in bench_support() {
            if c != cell {
                support.push_str(&kit.subckt(c)?);
            }
        }
        Ok(Netlists { dut, support })
    }
}

/// The support cells a cell bench instantiates: the driver rungs and the load buffer. The
/// path chain and mapping cells are left out of the decks, because no bench uses them.
fn bench_support() -> impl Iterator<Item = &'static str> {
    kit::SUPPORT_CELLS.into_iter().filter(|c| *c == LOAD_BUFFER || Rung::LADDER.iter().any(|rung| rung.cell() == *c))
}

pub struct Frame<'a> {
    pub templates: &'a Templates,
    pub netlists: &'a Netlists,
    /// the model section in place of `.lib`, as Kit::model_section gives it
    pub models: String,
    pub corner: String,
    pub temperature: f64,
    pub vdd: f64,
}

/// The DUT instance's nodes in its port order: supplies by name, signals by pin.
fn dut_ports(subckt: &str) -> Result<String> {
    let ports = kit::ports(subckt)?;
    Ok(ports
        .iter()
        .map(|p| match p.as_str() {
            "VGND" | "VNB" => "0".to_string(),
            "VPWR" | "VPB" => "vdut".to_string(),
            other => node(other),
        })
        .collect::<Vec<_>>()
        .join(" "))
}

impl Frame<'_> {
    /// The whole deck of a bench at one point.
    pub fn render(&self, spec: &BenchSpec, values: &Values) -> Result<String> {
        let mut drivers = String::new();
        for (pin, rung) in &spec.rungs {
            let source = values.sources.get(pin).with_context(|| format!("no source waveform for {pin}"))?;
            let shaping = values.shaping.get(pin).with_context(|| format!("no shaping capacitor for {pin}"))?;
            drivers.push_str(&fill(
                &self.templates.driver,
                &[("pin", node(pin)), ("pwl", pwl_text(&pad(source)?)), ("rung", rung.cell().into()), ("shaping", number(*shaping))],
            )?);
        }
        let mut loads = String::new();
        for (pin, style) in &spec.loads {
            let load = values.loads.get(pin).with_context(|| format!("no load for {pin}"))?;
            let template = match style {
                LoadStyle::Buffered => &self.templates.load_buffered,
                LoadStyle::Plain => &self.templates.load_plain,
            };
            loads.push_str(&fill(template, &[("pin", node(pin)), ("load", number(*load))])?);
        }
        let mut loads = loads;
        if !spec.initial.is_empty() {
            let sets: Vec<String> = spec.initial.iter().map(|(n, level)| format!("v(xdut.{})={}", n.to_lowercase(), if *level { self.vdd } else { 0.0 })).collect();
            loads.push_str(&format!(".nodeset {}\n", sets.join(" ")));
        }
        let saves = spec.watch().iter().map(|n| match n.strip_suffix("#branch") { Some(source) => format!("i({source})"), None => format!("v({n})") }).collect::<Vec<_>>().join(" ");
        fill(
            &self.templates.cell,
            &[
                ("cell", spec.cell.clone()),
                ("corner", self.corner.clone()),
                ("models", self.models.clone()),
                ("subckts", format!("{}{}", self.netlists.dut, self.netlists.support)),
                ("temperature", format!("{}", self.temperature)),
                ("options", "noinit".into()),
                ("vdd", format!("{}", self.vdd)),
                ("drivers", drivers),
                ("dut_ports", dut_ports(&self.netlists.dut)?),
                ("loads", loads),
                ("saves", saves),
                ("analysis", format!("{}.{}", values.tran.schedule(), values.tran.line())),
            ],
        )
    }
}

/// The `alter` commands that turn a loaded bench into this point.
pub fn alters(spec: &BenchSpec, values: &Values) -> Result<Vec<(String, AlterValue)>> {
    let mut out = Vec::new();
    for pin in spec.rungs.keys() {
        let source = values.sources.get(pin).with_context(|| format!("no source waveform for {pin}"))?;
        out.push((format!("vsource_{}", node(pin)), AlterValue::Pwl(pad(source)?)));
        out.push((format!("cshape_{}", node(pin)), AlterValue::Scalar(values.shaping[pin])));
    }
    for pin in spec.loads.keys() {
        let load = values.loads.get(pin).with_context(|| format!("no load for {pin}"))?;
        out.push((format!("cload_{}", node(pin)), AlterValue::Scalar(*load)));
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fill_names_an_unfilled_placeholder() {
        assert_eq!(fill("a {x} b", &[("x", "1".into())]).unwrap(), "a 1 b");
        let error = fill("a {x} {y}", &[("x", "1".into())]).unwrap_err().to_string();
        assert!(error.contains("{y}"), "{error}");
        assert_eq!(fill("{x} {y}", &[("x", "{y}".into()), ("y", "2".into())]).unwrap(), "{y} 2");
        assert!(fill("a {x", &[("x", "1".into())]).is_err());
    }

    #[test]
    fn pad_holds_the_last_value() {
        let p = pad(&[(0.0, 0.0), (1e-9, 1.8)]).unwrap();
        assert_eq!(p.len(), PWL_POINTS);
        assert_eq!(p[PWL_POINTS - 1].1, 1.8);
        assert!(p.windows(2).all(|w| w[1].0 > w[0].0));
        assert!(pad(&[]).is_err());
        assert!(pad(&[(1e-9, 0.0), (1e-9, 1.0)]).is_err());
        assert!(pad(&vec![(0.0, 0.0); PWL_POINTS + 1]).is_err());
    }

    #[test]
    fn benches_take_their_cells_from_the_support_list() {
        let cells: Vec<&str> = bench_support().collect();
        assert_eq!(cells, ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__inv_16", "sky130_fd_sc_hd__buf_1"]);
        for rung in Rung::LADDER {
            assert!(cells.contains(&rung.cell()), "{rung:?}");
        }
        let load = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/load_buffered.sp")).unwrap();
        assert!(load.contains(&format!(" {LOAD_BUFFER}\n")), "{load}");
    }

    #[test]
    fn ports_map_supplies() {
        let s = ".subckt sky130_fd_sc_hd__dfxtp_2 CLK D VGND VNB VPB VPWR Q\n.ends\n";
        assert_eq!(dut_ports(s).unwrap(), "clk d 0 0 vdut vdut q");
    }
}
