// Writer, reader and merge: round trips, fragment checks, and OpenSTA and Yosys on the output.
use anvil_window::bench::deck::Rung;
use anvil_window::bench::drive::{Calibration, SHAPE_SHARES};
use anvil_window::cells::Catalogue;
use anvil_window::liberty::model::*;
use anvil_window::liberty::parse::leading_comment;
use anvil_window::liberty::table::index_value;
use anvil_window::liberty::view::{numbers, TABLE_KINDS};
use anvil_window::liberty::write::{merge, read_library, write_library};
use anvil_window::liberty::{header, parse, Group, Header, Table};
use anvil_window::measure::characterise::waveforms;
use anvil_window::spice::Edge;
use std::path::{Path, PathBuf};
use std::process::Command;

fn kit_header() -> Header {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit");
    let path = PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    let file = path.display().to_string();
    header(&parse(&text, &file).unwrap(), &file).unwrap()
}

// Made-up figures whose corners all differ
fn grid(rows: usize, columns: usize, base: f64) -> Vec<Vec<f64>> {
    (0..rows)
        .map(|i| (0..columns).map(|j| base + 0.0731 * i as f64 + 0.0113 * (j * j) as f64 - 0.0017 * (i * j) as f64).collect())
        .collect()
}

fn named(kind: &str, variables: [&str; 2], index_1: &[f64], index_2: &[f64], base: f64) -> NamedTable {
    NamedTable {
        kind: kind.to_string(),
        variables: variables.iter().map(|name| name.to_string()).collect(),
        table: Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: grid(index_1.len(), index_2.len(), base) },
    }
}

const DELAY: [&str; 2] = ["input_net_transition", "total_output_net_capacitance"];
const CONSTRAINT: [&str; 2] = ["related_pin_transition", "constrained_pin_transition"];
const SLEWS: [f64; 3] = [0.01, 0.025, 0.5];
const LOADS: [f64; 4] = [0.0005, 0.00145455, 0.0123095, 0.303049];
const DATA_SLEWS: [f64; 3] = [0.01, 0.5, 1.5];

fn pg_pins() -> Vec<PgPin> {
    let pg = |name: &str, pg_type: &str, bias: Option<&str>, connection: Option<&str>| PgPin {
        name: name.to_string(),
        pg_type: pg_type.to_string(),
        voltage_name: name.to_string(),
        related_bias_pin: bias.map(str::to_string),
        physical_connection: connection.map(str::to_string),
    };
    vec![
        pg("VGND", "primary_ground", Some("VNB"), None),
        pg("VNB", "pwell", None, Some("device_layer")),
        pg("VPB", "nwell", None, Some("device_layer")),
        pg("VPWR", "primary_power", Some("VPB"), None),
    ]
}

fn input(name: &str, clock: bool, capacitance: f64, timings: Vec<Timing>) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Input,
        clock,
        capacitance: Some(capacitance),
        rise_capacitance: Some(capacitance + 0.0001),
        fall_capacitance: Some(capacitance - 0.0001),
        function: None,
        related_power_pin: "VPWR".to_string(),
        related_ground_pin: "VGND".to_string(),
        max_transition: Some(1.5),
        max_capacitance: None,
        timings,
    }
}

fn output(name: &str, function: &str, timings: Vec<Timing>) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Output,
        clock: false,
        capacitance: None,
        rise_capacitance: None,
        fall_capacitance: None,
        function: Some(function.to_string()),
        related_power_pin: "VPWR".to_string(),
        related_ground_pin: "VGND".to_string(),
        max_transition: Some(1.5),
        max_capacitance: Some(0.303049),
        timings,
    }
}

fn delay_timing(related_pin: &str, timing_type: &str, sense: &str, base: f64) -> Timing {
    Timing {
        related_pin: related_pin.to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: Some(sense.to_string()),
        when: None,
        tables: vec![
            named("cell_rise", DELAY, &SLEWS, &LOADS, base),
            named("cell_fall", DELAY, &SLEWS, &LOADS, base + 0.013),
            named("rise_transition", DELAY, &SLEWS, &LOADS, base / 10.0),
            named("fall_transition", DELAY, &SLEWS, &LOADS, base / 11.0),
        ],
    }
}

fn constraint_timing(timing_type: &str, base: f64) -> Timing {
    Timing {
        related_pin: "CLK".to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: None,
        when: None,
        tables: vec![
            named("rise_constraint", CONSTRAINT, &SLEWS, &DATA_SLEWS, base),
            named("fall_constraint", CONSTRAINT, &SLEWS, &DATA_SLEWS, base - 0.2),
        ],
    }
}

fn flop() -> Cell {
    Cell {
        name: "sky130_fd_sc_hd__dfxtp_2".to_string(),
        area: 21.2704,
        pg_pins: pg_pins(),
        ff: Some(Ff {
            state: "IQ".to_string(),
            state_inverted: "IQ_N".to_string(),
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: None,
            preset: None,
        }),
        driver_waveform_rise: Some("anvil_rise".to_string()),
        driver_waveform_fall: Some("anvil_fall".to_string()),
        pins: vec![
            input("CLK", true, 0.0017891, vec![]),
            input("D", false, 0.0016702, vec![constraint_timing("setup_rising", 0.0612345), constraint_timing("hold_rising", -0.0345678)]),
            output("Q", "IQ", vec![delay_timing("CLK", "rising_edge", "non_unate", 0.2911)]),
        ],
        test_cell: None,
    }
}

