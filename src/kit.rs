// The kit's files: netlists, device models, Liberty and LEF.
use crate::liberty::{parse::Group, view};
use crate::measure::characterise::Grid;
use anyhow::{bail, Context, Result};
use sha2::{Digest, Sha256};
use std::path::{Path, PathBuf};

pub const LIBRARY: &str = "sky130_fd_sc_hd";

/// Cells that drive, load and join the benches without a statement in cells.toml.
pub const SUPPORT_CELLS: [&str; 6] = [
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__inv_4",
    "sky130_fd_sc_hd__inv_16",
    "sky130_fd_sc_hd__buf_1",
    "sky130_fd_sc_hd__buf_2",
    "sky130_fd_sc_hd__nand2_1",
];

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// A pin of a cell as the kit's LEF declares it.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct KitPin {
    pub name: String,
    pub direction: Direction,
}

#[derive(Clone, Debug)]
pub struct Kit {
    pub root: PathBuf,
    pub name: String,
}

/// A characterisation corner named as the kit names its Liberty files.
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    /// model library section
    pub process: String,
    pub temperature: f64,
    pub voltage: f64,
}

impl Corner {
    /// tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, ...
    pub fn parse(name: &str) -> Result<Corner> {
        let parts: Vec<&str> = name.split('_').collect();
        let [process, temperature, voltage] = parts.as_slice() else {
            bail!("corner {name} is not PROCESS_TEMPERATUREC_VOLTAGE (e.g. tt_025C_1v80)");
        };
        if !["tt", "ss", "ff", "sf", "fs"].contains(process) {
            bail!("corner {name}: unknown process {process}");
        }
        let temperature = temperature.strip_suffix('C').with_context(|| format!("corner {name}: temperature must end in C"))?;
        let temperature: f64 = match temperature.strip_prefix('n') {
            Some(t) => -t.parse::<f64>()?,
            None => temperature.parse()?,
        };
        let voltage: f64 = voltage.replace('v', ".").parse().with_context(|| format!("corner {name}: voltage"))?;
        Ok(Corner { name: name.to_string(), process: process.to_string(), temperature, voltage })
    }
}

impl Kit {
    /// The kit named by $PDK (sky130A when unset) under $PDK_ROOT.
    pub fn from_env() -> Result<Kit> {
        let root = std::env::var("PDK_ROOT").context("PDK_ROOT is not set")?;
        let name = std::env::var("PDK").unwrap_or_else(|_| "sky130A".to_string());
        Kit::open(Path::new(&root), &name)
    }

    pub fn open(root: &Path, name: &str) -> Result<Kit> {
        let kit = Kit { root: root.to_path_buf(), name: name.to_string() };
        for path in [kit.netlist(), kit.models(), kit.lef()] {
            if !path.is_file() {
                bail!("kit {name}: {} is missing", path.display());
            }
        }
        Ok(kit)
    }

    fn reference(&self) -> PathBuf {
        self.root.join(&self.name).join("libs.ref").join(LIBRARY)
    }

    pub fn netlist(&self) -> PathBuf {
        self.reference().join("spice").join(format!("{LIBRARY}.spice"))
    }

    pub fn lef(&self) -> PathBuf {
        self.reference().join("lef").join(format!("{LIBRARY}.lef"))
    }

    pub fn liberty(&self, corner: &Corner) -> PathBuf {
        self.reference().join("lib").join(format!("{LIBRARY}__{}.lib", corner.name))
    }

    pub fn models(&self) -> PathBuf {
        self.root.join(&self.name).join("libs.tech").join("combined").join("sky130.lib.spice")
    }

    /// Every file that the model library's section reads, the library itself first.
    pub fn model_files(&self, section: &str) -> Result<Vec<PathBuf>> {
        let mut files = vec![self.models()];
        let mut text = String::new();
        expand_section(&self.models(), section, &mut files, &mut text, 0)?;
        Ok(files)
    }

    /// The lines of one section of the model library, with absolute paths, to stand in a deck
    /// in place of `.lib FILE SECTION`.
    ///
    /// ngspice reads every section of a `.lib` file before it picks one, so the kit's library
    /// (one 2 MB FET model file included by each of its corners) took 5 s to load against 0.25 s
    /// for the same section's lines given in place.
    pub fn model_section(&self, section: &str) -> Result<String> {
        let mut files = vec![self.models()];
        let mut text = format!("* section {section} of {}, given line by line\n", self.models().display());
        expand_section(&self.models(), section, &mut files, &mut text, 0)?;
        Ok(text)
    }

