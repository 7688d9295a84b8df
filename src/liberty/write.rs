// Liberty writer, the reader of what it writes, and the merge of per-cell fragments.
use super::model::{Cell, Direction, DriverWaveform, Ff, Library, NamedTable, PgPin, Pin, TestCell, TestPin, Timing};
use super::parse::{parse, Attribute, Group};
use super::table::index_value;
use super::view::{self, header, number, numbers, Header};
use crate::kit;
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::BTreeMap;

const INDENT: &str = "    ";
const WAVEFORM_VARIABLES: [&str; 2] = ["input_net_transition", "normalized_voltage"];

/// Table values, capacitances and areas: ten decimals, with no negative zero.
fn fixed(value: f64) -> String {
    let text = format!("{value:.10}");
    match text.strip_prefix('-') {
        Some(magnitude) if magnitude.bytes().all(|b| b == b'0' || b == b'.') => magnitude.to_string(),
        _ => text,
    }
}

/// Header values: the shortest text that reads back to the same f64.
fn exact(value: f64) -> String {
    if value == 0.0 {
        "0".to_string()
    } else {
        format!("{value}")
    }
}

/// Index values: ten decimals at most, in their shortest text.
fn index(value: f64) -> String {
    exact(index_value(value))
}

fn list(values: &[f64], format: fn(f64) -> String) -> String {
    values.iter().map(|value| format(*value)).collect::<Vec<_>>().join(", ")
}

struct Out {
    text: String,
    depth: usize,
}

impl Out {
    fn line(&mut self, line: &str) {
        if !line.is_empty() {
            self.text.push_str(&INDENT.repeat(self.depth));
        }
        self.text.push_str(line);
        self.text.push('\n');
    }

    fn open(&mut self, kind: &str, args: &str) {
        self.line(&format!("{kind} ({args}) {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn quoted(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : \"{value}\";"));
    }

    fn plain(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }

    fn index(&mut self, name: &str, values: &[f64]) {
        self.line(&format!("{name}(\"{}\");", list(values, index)));
    }

    /// `values(...)`, one quoted row per line with backslash continuations
    fn values(&mut self, rows: &[String]) {
        match rows {
            [one] => self.line(&format!("values(\"{one}\");")),
            _ => {
                for (number, row) in rows.iter().enumerate() {
                    let (lead, tail) = match number {
                        0 => ("values(", ", \\"),
                        last if last + 1 == rows.len() => (INDENT, ");"),
                        _ => (INDENT, ", \\"),
                    };
                    self.line(&format!("{lead}\"{row}\"{tail}"));
                }
            }
        }
    }
}

fn quoted_list(names: &[&str]) -> String {
    names.iter().map(|name| format!("\"{name}\"")).collect::<Vec<_>>().join(",")
}

/// Axes and index values of one lookup table template.
struct Template<'a> {
    variables: Vec<&'a str>,
    index_1: &'a [f64],
    index_2: &'a [f64],
}