fn buffer() -> Cell {
    Cell {
        name: "sky130_fd_sc_hd__buf_1".to_string(),
        area: 3.7536,
        pg_pins: pg_pins(),
        ff: None,
        driver_waveform_rise: Some("anvil_rise".to_string()),
        driver_waveform_fall: Some("anvil_fall".to_string()),
        pins: vec![input("A", false, 0.0021, vec![]), output("X", "A", vec![delay_timing("A", "combinational", "positive_unate", 0.0601)])],
        test_cell: None,
    }
}

fn waveform(name: &str, scale: f64) -> DriverWaveform {
    let voltages = vec![0.0, 0.2, 0.5, 0.8, 1.0];
    let slews = vec![0.01, 0.5];
    let times = slews
        .iter()
        .map(|slew| voltages.iter().map(|voltage| scale * slew * (voltage + 0.05 * voltage * voltage) / 0.6).collect())
        .collect();
    DriverWaveform { name: name.to_string(), slews, voltages, times }
}

fn library(cells: Vec<Cell>) -> Library {
    Library {
        name: "anvil_tt_025C_1v80".to_string(),
        comment: vec!["anvil-window characterise --corner tt_025C_1v80".to_string(), "method 0123abcd".to_string()],
        waveforms: vec![waveform("anvil_fall", 1.03), waveform("anvil_rise", 0.97)],
        cells,
    }
}

/// Figures written with ten decimals read back as the same f64 only when they have at most
/// ten decimals, so the sample is rounded to that first.
fn rounded(mut library: Library) -> Library {
    let round = |value: &mut f64| *value = format!("{value:.10}").parse().unwrap();
    for waveform in &mut library.waveforms {
        waveform.times.iter_mut().flatten().for_each(round);
    }
    for cell in &mut library.cells {
        round(&mut cell.area);
        for pin in &mut cell.pins {
            for value in [
                &mut pin.capacitance,
                &mut pin.rise_capacitance,
                &mut pin.fall_capacitance,
                &mut pin.max_transition,
                &mut pin.max_capacitance,
            ] {
                value.iter_mut().for_each(round);
            }
            for timing in &mut pin.timings {
                for named in &mut timing.tables {
                    named.table.values.iter_mut().flatten().for_each(round);
                }
            }
        }
    }
    library
}

fn read_back(text: &str, file: &str) -> Library {
    let group = parse(text, file).unwrap();
    let mut read = read_library(&group, file).unwrap();
    read.comment = leading_comment(text);
    read
}

#[test]
fn write_parse_read_is_equal() {
    let header = kit_header();
    let library = rounded(library(vec![flop(), buffer()]));
    let text = write_library(&header, &library);
    assert!(text
        .starts_with("/* anvil-window characterise --corner tt_025C_1v80 */\n/* method 0123abcd */\nlibrary (\"anvil_tt_025C_1v80\") {\n"));
    assert_eq!(read_back(&text, "round.lib"), library);
    assert_eq!(write_library(&header, &library), text);

    // the header reads back too, under the new name
    let mut expected = header.clone();
    expected.name = library.name.clone();
    assert_eq!(crate::header(&parse(&text, "round.lib").unwrap(), "round.lib").unwrap(), expected);
}

#[test]
fn one_axis_and_scalar_tables_side_states_and_async_pins_read_back() {
    let mut cell = flop();
    cell.name = "sky130_fd_sc_hd__dfrtp_4".to_string();
    if let Some(ff) = cell.ff.as_mut() {
        ff.clear = Some("!RESET_B".to_string());
        ff.preset = Some("!SET_B".to_string());
    }
    cell.driver_waveform_fall = None;
    let pulse = Table { index_1: vec![0.01, 0.5, 1.5], index_2: vec![], values: vec![vec![0.2093], vec![0.8333], vec![2.5001]] };
    cell.pins[0].timings.push(Timing {
        related_pin: "CLK".to_string(),
        timing_type: "min_pulse_width".to_string(),
        timing_sense: None,
        when: None,
        tables: vec![NamedTable {
            kind: "rise_constraint".to_string(),
            variables: vec!["related_pin_transition".to_string()],
            table: pulse,
        }],
    });
    let scalar = Table { index_1: vec![], index_2: vec![], values: vec![vec![0.0421]] };
    cell.pins[2].timings.push(Timing {
        related_pin: "RESET_B".to_string(),
        timing_type: "clear".to_string(),
        timing_sense: Some("positive_unate".to_string()),
        when: Some("!CLK&D".to_string()),
        tables: vec![NamedTable { kind: "cell_fall".to_string(), variables: vec![], table: scalar }],
    });
    cell.pins[1].timings[0].when = Some("RESET_B".to_string());
    cell.pins.push(input("RESET_B", false, 0.0015, vec![]));

    let sample = rounded(library(vec![cell]));
    let text = write_library(&kit_header(), &sample);
    assert!(text.contains("rise_constraint (\"anvil_related_pin_transition_3_"));
    assert!(text.contains("cell_fall (\"scalar\")"));
    assert_eq!(read_back(&text, "rich.lib"), sample);
}