    /// SHA-256 over the model files of a section, in order.
    pub fn model_hash(&self, section: &str) -> Result<String> {
        let mut hasher = Sha256::new();
        for file in self.model_files(section)? {
            hasher.update(std::fs::read(&file).with_context(|| format!("reading {}", file.display()))?);
        }
        Ok(hex(&hasher.finalize()))
    }

    /// The `.subckt` text of a cell, as the kit's netlist writes it.
    pub fn subckt(&self, cell: &str) -> Result<String> {
        let text = std::fs::read_to_string(self.netlist()).with_context(|| format!("reading {}", self.netlist().display()))?;
        subckt_text(&text, cell).with_context(|| format!("{}", self.netlist().display()))
    }

    /// Pins of a cell with the directions the kit's LEF gives them.
    pub fn pins(&self, cell: &str) -> Result<Vec<KitPin>> {
        let text = std::fs::read_to_string(self.lef()).with_context(|| format!("reading {}", self.lef().display()))?;
        lef_pins(&text, cell).with_context(|| format!("{}", self.lef().display()))
    }

    /// Output pins of a cell, in LEF order.
    pub fn outputs(&self, cell: &str) -> Result<Vec<String>> {
        Ok(self.pins(cell)?.into_iter().filter(|pin| pin.direction == Direction::Output).map(|pin| pin.name).collect())
    }
}

/// Pins of `cell` from the LEF text, each with its DIRECTION. A pin without one fails.
pub fn lef_pins(lef: &str, cell: &str) -> Result<Vec<KitPin>> {
    let mut inside = false;
    let mut found = false;
    let mut pins: Vec<KitPin> = Vec::new();
    let mut open: Option<(String, usize, Option<Direction>)> = None;
    for (index, line) in lef.lines().enumerate() {
        let number = index + 1;
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] if *name == cell => {
                inside = true;
                found = true;
            }
            ["END", name] if inside && *name == cell => {
                if let Some((pin, start, _)) = open.take() {
                    bail!("LEF line {start}: pin {pin} of {cell} has no END");
                }
                inside = false;
            }
            ["PIN", name, ..] if inside && open.is_none() => open = Some((name.to_string(), number, None)),
            ["DIRECTION", direction, ..] if inside && open.is_some() => {
                let direction = match direction.trim_end_matches(';') {
                    "INPUT" => Direction::Input,
                    "OUTPUT" => Direction::Output,
                    "INOUT" => Direction::Inout,
                    other => bail!("LEF line {number}: direction {other} of {cell} is not INPUT, OUTPUT or INOUT"),
                };
                if let Some((_, _, slot)) = open.as_mut() {
                    *slot = Some(direction);
                }
            }
            ["END", name] if inside => {
                if let Some((pin, start, direction)) = open.take_if(|(pin, _, _)| pin == name) {
                    let direction = direction.with_context(|| format!("LEF line {start}: pin {pin} of {cell} has no DIRECTION"))?;
                    pins.push(KitPin { name: pin, direction });
                }
            }
            _ => {}
        }
    }
    if !found {
        bail!("LEF has no macro {cell}");
    }
    if inside {
        bail!("LEF macro {cell} has no END");
    }
    if pins.is_empty() {
        bail!("LEF macro {cell} has no pins");
    }
    Ok(pins)
}

/// The grid of one shipped table and the p of its timing group. A constraint group must state
/// `violation_delay_degrade_pct`, because the search's pushout deadline is built on it.
pub fn shipped_grid(lib: &Group, file: &str, cell: &str, pin: &str, related_pin: &str, timing_type: &str, kind: &str) -> Result<Grid> {
    let table = view::shipped_table(lib, file, cell, pin, related_pin, timing_type, kind)?;
    let degrade_pct = match (kind.ends_with("_constraint"), table.degrade_pct) {
        (_, Some(pct)) => pct,
        (true, None) => bail!("{file}:{}: {cell} pin {pin} {timing_type} {kind} from {related_pin} has no violation_delay_degrade_pct", table.line),
        // delay tables carry no p and no search reads one from them
        (false, None) => f64::NAN,
    };
    Ok(Grid { index_1: table.index_1, index_2: table.index_2, variables: table.variables, degrade_pct })
}