impl<'a> Template<'a> {
    fn of_table(named: &'a NamedTable) -> Template<'a> {
        Template { variables: named.variables.iter().map(String::as_str).collect(), index_1: &named.table.index_1, index_2: &named.table.index_2 }
    }

    fn of_waveform(waveform: &'a DriverWaveform) -> Template<'a> {
        Template { variables: WAVEFORM_VARIABLES.to_vec(), index_1: &waveform.slews, index_2: &waveform.voltages }
    }

    /// The name holds the axes, the shape and a hash of the written index text. Every
    /// distinct grid gets its own template, and a grid keeps its name whatever else the
    /// library holds.
    fn name(&self) -> String {
        if self.variables.is_empty() {
            return "scalar".to_string();
        }
        let label = match self.variables.as_slice() {
            ["input_net_transition", "total_output_net_capacitance"] => "delay".to_string(),
            ["related_pin_transition", "constrained_pin_transition"] => "constraint".to_string(),
            ["input_net_transition", "normalized_voltage"] => "driver_waveform".to_string(),
            other => other.join("_"),
        };
        let shape = if self.index_2.is_empty() { self.index_1.len().to_string() } else { format!("{}x{}", self.index_1.len(), self.index_2.len()) };
        let text = format!("{}\n{}\n{}", self.variables.join(","), list(self.index_1, index), list(self.index_2, index));
        format!("anvil_{label}_{shape}_{}", &kit::sha256(text.as_bytes())[..8])
    }
}

fn tables(library: &Library) -> impl Iterator<Item = &NamedTable> {
    library.cells.iter().flat_map(|cell| &cell.pins).flat_map(|pin| &pin.timings).flat_map(|timing| &timing.tables)
}

fn write_header(out: &mut Out, header: &Header) {
    out.line("define(switching_power_split_model,library,string);");
    out.quoted("delay_model", &header.delay_model);
    out.quoted("time_unit", &header.time_unit);
    out.quoted("voltage_unit", &header.voltage_unit);
    out.quoted("current_unit", &header.current_unit);
    out.quoted("leakage_power_unit", &header.leakage_power_unit);
    out.quoted("pulling_resistance_unit", &header.pulling_resistance_unit);
    let load = &header.capacitive_load_unit;
    out.line(&format!("capacitive_load_unit({}, \"{}\");", exact(load.scale), load.unit));
    if let Some(transition) = header.default_max_transition {
        out.plain("default_max_transition", &exact(transition));
    }
    if let Some(name) = &header.default_operating_conditions {
        out.quoted("default_operating_conditions", name);
    }

    let conditions = &header.operating_conditions;
    out.open("operating_conditions", &format!("\"{}\"", conditions.name));
    out.plain("voltage", &exact(conditions.voltage));
    if let Some(process) = conditions.process {
        out.plain("process", &exact(process));
    }
    out.plain("temperature", &exact(conditions.temperature));
    if let Some(tree) = &conditions.tree_type {
        out.quoted("tree_type", tree);
    }
    out.close();

    for (name, value) in
        [("nom_process", header.nom_process), ("nom_temperature", header.nom_temperature), ("nom_voltage", header.nom_voltage)]
    {
        if let Some(value) = value {
            out.plain(name, &exact(value));
        }
    }
    for (name, volts) in &header.voltage_map {
        out.line(&format!("voltage_map(\"{name}\", {});", exact(*volts)));
    }
    if let Some(mode) = &header.in_place_swap_mode {
        out.quoted("in_place_swap_mode", mode);
    }

    // thresholds
    for (name, value) in [
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("slew_derate_from_library", header.slew_derate_from_library),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
    ] {
        out.plain(name, &exact(value));
    }
    out.quoted("switching_power_split_model", &header.switching_power_split_model);
}

fn write_templates(out: &mut Out, library: &Library) {
    let mut written: Vec<String> = Vec::new();
    let templates = tables(library).map(Template::of_table).chain(library.waveforms.iter().map(Template::of_waveform));
    for template in templates {
        let name = template.name();
        if name == "scalar" || written.contains(&name) {
            continue;
        }
        out.open("lu_table_template", &format!("\"{name}\""));
        for (axis, variable) in template.variables.iter().enumerate() {
            out.plain(&format!("variable_{}", axis + 1), variable);
        }
        out.index("index_1", template.index_1);
        if !template.index_2.is_empty() {
            out.index("index_2", template.index_2);
        }
        out.close();
        written.push(name);
    }
}

fn write_waveform(out: &mut Out, waveform: &DriverWaveform) {
    out.open("normalized_driver_waveform", &format!("\"{}\"", Template::of_waveform(waveform).name()));
    out.quoted("driver_waveform_name", &waveform.name);
    out.index("index_1", &waveform.slews);
    out.index("index_2", &waveform.voltages);
    let rows: Vec<String> = waveform.times.iter().map(|row| list(row, fixed)).collect();
    out.values(&rows);
    out.close();
}

fn write_table(out: &mut Out, named: &NamedTable) {
    let table = &named.table;
    out.open(&named.kind, &format!("\"{}\"", Template::of_table(named).name()));
    if !table.index_1.is_empty() {
        out.index("index_1", &table.index_1);
    }
    if !table.index_2.is_empty() {
        out.index("index_2", &table.index_2);
    }
    let rows: Vec<String> = if table.index_2.is_empty() {
        let column: Vec<f64> = table.values.iter().filter_map(|row| row.first().copied()).collect();
        vec![list(&column, fixed)]
    } else {
        table.values.iter().map(|row| list(row, fixed)).collect()
    };
    out.values(&rows);
    out.close();
}

fn write_timing(out: &mut Out, timing: &Timing) {
    out.open("timing", "");
    out.quoted("related_pin", &timing.related_pin);
    out.quoted("timing_type", &timing.timing_type);
    if let Some(sense) = &timing.timing_sense {
        out.quoted("timing_sense", sense);
    }
    if let Some(when) = &timing.when {
        out.quoted("when", when);
    }
    for named in &timing.tables {
        write_table(out, named);
    }
    out.close();
}

fn write_pin(out: &mut Out, pin: &Pin) {
    out.open("pin", &format!("\"{}\"", pin.name));
    out.quoted("direction", direction_word(pin.direction));
    if pin.clock {
        out.plain("clock", "true");
    }
    for (name, value) in
        [("capacitance", pin.capacitance), ("rise_capacitance", pin.rise_capacitance), ("fall_capacitance", pin.fall_capacitance)]
    {
        if let Some(value) = value {
            out.plain(name, &fixed(value));
        }
    }
    if let Some(function) = &pin.function {
        out.quoted("function", function);
    }
    out.quoted("related_power_pin", &pin.related_power_pin);
    out.quoted("related_ground_pin", &pin.related_ground_pin);
    if let Some(transition) = pin.max_transition {
        out.plain("max_transition", &fixed(transition));
    }
    if let Some(capacitance) = pin.max_capacitance {
        out.plain("max_capacitance", &fixed(capacitance));
    }
    for timing in &pin.timings {
        write_timing(out, timing);
    }
    out.close();
}

fn write_pg_pin(out: &mut Out, pg_pin: &PgPin) {
    out.open("pg_pin", &format!("\"{}\"", pg_pin.name));
    out.quoted("pg_type", &pg_pin.pg_type);
    out.quoted("voltage_name", &pg_pin.voltage_name);
    if let Some(bias) = &pg_pin.related_bias_pin {
        out.quoted("related_bias_pin", bias);
    }
    if let Some(connection) = &pg_pin.physical_connection {
        out.quoted("physical_connection", connection);
    }
    out.close();
}

fn write_ff(out: &mut Out, ff: &Ff) {
    out.open("ff", &quoted_list(&[&ff.state, &ff.state_inverted]));
    out.quoted("clocked_on", &ff.clocked_on);
    out.quoted("next_state", &ff.next_state);
    if let Some(clear) = &ff.clear {
        out.quoted("clear", clear);
    }
    if let Some(preset) = &ff.preset {
        out.quoted("preset", preset);
    }
    out.close();
}

fn write_cell(out: &mut Out, cell: &Cell) {
    out.open("cell", &format!("\"{}\"", cell.name));
    out.plain("area", &fixed(cell.area));
    if let Some(name) = &cell.driver_waveform_rise {
        out.quoted("driver_waveform_rise", name);
    }
    if let Some(name) = &cell.driver_waveform_fall {
        out.quoted("driver_waveform_fall", name);
    }
    for pg_pin in &cell.pg_pins {
        write_pg_pin(out, pg_pin);
    }
    if let Some(ff) = &cell.ff {
        write_ff(out, ff);
    }
    for pin in &cell.pins {
        write_pin(out, pin);
    }
    if let Some(test_cell) = &cell.test_cell {
        write_test_cell(out, test_cell);
    }
    out.close();
}

fn write_test_cell(out: &mut Out, test_cell: &TestCell) {
    out.open("test_cell", "");
    write_ff(out, &test_cell.ff);
    for pin in &test_cell.pins {
        out.open("pin", &format!("\"{}\"", pin.name));
        out.quoted("direction", direction_word(pin.direction));
        if let Some(function) = &pin.function {
            out.quoted("function", function);
        }
        if let Some(signal_type) = &pin.signal_type {
            out.quoted("signal_type", signal_type);
        }
        out.close();
    }
    out.close();
}

fn direction_word(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "input",
        Direction::Output => "output",
    }
}

/// A whole Liberty library: our comment on top, the header's units and values, the
/// templates our tables use, the driver waveforms and the cells.
pub fn write_library(header: &Header, library: &Library) -> String {
    let mut out = Out { text: String::new(), depth: 0 };
    for line in &library.comment {
        out.line(&format!("/* {line} */"));
    }
    out.open("library", &format!("\"{}\"", library.name));
    write_header(&mut out, header);
    write_templates(&mut out, library);
    for waveform in &library.waveforms {
        write_waveform(&mut out, waveform);
    }
    for cell in &library.cells {
        out.line("");
        write_cell(&mut out, cell);
    }
    out.close();
    out.text
}

// Reading back

/// Attributes and groups of one group, each taken once; what is left over is an error,
/// because the reader must understand every line that the writer wrote.
struct Fields<'a> {
    group: &'a Group,
    file: &'a str,
    used_attributes: Vec<bool>,
    used_groups: Vec<bool>,
}