fn index_of(group: &Group, name: &str) -> Vec<f64> {
    group.complex(name).map(|values| numbers(values).unwrap()).unwrap_or_default()
}

/// A template name with the index values of a template, or of a table or waveform that names it.
type Grid = (String, Vec<f64>, Vec<f64>);

/// The templates of a written library, and every table and waveform that names one.
fn grids(text: &str) -> (Vec<Grid>, Vec<Grid>) {
    fn grid(group: &Group) -> Grid {
        (group.args[0].clone(), index_of(group, "index_1"), index_of(group, "index_2"))
    }
    fn users(group: &Group, found: &mut Vec<Grid>) {
        for child in &group.groups {
            if child.kind == "normalized_driver_waveform" || TABLE_KINDS.contains(&child.kind.as_str()) {
                if child.args[0] != "scalar" {
                    found.push(grid(child));
                }
            } else {
                users(child, found);
            }
        }
    }
    let lib = parse(text, "grids.lib").unwrap();
    let mut used = Vec::new();
    users(&lib, &mut used);
    (lib.children("lu_table_template").map(grid).collect(), used)
}

#[test]
fn templates_are_named_by_content() {
    let text = write_library(&kit_header(), &rounded(library(vec![flop()])));
    let (defined, used) = grids(&text);
    let names: Vec<&str> = defined.iter().map(|(name, _, _)| name.as_str()).collect();
    // one delay grid, one constraint grid, one waveform grid
    assert_eq!(names.len(), 3, "{names:?}");
    assert!(names[0].starts_with("anvil_constraint_3x3_") && names[1].starts_with("anvil_delay_3x4_") && names[2].starts_with("anvil_driver_waveform_2x5_"), "{names:?}");
    assert_eq!(used.len(), 10);
    assert!(used.iter().all(|grid| defined.contains(grid)), "{used:?}");
    assert_eq!(text.matches(&format!("normalized_driver_waveform (\"{}\")", names[2])).count(), 2);
    assert!(text.contains("index_2(\"0.0005, 0.00145455, 0.0123095, 0.303049\");"));

    // a grid keeps its name whatever else the library holds
    let (together, _) = grids(&write_library(&kit_header(), &rounded(library(vec![buffer(), flop()]))));
    assert!(defined.iter().all(|grid| together.contains(grid)), "{defined:?} {together:?}");
}

// Grids as characterise builds them: kit values, the added 0.025 ns and refined midpoints

fn kit_values(text: &str) -> Vec<f64> {
    text.split(',').map(|value| value.trim().parse().unwrap()).collect()
}

const KIT_SLEWS: &str = "0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000";
const KIT_LOADS: &str = "0.0005000000, 0.0014545500, 0.0042314000, 0.0123095000, 0.0358096000, 0.1041730000, 0.3030490000";

fn midpoint(low: f64, high: f64) -> f64 {
    0.5 * (low + high)
}

fn sorted(mut axis: Vec<f64>) -> Vec<f64> {
    axis.sort_by(f64::total_cmp);
    axis
}

// Slews after the chain of halvings 0.025 to 0.5: 0.2625, 0.14375000000000002, 0.084375, 0.11406250000000001
fn halvings() -> [f64; 4] {
    let first = midpoint(0.025, 0.5);
    let second = midpoint(0.025, first);
    let third = midpoint(0.025, second);
    [first, second, third, midpoint(third, second)]
}

fn refined_flop() -> Cell {
    let [first, second, third, fourth] = halvings();
    let mut slews = kit_values(KIT_SLEWS);
    slews.extend([0.025, midpoint(0.025, slews[2]), midpoint(slews[5], slews[6])]);
    let mut loads = kit_values(KIT_LOADS);
    loads.push(midpoint(loads[0], loads[1]));
    let (slews, loads) = (sorted(slews), sorted(loads));

    // the four constraint tables share one shape over different grids
    let setup_related = vec![0.01, 0.025, third, fourth, second, 0.5, 1.5];
    let setup_constrained = vec![0.01, midpoint(0.01, 0.025), 0.025, 0.5, midpoint(0.5, 1.0), 1.0, 1.5];
    let hold_related = vec![0.01, 0.025, second, first, 0.5, 1.0, 1.5];
    let hold_constrained = vec![0.01, midpoint(0.01, 0.025), 0.025, third, 0.5, 1.0, 1.5];
    let constraint = |timing_type: &str, rise: (&[f64], &[f64]), fall: (&[f64], &[f64]), base: f64| Timing {
        related_pin: "CLK".to_string(),
        timing_type: timing_type.to_string(),
        timing_sense: None,
        when: None,
        tables: vec![named("rise_constraint", CONSTRAINT, rise.0, rise.1, base), named("fall_constraint", CONSTRAINT, fall.0, fall.1, base - 0.2)],
    };
    let mut cell = flop();
    cell.pins[1].timings = vec![
        constraint("setup_rising", (&setup_related, &setup_constrained), (&setup_constrained, &setup_related), 0.0612345),
        constraint("hold_rising", (&hold_related, &hold_constrained), (&hold_constrained, &hold_related), -0.0345678),
    ];
    for named in &mut cell.pins[2].timings[0].tables {
        named.table = Table { index_1: slews.clone(), index_2: loads.clone(), values: grid(slews.len(), loads.len(), named.table.values[0][0]) };
    }
    cell
}

