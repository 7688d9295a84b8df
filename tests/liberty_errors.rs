// Our own small cases: each broken library must fail with the file and line named.
use anvil_window::liberty::{header, parse, shipped_table};
use std::path::PathBuf;

fn case(name: &str) -> (String, String) {
    let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    (text, path.display().to_string())
}

fn setup_table(name: &str) -> anyhow::Result<anvil_window::liberty::ShippedTable> {
    let (text, file) = case(name);
    let lib = parse(&text, &file)?;
    shipped_table(&lib, &file, "flop", "D", "CLK", "setup_rising", "rise_constraint")
}

#[test]
fn small_library_reads() {
    let table = setup_table("small.lib").unwrap();
    assert_eq!(table.values, vec![vec![0.05, 0.17], vec![-0.04, 0.05]]);
    assert_eq!(table.degrade_pct, Some(10.0));
    assert_eq!(table.line, 44);
    let (text, file) = case("small.lib");
    let header = header(&parse(&text, &file).unwrap(), &file).unwrap();
    assert_eq!(header.operating_conditions.voltage, 1.8);
}

#[test]
fn timing_without_degrade_names_its_line() {
    let error = format!("{:#}", setup_table("no_degrade.lib").unwrap_err());
    assert!(error.contains("no_degrade.lib:42:"), "{error}");
    assert!(error.contains("violation_delay_degrade_pct"), "{error}");
    assert!(error.contains("flop") && error.contains("pin D") && error.contains("setup_rising"), "{error}");
}

#[test]
fn truncated_group_names_where_it_opened() {
    let (text, file) = case("truncated.lib");
    let error = format!("{:#}", parse(&text, &file).unwrap_err());
    assert!(error.contains("truncated.lib:38:"), "{error}");
    assert!(error.contains("not closed"), "{error}");
}

#[test]
fn garbled_line_is_named() {
    let (text, file) = case("garbled.lib");
    let error = format!("{:#}", parse(&text, &file).unwrap_err());
    assert!(error.contains("garbled.lib:40:"), "{error}");
    assert!(error.contains("{"), "{error}");
}

#[test]
fn stray_word_is_named_on_its_own_line() {
    let (text, file) = case("small.lib");
    let broken = text.replace("        area : 1.5;\n", "        area : 1.5;\n        stray\n");
    let error = format!("{:#}", parse(&broken, &file).unwrap_err());
    assert!(error.contains("small.lib:40:") && error.contains("stray"), "{error}");
}

#[test]
fn missing_supply_is_an_error() {
    let (text, file) = case("no_voltage.lib");
    let lib = parse(&text, &file).unwrap();
    let error = format!("{:#}", header(&lib, &file).unwrap_err());
    assert!(error.contains("no_voltage.lib:") && error.contains("voltage"), "{error}");
}

#[test]
fn missing_header_attributes_are_named() {
    let (text, file) = case("small.lib");
    for name in [
        "temperature",
        "slew_derate_from_library",
        "slew_upper_threshold_pct_rise",
        "input_threshold_pct_fall",
        "time_unit",
        "switching_power_split_model",
    ] {
        let kept: Vec<&str> = text.lines().filter(|line| !line.trim_start().starts_with(&format!("{name} :"))).collect();
        let lib = parse(&kept.join("\n"), &file).unwrap();
        let error = format!("{:#}", header(&lib, &file).unwrap_err());
        assert!(error.contains(name), "{name}: {error}");
    }
    let kept = text.replace("    capacitive_load_unit(1.0000000000, \"pf\");\n", "");
    let error = format!("{:#}", header(&parse(&kept, &file).unwrap(), &file).unwrap_err());
    assert!(error.contains("capacitive_load_unit"), "{error}");
}

#[test]
fn garbled_header_number_is_named() {
    let (text, file) = case("small.lib");
    let broken = text.replace("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 1.0x;");
    let error = format!("{:#}", header(&parse(&broken, &file).unwrap(), &file).unwrap_err());
    assert!(error.contains("small.lib:31:") && error.contains("slew_derate_from_library"), "{error}");
}

#[test]
fn value_count_must_match_indices() {
    let error = format!("{:#}", setup_table("bad_count.lib").unwrap_err());
    assert!(error.contains("bad_count.lib:47:"), "{error}");
    assert!(error.contains("3 values") && error.contains("call for 4"), "{error}");

    // one value too many, in the other direction
    let (text, file) = case("small.lib");
    let broken = text.replace("\"-0.04, 0.05\");", "\"-0.04, 0.05, 0.06\");");
    let lib = parse(&broken, &file).unwrap();
    let error = format!("{:#}", shipped_table(&lib, &file, "flop", "D", "CLK", "setup_rising", "rise_constraint").unwrap_err());
    assert!(error.contains("5 values"), "{error}");
}

#[test]
fn index_must_increase() {
    let (text, file) = case("small.lib");
    let broken = text.replacen("index_2(\"0.01, 0.5\");", "index_2(\"0.5, 0.01\");", 1);
    let lib = parse(&broken, &file).unwrap();
    let error = format!("{:#}", shipped_table(&lib, &file, "flop", "D", "CLK", "setup_rising", "rise_constraint").unwrap_err());
    assert!(error.contains("small.lib:46:") && error.contains("index_2") && error.contains("does not increase"), "{error}");
}