impl<'a> Fields<'a> {
    fn new(group: &'a Group, file: &'a str) -> Fields<'a> {
        Fields { group, file, used_attributes: vec![false; group.attributes.len()], used_groups: vec![false; group.groups.len()] }
    }

    fn take(&mut self, name: &str) -> Result<Option<&'a Attribute>> {
        let mut found = None;
        for (position, attribute) in self.group.attributes.iter().enumerate() {
            if attribute.name() == name {
                if found.is_some() {
                    bail!(
                        "{}:{}: {} is given twice in {} {}",
                        self.file,
                        attribute.line(),
                        name,
                        self.group.kind,
                        self.group.args.join(",")
                    );
                }
                self.used_attributes[position] = true;
                found = Some(attribute);
            }
        }
        Ok(found)
    }

    fn text(&mut self, name: &str) -> Result<Option<String>> {
        match self.take(name)? {
            None => Ok(None),
            Some(Attribute::Simple { value, .. }) => Ok(Some(value.clone())),
            Some(attribute) => bail!("{}:{}: {name} must be a simple attribute", self.file, attribute.line()),
        }
    }

    fn required_text(&mut self, name: &str) -> Result<String> {
        self.text(name)?
            .ok_or_else(|| anyhow!("{}:{}: {} {} has no {name}", self.file, self.group.line, self.group.kind, self.group.args.join(",")))
    }

    fn number(&mut self, name: &str) -> Result<Option<f64>> {
        let line = self.group.attribute(name).map(Attribute::line).unwrap_or(self.group.line);
        match self.text(name)? {
            None => Ok(None),
            Some(text) => number(&text).map(Some).with_context(|| format!("{}:{line}: {name}", self.file)),
        }
    }

    fn required_number(&mut self, name: &str) -> Result<f64> {
        let text = self.required_text(name)?;
        let line = self.group.attribute(name).map(Attribute::line).unwrap_or(self.group.line);
        number(&text).with_context(|| format!("{}:{line}: {name}", self.file))
    }

    fn complex(&mut self, name: &str) -> Result<Vec<f64>> {
        match self.take(name)? {
            Some(Attribute::Complex { values, line, .. }) => numbers(values).with_context(|| format!("{}:{line}: {name}", self.file)),
            Some(attribute) => bail!("{}:{}: {name} must be a complex attribute", self.file, attribute.line()),
            None => bail!("{}:{}: {} has no {name}", self.file, self.group.line, self.group.kind),
        }
    }

    fn groups(&mut self, kind: &str) -> Vec<&'a Group> {
        let mut found = Vec::new();
        for (position, group) in self.group.groups.iter().enumerate() {
            if group.kind == kind {
                self.used_groups[position] = true;
                found.push(group);
            }
        }
        found
    }

    fn finish(self) -> Result<()> {
        if let Some(position) = self.used_attributes.iter().position(|used| !used) {
            let attribute = &self.group.attributes[position];
            bail!("{}:{}: unexpected attribute {} in {}", self.file, attribute.line(), attribute.name(), self.group.kind);
        }
        if let Some(position) = self.used_groups.iter().position(|used| !used) {
            let group = &self.group.groups[position];
            bail!("{}:{}: unexpected group {} in {}", self.file, group.line, group.kind, self.group.kind);
        }
        Ok(())
    }
}

