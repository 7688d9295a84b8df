// Our bilinear interpolation against OpenSTA's delay calculation on the committed dfxtp_2 fragment
mod common;

use anvil_window::liberty::{self, view, Table};
use std::path::{Path, PathBuf};
use std::process::Command;

/// Largest difference allowed between our interpolated delay and OpenSTA's (ns).
const TOLERANCE: f64 = 0.1e-3;
/// Where the point sits across its interval on each axis.
const ACROSS: (f64, f64) = (0.37, 0.61);
const DCALC_FIXTURE: &str = include_str!("cases/opensta/dcalc_two_arcs.txt");

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn fragment() -> PathBuf {
    root().join("liberty").join(common::CORNER).join(format!("{}.lib", common::DFXTP))
}

/// One CLK rise to Q arc as `report_dcalc` gives it (ns, pF).
#[derive(Clone, Copy, Debug, PartialEq)]
struct DcalcArc {
    slew: f64,
    load: f64,
    delay: f64,
}

/// The Q rise and Q fall arcs of a `report_dcalc -from flop/CLK -to flop/Q` listing. Each
/// must appear once with its delay table's slew and load and its delay.
fn read_dcalc(text: &str) -> Result<(DcalcArc, DcalcArc), String> {
    let mut rise = None;
    let mut fall = None;
    let mut lines = text.lines().peekable();
    while let Some(line) = lines.next() {
        let slot = match line.trim() {
            "CLK ^ -> Q ^" => &mut rise,
            "CLK ^ -> Q v" => &mut fall,
            _ => continue,
        };
        if slot.is_some() {
            return Err(format!("arc {line:?} is listed twice"));
        }

        // the axis values printed above the delay's table, up to the next arc
        let (mut slew, mut load) = (None, None);
        let mut delay = None;
        while let Some(next) = lines.peek() {
            if next.starts_with("CLK ") {
                break;
            }
            let next = lines.next().unwrap();
            let value = |name: &str| -> Result<Option<f64>, String> {
                match next.split_once(&format!("{name} = ")) {
                    Some((_, number)) => number.trim().parse().map(Some).map_err(|_| format!("unparsed {name} in {next:?}")),
                    None => Ok(None),
                }
            };
            if delay.is_some() {
                continue;
            }
            slew = value("input_net_transition")?.or(slew);
            load = value("total_output_net_capacitance")?.or(load);
            if next.starts_with("Delay = ") {
                delay = value("Delay")?;
            }
        }
        let missing = |name: &str| format!("arc {line:?} has no {name}");
        *slot = Some(DcalcArc {
            slew: slew.ok_or_else(|| missing("input_net_transition"))?,
            load: load.ok_or_else(|| missing("total_output_net_capacitance"))?,
            delay: delay.ok_or_else(|| missing("Delay"))?,
        });
    }
    Ok((rise.ok_or("no CLK ^ -> Q ^ arc")?, fall.ok_or("no CLK ^ -> Q v arc")?))
}

/// Runs OpenSTA on a one-flop netlist with the clock's slew and Q's load set, and returns its
/// output. A script error or a nonzero exit is an error.
fn run_sta(folder: &Path, liberty: &Path, slew: f64, load: f64) -> Result<String, String> {
    std::fs::create_dir_all(folder).unwrap();
    let netlist = root().join("tests").join("cases").join("opensta").join("one_flop.v");
    let script = format!(
        "read_liberty {{{}}}\n\
         read_verilog {{{}}}\n\
         link_design one_flop\n\
         create_clock -name clk -period 10 [get_ports CLK]\n\
         set_clock_transition {slew} [get_clocks clk]\n\
         set_load {load} [get_ports Q]\n\
         report_dcalc -from flop/CLK -to flop/Q -digits 6\n",
        liberty.display(),
        netlist.display()
    );
    std::fs::write(folder.join("readback.tcl"), &script).unwrap();
    let output = Command::new("sta").args(["-no_init", "-no_splash", "-threads", "1", "-exit", "readback.tcl"]).current_dir(folder).output().map_err(|error| format!("sta must be on PATH: {error}"))?;
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    if !output.status.success() || text.lines().any(|line| line.starts_with("Error")) {
        return Err(format!("sta failed ({}):\n{text}", output.status));
    }
    Ok(text)
}

/// A point `ACROSS` of the way through a middle interval of each axis, rounded to the digits
/// the script sends, with the interval's four corners.
fn off_grid(table: &Table) -> ((f64, f64), [(usize, usize); 4]) {
    let pick = |axis: &[f64], share: f64, digits: i32| -> (f64, usize) {
        assert!(axis.len() >= 3, "axis {axis:?} is too short for an interior interval");
        let low = axis.len() / 2 - 1;
        let scale = 10f64.powi(digits);
        let value = ((axis[low] + share * (axis[low + 1] - axis[low])) * scale).round() / scale;
        let across = (value - axis[low]) / (axis[low + 1] - axis[low]);
        assert!((0.1..=0.9).contains(&across), "{value} lies {across:.3} across {}..{}, too near a grid point", axis[low], axis[low + 1]);
        (value, low)
    };
    let (slew, i) = pick(&table.index_1, ACROSS.0, 5);
    let (load, j) = pick(&table.index_2, ACROSS.1, 6);
    ((slew, load), [(i, j), (i, j + 1), (i + 1, j), (i + 1, j + 1)])
}

