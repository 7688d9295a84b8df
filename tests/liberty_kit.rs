// The kit's tt Liberty through the parser and the typed view.
use anvil_window::liberty::{cell, header, lef_area, parse, shipped_table};
use std::path::PathBuf;
use std::time::Instant;

const CORNER_FILE: &str = "sky130_fd_sc_hd__tt_025C_1v80.lib";

fn kit_file(parts: &[&str]) -> PathBuf {
    let root = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit");
    let mut path = PathBuf::from(root).join("sky130A/libs.ref/sky130_fd_sc_hd");
    path.extend(parts);
    path
}

fn kit_liberty() -> (String, String) {
    let path = kit_file(&["lib", CORNER_FILE]);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    (text, path.display().to_string())
}

#[test]
fn tt_library_header_and_dfxtp_2_tables() {
    let (text, file) = kit_liberty();
    let started = Instant::now();
    let lib = parse(&text, &file).unwrap();
    let seconds = started.elapsed().as_secs_f64();
    eprintln!("parsed {} lines in {seconds:.3} s", text.lines().count());
    assert!(seconds < 3.0, "parsing took {seconds:.3} s");

    let header = header(&lib, &file).unwrap();
    assert_eq!(header.name, "sky130_fd_sc_hd__tt_025C_1v80");
    assert_eq!(header.seconds_per_time_unit, 1e-9);
    assert_eq!(header.farads_per_capacitance_unit, 1e-12);
    assert_eq!(header.operating_conditions.voltage, 1.8);
    assert_eq!(header.operating_conditions.temperature, 25.0);
    assert_eq!(header.slew_lower_threshold_pct_rise, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 80.0);
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.switching_power_split_model, "true");
    assert_eq!(header.voltage_map.first(), Some(&("VSS".to_string(), 0.0)));
    assert_eq!(header.voltage_map.len(), 8);
    assert_eq!(header.voltage_map.last(), Some(&("VPWRIN".to_string(), 1.8)));
    assert_eq!(header.in_place_swap_mode.as_deref(), Some("match_footprint"));

    let flop = cell(&lib, "sky130_fd_sc_hd__dfxtp_2").unwrap();
    assert_eq!(flop.simple("area"), Some("21.270400000"));

    let delay = shipped_table(&lib, &file, "sky130_fd_sc_hd__dfxtp_2", "Q", "CLK", "rising_edge", "cell_rise").unwrap();
    assert_eq!(delay.index_1, vec![0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]);
    assert_eq!(delay.index_2, vec![0.0005, 0.00145455, 0.0042314, 0.0123095, 0.0358096, 0.104173, 0.303049]);
    assert_eq!(delay.values.len(), 7);
    assert!(delay.values.iter().all(|row| row.len() == 7));
    assert_eq!(delay.values[0][0], 0.2792339);
    assert_eq!(delay.values[1][0], 0.2838874);
    assert_eq!(delay.values[6][6], 1.5772934);
    assert_eq!(delay.variables, vec!["input_net_transition", "total_output_net_capacitance"]);
    assert_eq!(delay.template, "del_1_7_7");
    assert_eq!(delay.degrade_pct, None);

    let setup = shipped_table(&lib, &file, "sky130_fd_sc_hd__dfxtp_2", "D", "CLK", "setup_rising", "rise_constraint").unwrap();
    assert_eq!(setup.index_1, vec![0.01, 0.5, 1.5]);
    assert_eq!(setup.index_2, vec![0.01, 0.5, 1.5]);
    assert_eq!(setup.values[0], vec![0.0557109, 0.1722799, 0.2556946]);
    assert_eq!(setup.degrade_pct, Some(10.0));
    assert_eq!(setup.variables, vec!["related_pin_transition", "constrained_pin_transition"]);
}

#[test]
fn combinational_arc_without_timing_type() {
    let (text, file) = kit_liberty();
    let lib = parse(&text, &file).unwrap();
    let delay = shipped_table(&lib, &file, "sky130_fd_sc_hd__buf_1", "X", "A", "combinational", "cell_rise").unwrap();
    assert_eq!(delay.index_2[1], 0.00126321);
    assert_eq!(delay.values[0][0], 0.0490569);
}

#[test]
fn missing_cell_and_arc_are_named() {
    let (text, file) = kit_liberty();
    let lib = parse(&text, &file).unwrap();
    let error = cell(&lib, "sky130_fd_sc_hd__nokit_1").unwrap_err().to_string();
    assert!(error.contains("sky130_fd_sc_hd__nokit_1"), "{error}");
    let error = shipped_table(&lib, &file, "sky130_fd_sc_hd__dfxtp_2", "D", "CLK", "recovery_rising", "rise_constraint").unwrap_err();
    assert!(error.to_string().contains("recovery_rising"), "{error}");
    let error = shipped_table(&lib, &file, "sky130_fd_sc_hd__dfxtp_2", "Q", "CLK", "rising_edge", "rise_power").unwrap_err();
    assert!(error.to_string().contains("rise_power"), "{error}");
}

#[test]
fn liberty_area_matches_lef() {
    let (text, file) = kit_liberty();
    let lib = parse(&text, &file).unwrap();
    let lef_path = kit_file(&["lef", "sky130_fd_sc_hd.lef"]);
    let lef = std::fs::read_to_string(&lef_path).unwrap_or_else(|error| panic!("{}: {error}", lef_path.display()));
    for name in ["sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__buf_1"] {
        let liberty_area: f64 = cell(&lib, name).unwrap().simple("area").unwrap().parse().unwrap();
        let area = lef_area(&lef, name).unwrap();
        assert!((area - liberty_area).abs() < 1e-6, "{name}: LEF {area}, Liberty {liberty_area}");
    }
}
