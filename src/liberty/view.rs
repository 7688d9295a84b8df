// Typed view of a parsed Liberty library: header, cells, shipped tables, LEF area.
use super::parse::{Attribute, Group};
use super::table::Table;
use anyhow::{anyhow, bail, Context, Result};

#[derive(Clone, Debug, PartialEq)]
pub struct OperatingConditions {
    pub name: String,
    pub voltage: f64,
    pub process: Option<f64>,
    pub temperature: f64,
    pub tree_type: Option<String>,
}

/// `capacitive_load_unit (scale, "unit")`
#[derive(Clone, Debug, PartialEq)]
pub struct CapacitiveLoadUnit {
    pub scale: f64,
    pub unit: String,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Header {
    pub name: String,
    pub delay_model: String,
    /// as written, e.g. "1ns"
    pub time_unit: String,
    pub seconds_per_time_unit: f64,
    pub capacitive_load_unit: CapacitiveLoadUnit,
    pub farads_per_capacitance_unit: f64,
    pub voltage_unit: String,
    pub current_unit: String,
    pub leakage_power_unit: String,
    pub pulling_resistance_unit: String,
    pub nom_voltage: Option<f64>,
    pub nom_temperature: Option<f64>,
    pub nom_process: Option<f64>,
    pub operating_conditions: OperatingConditions,
    pub default_operating_conditions: Option<String>,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    pub switching_power_split_model: String,
    pub voltage_map: Vec<(String, f64)>,
    pub default_max_transition: Option<f64>,
    pub in_place_swap_mode: Option<String>,
}

impl Header {
    /// Name of the first attribute, other than the library name, in which the two headers
    /// differ.
    pub fn first_difference(&self, other: &Header) -> Option<&'static str> {
        macro_rules! compare {
            ($($field:ident),* $(,)?) => {
                $(if self.$field != other.$field {
                    return Some(stringify!($field));
                })*
            };
        }
        compare!(
            delay_model,
            time_unit,
            capacitive_load_unit,
            voltage_unit,
            current_unit,
            leakage_power_unit,
            pulling_resistance_unit,
            nom_voltage,
            nom_temperature,
            nom_process,
            operating_conditions,
            default_operating_conditions,
            input_threshold_pct_rise,
            input_threshold_pct_fall,
            output_threshold_pct_rise,
            output_threshold_pct_fall,
            slew_lower_threshold_pct_rise,
            slew_lower_threshold_pct_fall,
            slew_upper_threshold_pct_rise,
            slew_upper_threshold_pct_fall,
            slew_derate_from_library,
            switching_power_split_model,
            voltage_map,
            default_max_transition,
            in_place_swap_mode,
        );
        None
    }
}

/// A number as Liberty writes it; infinities and NaN are refused.
pub fn number(text: &str) -> Result<f64> {
    let trimmed = text.trim();
    match trimmed.parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("'{trimmed}' is not a number"),
    }
}

/// Comma-separated numbers from the strings of a complex attribute.
pub fn numbers(values: &[String]) -> Result<Vec<f64>> {
    let mut list = Vec::new();
    for text in values {
        for piece in text.split(',') {
            list.push(number(piece)?);
        }
    }
    Ok(list)
}

fn si_prefix(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "k" => 1e3,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    })
}

/// Factor to the base unit of a unit such as "1ns" or "10ps".
fn unit_factor(text: &str, base: &str) -> Option<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let digits = lower.find(|c: char| !(c.is_ascii_digit() || c == '.')).unwrap_or(lower.len());
    let scale: f64 = if digits == 0 { 1.0 } else { lower[..digits].parse().ok()? };
    let prefix = lower[digits..].strip_suffix(base)?;
    Some(scale * si_prefix(prefix)?)
}

fn required<'a>(group: &'a Group, name: &str, file: &str) -> Result<&'a str> {
    group.simple(name).ok_or_else(|| anyhow!("{file}:{}: {} {} has no attribute {name}", group.line, group.kind, group.args.join(",")))
}

fn attribute_line(group: &Group, name: &str) -> usize {
    group.attribute(name).map(Attribute::line).unwrap_or(group.line)
}

fn required_number(group: &Group, name: &str, file: &str) -> Result<f64> {
    let text = required(group, name, file)?;
    number(text).with_context(|| format!("{file}:{}: attribute {name}", attribute_line(group, name)))
}

fn optional_number(group: &Group, name: &str, file: &str) -> Result<Option<f64>> {
    match group.simple(name) {
        None => Ok(None),
        Some(text) => number(text).map(Some).with_context(|| format!("{file}:{}: attribute {name}", attribute_line(group, name))),
    }
}

