// Writer, reader and merge: round trips, fragment checks, and OpenSTA and Yosys on the output.
use anvil_window::liberty::model::*;
use anvil_window::liberty::parse::leading_comment;
use anvil_window::liberty::write::{merge, read_library, write_library};
use anvil_window::liberty::{header, parse, Header, Table};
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
    assert!(text.contains("rise_constraint (\"anvil_related_pin_transition_3\")"));
    assert!(text.contains("cell_fall (\"scalar\")"));
    assert_eq!(read_back(&text, "rich.lib"), sample);
}

#[test]
fn templates_are_named_by_content() {
    let text = write_library(&kit_header(), &rounded(library(vec![flop()])));
    assert_eq!(text.matches("lu_table_template (\"anvil_delay_3x4\")").count(), 1);
    assert_eq!(text.matches("lu_table_template (\"anvil_constraint_3x3\")").count(), 1);
    assert_eq!(text.matches("lu_table_template (\"driver_waveform_template\")").count(), 1);
    assert_eq!(text.matches("cell_rise (\"anvil_delay_3x4\")").count(), 1);
    assert_eq!(text.matches("normalized_driver_waveform (\"driver_waveform_template\")").count(), 2);
    assert!(text.contains("index_2(\"0.0005, 0.00145455, 0.0123095, 0.303049\");"));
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
    std::fs::write(&path, write_library(&kit_header(), &rounded(library(vec![flop()])))).unwrap();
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