fn single_argument(group: &Group, file: &str) -> Result<String> {
    match group.args.as_slice() {
        [name] => Ok(name.clone()),
        _ => bail!("{file}:{}: {} needs exactly one name", group.line, group.kind),
    }
}

/// A table or waveform must carry exactly the index values of the template it names, so
/// a reader that falls back to the template gets the same grid.
fn check_template(lib: &Group, group: &Group, index_1: &[f64], index_2: &[f64], file: &str) -> Result<()> {
    let name = group.args.first().map(String::as_str).unwrap_or_default();
    if name == "scalar" {
        return Ok(());
    }
    let template = view::lu_table_template(lib, name, file).with_context(|| format!("{file}:{}: {}", group.line, group.kind))?;
    for (axis, own) in [("index_1", index_1), ("index_2", index_2)] {
        let given = match template.complex(axis) {
            Some(values) => numbers(values).with_context(|| format!("{file}:{}: {axis} of template {name}", template.line))?,
            None => Vec::new(),
        };
        ensure!(given == own, "{file}:{}: {} has {axis} {own:?}, but its template {name} has {given:?}", group.line, group.kind);
    }
    Ok(())
}

fn increasing(axis: &[f64]) -> bool {
    axis.windows(2).all(|pair| pair[0] < pair[1])
}