/// The library header, with every attribute we use present and readable.
pub fn header(lib: &Group, file: &str) -> Result<Header> {
    if lib.kind != "library" {
        bail!("{file}:{}: expected a library group, found {}", lib.line, lib.kind);
    }
    let name = lib.args.first().cloned().ok_or_else(|| anyhow!("{file}:{}: library has no name", lib.line))?;

    // units
    let time_unit = required(lib, "time_unit", file)?.to_string();
    let seconds_per_time_unit = unit_factor(&time_unit, "s")
        .ok_or_else(|| anyhow!("{file}:{}: time_unit '{time_unit}' is not a time", attribute_line(lib, "time_unit")))?;
    let load =
        lib.complex("capacitive_load_unit").ok_or_else(|| anyhow!("{file}:{}: library has no attribute capacitive_load_unit", lib.line))?;
    let load_line = attribute_line(lib, "capacitive_load_unit");
    if load.len() != 2 {
        bail!("{file}:{load_line}: capacitive_load_unit needs a scale and a unit");
    }
    let capacitive_load_unit = CapacitiveLoadUnit {
        scale: number(&load[0]).with_context(|| format!("{file}:{load_line}: capacitive_load_unit"))?,
        unit: load[1].clone(),
    };
    let farads_per_capacitance_unit = unit_factor(&capacitive_load_unit.unit, "f")
        .map(|factor| factor * capacitive_load_unit.scale)
        .ok_or_else(|| anyhow!("{file}:{load_line}: capacitive_load_unit '{}' is not a capacitance", load[1]))?;

    // operating conditions
    let conditions = lib
        .children("operating_conditions")
        .next()
        .ok_or_else(|| anyhow!("{file}:{}: library has no operating_conditions group", lib.line))?;
    let operating_conditions = OperatingConditions {
        name: conditions.args.first().cloned().unwrap_or_default(),
        voltage: required_number(conditions, "voltage", file)?,
        process: optional_number(conditions, "process", file)?,
        temperature: required_number(conditions, "temperature", file)?,
        tree_type: conditions.simple("tree_type").map(str::to_string),
    };

    let mut voltage_map = Vec::new();
    for attribute in &lib.attributes {
        if let Attribute::Complex { name, values, line } = attribute {
            if name == "voltage_map" {
                if values.len() != 2 {
                    bail!("{file}:{line}: voltage_map needs a name and a voltage");
                }
                let voltage = number(&values[1]).with_context(|| format!("{file}:{line}: voltage_map"))?;
                voltage_map.push((values[0].clone(), voltage));
            }
        }
    }

    let header = Header {
        name,
        delay_model: required(lib, "delay_model", file)?.to_string(),
        time_unit,
        seconds_per_time_unit,
        capacitive_load_unit,
        farads_per_capacitance_unit,
        voltage_unit: required(lib, "voltage_unit", file)?.to_string(),
        current_unit: required(lib, "current_unit", file)?.to_string(),
        leakage_power_unit: required(lib, "leakage_power_unit", file)?.to_string(),
        pulling_resistance_unit: required(lib, "pulling_resistance_unit", file)?.to_string(),
        nom_voltage: optional_number(lib, "nom_voltage", file)?,
        nom_temperature: optional_number(lib, "nom_temperature", file)?,
        nom_process: optional_number(lib, "nom_process", file)?,
        operating_conditions,
        default_operating_conditions: lib.simple("default_operating_conditions").map(str::to_string),
        input_threshold_pct_rise: required_number(lib, "input_threshold_pct_rise", file)?,
        input_threshold_pct_fall: required_number(lib, "input_threshold_pct_fall", file)?,
        output_threshold_pct_rise: required_number(lib, "output_threshold_pct_rise", file)?,
        output_threshold_pct_fall: required_number(lib, "output_threshold_pct_fall", file)?,
        slew_lower_threshold_pct_rise: required_number(lib, "slew_lower_threshold_pct_rise", file)?,
        slew_lower_threshold_pct_fall: required_number(lib, "slew_lower_threshold_pct_fall", file)?,
        slew_upper_threshold_pct_rise: required_number(lib, "slew_upper_threshold_pct_rise", file)?,
        slew_upper_threshold_pct_fall: required_number(lib, "slew_upper_threshold_pct_fall", file)?,
        slew_derate_from_library: required_number(lib, "slew_derate_from_library", file)?,
        switching_power_split_model: required(lib, "switching_power_split_model", file)?.to_string(),
        voltage_map,
        default_max_transition: optional_number(lib, "default_max_transition", file)?,
        in_place_swap_mode: lib.simple("in_place_swap_mode").map(str::to_string),
    };
    Ok(header)
}

pub fn cell<'a>(lib: &'a Group, name: &str) -> Result<&'a Group> {
    lib.child("cell", name).ok_or_else(|| anyhow!("library {} has no cell {name}", lib.args.join(",")))
}