/// Driver waveforms at slews converted from seconds, as the calibrations record them.
fn refined_library() -> Library {
    let mut library = library(vec![refined_flop()]);
    let [_, second, ..] = halvings();
    for (waveform, slews) in library.waveforms.iter_mut().zip([vec![0.01, 0.0175, 0.025, 0.75, 1.5], vec![0.01, 0.025, second, 0.5, 1.5]]) {
        waveform.slews = slews.iter().map(|slew| slew * 1e-9 * 1e9).collect();
        waveform.times = waveform.slews.iter().map(|slew| waveform.voltages.iter().map(|voltage| slew * (0.1 + voltage) / 0.6).collect()).collect();
    }
    rounded(library)
}

/// Every index of a library, in a fixed order.
fn indices(library: &Library) -> Vec<f64> {
    let mut all = Vec::new();
    for waveform in &library.waveforms {
        all.extend(&waveform.slews);
        all.extend(&waveform.voltages);
    }
    for timing in library.cells.iter().flat_map(|cell| &cell.pins).flat_map(|pin| &pin.timings) {
        for named in &timing.tables {
            all.extend(&named.table.index_1);
            all.extend(&named.table.index_2);
        }
    }
    all
}

#[test]
fn every_index_reads_back_unchanged() {
    let header = kit_header();
    let library = refined_library();
    let [first, second, third, fourth] = halvings();
    // the sample carries float noise to be rounded away
    for noisy in [second, fourth, 0.025 * 1e-9 * 1e9, 1.5 * 1e-9 * 1e9, 0.75 * 1e-9 * 1e9] {
        assert_ne!(index_value(noisy), noisy);
    }
    let text = write_library(&header, &library);
    let read = read_back(&text, "refined.lib");

    // the values we meant, and nothing else moved
    let written = indices(&library);
    let back = indices(&read);
    assert_eq!(back.len(), written.len());
    for (before, after) in written.iter().zip(&back) {
        assert_eq!(*after, index_value(*before));
        assert!((after - before).abs() <= 4.0 * f64::EPSILON * before.abs().max(1.0), "{before} read back as {after}");
    }
    for meant in [0.025, 0.0175, 0.75, 1.5, 0.03906645, 1.0753715, 0.000977275, first, 0.14375, third, 0.1140625] {
        assert!(back.contains(&meant), "{meant} is not read back");
    }
    for kit in kit_values(KIT_SLEWS).into_iter().chain(kit_values(KIT_LOADS)) {
        assert!(back.iter().any(|value| value.to_bits() == kit.to_bits()), "kit value {kit} is not read back bit for bit");
    }
    assert_eq!(read.waveforms[0].slews, vec![0.01, 0.0175, 0.025, 0.75, 1.5]);
    assert!(read.waveforms.iter().flat_map(|waveform| &waveform.slews).all(|slew| *slew <= header.default_max_transition.unwrap()));

    // values and everything else read back as written, and a second round changes nothing
    let q = &read.cells[0].pins[2].timings[0].tables[0].table;
    assert_eq!(q.values, library.cells[0].pins[2].timings[0].tables[0].table.values);
    assert_eq!(read.cells[0].pins[1].timings[1].tables[1].table.values, library.cells[0].pins[1].timings[1].tables[1].table.values);
    assert_eq!(write_library(&header, &read), text);
    assert_eq!(read_back(&write_library(&header, &read), "again.lib"), read);
}

#[test]
fn every_grid_has_its_own_template() {
    let text = write_library(&kit_header(), &refined_library());
    let (defined, used) = grids(&text);
    let names: Vec<&String> = defined.iter().map(|(name, _, _)| name).collect();

    // four constraint grids of one shape, the delay grid, two waveform grids
    assert_eq!(defined.len(), 7, "{names:?}");
    assert_eq!(names.iter().filter(|name| name.starts_with("anvil_constraint_7x7_")).count(), 4, "{names:?}");
    assert_eq!(names.iter().filter(|name| name.starts_with("anvil_driver_waveform_5x5_")).count(), 2, "{names:?}");
    for grid in &used {
        let template = defined.iter().find(|(name, _, _)| *name == grid.0).unwrap_or_else(|| panic!("no template {}", grid.0));
        assert_eq!(template, grid);
    }
    for (position, (name, ..)) in defined.iter().enumerate() {
        assert!(!names[..position].contains(&name), "{name} is defined twice");
    }
}