fn read_waveform(lib: &Group, group: &Group, file: &str, max_transition: Option<f64>) -> Result<DriverWaveform> {
    let mut fields = Fields::new(group, file);
    let name = fields.required_text("driver_waveform_name")?;
    let slews = fields.complex("index_1")?;
    let voltages = fields.complex("index_2")?;
    ensure!(increasing(&slews) && increasing(&voltages), "{file}:{}: waveform {name} has an index that does not increase", group.line);
    ensure!(slews.iter().all(|slew| *slew > 0.0), "{file}:{}: waveform {name} has a slew at or below 0", group.line);
    if let Some(max) = max_transition {
        if let Some(slew) = slews.iter().find(|slew| **slew > max) {
            bail!("{file}:{}: waveform {name} has slew {slew} above default_max_transition {max}", group.line);
        }
    }
    check_template(lib, group, &slews, &voltages, file)?;
    let rows = match fields.take("values")? {
        Some(Attribute::Complex { values, line, .. }) => {
            let mut rows = Vec::new();
            for row in values {
                rows.push(numbers(std::slice::from_ref(row)).with_context(|| format!("{file}:{line}: values of waveform {name}"))?);
            }
            if rows.len() != slews.len() || rows.iter().any(|row| row.len() != voltages.len()) {
                bail!("{file}:{line}: waveform {name} needs {} rows of {} values", slews.len(), voltages.len());
            }
            rows
        }
        _ => bail!("{file}:{}: waveform {name} has no values", group.line),
    };
    fields.finish()?;
    Ok(DriverWaveform { name, slews, voltages, times: rows })
}

fn read_table(lib: &Group, group: &Group, file: &str) -> Result<NamedTable> {
    let mut fields = Fields::new(group, file);
    for name in ["index_1", "index_2", "values"] {
        fields.take(name)?;
    }
    fields.finish()?;
    let (table, variables) = view::table_of(lib, group, file)?;
    check_template(lib, group, &table.index_1, &table.index_2, file)?;
    Ok(NamedTable { kind: group.kind.clone(), variables, table })
}