#[test]
fn interpolation_matches_opensta() {
    let path = fragment();
    let file = path.display().to_string();
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("reading {file}: {error}"));
    let lib = liberty::parse(&text, &file).unwrap_or_else(|error| panic!("{error:#}"));
    let table = |kind: &str| view::shipped_table(&lib, &file, common::DFXTP, "Q", "CLK", "rising_edge", kind).unwrap_or_else(|error| panic!("{error:#}")).table();
    let (rise, fall) = (table("cell_rise"), table("cell_fall"));
    assert_eq!((&rise.index_1, &rise.index_2), (&fall.index_1, &fall.index_2), "cell_rise and cell_fall axes differ");
    let ((slew, load), corners) = off_grid(&rise);

    // a lookup that ignores an axis or takes a grid value must miss by more than the tolerance
    for (name, t) in [("cell_rise", &rise), ("cell_fall", &fall)] {
        let value = t.at(slew, load);
        for (i, j) in corners {
            assert!((value - t.values[i][j]).abs() > 2.0 * TOLERANCE, "{name}: grid value [{i}][{j}] {} is too near {value} to tell a lookup from interpolation", t.values[i][j]);
        }
        let (i, j) = corners[0];
        for (axis, along) in [("slew", t.at(slew, t.index_2[j])), ("load", t.at(t.index_1[i], load))] {
            assert!((value - along).abs() > 2.0 * TOLERANCE, "{name}: interpolation along {axis} alone gives {along}, too near {value}");
        }
    }

    let folder = common::scratch("opensta-readback");
    let output = run_sta(&folder, &path, slew, load).unwrap_or_else(|error| panic!("{error}"));
    let (sta_rise, sta_fall) = read_dcalc(&output).unwrap_or_else(|error| panic!("{error}\n{output}"));

    let mut misses = Vec::new();
    for (name, t, arc) in [("cell_rise", &rise, sta_rise), ("cell_fall", &fall, sta_fall)] {
        assert!((arc.slew - slew).abs() < 1e-9 && (arc.load - load).abs() < 1e-9, "{name}: OpenSTA looked up slew {} ns and load {} pF, not {slew} and {load}", arc.slew, arc.load);
        let ours = t.at(slew, load);
        let difference = (ours - arc.delay) * 1e3;
        println!("{name} at {slew} ns, {load} pF: ours {:.4} ps, OpenSTA {:.4} ps, difference {difference:+.4} ps", ours * 1e3, arc.delay * 1e3);
        if difference.abs() > TOLERANCE * 1e3 {
            misses.push(format!("{name} {difference:+.4} ps"));
        }
    }
    assert!(misses.is_empty(), "our interpolation against OpenSTA beyond {} ps: {}", TOLERANCE * 1e3, misses.join(", "));
}

#[test]
fn dcalc_listing_is_read() {
    let (rise, fall) = read_dcalc(DCALC_FIXTURE).unwrap();
    assert_eq!(rise, DcalcArc { slew: 0.2, load: 0.02, delay: 0.307508 });
    assert_eq!(fall, DcalcArc { slew: 0.2, load: 0.02, delay: 0.261283 });
}

#[test]
fn dcalc_arcs_in_either_order() {
    let at = DCALC_FIXTURE.find("CLK ^ -> Q v").unwrap();
    let start = DCALC_FIXTURE.find("CLK ^ -> Q ^").unwrap();
    let swapped = format!("{}{}", &DCALC_FIXTURE[at..], &DCALC_FIXTURE[start..at]);
    assert_eq!(read_dcalc(&swapped).unwrap(), read_dcalc(DCALC_FIXTURE).unwrap());
}

#[test]
fn dcalc_without_delay_fails() {
    let at = DCALC_FIXTURE.find("CLK ^ -> Q v").unwrap();
    let cut = format!("{}{}", &DCALC_FIXTURE[..at], DCALC_FIXTURE[at..].replacen("Delay = ", "Delay: ", 1));
    let error = read_dcalc(&cut).unwrap_err();
    assert!(error.contains("Q v") && error.contains("no Delay"), "{error}");
}

#[test]
fn dcalc_with_one_arc_fails() {
    let at = DCALC_FIXTURE.find("CLK ^ -> Q v").unwrap();
    assert_eq!(read_dcalc(&DCALC_FIXTURE[..at]).unwrap_err(), "no CLK ^ -> Q v arc");
}

#[test]
fn dcalc_garbled_number_fails() {
    let garbled = DCALC_FIXTURE.replacen("Delay = 0.307508", "Delay = 0.30x508", 1);
    assert!(read_dcalc(&garbled).unwrap_err().contains("unparsed Delay"));
}

#[test]
fn missing_fragment_fails() {
    let folder = common::scratch("opensta-missing");
    let error = run_sta(&folder, &folder.join("nokit.lib"), 0.2, 0.02).unwrap_err();
    assert!(error.contains("nokit.lib"), "{error}");
}