pub const TABLE_KINDS: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint"];

#[derive(Clone, Debug, PartialEq)]
pub struct ShippedTable {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// values[i1][i2]; rows of length 1 for a one-axis table
    pub values: Vec<Vec<f64>>,
    pub variables: Vec<String>,
    /// violation_delay_degrade_pct of the timing group, always present on a constraint
    pub degrade_pct: Option<f64>,
    pub template: String,
    pub line: usize,
}

impl ShippedTable {
    pub fn table(&self) -> Table {
        Table { index_1: self.index_1.clone(), index_2: self.index_2.clone(), values: self.values.clone() }
    }
}

pub fn lu_table_template<'a>(lib: &'a Group, name: &str, file: &str) -> Result<&'a Group> {
    lib.child("lu_table_template", name).ok_or_else(|| anyhow!("{file}: library has no lu_table_template {name}"))
}

pub fn template_variables(template: &Group) -> Vec<String> {
    (1..=3).map_while(|axis| template.simple(&format!("variable_{axis}")).map(str::to_string)).collect()
}

/// Indices and values of a table group, with its template's indices where it has none of
/// its own. The value count must match the indices.
pub fn table_of(lib: &Group, group: &Group, file: &str) -> Result<(Table, Vec<String>)> {
    let template_name = group.args.first().cloned().unwrap_or_default();
    let (variables, template) = if template_name == "scalar" {
        (Vec::new(), None)
    } else {
        let template = lu_table_template(lib, &template_name, file).with_context(|| format!("{file}:{}: {}", group.line, group.kind))?;
        (template_variables(template), Some(template))
    };
    let index = |name: &str| -> Result<Vec<f64>> {
        let source = group.attribute(name).map(|_| group).or(template.filter(|t| t.complex(name).is_some()));
        match source {
            None => Ok(Vec::new()),
            Some(owner) => numbers(owner.complex(name).unwrap_or(&[]))
                .with_context(|| format!("{file}:{}: {name} of {}", attribute_line(owner, name), group.kind)),
        }
    };
    let index_1 = index("index_1")?;
    let index_2 = index("index_2")?;
    for (name, axis) in [("index_1", &index_1), ("index_2", &index_2)] {
        if axis.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("{file}:{}: {name} of {} does not increase: {axis:?}", attribute_line(group, name), group.kind);
        }
    }
    if variables.len() > 2 {
        bail!("{file}:{}: {} uses template {template_name} with {} variables; we read at most 2", group.line, group.kind, variables.len());
    }
    if index_1.is_empty() != variables.is_empty() || index_2.is_empty() != (variables.len() < 2) {
        bail!(
            "{file}:{}: {} has {} variables in template {template_name} but indices of {} x {}",
            group.line,
            group.kind,
            variables.len(),
            index_1.len(),
            index_2.len()
        );
    }

    // values, one string per index_1 entry on a two-axis table
    let rows = group.complex("values").ok_or_else(|| anyhow!("{file}:{}: {} has no values", group.line, group.kind))?;
    let values_line = attribute_line(group, "values");
    let count_error = |found: usize| {
        anyhow!(
            "{file}:{values_line}: {} has {found} values, but its indices ({} x {}) call for {}",
            group.kind,
            index_1.len(),
            index_2.len(),
            index_1.len().max(1) * index_2.len().max(1)
        )
    };
    let values: Vec<Vec<f64>> = if index_2.is_empty() {
        let flat = numbers(rows).with_context(|| format!("{file}:{values_line}: values of {}", group.kind))?;
        if flat.len() != index_1.len().max(1) {
            return Err(count_error(flat.len()));
        }
        flat.into_iter().map(|value| vec![value]).collect()
    } else {
        let mut values = Vec::new();
        for row in rows {
            values.push(numbers(std::slice::from_ref(row)).with_context(|| format!("{file}:{values_line}: values of {}", group.kind))?);
        }
        let found: usize = values.iter().map(Vec::len).sum();
        if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
            let lengths: Vec<usize> = values.iter().map(Vec::len).collect();
            return Err(count_error(found).context(format!("{file}:{values_line}: rows of {lengths:?} values")));
        }
        values
    };
    Ok((Table { index_1, index_2, values }, variables))
}

