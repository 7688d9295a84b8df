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
/// libngspice 45 reads the first 1,023 characters of an `alter` command and holds the rest of
/// a PWL vector at the last value it read, without a word. A command must stay below this.
pub const ALTER_CHARACTERS: usize = 1000;
/// A copied waveform is drawn point by point, so it is split over this many PWL sources in
/// series, each of PWL_POINTS points.
pub const COPY_SOURCES: usize = 12;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord, Serialize, Deserialize)]
pub enum Rung {
    Inv1,
    Inv4,
    Inv16,
    /// no buffer: an ideal source at the pin draws the Liberty's driver waveform
    Copy,
}

impl Rung {
    /// Weakest first.
    pub const LADDER: [Rung; 3] = [Rung::Inv1, Rung::Inv4, Rung::Inv16];

    pub fn cell(self) -> &'static str {
        match self {
            Rung::Inv1 => "sky130_fd_sc_hd__inv_1",
            Rung::Inv4 => "sky130_fd_sc_hd__inv_4",
            Rung::Inv16 => "sky130_fd_sc_hd__inv_16",
            Rung::Copy => "copy",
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
    pub copy: String,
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
            copy: read("copy.sp")?,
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
    pad_to(points, PWL_POINTS)
}

/// Pads a PWL to `count` points by holding its last value.
pub fn pad_to(points: &[(f64, f64)], count: usize) -> Result<Vec<(f64, f64)>> {
    if points.is_empty() || points.len() > count {
        bail!("a source waveform has {} points; 1 to {count} are allowed", points.len());
    }
    for pair in points.windows(2) {
        if pair[1].0 <= pair[0].0 {
            bail!("source waveform times must rise: {:e} then {:e}", pair[0].0, pair[1].0);
        }
    }
    let mut out = points.to_vec();
    let (last_time, last_value) = *points.last().unwrap();
    while out.len() < count {
        let k = (out.len() - points.len() + 1) as f64;
        out.push((last_time + k * 1e-9, last_value));
    }
    Ok(out)
}

/// Name of the `index`th source in series on a copied pin.
fn copy_source(node: &str, index: usize) -> String {
    if index == 0 {
        format!("vsource_{node}")
    } else {
        format!("vpart{index}_{node}")
    }
}

/// A vector that libngspice reads whole in `alter`, measured as the session writes the command.
fn fits_alter(name: &str, points: Vec<(f64, f64)>) -> Result<Vec<(f64, f64)>> {
    let pairs: Vec<String> = points.iter().map(|(time, value)| format!("{time:e} {value:e}")).collect();
    let characters = format!("alter @{name}[pwl] = [ {} ]", pairs.join(" ")).len();
    if characters > ALTER_CHARACTERS {
        bail!("the `alter` of {name} with {} points takes {characters} characters, more than the {ALTER_CHARACTERS} that libngspice reads whole", points.len());
    }
    Ok(points)
}

/// The number as seven significant digits, so that it is written short.
fn short(value: f64) -> f64 {
    format!("{value:.6e}").parse().unwrap_or(value)
}

/// A waveform split over COPY_SOURCES sources in series whose sum is the waveform: the first
/// follows it up to the end of its share of points and then holds, and each later one is zero
/// until its share starts, follows the rise since then, and holds. Values are rounded to seven
/// significant digits so that every part fits one `alter`.
pub fn series(points: &[(f64, f64)]) -> Result<Vec<Vec<(f64, f64)>>> {
    let points: Vec<(f64, f64)> = points.iter().map(|(time, value)| (short(*time), short(*value))).collect();
    if points.is_empty() {
        bail!("a copied waveform with no points");
    }
    let share = PWL_POINTS - 2;
    if points.len() > share * COPY_SOURCES {
        bail!("a copied waveform of {} points is more than {COPY_SOURCES} sources of {share} points can carry", points.len());
    }
    let mut parts = Vec::new();
    for index in 0..COPY_SOURCES {
        let start = index * share;
        let part = if index == 0 {
            points[..share.min(points.len())].to_vec()
        } else if start >= points.len() {
            vec![(0.0, 0.0)]
        } else {
            let (from, base) = points[start - 1];
            let mut part = if from > 0.0 { vec![(0.0, 0.0), (from, 0.0)] } else { vec![(0.0, 0.0)] };
            part.extend(points[start..(start + share).min(points.len())].iter().map(|(time, value)| (*time, short(value - base))));
            part
        };
        parts.push(pad(&part)?);
    }
    Ok(parts)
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
            drivers.push_str(&if *rung == Rung::Copy {
                let node = node(pin);
                let mut sources = String::new();
                for (index, part) in series(source)?.iter().enumerate() {
                    let below = if index == 0 { "0".to_string() } else { format!("part{index}_{node}") };
                    let above = if index + 1 == COPY_SOURCES { format!("source_{node}") } else { format!("part{}_{node}", index + 1) };
                    sources.push_str(&format!("{} {above} {below} pwl({})\n", copy_source(&node, index), pwl_text(part)));
                }
                fill(&self.templates.copy, &[("pin", node), ("sources", sources), ("shaping", number(*shaping))])?
            } else {
                fill(&self.templates.driver, &[("pin", node(pin)), ("pwl", pwl_text(&pad(source)?)), ("rung", rung.cell().into()), ("shaping", number(*shaping))])?
            });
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
    for (pin, rung) in &spec.rungs {
        let source = values.sources.get(pin).with_context(|| format!("no source waveform for {pin}"))?;
        if *rung == Rung::Copy {
            for (index, part) in series(source)?.into_iter().enumerate() {
                let name = copy_source(&node(pin), index);
                out.push((name.clone(), AlterValue::Pwl(fits_alter(&name, part)?)));
            }
        } else {
            let name = format!("vsource_{}", node(pin));
            out.push((name.clone(), AlterValue::Pwl(fits_alter(&name, pad(source)?)?)));
        }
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

    /// Value of a PWL at `time`, held beyond its ends.
    fn at(points: &[(f64, f64)], time: f64) -> f64 {
        let after = points.partition_point(|(t, _)| *t <= time);
        if after == 0 {
            return points[0].1;
        }
        if after == points.len() {
            return points[after - 1].1;
        }
        let ((t0, v0), (t1, v1)) = (points[after - 1], points[after]);
        v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    }

    #[test]
    fn series_parts_add_up_to_the_waveform() {
        // three edges of 40 points each, as a copied clock draws them
        let mut points = vec![(0.0, 0.0)];
        for (edge, rising) in [(2e-9, true), (3e-9, false), (4e-9, true)] {
            for k in 0..40 {
                let share = (k as f64 / 39.0).powf(1.7);
                points.push((edge + k as f64 * 1.234567e-12, 1.8 * if rising { share } else { 1.0 - share }));
            }
        }
        let parts = series(&points).unwrap();
        assert_eq!(parts.len(), COPY_SOURCES);
        for part in &parts {
            assert_eq!(part.len(), PWL_POINTS);
            assert!(part.windows(2).all(|pair| pair[1].0 > pair[0].0), "{part:?}");
            fits_alter("vpart11_clk", part.clone()).unwrap();
        }
        let mut times: Vec<f64> = points.iter().map(|(t, _)| *t).collect();
        times.extend(points.windows(2).map(|pair| 0.5 * (pair[0].0 + pair[1].0)));
        times.push(5e-9);
        // the parts carry the points at seven significant digits
        let rounded: Vec<(f64, f64)> = points.iter().map(|(t, v)| (short(*t), short(*v))).collect();
        for time in times {
            let sum: f64 = parts.iter().map(|part| at(part, time)).sum();
            assert!((sum - at(&rounded, time)).abs() < 1e-5, "at {time:e} s: {sum} against {}", at(&rounded, time));
        }
        // rounding moves a point by at most a half unit of the seventh digit, 1 fs at 2 ns
        for ((t, _), (r, _)) in points.iter().zip(&rounded) {
            assert!((t - r).abs() <= 5e-7 * t.abs(), "{t:e} s went to {r:e} s");
        }
    }

    #[test]
    fn series_refuses_what_it_cannot_carry() {
        let points: Vec<(f64, f64)> = (0..(PWL_POINTS - 2) * COPY_SOURCES + 1).map(|k| (k as f64 * 1e-12, 0.0)).collect();
        assert!(series(&points).is_err());
        assert!(series(&points[..points.len() - 1]).is_ok());
        assert!(series(&[]).is_err());
        // a vector whose numbers run past what libngspice reads
        let long: Vec<(f64, f64)> = (0..PWL_POINTS).map(|k| (1.2345678901234567e-9 + k as f64 * 1e-12, 1.2345678901234567)).collect();
        assert!(fits_alter("vsource_d", long).is_err());
        // the widest buffered source seen in a run: 32 points, ideal ramps and padding
        let clock: Vec<(f64, f64)> = (0..PWL_POINTS).map(|k| (2.2025000000000005e-9 + k as f64 * 1.0000000000000002e-9, if k % 2 == 0 { 1.8 } else { 0.0 })).collect();
        assert!(fits_alter("vsource_reset_b", clock).is_ok());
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