fn read_timing(lib: &Group, group: &Group, file: &str) -> Result<Timing> {
    let mut fields = Fields::new(group, file);
    let related_pin = fields.required_text("related_pin")?;
    let timing_type = fields.required_text("timing_type")?;
    let timing_sense = fields.text("timing_sense")?;
    let when = fields.text("when")?;
    let mut tables = Vec::new();
    for (position, child) in group.groups.iter().enumerate() {
        if view::TABLE_KINDS.contains(&child.kind.as_str()) {
            fields.used_groups[position] = true;
            tables.push(read_table(lib, child, file)?);
        }
    }
    fields.finish()?;
    Ok(Timing { related_pin, timing_type, timing_sense, when, tables })
}

fn read_pin(lib: &Group, group: &Group, file: &str) -> Result<Pin> {
    let name = single_argument(group, file)?;
    let mut fields = Fields::new(group, file);
    let direction = match fields.required_text("direction")?.as_str() {
        "input" => Direction::Input,
        "output" => Direction::Output,
        other => bail!("{file}:{}: pin {name} has direction {other}; we write input and output only", group.line),
    };
    let clock = match fields.text("clock")?.as_deref() {
        None | Some("false") => false,
        Some("true") => true,
        Some(other) => bail!("{file}:{}: pin {name} has clock {other}", group.line),
    };
    let pin = Pin {
        direction,
        clock,
        capacitance: fields.number("capacitance")?,
        rise_capacitance: fields.number("rise_capacitance")?,
        fall_capacitance: fields.number("fall_capacitance")?,
        function: fields.text("function")?,
        related_power_pin: fields.required_text("related_power_pin")?,
        related_ground_pin: fields.required_text("related_ground_pin")?,
        max_transition: fields.number("max_transition")?,
        max_capacitance: fields.number("max_capacitance")?,
        timings: fields.groups("timing").into_iter().map(|timing| read_timing(lib, timing, file)).collect::<Result<_>>()?,
        name,
    };
    fields.finish()?;
    Ok(pin)
}

fn read_pg_pin(group: &Group, file: &str) -> Result<PgPin> {
    let mut fields = Fields::new(group, file);
    let pg_pin = PgPin {
        name: single_argument(group, file)?,
        pg_type: fields.required_text("pg_type")?,
        voltage_name: fields.required_text("voltage_name")?,
        related_bias_pin: fields.text("related_bias_pin")?,
        physical_connection: fields.text("physical_connection")?,
    };
    fields.finish()?;
    Ok(pg_pin)
}

fn read_ff(group: &Group, file: &str) -> Result<Ff> {
    let [state, state_inverted] = group.args.as_slice() else {
        bail!("{file}:{}: ff needs two state names", group.line);
    };
    let mut fields = Fields::new(group, file);
    let ff = Ff {
        state: state.clone(),
        state_inverted: state_inverted.clone(),
        clocked_on: fields.required_text("clocked_on")?,
        next_state: fields.required_text("next_state")?,
        clear: fields.text("clear")?,
        preset: fields.text("preset")?,
    };
    fields.finish()?;
    Ok(ff)
}

fn read_test_cell(group: &Group, file: &str) -> Result<TestCell> {
    let mut fields = Fields::new(group, file);
    let ff = match fields.groups("ff").as_slice() {
        [one] => read_ff(one, file)?,
        _ => bail!("{file}:{}: a test_cell needs exactly one ff group", group.line),
    };
    let mut pins = Vec::new();
    for pin in fields.groups("pin") {
        let name = single_argument(pin, file)?;
        let mut own = Fields::new(pin, file);
        let direction = match own.required_text("direction")?.as_str() {
            "input" => Direction::Input,
            "output" => Direction::Output,
            other => bail!("{file}:{}: test_cell pin {name} has direction {other}; we write input and output only", pin.line),
        };
        pins.push(TestPin { direction, function: own.text("function")?, signal_type: own.text("signal_type")?, name });
        own.finish()?;
    }
    fields.finish()?;
    Ok(TestCell { ff, pins })
}