#[test]
fn driver_waveform_slews_stay_within_the_library() {
    let header = kit_header();
    let catalogue = Catalogue::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
    let cell = catalogue.get("sky130_fd_sc_hd__dfxtp_2").unwrap();
    let calibration = |pin: &str, edge: Edge, slew: f64| Calibration {
        pin: pin.to_string(),
        edge,
        target: slew * 1e-9,
        rung: Rung::Inv4,
        shaping: 0.0,
        slew: slew * 1e-9,
        delay: 20e-12,
        shape: SHAPE_SHARES.iter().map(|share| share * slew * 1.25e-9).collect(),
        runs: 1,
    };
    let mut calibrations = Vec::new();
    for slew in [1.5, 0.01, 0.025, 0.75, 0.0175] {
        calibrations.push(calibration("CLK", Edge::Rise, slew));
        calibrations.push(calibration("D", Edge::Fall, slew));
        // a clock fall and a data rise make no waveform
        calibrations.push(calibration("CLK", Edge::Fall, slew * 0.9));
        calibrations.push(calibration("D", Edge::Rise, slew * 0.9));
    }
    let made = waveforms(cell, &calibrations);
    assert_eq!(made.iter().map(|waveform| waveform.name.as_str()).collect::<Vec<_>>(), ["dfxtp_2_rise", "dfxtp_2_fall"]);
    let max = header.default_max_transition.unwrap();
    for waveform in &made {
        assert_eq!(waveform.slews, vec![0.01, 0.0175, 0.025, 0.75, 1.5]);
        assert!(waveform.slews.iter().all(|slew| *slew <= max), "{:?} against {max}", waveform.slews);
    }

    let mut sample = rounded(library(vec![flop()]));
    sample.waveforms = made.clone();
    sample.cells[0].driver_waveform_rise = Some("dfxtp_2_rise".to_string());
    sample.cells[0].driver_waveform_fall = Some("dfxtp_2_fall".to_string());
    let sample = rounded(sample);
    assert_eq!(read_back(&write_library(&header, &sample), "waveforms.lib").waveforms, sample.waveforms);
}

/// `text` with the first `from` after the first `anchor` replaced by `to`.
fn edited(text: &str, anchor: &str, from: &str, to: &str) -> String {
    let start = text.find(anchor).unwrap_or_else(|| panic!("no {anchor}"));
    let at = start + text[start..].find(from).unwrap_or_else(|| panic!("no {from} after {anchor}"));
    format!("{}{to}{}", &text[..at], &text[at + from.len()..])
}

fn read_error(text: &str) -> String {
    format!("{:#}", read_library(&parse(text, "bad.lib").unwrap(), "bad.lib").unwrap_err())
}

#[test]
fn reader_refuses_a_table_off_its_template() {
    let text = write_library(&kit_header(), &refined_library());
    assert!(read_library(&parse(&text, "good.lib").unwrap(), "good.lib").is_ok());

    // the template moved, then the table
    let template = edited(&text, "lu_table_template (\"anvil_constraint_7x7_", "index_1(\"0.01, ", "index_1(\"0.011, ");
    let error = read_error(&template);
    assert!(error.contains("rise_constraint has index_1") && error.contains("0.011"), "{error}");
    let table = edited(&text, "rise_constraint (", "index_2(\"0.01, ", "index_2(\"0.011, ");
    let error = read_error(&table);
    assert!(error.contains("rise_constraint has index_2 [0.011") && error.contains("its template anvil_constraint_7x7_"), "{error}");

    // a waveform's own grid off its template, either way round
    let waveform = edited(&text, "normalized_driver_waveform (", "index_1(\"0.01, ", "index_1(\"0.011, ");
    let error = read_error(&waveform);
    assert!(error.contains("normalized_driver_waveform has index_1 [0.011") && error.contains("anvil_driver_waveform_5x5_"), "{error}");
    let template = edited(&text, "lu_table_template (\"anvil_driver_waveform_5x5_", "index_1(\"0.01, ", "index_1(\"0.011, ");
    let error = read_error(&template);
    assert!(error.contains("normalized_driver_waveform has index_1 [0.01,") && error.contains("[0.011"), "{error}");

    // a template that is not there
    let missing = edited(&text, "lu_table_template (\"anvil_delay_", "anvil_delay_", "other_delay_");
    let error = read_error(&missing);
    assert!(error.contains("no lu_table_template anvil_delay_"), "{error}");
}

fn with_slew(last: f64) -> String {
    let mut sample = refined_library();
    *sample.waveforms[0].slews.last_mut().unwrap() = last;
    write_library(&kit_header(), &sample)
}

#[test]
fn reader_refuses_a_waveform_slew_past_the_maximum() {
    // default_max_transition is 1.5: exactly at it, and past it by less than the rounding
    for inside in [1.5, 1.5 * 1e-9 * 1e9, 1.50000000004] {
        let read = read_library(&parse(&with_slew(inside), "w.lib").unwrap(), "w.lib").unwrap();
        assert_eq!(*read.waveforms[0].slews.last().unwrap(), 1.5);
    }
    for past in [1.5000000001, 1.50000000006, 1.6] {
        let error = read_error(&with_slew(past));
        let shown = if past == 1.6 { "1.6" } else { "1.5000000001" };
        assert!(error.contains(&format!("waveform anvil_fall has slew {shown} above default_max_transition 1.5")), "{error}");
    }

    // the lower end, and a garbled limit
    let mut sample = refined_library();
    sample.waveforms[1].slews[0] = 0.0;
    let error = read_error(&write_library(&kit_header(), &sample));
    assert!(error.contains("waveform anvil_rise has a slew at or below 0"), "{error}");
    let garbled = with_slew(1.5).replacen("default_max_transition : 1.5;", "default_max_transition : 1.5x;", 1);
    let error = read_error(&garbled);
    assert!(error.contains("default_max_transition") && error.contains("'1.5x' is not a number"), "{error}");
}