fn expand_section(library: &Path, section: &str, files: &mut Vec<PathBuf>, out: &mut String, depth: usize) -> Result<()> {
    if depth > 8 {
        bail!("{}: sections nest too deep", library.display());
    }
    let text = std::fs::read_to_string(library).with_context(|| format!("reading {}", library.display()))?;
    let folder = library.parent().unwrap_or(Path::new("."));
    let mut inside = false;
    let mut found = false;
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().map(|w| w.trim_matches(|c| c == '"' || c == '\'')).collect();
        let keyword = words.first().map(|w| w.to_ascii_lowercase()).unwrap_or_default();
        if !inside {
            if keyword == ".lib" && words.len() == 2 && words[1] == section {
                inside = true;
                found = true;
            }
            continue;
        }
        match (keyword.as_str(), words.as_slice()) {
            (".endl", _) => break,
            (".include" | ".inc", [_, file]) => {
                let path = folder.join(file);
                if !path.is_file() {
                    bail!("{}: section {section} includes {}, which is missing", library.display(), path.display());
                }
                out.push_str(&format!(".include {}\n", path.display()));
                files.push(path);
            }
            (".lib", [_, file, name]) => {
                let path = folder.join(file);
                files.push(path.clone());
                expand_section(&path, name, files, out, depth + 1)?;
            }
            (".include" | ".inc" | ".lib", _) => bail!("{}:{}: cannot read {line:?} inside section {section}", library.display(), number + 1),
            _ => {
                out.push_str(line);
                out.push('\n');
            }
        }
    }
    if !found {
        bail!("{} has no section {section}", library.display());
    }
    Ok(())
}

pub fn subckt_text(netlist: &str, cell: &str) -> Result<String> {
    let mut out = String::new();
    let mut inside = false;
    for line in netlist.lines() {
        let mut words = line.split_whitespace();
        let first = words.next().unwrap_or("");
        if !inside && first.eq_ignore_ascii_case(".subckt") && words.next() == Some(cell) {
            inside = true;
        }
        if inside {
            out.push_str(line.trim_end());
            out.push('\n');
            if first.eq_ignore_ascii_case(".ends") {
                return Ok(out);
            }
        }
    }
    if inside {
        bail!("cell {cell}: .subckt has no .ends");
    }
    bail!("cell {cell} is not in the netlist")
}

/// Port order of a `.subckt` text.
pub fn ports(subckt: &str) -> Result<Vec<String>> {
    let first = subckt.lines().next().context("empty subckt")?;
    let words: Vec<&str> = first.split_whitespace().collect();
    if words.len() < 3 || !words[0].eq_ignore_ascii_case(".subckt") {
        bail!("not a .subckt line: {first}");
    }
    Ok(words[2..].iter().take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect())
}

/// Nets of a `.subckt` text other than its ports, from the nodes of its devices.
pub fn internal_nets(subckt: &str) -> Result<Vec<String>> {
    let ports = ports(subckt)?;
    let mut cards: Vec<String> = Vec::new();
    for line in subckt.lines() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match line.strip_prefix('+') {
            Some(rest) => cards.last_mut().with_context(|| format!("continuation with no card: {line}"))?.push_str(&format!(" {rest}")),
            None => cards.push(line.to_string()),
        }
    }

    let mut nets: Vec<String> = Vec::new();
    for card in cards.iter().filter(|card| !card.starts_with('.')) {
        let words: Vec<&str> = card.split_whitespace().take_while(|word| !word.contains('=')).collect();
        let Some(device) = words.first() else { bail!("no device name: {card}") };
        // nodes, then the subcircuit or model name where the device needs one
        let (count, named) = match device.chars().next().map(|c| c.to_ascii_lowercase()) {
            Some('x') => (words.len().saturating_sub(2), 1),
            Some('m') => (4, 1),
            Some('d') => (2, 1),
            Some('r' | 'c' | 'l') => (2, 0),
            _ => bail!("device {device} is of no kind read here: {card}"),
        };
        if count == 0 || words.len() < 1 + count + named {
            bail!("device {device} has too few nodes: {card}");
        }
        for node in &words[1..=count] {
            if !ports.iter().any(|port| port == node) && !nets.iter().any(|net| net == node) {
                nets.push(node.to_string());
            }
        }
    }
    Ok(nets)
}

pub fn hex(bytes: &[u8]) -> String {
    bytes.iter().map(|b| format!("{b:02x}")).collect()
}