fn read_cell(lib: &Group, group: &Group, file: &str) -> Result<Cell> {
    let name = single_argument(group, file)?;
    let mut fields = Fields::new(group, file);
    let ff = match fields.groups("ff").as_slice() {
        [] => None,
        [one] => Some(read_ff(one, file)?),
        [_, second, ..] => bail!("{file}:{}: cell {name} has a second ff group", second.line),
    };
    let test_cell = match fields.groups("test_cell").as_slice() {
        [] => None,
        [one] => Some(read_test_cell(one, file)?),
        [_, second, ..] => bail!("{file}:{}: cell {name} has a second test_cell group", second.line),
    };
    let cell = Cell {
        test_cell,
        area: fields.required_number("area")?,
        driver_waveform_rise: fields.text("driver_waveform_rise")?,
        driver_waveform_fall: fields.text("driver_waveform_fall")?,
        pg_pins: fields.groups("pg_pin").into_iter().map(|pg_pin| read_pg_pin(pg_pin, file)).collect::<Result<_>>()?,
        ff,
        pins: fields.groups("pin").into_iter().map(|pin| read_pin(lib, pin, file)).collect::<Result<_>>()?,
        name,
    };
    fields.finish()?;
    Ok(cell)
}

/// The cells and waveforms of a library that `write_library` wrote. Every table and
/// waveform must carry its template's index values, and every waveform slew must lie
/// within default_max_transition. The comment is not part of the tree;
/// `parse::leading_comment` reads it from the text.
pub fn read_library(group: &Group, file: &str) -> Result<Library> {
    if group.kind != "library" {
        bail!("{file}:{}: expected a library group, found {}", group.line, group.kind);
    }
    let name = single_argument(group, file)?;
    let max_transition = match group.simple("default_max_transition") {
        Some(text) => Some(number(text).with_context(|| format!("{file}: default_max_transition"))?),
        None => None,
    };
    let mut waveforms = Vec::new();
    let mut cells = Vec::new();
    for child in &group.groups {
        match child.kind.as_str() {
            "normalized_driver_waveform" => waveforms.push(read_waveform(group, child, file, max_transition)?),
            "cell" => cells.push(read_cell(group, child, file)?),
            "operating_conditions" | "lu_table_template" => {}
            other => bail!("{file}:{}: unexpected group {other} in library", child.line),
        }
    }

    // every waveform a cell names is in the library
    for cell in &cells {
        for wanted in [&cell.driver_waveform_rise, &cell.driver_waveform_fall].into_iter().flatten() {
            if !waveforms.iter().any(|waveform: &DriverWaveform| &waveform.name == wanted) {
                bail!("{file}: cell {} names driver waveform {wanted}, which the library lacks", cell.name);
            }
        }
    }
    Ok(Library { name, comment: Vec::new(), waveforms, cells })
}