#[test]
fn reader_refuses_index_values_that_rounding_joins() {
    // ten decimals keep 1e-10 apart, and join anything under half of that
    let mut sample = refined_library();
    sample.waveforms[0].slews[1] = 0.0100000001;
    assert!(read_library(&parse(&write_library(&kit_header(), &sample), "w.lib").unwrap(), "w.lib").is_ok());
    sample.waveforms[0].slews[1] = 0.01000000004;
    let error = read_error(&write_library(&kit_header(), &sample));
    assert!(error.contains("waveform anvil_fall has an index that does not increase"), "{error}");

    let mut sample = refined_library();
    let table = &mut sample.cells[0].pins[2].timings[0].tables[0].table;
    table.index_2[0] = table.index_2[1] - 0.4e-10;
    let error = read_error(&write_library(&kit_header(), &sample));
    assert!(error.contains("index_2 of cell_rise does not increase"), "{error}");
    let table = &mut sample.cells[0].pins[2].timings[0].tables[0].table;
    table.index_2[0] = table.index_2[1] - 1e-10;
    // the other three Q tables keep the old grid, so this one gets its own template
    assert!(read_library(&parse(&write_library(&kit_header(), &sample), "w.lib").unwrap(), "w.lib").is_ok());
}

fn fragments(header: &Header) -> Vec<(String, String)> {
    let mut flop_only = rounded(library(vec![flop()]));
    flop_only.comment = vec!["fragment".to_string()];
    let mut buffer_only = rounded(library(vec![buffer()]));
    buffer_only.comment = vec!["fragment".to_string()];
    vec![("dfxtp_2.lib".to_string(), write_library(header, &flop_only)), ("buf_1.lib".to_string(), write_library(header, &buffer_only))]
}

#[test]
fn merge_joins_fragments_in_any_order() {
    let header = kit_header();
    let parts = fragments(&header);
    let comment = vec!["anvil-window merge".to_string()];
    let merged = merge(&parts, "anvil_tt_025C_1v80", &comment).unwrap();

    let mut expected = rounded(library(vec![buffer(), flop()]));
    expected.comment = comment.clone();
    assert_eq!(read_back(&merged, "merged.lib"), expected);
    assert_eq!(merged, write_library(&header, &expected));

    let reversed: Vec<_> = parts.iter().rev().cloned().collect();
    assert_eq!(merge(&reversed, "anvil_tt_025C_1v80", &comment).unwrap(), merged);
}

#[test]
fn merge_of_one_fragment_rewrites_it_exactly() {
    let header = kit_header();
    let one = rounded(library(vec![flop()]));
    let text = write_library(&header, &one);
    assert_eq!(merge(&[("one.lib".to_string(), text.clone())], &one.name, &one.comment).unwrap(), text);
}

#[test]
fn merge_names_a_header_difference() {
    let header = kit_header();
    let mut parts = fragments(&header);
    let mut other = header.clone();
    other.slew_derate_from_library = 0.6;
    parts[1].1 = write_library(&other, &rounded(library(vec![buffer()])));
    let error = merge(&parts, "x", &[]).unwrap_err().to_string();
    assert!(error.contains("dfxtp_2.lib") && error.contains("buf_1.lib") && error.contains("slew_derate_from_library"), "{error}");

    // the other way round, and in the operating conditions
    let mut other = header.clone();
    other.operating_conditions.temperature = 26.0;
    parts[1].1 = write_library(&other, &rounded(library(vec![buffer()])));
    parts.swap(0, 1);
    let error = merge(&parts, "x", &[]).unwrap_err().to_string();
    assert!(error.contains("buf_1.lib and dfxtp_2.lib") && error.contains("operating_conditions"), "{error}");
}

#[test]
fn merge_refuses_a_cell_twice() {
    let header = kit_header();
    let mut parts = fragments(&header);
    parts[1].1 = write_library(&header, &rounded(library(vec![buffer(), flop()])));
    let error = merge(&parts, "x", &[]).unwrap_err().to_string();
    assert!(error.contains("sky130_fd_sc_hd__dfxtp_2") && error.contains("dfxtp_2.lib") && error.contains("buf_1.lib"), "{error}");
}

#[test]
fn merge_refuses_two_waveforms_of_one_name() {
    let header = kit_header();
    let mut parts = fragments(&header);
    let mut changed = rounded(library(vec![buffer()]));
    changed.waveforms[1].times[1][2] += 0.001;
    parts[1].1 = write_library(&header, &changed);
    let error = merge(&parts, "x", &[]).unwrap_err().to_string();
    assert!(error.contains("anvil_rise") && error.contains("dfxtp_2.lib") && error.contains("buf_1.lib"), "{error}");
}

