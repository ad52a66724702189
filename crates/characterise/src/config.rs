use crate::function::{self, Expression};
use geometry::source::parse_error;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Measure {
    pub delay_threshold_pct: f64,
    pub slew_low_pct: f64,
    pub slew_high_pct: f64,
    /// an output must end each half within this share of VDD of its rail
    pub settle_pct: f64,
    pub hold_ns: f64,
    pub hold_ns_per_pf: f64,
    pub largest_step_ps: f64,
    pub steps_per_ramp: f64,
    /// grid point (slew index, load index) of the pin capacitance
    pub capacitance_point: [usize; 2],
    /// supply current of a switch that is on, in fA, within which it is taken as none
    pub switch_on_residue_fa: f64,
    /// grid point (slew index, load index) of the Verilog specify delays
    pub verilog_point: [usize; 2],
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Index {
    pub input_transition_ns: Vec<f64>,
    pub output_load_pf: Vec<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Output {
    pub pin: String,
    pub function: String,
}

/// a power switch: `function` is Liberty's switch_function, true while the switch is off
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Switch {
    pub pin: String,
    pub function: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellEntry {
    pub name: String,
    #[serde(default)]
    pub outputs: Vec<Output>,
    /// a cell with no logic says why
    pub reason: Option<String>,
    pub switch: Option<Switch>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    library: String,
    corners: String,
    models: String,
    spice_options: String,
    extracted: String,
    lef: String,
    pg_pin: BTreeMap<String, String>,
    measure: Measure,
    index: Index,
    cell: Vec<CellEntry>,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    /// the subcircuit's ports, in order
    pub ports: Vec<String>,
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, Expression)>,
    /// the switched supply pin and the condition under which it is cut off
    pub switch: Option<(String, Expression)>,
    pub reason: Option<String>,
    pub netlist: PathBuf,
    pub area_um2: f64,
}

#[derive(Clone, Debug)]
pub struct Config {
    pub library: String,
    pub corners: Vec<Corner>,
    pub models: PathBuf,
    /// `.options` of every session
    pub spice_options: String,
    /// supply pins with their Liberty pg_type
    pub pg_pins: BTreeMap<String, String>,
    pub power: Vec<String>,
    pub ground: Vec<String>,
    pub measure: Measure,
    pub index: Index,
    pub cells: Vec<Cell>,
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

/// Replaces $NAME with the environment's value, and fails on a name that is not set.
fn expand(text: &str) -> Result<String, String> {
    let mut out = String::new();
    let mut rest = text;
    while let Some(position) = rest.find('$') {
        out.push_str(&rest[..position]);
        let name: String = rest[position + 1..].chars().take_while(|c| c.is_ascii_alphanumeric() || *c == '_').collect();
        let value = std::env::var(&name).map_err(|_| format!("{text}: {name} is not set"))?;
        out.push_str(&value);
        rest = &rest[position + 1 + name.len()..];
    }
    out.push_str(rest);
    Ok(out)
}

impl Config {
    /// Reads the characterisation file, the corners of the sign-off configuration that it names, and each
    /// cell's extracted netlist and LEF, with paths relative to `root`.
    pub fn load(path: &Path, root: &Path) -> Result<Config, String> {
        let text = read(path)?;
        let file: File = toml::from_str(&text).map_err(|error| parse_error(path, &text, error))?;
        let corners = read_corners(&root.join(&file.corners))?;
        let index = &file.index;
        for (name, values) in [("input_transition_ns", &index.input_transition_ns), ("output_load_pf", &index.output_load_pf)] {
            if values.len() < 2 || values.windows(2).any(|pair| pair[1] <= pair[0]) || values[0] <= 0.0 {
                return Err(format!("{}: index {name} must rise from a positive first value", path.display()));
            }
        }
        for (name, point) in [("capacitance_point", file.measure.capacitance_point), ("verilog_point", file.measure.verilog_point)] {
            if point[0] >= index.input_transition_ns.len() || point[1] >= index.output_load_pf.len() {
                return Err(format!("{}: {name} lies outside the index", path.display()));
            }
        }
        if !(file.measure.switch_on_residue_fa >= 0.0 && file.measure.switch_on_residue_fa.is_finite()) {
            return Err(format!("{}: switch_on_residue_fa must be a finite number of fA, at least 0", path.display()));
        }
        let mut power = Vec::new();
        let mut ground = Vec::new();
        for (pin, kind) in &file.pg_pin {
            match kind.as_str() {
                "primary_power" | "nwell" => power.push(pin.clone()),
                "primary_ground" | "pwell" => ground.push(pin.clone()),
                _ => return Err(format!("{}: pg_pin {pin} has type {kind}, not primary_power, primary_ground, nwell or pwell", path.display())),
            }
        }
        for kind in ["primary_power", "primary_ground"] {
            let pins: Vec<&str> = file.pg_pin.iter().filter(|(_, value)| *value == kind).map(|(pin, _)| pin.as_str()).collect();
            match pins.as_slice() {
                [_] => {}
                [] => return Err(format!("{}: [pg_pin] has no {kind} pin", path.display())),
                _ => return Err(format!("{}: [pg_pin] has more than one {kind} pin ({})", path.display(), pins.join(", "))),
            }
        }
        let mut cells = Vec::new();
        for entry in &file.cell {
            let netlist = root.join(entry.extracted_path(&file.extracted));
            let ports = subcircuit_ports(&read(&netlist)?, &entry.name).map_err(|error| format!("{}: {error}", netlist.display()))?;
            let lef = root.join(file.lef.replace("{cell}", &entry.name));
            let area_um2 = lef_area(&read(&lef)?, &entry.name).map_err(|error| format!("{}: {error}", lef.display()))?;
            cells.push(Cell::new(entry, ports, &power, &ground, netlist, area_um2)?);
        }
        Ok(Config {
            library: file.library,
            corners,
            models: PathBuf::from(expand(&file.models)?),
            spice_options: file.spice_options,
            pg_pins: file.pg_pin,
            power,
            ground,
            measure: file.measure,
            index: file.index,
            cells,
        })
    }

    pub fn is_supply(&self, pin: &str) -> bool {
        self.power.iter().chain(&self.ground).any(|name| name == pin)
    }
}

impl CellEntry {
    fn extracted_path(&self, pattern: &str) -> String {
        pattern.replace("{cell}", &self.name)
    }
}

impl Cell {
    pub fn new(
        entry: &CellEntry,
        ports: Vec<String>,
        power: &[String],
        ground: &[String],
        netlist: PathBuf,
        area_um2: f64,
    ) -> Result<Cell, String> {
        let name = &entry.name;
        for supply in power.iter().chain(ground) {
            if !ports.contains(supply) {
                return Err(format!("{name}: the netlist has no port {supply}"));
            }
        }
        let mut outputs = Vec::new();
        for output in &entry.outputs {
            if !ports.contains(&output.pin) {
                return Err(format!("{name}: the netlist has no port {}", output.pin));
            }
            let expression = function::parse(&output.function).map_err(|error| format!("{name}: {error}"))?;
            outputs.push((output.pin.clone(), expression));
        }
        let switched = entry.switch.as_ref().map(|switch| switch.pin.as_str());
        let inputs: Vec<String> = ports
            .iter()
            .filter(|port| {
                !power.contains(port)
                    && !ground.contains(port)
                    && !entry.outputs.iter().any(|output| &output.pin == *port)
                    && switched != Some(port.as_str())
            })
            .cloned()
            .collect();
        if outputs.is_empty() && entry.reason.is_none() {
            return Err(format!("{name}: a cell with no output needs a reason"));
        }
        if !outputs.is_empty() && entry.reason.is_some() {
            return Err(format!("{name}: a cell with outputs takes no reason"));
        }
        let switch = match &entry.switch {
            Some(switch) => Some(switch_of(name, switch, &ports, &inputs, power, ground, !outputs.is_empty())?),
            None => None,
        };
        Ok(Cell { name: name.clone(), ports, inputs, outputs, switch, reason: entry.reason.clone(), netlist, area_um2 })
    }
}

fn switch_of(
    name: &str,
    switch: &Switch,
    ports: &[String],
    inputs: &[String],
    power: &[String],
    ground: &[String],
    has_outputs: bool,
) -> Result<(String, Expression), String> {
    let pin = &switch.pin;
    if has_outputs {
        return Err(format!("{name}: a switch cell has no logic output"));
    }
    if power.contains(pin) || ground.contains(pin) {
        return Err(format!("{name}: switch pin {pin} is a supply of [pg_pin], not a switched one"));
    }
    if !ports.contains(pin) {
        return Err(format!("{name}: the netlist has no switch pin {pin}"));
    }
    let expression = function::parse(&switch.function).map_err(|error| format!("{name}: switch {error}"))?;
    let low = function::states(inputs).swap_remove(0);
    expression.evaluate(&low).map_err(|error| format!("{name}: switch {error}"))?;
    let arcs = function::arcs(pin, &expression, inputs).map_err(|error| format!("{name}: switch function: {error}"))?;
    if arcs.is_empty() {
        return Err(format!("{name}: the switch of {pin} moves with no input"));
    }
    for input in inputs {
        if !arcs.iter().any(|arc| &arc.input == input) {
            return Err(format!("{name}: input {input} does not move the switch of {pin}"));
        }
    }
    Ok((pin.clone(), expression))
}

/// The [[corner]] tables of a sign-off configuration: name, process, vdd and temp.
pub fn read_corners(path: &Path) -> Result<Vec<Corner>, String> {
    let text = read(path)?;
    let value: toml::Value = text.parse().map_err(|error| parse_error(path, &text, error))?;
    let tables = value
        .get("corner")
        .and_then(toml::Value::as_array)
        .ok_or_else(|| format!("{}: no [[corner]]", path.display()))?;
    let mut corners = Vec::new();
    for table in tables {
        let field = |key: &str| table.get(key).ok_or_else(|| format!("{}: a [[corner]] has no {key}", path.display()));
        let number = |key: &str| -> Result<f64, String> {
            let item = field(key)?;
            item.as_float()
                .or_else(|| item.as_integer().map(|integer| integer as f64))
                .ok_or_else(|| format!("{}: {key} of a [[corner]] is not a number", path.display()))
        };
        let text = |key: &str| -> Result<String, String> {
            field(key)?.as_str().map(str::to_string).ok_or_else(|| format!("{}: {key} of a [[corner]] is not text", path.display()))
        };
        corners.push(Corner { name: text("name")?, process: text("process")?, vdd: number("vdd")?, temp: number("temp")? });
    }
    Ok(corners)
}

/// The ports of `.subckt NAME`, with continuation lines.
pub fn subcircuit_ports(netlist: &str, name: &str) -> Result<Vec<String>, String> {
    let mut lines = netlist.lines().peekable();
    while let Some(line) = lines.next() {
        let mut words = line.split_whitespace();
        if !words.next().is_some_and(|word| word.eq_ignore_ascii_case(".subckt")) || words.next() != Some(name) {
            continue;
        }
        let mut ports: Vec<String> = words.map(str::to_string).collect();
        while let Some(next) = lines.peek() {
            let Some(rest) = next.trim_start().strip_prefix('+') else { break };
            ports.extend(rest.split_whitespace().map(str::to_string));
            lines.next();
        }
        if ports.iter().any(|port| port.contains('=')) {
            return Err(format!("subcircuit {name} has parameters, which the characteriser does not handle"));
        }
        return Ok(ports);
    }
    Err(format!("no subcircuit {name}"))
}

/// Width times height from the SIZE of MACRO `name`.
pub fn lef_area(lef: &str, name: &str) -> Result<f64, String> {
    let mut in_macro = false;
    for line in lef.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", macro_name, ..] => in_macro = *macro_name == name,
            ["SIZE", width, "BY", height, ";"] if in_macro => {
                let parse = |text: &str| text.parse::<f64>().map_err(|_| format!("MACRO {name}: unreadable SIZE \"{}\"", line.trim()));
                return Ok(parse(width)? * parse(height)?);
            }
            ["SIZE", ..] if in_macro => return Err(format!("MACRO {name}: unreadable SIZE \"{}\"", line.trim())),
            _ => {}
        }
    }
    Err(format!("no SIZE for MACRO {name}"))
}