/// One library from per-cell fragments. Headers must agree, a waveform name must mean the
/// same waveform everywhere, and a cell may come from one fragment only. Cells and
/// waveforms are sorted by name, so the result does not depend on the fragments' order.
pub fn merge(fragments: &[(String, String)], name: &str, comment: &[String]) -> Result<String> {
    if fragments.is_empty() {
        bail!("no fragments to merge into {name}");
    }
    for line in comment {
        if line.contains("*/") || line.contains('\n') {
            bail!("comment line '{line}' cannot be written inside /* */");
        }
    }

    let mut reference: Option<(&str, Header)> = None;
    let mut waveforms: BTreeMap<String, (&str, DriverWaveform)> = BTreeMap::new();
    let mut cells: BTreeMap<String, (&str, Cell)> = BTreeMap::new();
    for (file, text) in fragments {
        let lib = parse(text, file)?;
        let fragment_header = header(&lib, file)?;
        let library = read_library(&lib, file)?;

        match &reference {
            None => reference = Some((file, fragment_header)),
            Some((first_file, first)) => {
                if let Some(attribute) = first.first_difference(&fragment_header) {
                    bail!("{first_file} and {file} differ in header attribute {attribute}");
                }
            }
        }
        for waveform in library.waveforms {
            match waveforms.get(&waveform.name) {
                Some((other_file, other)) if *other != waveform => {
                    bail!("{other_file} and {file} give different driver waveforms named {}", waveform.name)
                }
                Some(_) => {}
                None => {
                    waveforms.insert(waveform.name.clone(), (file, waveform));
                }
            }
        }
        for cell in library.cells {
            if let Some((other_file, _)) = cells.get(&cell.name) {
                bail!("cell {} is in both {other_file} and {file}", cell.name);
            }
            cells.insert(cell.name.clone(), (file, cell));
        }
    }

    let (_, header) = reference.expect("at least one fragment");
    let library = Library {
        name: name.to_string(),
        comment: comment.to_vec(),
        waveforms: waveforms.into_values().map(|(_, waveform)| waveform).collect(),
        cells: cells.into_values().map(|(_, cell)| cell).collect(),
    };
    Ok(write_library(&header, &library))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::table::Table;

    #[test]
    fn number_formats() {
        assert_eq!(fixed(0.2795616), "0.2795616000");
        assert_eq!(fixed(-1e-12), "0.0000000000");
        assert_eq!(fixed(-0.5), "-0.5000000000");
        assert_eq!(exact(0.0230506), "0.0230506");
        assert_eq!(exact(-0.0), "0");
        assert_eq!(exact(1.5), "1.5");
        for value in [0.1 + 0.2, 1e-7, 0.00145455, 123456.789] {
            assert_eq!(exact(value).parse::<f64>().unwrap(), value);
        }
    }

    #[test]
    fn index_text_is_rounded_and_kit_text_kept() {
        assert_eq!(index(0.14375000000000002), "0.14375");
        assert_eq!(index(0.025000000000000005), "0.025");
        assert_eq!(index(1.5000000000000002), "1.5");
        assert_eq!(index("0.0230505800".parse().unwrap()), "0.02305058");
        assert_eq!(index("0.0013092120".parse().unwrap()), "0.001309212");
        assert_eq!(index(-0.0), "0");
    }

    fn named(variables: &[&str], index_1: Vec<f64>, index_2: Vec<f64>) -> NamedTable {
        NamedTable { kind: "rise_constraint".to_string(), variables: variables.iter().map(|v| v.to_string()).collect(), table: Table { index_1, index_2, values: vec![] } }
    }

    #[test]
    fn template_names() {
        let delay = named(&["input_net_transition", "total_output_net_capacitance"], vec![0.01, 0.5], vec![0.0005, 0.01, 0.1]);
        let name = Template::of_table(&delay).name();
        assert!(name.starts_with("anvil_delay_2x3_") && name.len() == "anvil_delay_2x3_".len() + 8, "{name}");
        let constraint = named(&["related_pin_transition", "constrained_pin_transition"], vec![0.01, 0.5], vec![0.01, 0.5]);
        assert!(Template::of_table(&constraint).name().starts_with("anvil_constraint_2x2_"));
        let one_axis = named(&["related_pin_transition"], vec![0.01, 0.5, 1.5], vec![]);
        assert!(Template::of_table(&one_axis).name().starts_with("anvil_related_pin_transition_3_"));
        assert_eq!(Template::of_table(&named(&[], vec![], vec![])).name(), "scalar");
        let waveform = DriverWaveform { name: "w".to_string(), slews: vec![0.01, 1.5], voltages: vec![0.0, 0.5, 1.0], times: vec![] };
        assert!(Template::of_waveform(&waveform).name().starts_with("anvil_driver_waveform_2x3_"));
    }

    #[test]
    fn grids_of_one_shape_get_their_own_templates() {
        let variables = ["related_pin_transition", "constrained_pin_transition"];
        let first = named(&variables, vec![0.01, 0.5], vec![0.01, 1.5]);
        let last_differs = named(&variables, vec![0.01, 0.5], vec![0.01, 1.4]);
        let axes_swapped = named(&variables, vec![0.01, 1.5], vec![0.01, 0.5]);
        let names = [&first, &last_differs, &axes_swapped].map(|table| Template::of_table(table).name());
        assert!(names[0] != names[1] && names[0] != names[2] && names[1] != names[2], "{names:?}");

        // float noise alone does not make a new grid
        let noisy = named(&variables, vec![0.01, 0.5], vec![0.01, 1.5000000000000002]);
        assert_eq!(Template::of_table(&noisy).name(), names[0]);
    }
}