/// The table `kind` of the shipped timing arc related_pin -> pin of `cell_name`.
pub fn shipped_table(
    lib: &Group,
    file: &str,
    cell_name: &str,
    pin: &str,
    related_pin: &str,
    timing_type: &str,
    kind: &str,
) -> Result<ShippedTable> {
    if !TABLE_KINDS.contains(&kind) {
        bail!("{kind} is not a table kind we read (one of {})", TABLE_KINDS.join(", "));
    }
    let cell_group = cell(lib, cell_name).with_context(|| file.to_string())?;
    let pin_group = cell_group.child("pin", pin).ok_or_else(|| anyhow!("{file}:{}: cell {cell_name} has no pin {pin}", cell_group.line))?;
    let timings: Vec<&Group> = pin_group
        .children("timing")
        .filter(|timing| {
            timing.simple("related_pin") == Some(related_pin) && timing.simple("timing_type").unwrap_or("combinational") == timing_type
        })
        .collect();
    let timing = match timings.as_slice() {
        [one] => *one,
        [] => bail!("{file}:{}: cell {cell_name} pin {pin} has no {timing_type} timing from {related_pin}", pin_group.line),
        several => {
            let lines: Vec<String> = several.iter().map(|timing| timing.line.to_string()).collect();
            bail!("{file}: cell {cell_name} pin {pin} has several {timing_type} timings from {related_pin} (lines {})", lines.join(", "))
        }
    };

    // The kit states the degradation only on constraint arcs, where the search needs it.
    let degrade_line = attribute_line(timing, "violation_delay_degrade_pct");
    let degrade_pct = match timing.simple("violation_delay_degrade_pct") {
        Some(text) => Some(number(text).with_context(|| format!("{file}:{degrade_line}: violation_delay_degrade_pct"))?),
        None if kind.ends_with("_constraint") => bail!(
            "{file}:{}: cell {cell_name} pin {pin} {timing_type} timing from {related_pin} has no violation_delay_degrade_pct",
            timing.line
        ),
        None => None,
    };

    let group = timing.children(kind).next().ok_or_else(|| {
        anyhow!("{file}:{}: cell {cell_name} pin {pin} {timing_type} timing from {related_pin} has no {kind}", timing.line)
    })?;
    let (table, variables) = table_of(lib, group, file)?;
    Ok(ShippedTable {
        index_1: table.index_1,
        index_2: table.index_2,
        values: table.values,
        variables,
        degrade_pct,
        template: group.args.first().cloned().unwrap_or_default(),
        line: group.line,
    })
}

/// Area in µm² of `cell` from its `SIZE w BY h` in the LEF text.
pub fn lef_area(lef_text: &str, cell_name: &str) -> Result<f64> {
    let mut inside = false;
    for (number_of_line, line) in lef_text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name, ..] if *name == cell_name => inside = true,
            ["END", name, ..] if inside && *name == cell_name => break,
            ["SIZE", width, "BY", height, ..] if inside => {
                let line_number = number_of_line + 1;
                let width = number(width).with_context(|| format!("LEF line {line_number}: SIZE of {cell_name}"))?;
                let height =
                    number(height.trim_end_matches(';')).with_context(|| format!("LEF line {line_number}: SIZE of {cell_name}"))?;
                return Ok(width * height);
            }
            ["SIZE", ..] if inside => bail!("LEF line {}: cannot read SIZE of {cell_name} from '{}'", number_of_line + 1, line.trim()),
            _ => {}
        }
    }
    if inside {
        bail!("LEF macro {cell_name} has no SIZE");
    }
    bail!("LEF has no macro {cell_name}")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn units() {
        assert_eq!(unit_factor("1ns", "s"), Some(1e-9));
        assert_eq!(unit_factor("10ps", "s"), Some(10.0 * 1e-12));
        assert_eq!(unit_factor("pf", "f"), Some(1e-12));
        assert_eq!(unit_factor("ff", "f"), Some(1e-15));
        assert_eq!(unit_factor("1nokit", "s"), None);
    }

    #[test]
    fn numbers_refuse_garbage() {
        assert_eq!(numbers(&["0.01, 0.5".to_string(), "1.5".to_string()]).unwrap(), vec![0.01, 0.5, 1.5]);
        assert!(numbers(&["0.01, , 0.5".to_string()]).is_err());
        assert!(number("nan").is_err());
        assert!(number("inf").is_err());
    }

    #[test]
    fn lef_size() {
        let lef = "MACRO a\n  SIZE 1.0 BY 2.72 ;\nEND a\nMACRO b\n  CLASS CORE ;\n  SIZE 7.82 BY 2.72 ;\nEND b\n";
        assert!((lef_area(lef, "b").unwrap() - 7.82 * 2.72).abs() < 1e-12);
        assert!(lef_area(lef, "c").unwrap_err().to_string().contains("no macro c"));
        let garbled = "MACRO b\n  SIZE 7.82 BY x ;\nEND b\n";
        assert!(lef_area(garbled, "b").is_err());
        let without = "MACRO b\n  CLASS CORE ;\nEND b\n";
        assert!(lef_area(without, "b").unwrap_err().to_string().contains("no SIZE"));
    }
}