#[test]
fn merge_refuses_garbled_fragment() {
    let header = kit_header();
    let mut parts = fragments(&header);
    parts[1].1 = parts[1].1.replacen("area : ", "area : x", 1);
    let error = format!("{:#}", merge(&parts, "x", &[]).unwrap_err());
    assert!(error.contains("buf_1.lib:") && error.contains("area"), "{error}");

    let mut parts = fragments(&header);
    parts[0].1 = parts[0].1.replacen("            max_transition :", "            max_transitions :", 1);
    let error = format!("{:#}", merge(&parts, "x", &[]).unwrap_err());
    assert!(error.contains("dfxtp_2.lib:") && error.contains("unexpected attribute max_transitions"), "{error}");
}

#[test]
fn reader_refuses_a_missing_waveform() {
    let mut sample = rounded(library(vec![flop()]));
    sample.waveforms.remove(0);
    let text = write_library(&kit_header(), &sample);
    let error = read_library(&parse(&text, "w.lib").unwrap(), "w.lib").unwrap_err().to_string();
    assert!(error.contains("anvil_fall"), "{error}");
}

// OpenSTA and Yosys

fn scratch(test: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("anvil-window-liberty-{}-{test}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn run(command: &mut Command) -> (bool, String) {
    let shown = format!("{command:?}");
    let output = command.output().unwrap_or_else(|error| panic!("{shown}: {error}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

fn written_sample(folder: &Path) -> PathBuf {
    let path = folder.join("anvil_sample.lib");
    std::fs::write(&path, write_library(&kit_header(), &refined_library())).unwrap();
    path
}

#[test]
fn opensta_reads_written_library() {
    let folder = scratch("opensta");
    let lib = written_sample(&folder);
    let script = folder.join("read.tcl");
    let commands = format!("read_liberty {{{}}}\nreport_lib_cell anvil_tt_025C_1v80/sky130_fd_sc_hd__dfxtp_2\n", lib.display());
    std::fs::write(&script, commands).unwrap();
    let (success, text) = run(Command::new("sta").arg("-no_init").arg("-exit").arg(&script));
    assert!(success, "sta failed:\n{text}");
    let complaints: Vec<&str> = text.lines().filter(|line| line.contains("Warning") || line.contains("Error")).collect();
    assert!(complaints.is_empty(), "sta:\n{text}");
    for arc in [
        " CLK -> D\n  setup\n  ^ -> ^\n  ^ -> v\n",
        " CLK -> D\n  hold\n  ^ -> ^\n  ^ -> v\n",
        " CLK -> Q\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v\n",
    ] {
        assert!(text.contains(arc), "sta lacks {arc:?}:\n{text}");
    }
    std::fs::remove_dir_all(&folder).unwrap();
}

/// dfrtp_4 as we write it: the flop with an ff clear, a RESET_B pin and its clear arc,
/// which has a falling output alone.
fn clear_flop() -> Cell {
    let mut cell = flop();
    cell.name = "sky130_fd_sc_hd__dfrtp_4".to_string();
    if let Some(ff) = cell.ff.as_mut() {
        ff.clear = Some("!RESET_B".to_string());
    }
    cell.pins.insert(1, input("RESET_B", false, 0.0035, vec![]));
    let mut clear = delay_timing("RESET_B", "clear", "positive_unate", 0.3012);
    clear.tables.retain(|t| t.kind == "cell_fall" || t.kind == "fall_transition");
    cell.pins[3].timings.push(clear);
    cell
}

#[test]
fn clear_arc_reads_back_and_opensta_reads_it() {
    let sample = rounded(library(vec![clear_flop()]));
    let text = write_library(&kit_header(), &sample);
    assert!(text.contains("clear : \"!RESET_B\";"), "{text}");
    assert!(text.contains("timing_type : \"clear\";\n                timing_sense : \"positive_unate\";"), "{text}");
    assert_eq!(read_back(&text, "clear.lib"), sample);

    let folder = scratch("opensta-clear");
    let lib = folder.join("anvil_clear.lib");
    std::fs::write(&lib, &text).unwrap();
    let script = folder.join("read.tcl");
    std::fs::write(&script, format!("read_liberty {{{}}}\nreport_lib_cell anvil_tt_025C_1v80/sky130_fd_sc_hd__dfrtp_4\n", lib.display())).unwrap();
    let (success, report) = run(Command::new("sta").arg("-no_init").arg("-exit").arg(&script));
    assert!(success, "sta failed:\n{report}");
    let complaints: Vec<&str> = report.lines().filter(|line| line.contains("Warning") || line.contains("Error")).collect();
    assert!(complaints.is_empty(), "sta:\n{report}");
    // RESET_B falling takes Q low, and only that edge is timed
    for arc in [" CLK -> Q\n  Reg Clk to Q\n  ^ -> ^\n  ^ -> v\n", " RESET_B -> Q\n  Reg Set/Clr\n  v -> v\n"] {
        assert!(report.contains(arc), "sta lacks {arc:?}:\n{report}");
    }
    assert!(!report.contains(" RESET_B -> Q\n  Reg Set/Clr\n  v -> v\n  ^"), "sta:\n{report}");
    std::fs::remove_dir_all(&folder).unwrap();
}

#[test]
fn yosys_reads_written_library() {
    let folder = scratch("yosys");
    let lib = written_sample(&folder);
    let (success, text) = run(Command::new("yosys").arg("-p").arg(format!("read_liberty -lib {}", lib.display())));
    assert!(success, "yosys failed:\n{text}");
    let complaints: Vec<&str> = text.lines().filter(|line| line.to_ascii_lowercase().contains("warning")).collect();
    assert!(complaints.is_empty(), "yosys:\n{text}");
    assert!(text.contains("Imported 1 cell types"), "yosys:\n{text}");
    std::fs::remove_dir_all(&folder).unwrap();
}

/// sdfrtp_1 as we write it: D and SCD constrained under their own `when`, one CLK->Q group,
/// and the test cell with its scan pins.
fn scan_flop() -> Cell {
    let mut cell = clear_flop();
    cell.name = "sky130_fd_sc_hd__sdfrtp_1".to_string();
    let ff = cell.ff.as_mut().unwrap();
    ff.next_state = "(D&!SCE) | (SCD&SCE)".to_string();
    let plain = Ff { next_state: "D".to_string(), ..ff.clone() };
    let constrained = |name: &str, when: &str| {
        let mut timings = vec![constraint_timing("setup_rising", 0.1012), constraint_timing("hold_rising", -0.0512)];
        for timing in &mut timings {
            timing.when = Some(when.to_string());
        }
        input(name, false, 0.0017, timings)
    };
    let (data, scan_in) = (constrained("D", "!SCE"), constrained("SCD", "SCE"));
    cell.pins[2] = data;
    cell.pins.insert(3, scan_in);
    cell.pins.insert(4, input("SCE", false, 0.0036, vec![constraint_timing("setup_rising", 0.1534), constraint_timing("hold_rising", -0.0921)]));
    let test_pin = |name: &str, direction: Direction, function: Option<&str>, signal_type: Option<&str>| TestPin { name: name.to_string(), direction, function: function.map(String::from), signal_type: signal_type.map(String::from) };
    cell.test_cell = Some(TestCell {
        ff: plain,
        pins: vec![
            test_pin("CLK", Direction::Input, None, None),
            test_pin("RESET_B", Direction::Input, None, None),
            test_pin("D", Direction::Input, None, None),
            test_pin("SCD", Direction::Input, None, Some("test_scan_in")),
            test_pin("SCE", Direction::Input, None, Some("test_scan_enable")),
            test_pin("Q", Direction::Output, Some("IQ"), Some("test_scan_out")),
        ],
    });
    cell
}

#[test]
fn scan_flop_reads_back_and_opensta_and_yosys_read_it() {
    let sample = rounded(library(vec![scan_flop()]));
    let text = write_library(&kit_header(), &sample);
    assert!(text.contains("test_cell () {"), "{text}");
    assert!(text.contains("signal_type : \"test_scan_in\";") && text.contains("signal_type : \"test_scan_enable\";") && text.contains("signal_type : \"test_scan_out\";"), "{text}");
    assert!(text.contains("timing_type : \"setup_rising\";\n                when : \"!SCE\";"), "{text}");
    assert_eq!(read_back(&text, "scan.lib"), sample);

    // a second test cell, or one with no ff, is refused
    let twice = text.replacen("        test_cell () {", "        test_cell () {\n        }\n        test_cell () {", 1);
    assert!(read_error(&twice).contains("second test_cell"), "{}", read_error(&twice));
    let start = text.find("test_cell () {").unwrap();
    let no_ff = format!("{}{}", &text[..start], text[start..].replacen("ff (", "latch (", 1));
    assert!(read_error(&no_ff).contains("test_cell"), "{}", read_error(&no_ff));

    let folder = scratch("scan");
    let lib = folder.join("anvil_scan.lib");
    std::fs::write(&lib, &text).unwrap();
    let script = folder.join("read.tcl");
    std::fs::write(&script, format!("read_liberty {{{}}}\nreport_lib_cell anvil_tt_025C_1v80/sky130_fd_sc_hd__sdfrtp_1\n", lib.display())).unwrap();
    let (success, report) = run(Command::new("sta").arg("-no_init").arg("-exit").arg(&script));
    assert!(success, "sta failed:\n{report}");
    let complaints: Vec<&str> = report.lines().filter(|line| line.contains("Warning") || line.contains("Error")).collect();
    assert!(complaints.is_empty(), "sta:\n{report}");
    for arc in [" CLK -> SCD\n  setup\n", " CLK -> SCE\n  hold\n", " CLK -> Q\n  Reg Clk to Q\n"] {
        assert!(report.contains(arc), "sta lacks {arc:?}:\n{report}");
    }
    let (success, read) = run(Command::new("yosys").arg("-p").arg(format!("read_liberty -lib {}", lib.display())));
    assert!(success, "yosys failed:\n{read}");
    assert!(!read.to_ascii_lowercase().contains("warning") && read.contains("Imported 1 cell types"), "yosys:\n{read}");
    std::fs::remove_dir_all(&folder).unwrap();
}