pub fn sha256(text: &[u8]) -> String {
    hex(&Sha256::digest(text))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn corner_names() {
        let c = Corner::parse("tt_025C_1v80").unwrap();
        assert_eq!((c.process.as_str(), c.temperature, c.voltage), ("tt", 25.0, 1.8));
        let c = Corner::parse("ff_n40C_1v95").unwrap();
        assert_eq!((c.temperature, c.voltage), (-40.0, 1.95));
        assert!(Corner::parse("xx_025C_1v80").is_err());
        assert!(Corner::parse("tt_025_1v80").is_err());
        assert!(Corner::parse("tt").is_err());
    }

    #[test]
    fn subckt_and_ports() {
        let netlist = ".subckt a X Y\nM1 X Y 0 0 n\n.ends\n.subckt b P Q VGND\nX0 P Q VGND a\n.ends\n";
        let b = subckt_text(netlist, "b").unwrap();
        assert!(b.starts_with(".subckt b") && b.ends_with(".ends\n"));
        assert_eq!(ports(&b).unwrap(), vec!["P", "Q", "VGND"]);
        assert!(subckt_text(netlist, "c").is_err());
        assert!(subckt_text(".subckt d A\nM1 A 0 0 0 n\n", "d").is_err());
    }

    #[test]
    fn unknown_kit_fails() {
        let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| ".".into());
        let error = format!("{:#}", Kit::open(Path::new(&root), "nokit").unwrap_err());
        assert!(error.contains("nokit"), "{error}");
    }

    const LEF: &str = "MACRO cell_a\n  PIN A\n    DIRECTION INPUT ;\n    PORT\n    END\n  END A\n  PIN VPWR\n    DIRECTION INOUT ;\n  END VPWR\n  PIN Y\n    DIRECTION OUTPUT ;\n  END Y\n  OBS\n  END\nEND cell_a\n";

    #[test]
    fn lef_pins_and_directions() {
        let pins = lef_pins(LEF, "cell_a").unwrap();
        let seen: Vec<(&str, Direction)> = pins.iter().map(|p| (p.name.as_str(), p.direction)).collect();
        assert_eq!(seen, vec![("A", Direction::Input), ("VPWR", Direction::Inout), ("Y", Direction::Output)]);
        assert!(lef_pins(LEF, "nokit_cell").unwrap_err().to_string().contains("no macro nokit_cell"));
    }

    #[test]
    fn lef_pin_without_direction_fails() {
        let error = format!("{:#}", lef_pins(&LEF.replace("    DIRECTION OUTPUT ;\n", ""), "cell_a").unwrap_err());
        assert!(error.contains("line 10") && error.contains("pin Y"), "{error}");
        let error = format!("{:#}", lef_pins(&LEF.replace("OUTPUT", "FEEDTHRU"), "cell_a").unwrap_err());
        assert!(error.contains("FEEDTHRU"), "{error}");
        assert!(lef_pins(&LEF.replace("END cell_a\n", ""), "cell_a").is_err());
        assert!(lef_pins(&LEF.replace("  END Y\n", ""), "cell_a").is_err());
    }

    fn liberty_case(name: &str, edit: &dyn Fn(String) -> String) -> (Group, String) {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name);
        let file = path.display().to_string();
        let text = edit(std::fs::read_to_string(&path).unwrap());
        (crate::liberty::parse::parse(&text, &file).unwrap(), file)
    }

    #[test]
    fn constraint_grid_carries_p() {
        let (lib, file) = liberty_case("small.lib", &|text| text);
        let grid = shipped_grid(&lib, &file, "flop", "D", "CLK", "setup_rising", "rise_constraint").unwrap();
        assert_eq!((grid.index_1, grid.index_2, grid.degrade_pct), (vec![0.01, 0.5], vec![0.01, 0.5], 10.0));
    }

    #[test]
    fn constraint_grid_without_p_fails() {
        let (lib, file) = liberty_case("no_degrade.lib", &|text| text);
        let error = format!("{:#}", shipped_grid(&lib, &file, "flop", "D", "CLK", "setup_rising", "rise_constraint").unwrap_err());
        assert!(error.contains("no_degrade.lib:42:") && error.contains("violation_delay_degrade_pct"), "{error}");
        assert!(error.contains("flop") && error.contains("pin D") && error.contains("setup_rising"), "{error}");
    }

    #[test]
    fn delay_grid_needs_no_p() {
        let (lib, file) = liberty_case("no_degrade.lib", &|text| text.replace("rise_constraint", "cell_rise").replace("setup_rising", "rising_edge"));
        let grid = shipped_grid(&lib, &file, "flop", "D", "CLK", "rising_edge", "cell_rise").unwrap();
        assert_eq!(grid.index_1, vec![0.01, 0.5]);
    }

    #[test]
    fn kit_outputs_from_lef() {
        let kit = Kit::from_env().unwrap();
        assert_eq!(kit.outputs("sky130_fd_sc_hd__buf_1").unwrap(), vec!["X"]);
        assert_eq!(kit.outputs("sky130_fd_sc_hd__dfxtp_2").unwrap(), vec!["Q"]);
        for cell in SUPPORT_CELLS {
            assert_eq!(kit.outputs(cell).unwrap().len(), 1, "{cell}");
        }
    }

    #[test]
    fn kit_dfxtp_2_reads() {
        let kit = Kit::from_env().unwrap();
        let text = kit.subckt("sky130_fd_sc_hd__dfxtp_2").unwrap();
        assert_eq!(ports(&text).unwrap(), vec!["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]);
        let files = kit.model_files("tt").unwrap();
        assert!(files.len() > 5, "{files:?}");
        assert!(kit.model_files("nokit").is_err());
    }

    #[test]
    fn model_section_in_place_of_lib() {
        let folder = std::env::temp_dir().join(format!("anvil-section-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("corners")).unwrap();
        std::fs::write(folder.join("corners/typical.spice"), "* models\n").unwrap();
        std::fs::write(folder.join("inner.lib"), ".lib inner\n.param inner=1\n.endl inner\n").unwrap();
        let library = folder.join("top.lib");
        std::fs::write(&library, ".lib other\n.include corners/missing.spice\n.endl other\n.lib typical\n.param a=1\n* a comment\n.include corners/typical.spice\n.lib inner.lib inner\n.endl typical\n").unwrap();
        let (mut files, mut text) = (Vec::new(), String::new());
        expand_section(&library, "typical", &mut files, &mut text, 0).unwrap();
        assert_eq!(text, format!(".param a=1\n* a comment\n.include {}\n.param inner=1\n", folder.join("corners/typical.spice").display()));
        assert_eq!(files, vec![folder.join("corners/typical.spice"), folder.join("inner.lib")]);
        assert!(expand_section(&library, "other", &mut files, &mut text, 0).is_err());
        assert!(expand_section(&library, "nokit", &mut files, &mut text, 0).is_err());
        std::fs::write(&library, ".lib typical\n.include\n.endl typical\n").unwrap();
        let error = format!("{:#}", expand_section(&library, "typical", &mut files, &mut text, 0).unwrap_err());
        assert!(error.contains("top.lib:2"), "{error}");
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn internal_nets_leave_out_the_ports() {
        let subckt = ".subckt cell A Y VGND VPWR\n* a comment\nX0 A n1 VGND VPWR inv\nM1 Y n1 VGND VGND nfet w=1\n+ l=0.15\nR1 n1\n+ n2 r=1k\nC1 n2 VGND 1f\n.ends\n";
        assert_eq!(internal_nets(subckt).unwrap(), vec!["n1", "n2"]);
        let error = format!("{:#}", internal_nets(&subckt.replace("C1 n2", "Q1 n2")).unwrap_err());
        assert!(error.contains("Q1"), "{error}");
        assert!(internal_nets(&subckt.replace("M1 Y n1 VGND VGND nfet", "M1 Y n1 nfet")).is_err());
        assert!(internal_nets(&subckt.replace("X0 A n1 VGND VPWR inv", "X0 inv")).is_err());
        assert!(internal_nets(&subckt.replace("C1 n2 VGND 1f", "c=1f")).is_err());
        assert!(internal_nets("* no subckt\n").is_err());
    }

    #[test]
    fn kit_dfxtp_2_internal_nets() {
        let kit = Kit::from_env().unwrap();
        let nets = internal_nets(&kit.subckt("sky130_fd_sc_hd__dfxtp_2").unwrap()).unwrap();
        for node in ["a_634_159#", "a_466_413#", "a_891_413#", "a_1059_315#", "a_561_413#", "a_975_413#"] {
            assert!(nets.iter().any(|net| net == node), "{node}: {nets:?}");
        }
        assert!(!nets.iter().any(|net| net == "Q" || net == "VPWR"), "{nets:?}");
        assert_eq!(nets.len(), 11, "{nets:?}");
    }
}
