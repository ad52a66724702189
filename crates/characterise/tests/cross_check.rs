use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

const CORNER: &str = "tt_025C_3v30";
const EPSILON_0: f64 = 8.8541878128e-12;
const POWER: [&str; 2] = ["VPWR", "VPB"];
const GROUND: [&str; 2] = ["VGND", "VNB"];

const PIN_TOLERANCE: f64 = 0.25;
const LEAKAGE_TOLERANCE: f64 = 0.05;
const ENERGY_TOLERANCE: f64 = 0.10;
const DRIVE_TOLERANCE: f64 = 0.15;
const SWITCH_CAPACITANCE_TOLERANCE: f64 = 0.03;

const HEADER: &str = "aon33__header_single";
const SWITCHED: &str = "VVPWR";
const SWITCH_INPUT: &str = "SLEEP";
const SWEEP_STEPS: usize = 66;

static NGSPICE: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|error| format!("{}: {error}", path.display()))
}

fn extracted_path(cell: &str) -> PathBuf {
    root().join("build/extracted").join(format!("{cell}.spice"))
}

fn extracted(cell: &str) -> Result<Netlist, String> {
    let path = extracted_path(cell);
    if !path.is_file() {
        return Err(format!("build/extracted/{cell}.spice is missing, run `make library` in the repository first"));
    }
    Netlist::parse(&read(&path)?, cell)
}

fn schematic(cell: &str) -> Result<Netlist, String> {
    Netlist::parse(&read(&root().join("cells").join(format!("{cell}.spice")))?, cell)
}

fn library() -> Result<Group, String> {
    parse_liberty(&read(&root().join("lib").join(format!("aon33__{CORNER}.lib")))?)
}

fn ratio_within(ratio: f64, tolerance: f64) -> bool {
    (ratio - 1.0).abs() <= tolerance
}

fn report(figure: &str, unit: &str, liberty: f64, check: f64, tolerance: f64, test: &str) {
    println!("row | {figure} | {liberty:.6} {unit} | {check:.6} {unit} | {:.4} | {:.0}% | {test}", liberty / check, tolerance * 100.0);
}

// corner

struct Corner {
    /// `.options` of the characteriser's sessions
    options: String,
    process: String,
    vdd: f64,
    temperature: f64,
    models: PathBuf,
}

fn corner() -> Result<Corner, String> {
    let config = characterise::Config::load(&root().join("tech/characterise.toml"), &root())
        .map_err(|error| format!("{error} (run make library first)"))?;
    let corner = config
        .corners
        .iter()
        .find(|corner| corner.name == CORNER)
        .ok_or_else(|| format!("signoff/aon33.limits.toml has no corner {CORNER}"))?;
    Ok(Corner {
        options: config.spice_options.clone(),
        process: corner.process.clone(),
        vdd: corner.vdd,
        temperature: corner.temp,
        models: config.models.clone(),
    })
}

// liberty reader

#[derive(Debug, Default)]
struct Group {
    kind: String,
    name: String,
    simple: Vec<(String, String)>,
    complex: Vec<(String, String)>,
    groups: Vec<Group>,
}

fn head(statement: &str) -> Result<(String, String), String> {
    let statement = statement.trim();
    match (statement.find('('), statement.rfind(')')) {
        (Some(open), Some(close)) if open < close && statement[close + 1..].trim().is_empty() => {
            Ok((statement[..open].trim().into(), statement[open + 1..close].trim().trim_matches('"').into()))
        }
        _ => Err(format!("unreadable statement \"{statement}\"")),
    }
}

fn parse_liberty(text: &str) -> Result<Group, String> {
    let mut text = text.replace("\\\n", " ");
    while let Some(start) = text.find("/*") {
        let end = text[start..].find("*/").ok_or("a comment is not closed")? + start + 2;
        text.replace_range(start..end, " ");
    }
    let mut stack = vec![Group::default()];
    let mut statement = String::new();
    let mut quoted = false;
    for character in text.chars() {
        match character {
            '"' => {
                quoted = !quoted;
                statement.push(character);
            }
            '{' if !quoted => {
                let (kind, name) = head(&statement)?;
                stack.push(Group { kind, name, ..Group::default() });
                statement.clear();
            }
            '}' if !quoted => {
                if !statement.trim().is_empty() {
                    return Err(format!("\"{}\" ends without a semicolon", statement.trim()));
                }
                let group = stack.pop().ok_or("unbalanced braces")?;
                stack.last_mut().ok_or("a brace closes more groups than were opened")?.groups.push(group);
            }
            ';' if !quoted => {
                let group = stack.last_mut().ok_or("unbalanced braces")?;
                let line = statement.trim();
                match (line.find(':'), line.find('(')) {
                    (Some(colon), bracket) if bracket.is_none_or(|bracket| colon < bracket) => {
                        group.simple.push((line[..colon].trim().into(), line[colon + 1..].trim().trim_matches('"').into()))
                    }
                    _ => group.complex.push(head(line)?),
                }
                statement.clear();
            }
            _ => statement.push(character),
        }
    }
    if stack.len() != 1 || quoted || !statement.trim().is_empty() {
        return Err("the Liberty ends inside a group or a string".into());
    }
    let mut top = stack.pop().ok_or("unbalanced braces")?;
    match top.groups.len() {
        1 => Ok(top.groups.remove(0)),
        count => Err(format!("{count} top-level groups, not one library")),
    }
}

fn number(word: &str, what: &str) -> Result<f64, String> {
    word.trim()
        .parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("{what}: unreadable number \"{}\"", word.trim()))
}

impl Group {
    fn title(&self) -> String {
        format!("{} (\"{}\")", self.kind, self.name)
    }

    fn all(&self, kind: &str) -> Vec<&Group> {
        self.groups.iter().filter(|group| group.kind == kind).collect()
    }

    fn group(&self, kind: &str, name: &str) -> Result<&Group, String> {
        let found: Vec<&Group> = self.all(kind).into_iter().filter(|group| group.name == name).collect();
        match found.as_slice() {
            [one] => Ok(one),
            [] => Err(format!("{} has no {kind} (\"{name}\")", self.title())),
            _ => Err(format!("{} has {} groups {kind} (\"{name}\")", self.title(), found.len())),
        }
    }

    fn text(&self, attribute: &str) -> Result<&str, String> {
        let found: Vec<&str> = self.simple.iter().filter(|(name, _)| name == attribute).map(|(_, value)| value.as_str()).collect();
        match found.as_slice() {
            [one] => Ok(one),
            _ => Err(format!("{} gives {attribute} {} times, not once", self.title(), found.len())),
        }
    }

    fn number(&self, attribute: &str) -> Result<f64, String> {
        number(self.text(attribute)?, &format!("{} {attribute}", self.title()))
    }

    fn rows(&self, attribute: &str) -> Result<Vec<Vec<f64>>, String> {
        let found: Vec<&str> = self.complex.iter().filter(|(name, _)| name == attribute).map(|(_, value)| value.as_str()).collect();
        let [arguments] = found.as_slice() else {
            return Err(format!("{} gives {attribute} {} times, not once", self.title(), found.len()));
        };
        let what = format!("{} {attribute}", self.title());
        arguments
            .split('"')
            .map(str::trim)
            .filter(|piece| !piece.is_empty() && *piece != ",")
            .map(|row| row.split(',').map(|word| number(word, &what)).collect())
            .collect()
    }

    fn list(&self, attribute: &str) -> Result<Vec<f64>, String> {
        match self.rows(attribute)?.as_slice() {
            [one] => Ok(one.clone()),
            rows => Err(format!("{} {attribute} has {} rows, not one", self.title(), rows.len())),
        }
    }
}

fn position(index: &[f64], value: f64, what: &str) -> Result<usize, String> {
    index
        .iter()
        .position(|entry| (entry - value).abs() <= 1e-9 * value.abs())
        .ok_or_else(|| format!("{value} is not a point of {what} {index:?}"))
}

fn leakage(library: &Group, cell: &str, when: &str) -> Result<f64, String> {
    let cell = library.group("cell", cell)?;
    let found: Vec<&Group> = cell.all("leakage_power").into_iter().filter(|group| group.text("when").ok() == Some(when)).collect();
    match found.as_slice() {
        [one] => one.number("value"),
        _ => Err(format!("{} has {} leakage_power groups when \"{when}\", not one", cell.title(), found.len())),
    }
}

fn energy(library: &Group, cell: &str, output: &str, input: &str, slew: f64, load: f64) -> Result<(f64, f64), String> {
    let arc = Arc { library, cell, output, input, group: "internal_power", template: "power_lut_template" };
    Ok((arc.table("rise_power", slew, load)?, arc.table("fall_power", slew, load)?))
}

fn delays(library: &Group, cell: &str, output: &str, input: &str, slew: f64, load: f64) -> Result<(f64, f64), String> {
    let arc = Arc { library, cell, output, input, group: "timing", template: "lu_table_template" };
    Ok((arc.table("cell_rise", slew, load)?, arc.table("cell_fall", slew, load)?))
}

/// The tables of one arc, in the `timing` or the `internal_power` group of its output pin.
struct Arc<'a> {
    library: &'a Group,
    cell: &'a str,
    output: &'a str,
    input: &'a str,
    group: &'a str,
    template: &'a str,
}

impl Arc<'_> {
    /// A table's value at an index point of the input transition and at a load anywhere inside the load
    /// index, taken linearly between its two neighbouring points.
    fn table(&self, kind: &str, slew: f64, load: f64) -> Result<f64, String> {
        let Arc { library, cell, output, input, group, template } = *self;
        let pin = library.group("cell", cell)?.group("pin", output)?;
        let found: Vec<&Group> = pin.all(group).into_iter().filter(|entry| entry.text("related_pin").ok() == Some(input)).collect();
        let [arc] = found.as_slice() else {
            return Err(format!("{cell} pin {output} has {} {group} groups related to {input}, not one", found.len()));
        };
        let found = arc.all(kind);
        let [table] = found.as_slice() else {
            return Err(format!("{cell} {input} to {output} has {} {kind} tables, not one", found.len()));
        };
        let template = library.group(template, &table.name)?;
        let row = position(&template.list("index_1")?, slew, "index_1")?;
        let loads = template.list("index_2")?;
        let above = loads
            .iter()
            .position(|&point| point >= load)
            .filter(|&column| column > 0 || (loads[0] - load).abs() <= 1e-9 * load)
            .ok_or_else(|| format!("{load} pF lies outside the load index {loads:?} of {cell}"))?;
        let below = above.saturating_sub(1);
        let values = table.rows("values")?;
        let value = |column: usize| {
            values
                .get(row)
                .and_then(|row| row.get(column))
                .copied()
                .ok_or_else(|| format!("{cell} {kind} is smaller than its template {}", template.name))
        };
        if below == above {
            return value(above);
        }
        let share = (load - loads[below]) / (loads[above] - loads[below]);
        Ok(value(below)? + share * (value(above)? - value(below)?))
    }
}

// netlists

#[derive(Debug)]
struct Device {
    drain: String,
    gate: String,
    source: String,
    body: String,
    model: String,
    sizes: BTreeMap<String, f64>,
}

impl Device {
    fn size(&self, name: &str) -> Result<f64, String> {
        self.sizes.get(name).copied().ok_or_else(|| format!("a {} device has no {name}", self.model))
    }

    fn count(&self) -> f64 {
        self.sizes.get("m").copied().unwrap_or(1.0)
    }
}

#[derive(Debug, Default)]
struct Netlist {
    ports: Vec<String>,
    devices: Vec<Device>,
    capacitors: Vec<(String, String, f64)>,
}

impl Netlist {
    fn parse(text: &str, cell: &str) -> Result<Netlist, String> {
        let mut netlist = Netlist::default();
        let mut resistors = Vec::new();
        let mut inside = false;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let Some(first) = words.first() else { continue };
            let keyword = first.to_lowercase();
            if keyword.starts_with('*') {
                continue;
            }
            if keyword == ".subckt" {
                inside = words.get(1) == Some(&cell);
                if inside {
                    netlist.ports = words[2..].iter().map(|word| word.to_string()).collect();
                }
                continue;
            }
            if keyword == ".ends" {
                inside = false;
                continue;
            }
            if !inside {
                continue;
            }
            let what = format!("{cell}: {}", line.trim());
            if keyword.starts_with('x') || keyword.starts_with('m') {
                if words.len() < 6 {
                    return Err(format!("{what}: a device needs four nodes and a model"));
                }
                let mut sizes = BTreeMap::new();
                for word in &words[6..] {
                    let (name, value) = word.split_once('=').ok_or_else(|| format!("{what}: \"{word}\" is not name=value"))?;
                    sizes.insert(name.to_lowercase(), number(value, &what)?);
                }
                netlist.devices.push(Device {
                    drain: words[1].into(),
                    gate: words[2].into(),
                    source: words[3].into(),
                    body: words[4].into(),
                    model: words[5].to_lowercase(),
                    sizes,
                });
            } else if keyword.starts_with('c') {
                if words.len() != 4 {
                    return Err(format!("{what}: a capacitor needs two nodes and a value"));
                }
                netlist.capacitors.push((words[1].into(), words[2].into(), number(words[3], &what)?));
            } else if keyword.starts_with('r') {
                if words.len() != 4 {
                    return Err(format!("{what}: a resistor needs two nodes and a value"));
                }
                number(words[3], &what)?;
                resistors.push((words[1].to_string(), words[2].to_string()));
            } else {
                return Err(format!("{what}: not a device, a capacitor or a resistor"));
            }
        }
        if netlist.ports.is_empty() {
            return Err(format!("no subcircuit {cell}"));
        }
        netlist.join_nets(&resistors, cell)?;
        Ok(netlist)
    }

    /// Renames the nodes of an RC extraction to the port that their resistors reach, and drops the
    /// capacitors inside one net, because these checks take each net at one voltage.
    fn join_nets(&mut self, resistors: &[(String, String)], cell: &str) -> Result<(), String> {
        let mut nets: BTreeMap<String, String> = BTreeMap::new();
        fn root(nets: &BTreeMap<String, String>, node: &str) -> String {
            let mut node = node.to_string();
            while let Some(next) = nets.get(&node).filter(|next| **next != node) {
                node = next.clone();
            }
            node
        }
        for (first, second) in resistors {
            let (first, second) = (root(&nets, first), root(&nets, second));
            match (self.ports.contains(&first), self.ports.contains(&second)) {
                (true, true) if first != second => return Err(format!("{cell}: resistors join ports {first} and {second}")),
                (false, true) => nets.insert(first, second),
                _ => nets.insert(second, first),
            };
        }
        for device in &mut self.devices {
            for node in [&mut device.drain, &mut device.gate, &mut device.source, &mut device.body] {
                *node = root(&nets, node);
            }
        }
        for capacitor in &mut self.capacitors {
            capacitor.0 = root(&nets, &capacitor.0);
            capacitor.1 = root(&nets, &capacitor.1);
        }
        self.capacitors.retain(|(first, second, _)| first != second);
        Ok(())
    }
}

// model parameters of the kit

#[derive(Debug, Default)]
struct Kit {
    parameters: BTreeMap<String, String>,
    models: BTreeMap<String, BTreeMap<String, String>>,
    subcircuits: BTreeMap<String, String>,
}

/// Every `name = value` of a line. A value runs to the next name, so a sum with spaces in it stays whole.
fn assignments(line: &str) -> Vec<(String, String)> {
    let line = line.split([';', '$']).next().unwrap_or("");
    let bytes = line.as_bytes();
    let mut depth = 0i32;
    let mut names: Vec<(usize, usize, usize)> = Vec::new();
    for (at, &byte) in bytes.iter().enumerate() {
        match byte {
            b'(' | b'{' => depth += 1,
            b')' | b'}' => depth -= 1,
            b'=' if depth == 0 => {
                let mut end = at;
                while end > 0 && bytes[end - 1] == b' ' {
                    end -= 1;
                }
                let mut start = end;
                while start > 0 && (bytes[start - 1].is_ascii_alphanumeric() || bytes[start - 1] == b'_') {
                    start -= 1;
                }
                if start < end {
                    names.push((start, end, at + 1));
                }
            }
            _ => {}
        }
    }
    names
        .iter()
        .enumerate()
        .map(|(number, &(start, end, value))| {
            let stop = names.get(number + 1).map_or(line.len(), |next| next.0);
            (line[start..end].to_lowercase(), line[value..stop].trim().to_string())
        })
        .collect()
}

impl Kit {
    fn load(path: &Path, section: &str) -> Result<Kit, String> {
        let text = read(path)?;
        let folder = path.parent().ok_or_else(|| format!("{} has no folder", path.display()))?;
        let mut kit = Kit::default();
        let mut own = String::new();
        let mut includes = Vec::new();
        let mut inside = false;
        let mut found = false;
        for line in text.lines() {
            let words: Vec<&str> = line.split_whitespace().collect();
            let keyword = words.first().map(|word| word.to_lowercase()).unwrap_or_default();
            match keyword.as_str() {
                ".lib" if words.get(1) == Some(&section) => {
                    inside = true;
                    found = true;
                }
                ".endl" => inside = false,
                ".include" if inside => includes.push(folder.join(words.get(1).ok_or("an include names no file")?.trim_matches('"'))),
                _ if inside => {
                    own.push_str(line);
                    own.push('\n');
                }
                _ => {}
            }
        }
        if !found {
            return Err(format!("{} has no section {section}", path.display()));
        }
        kit.add(&own);
        for include in includes {
            kit.add(&read(&include)?);
        }
        Ok(kit)
    }

    fn add(&mut self, text: &str) {
        enum Place {
            Other,
            Parameters,
            Model(String),
        }
        let mut place = Place::Other;
        let mut subcircuit: Option<String> = None;
        for line in text.lines() {
            let trimmed = line.trim();
            if trimmed.is_empty() || trimmed.starts_with('*') {
                continue;
            }
            if let Some(rest) = trimmed.strip_prefix('+') {
                match &place {
                    Place::Parameters => self.parameters.extend(assignments(rest)),
                    Place::Model(name) => self.models.entry(name.clone()).or_default().extend(assignments(rest)),
                    Place::Other => {}
                }
                continue;
            }
            place = Place::Other;
            let words: Vec<&str> = trimmed.split_whitespace().collect();
            let keyword = words[0].to_lowercase();
            match keyword.as_str() {
                ".subckt" => subcircuit = words.get(1).map(|name| name.to_lowercase()),
                ".ends" => subcircuit = None,
                // parameters of a subcircuit are its own, such as l and w
                ".param" if subcircuit.is_none() => {
                    self.parameters.extend(assignments(&trimmed[6..]));
                    place = Place::Parameters;
                }
                ".model" if words.len() >= 3 => {
                    let name = words[1].to_lowercase();
                    let rest = trimmed.splitn(4, char::is_whitespace).nth(3).unwrap_or("");
                    self.models.entry(name.clone()).or_default().extend(assignments(rest));
                    place = Place::Model(name);
                }
                _ if keyword.starts_with('m') && words.len() >= 6 => {
                    if let Some(name) = &subcircuit {
                        self.subcircuits.entry(name.clone()).or_insert_with(|| words[5].to_lowercase());
                    }
                }
                _ => {}
            }
        }
    }

    fn evaluate(&self, text: &str) -> Result<f64, String> {
        self.evaluate_at(text, 0)
    }

    fn evaluate_at(&self, text: &str, depth: usize) -> Result<f64, String> {
        if depth > 32 {
            return Err(format!("parameters refer to each other in a loop at \"{text}\""));
        }
        let mut parser = Parser { kit: self, characters: text.chars().collect(), position: 0, depth };
        let value = parser.sum()?;
        parser.skip();
        if parser.position != parser.characters.len() {
            return Err(format!("unreadable expression \"{text}\""));
        }
        if !value.is_finite() {
            return Err(format!("\"{text}\" is not finite"));
        }
        Ok(value)
    }

    fn bin(&self, device: &str, length: f64, width: f64) -> Result<Bin<'_>, String> {
        let base = self.subcircuits.get(device).ok_or_else(|| format!("the kit has no subcircuit {device}"))?;
        let prefix = format!("{base}.");
        let (length, width) = (length * 1e-6, width * 1e-6);
        let mut found = Vec::new();
        for (name, parameters) in self.models.iter().filter(|(name, _)| name.starts_with(&prefix)) {
            let bin = Bin { kit: self, name, parameters };
            // the limits are in m and the sizes are scaled from um, so the edges get a small margin
            let margin = 1e-9;
            let inside = |size: f64, low: f64, high: f64| size >= low * (1.0 - margin) && size < high * (1.0 - margin);
            if inside(length, bin.value("lmin")?, bin.value("lmax")?) && inside(width, bin.value("wmin")?, bin.value("wmax")?) {
                found.push(bin);
            }
        }
        match found.len() {
            1 => Ok(found.remove(0)),
            count => Err(format!("{count} bins of {base} hold l = {length:e} m, w = {width:e} m, not one")),
        }
    }
}

struct Bin<'a> {
    kit: &'a Kit,
    name: &'a str,
    parameters: &'a BTreeMap<String, String>,
}

impl Bin<'_> {
    fn optional(&self, name: &str) -> Result<Option<f64>, String> {
        self.parameters.get(name).map(|text| self.kit.evaluate(text).map_err(|error| format!("{} {name}: {error}", self.name))).transpose()
    }

    fn value(&self, name: &str) -> Result<f64, String> {
        self.optional(name)?.ok_or_else(|| format!("model {} gives no {name}", self.name))
    }

    /// A drain parameter, which BSIM4 takes from the source one when the model leaves it out.
    fn junction(&self, stem: &str, side: char) -> Result<f64, String> {
        match self.optional(&format!("{stem}{side}"))? {
            Some(value) => Ok(value),
            None => self.value(&format!("{stem}s")),
        }
    }
}

struct Parser<'a> {
    kit: &'a Kit,
    characters: Vec<char>,
    position: usize,
    depth: usize,
}

impl Parser<'_> {
    fn peek(&self) -> Option<char> {
        self.characters.get(self.position).copied()
    }

    fn skip(&mut self) {
        while self.peek().is_some_and(char::is_whitespace) {
            self.position += 1;
        }
    }

    fn eat(&mut self, symbol: &str) -> bool {
        self.skip();
        let symbol: Vec<char> = symbol.chars().collect();
        if self.characters[self.position..].starts_with(&symbol) {
            self.position += symbol.len();
            true
        } else {
            false
        }
    }

    fn rest(&self) -> String {
        self.characters[self.position..].iter().collect()
    }

    fn sum(&mut self) -> Result<f64, String> {
        let mut value = self.product()?;
        loop {
            if self.eat("+") {
                value += self.product()?;
            } else if self.eat("-") {
                value -= self.product()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn product(&mut self) -> Result<f64, String> {
        let mut value = self.unary()?;
        loop {
            self.skip();
            if self.characters[self.position..].starts_with(&['*', '*']) {
                return Ok(value);
            }
            if self.eat("*") {
                value *= self.unary()?;
            } else if self.eat("/") {
                value /= self.unary()?;
            } else {
                return Ok(value);
            }
        }
    }

    fn unary(&mut self) -> Result<f64, String> {
        if self.eat("-") {
            return Ok(-self.unary()?);
        }
        if self.eat("+") {
            return self.unary();
        }
        let base = self.atom()?;
        if self.eat("**") {
            return Ok(base.powf(self.unary()?));
        }
        Ok(base)
    }

    fn atom(&mut self) -> Result<f64, String> {
        self.skip();
        match self.peek() {
            Some('(' | '{') => {
                self.position += 1;
                let value = self.sum()?;
                if !(self.eat(")") || self.eat("}")) {
                    return Err(format!("a bracket is not closed before \"{}\"", self.rest()));
                }
                Ok(value)
            }
            Some(character) if character.is_ascii_digit() || character == '.' => self.number(),
            Some(character) if character.is_ascii_alphabetic() || character == '_' => {
                let start = self.position;
                while self.peek().is_some_and(|character| character.is_ascii_alphanumeric() || character == '_') {
                    self.position += 1;
                }
                let name: String = self.characters[start..self.position].iter().collect::<String>().to_lowercase();
                if !self.eat("(") {
                    let text = self.kit.parameters.get(&name).ok_or_else(|| format!("the kit has no parameter {name}"))?;
                    return self.kit.evaluate_at(text, self.depth + 1);
                }
                let mut arguments = Vec::new();
                if !self.eat(")") {
                    loop {
                        arguments.push(self.sum()?);
                        if self.eat(")") {
                            break;
                        }
                        if !self.eat(",") {
                            return Err(format!("unreadable arguments of {name} at \"{}\"", self.rest()));
                        }
                    }
                }
                let first = *arguments.first().ok_or_else(|| format!("{name} without arguments"))?;
                match name.as_str() {
                    // statistical functions give their mean, because outside Monte Carlo the switches that scale them are 0
                    "agauss" | "gauss" | "aunif" | "unif" => Ok(first),
                    "exp" => Ok(first.exp()),
                    "sqrt" => Ok(first.sqrt()),
                    "abs" => Ok(first.abs()),
                    _ => Err(format!("unknown function {name}")),
                }
            }
            _ => Err(format!("unreadable expression at \"{}\"", self.rest())),
        }
    }

    fn number(&mut self) -> Result<f64, String> {
        let start = self.position;
        while self.peek().is_some_and(|character| character.is_ascii_digit() || character == '.') {
            self.position += 1;
        }
        if matches!(self.peek(), Some('e' | 'E')) {
            let mark = self.position;
            self.position += 1;
            if matches!(self.peek(), Some('+' | '-')) {
                self.position += 1;
            }
            if self.peek().is_some_and(|character| character.is_ascii_digit()) {
                while self.peek().is_some_and(|character| character.is_ascii_digit()) {
                    self.position += 1;
                }
            } else {
                self.position = mark;
            }
        }
        let text: String = self.characters[start..self.position].iter().collect();
        if self.peek().is_some_and(|character| character.is_ascii_alphanumeric() || character == '_') {
            return Err(format!("\"{text}{}\" has a scale suffix, which this reader does not take", self.rest()));
        }
        text.parse().map_err(|_| format!("unreadable number \"{text}\""))
    }
}

fn kit(corner: &Corner) -> Result<Kit, String> {
    Kit::load(&corner.models, &corner.process)
}

// hand estimates

#[derive(Debug, Default)]
struct PinEstimate {
    gate: f64,
    overlap: f64,
    wiring: f64,
}

fn pin_estimate(schematic: &Netlist, layout: &Netlist, kit: &Kit, pin: &str) -> Result<PinEstimate, String> {
    let mut estimate = PinEstimate::default();
    let mut gated = 0;
    for device in schematic.devices.iter().filter(|device| device.gate == pin) {
        let (length, width) = (device.size("l")?, device.size("w")?);
        let bin = kit.bin(&device.model, length, width)?;
        // toxe and epsrox of the device's bin in the kit's combined/continuous/models_fet.spice
        let oxide = bin.value("epsrox")? * EPSILON_0 / bin.value("toxe")?;
        estimate.gate += oxide * length * width * 1e-12 * device.count();
        estimate.overlap += (bin.value("cgso")? + bin.value("cgdo")?) * width * 1e-6 * device.count();
        gated += 1;
    }
    if gated == 0 {
        return Err(format!("no device of the schematic has its gate on {pin}"));
    }
    estimate.wiring = layout.capacitors.iter().filter(|(first, second, _)| first == pin || second == pin).map(|(_, _, value)| value).sum();
    Ok(estimate)
}

// junction charge over swing
fn swing_average(zero_bias: f64, built_in: f64, grading: f64, swing: f64) -> f64 {
    zero_bias * built_in / (1.0 - grading) * ((1.0 + swing / built_in).powf(1.0 - grading) - 1.0) / swing
}

#[derive(Debug, Default)]
struct OwnCapacitance {
    wiring: f64,
    junction: f64,
    overlap: f64,
}

impl OwnCapacitance {
    fn total(&self) -> f64 {
        self.wiring + self.junction + self.overlap
    }
}

/// Capacitance of a one-stage cell's output that VPWR charges once a cycle, in farads. A capacitor to a
/// rail counts once and one to the input twice, because the input moves the other way. Drain junctions
/// are taken as charge over the full swing.
fn own_capacitance(layout: &Netlist, kit: &Kit, input: &str, output: &str, vdd: f64) -> Result<OwnCapacitance, String> {
    let mut own = OwnCapacitance::default();
    for (first, second, value) in &layout.capacitors {
        let other = if first == output {
            second
        } else if second == output {
            first
        } else {
            continue;
        };
        if POWER.contains(&other.as_str()) || GROUND.contains(&other.as_str()) {
            own.wiring += value;
        } else if other == input {
            own.wiring += 2.0 * value;
        } else {
            return Err(format!("{output} couples to {other}, which this estimate does not cover"));
        }
    }
    for device in &layout.devices {
        let side = if device.drain == output {
            'd'
        } else if device.source == output {
            's'
        } else {
            continue;
        };
        if device.gate != input {
            return Err(format!("a device on {output} has its gate on {}, not {input}", device.gate));
        }
        let (length, width) = (device.size("l")?, device.size("w")?);
        let bin = kit.bin(&device.model, length, width)?;
        let area = device.size(&format!("a{side}"))? * 1e-12;
        let perimeter = device.size(&format!("p{side}"))? * 1e-6;
        let width = width * 1e-6;
        // with permod 1 (the BSIM4 default) the perimeter includes the gate edge, which has its own cjswg
        let isolation = if bin.optional("permod")?.unwrap_or(1.0) == 1.0 { perimeter - width } else { perimeter };
        let part = |stem: &str, size: f64| -> Result<f64, String> {
            let zero_bias = bin.junction(&format!("cj{stem}"), side)? * size;
            Ok(swing_average(zero_bias, bin.junction(&format!("pb{stem}"), side)?, bin.junction(&format!("mj{stem}"), side)?, vdd))
        };
        own.junction += (part("", area)? + part("sw", isolation)? + part("swg", width)?) * device.count();
        own.overlap += 2.0 * bin.value(&format!("cg{side}o"))? * width * device.count();
    }
    Ok(own)
}

// second simulation

fn ngspice(deck: &str) -> Result<String, String> {
    let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let folder = tempfile::tempdir().map_err(|error| format!("cannot make a run folder: {error}"))?;
    let write = |name: &str, text: &str| std::fs::write(folder.path().join(name), text).map_err(|error| format!("{name}: {error}"));
    write("check.sp", deck)?;
    write(".spiceinit", "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")?;
    let output = Command::new("ngspice")
        .args(["-b", "check.sp"])
        .current_dir(folder.path())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|error| format!("cannot start ngspice: {error}"))?;
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        return Err(format!("ngspice exited with {}:\n{log}", output.status));
    }
    // ngspice exits with 0 after most errors
    if let Some(line) = log.lines().find(|line| line.to_lowercase().contains("error:")) {
        return Err(format!("ngspice reported: {}", line.trim()));
    }
    Ok(log)
}

/// keyed by (options, input level, cell)
fn operating_points(
    cells: &[&str],
    input: &str,
    corner: &Corner,
    options: &[String],
) -> Result<BTreeMap<(usize, usize, usize), f64>, String> {
    let mut deck = format!("* leakage operating points at {CORNER}\n");
    deck.push_str(&format!(".lib \"{}\" {}\n", corner.models.display(), corner.process));
    for cell in cells {
        let path = extracted_path(cell);
        extracted(cell)?;
        deck.push_str(&format!(
            ".include \"{}\"\n",
            path.canonicalize().map_err(|error| format!("{}: {error}", path.display()))?.display()
        ));
    }
    deck.push_str(&format!(".temp {}\n", corner.temperature));
    deck.push_str(&format!("vin {} 0 0\n", input.to_lowercase()));
    for (number, cell) in cells.iter().enumerate() {
        let ports = extracted(cell)?.ports;
        let nodes: Vec<String> = ports
            .iter()
            .map(|port| {
                if POWER.contains(&port.as_str()) {
                    format!("supply_{number}")
                } else if GROUND.contains(&port.as_str()) {
                    "0".into()
                } else if port == input {
                    input.to_lowercase()
                } else {
                    format!("{}_{number}", port.to_lowercase())
                }
            })
            .collect();
        deck.push_str(&format!("vsupply_{number} supply_{number} 0 {}\n", corner.vdd));
        deck.push_str(&format!("x{number} {} {cell}\n", nodes.join(" ")));
    }
    deck.push_str(".control\n");
    for (gmin_number, option) in options.iter().enumerate() {
        deck.push_str(&format!("option {option}\n"));
        for (level_number, level) in [0.0, corner.vdd].iter().enumerate() {
            deck.push_str(&format!("alter vin dc = {level}\nop\n"));
            for number in 0..cells.len() {
                deck.push_str(&format!("let current_{number} = vsupply_{number}#branch\n"));
                deck.push_str(&format!("echo \"current {gmin_number} {level_number} {number} $&current_{number}\"\n"));
            }
            deck.push_str("destroy all\n");
        }
    }
    deck.push_str("echo \"checks end\"\n.endc\n.end\n");

    let log = ngspice(&deck)?;
    let mut currents = BTreeMap::new();
    for line in log.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"current") {
            continue;
        }
        if words.len() != 5 {
            return Err(format!("unreadable row: {line}"));
        }
        let index = |word: &str| word.parse::<usize>().map_err(|_| format!("unreadable row: {line}"));
        currents.insert((index(words[1])?, index(words[2])?, index(words[3])?), number(words[4], line)?);
    }
    if !log.lines().any(|line| line.trim() == "checks end") || currents.len() != options.len() * 2 * cells.len() {
        return Err(format!("the operating point log is short:\n{log}"));
    }
    Ok(currents)
}

fn off_device(device: &Device, corner: &Corner) -> Result<f64, String> {
    let sizes: Vec<String> = device.sizes.iter().map(|(name, value)| format!("{name}={value}")).collect();
    let mut deck = format!("* {} alone, off at {CORNER}\n", device.model);
    deck.push_str(&format!(".lib \"{}\" {}\n.temp {}\n", corner.models.display(), corner.process, corner.temperature));
    if !corner.options.is_empty() {
        deck.push_str(&format!(".options {}\n", corner.options));
    }
    deck.push_str(&format!("vdrain drain 0 {}\nxoff drain 0 0 0 {} {}\n", corner.vdd, device.model, sizes.join(" ")));
    deck.push_str(".control\nop\nlet current = vdrain#branch\necho \"current $&current\"\necho \"checks end\"\n.endc\n.end\n");

    let log = ngspice(&deck)?;
    let currents: Vec<&str> = log.lines().filter_map(|line| line.strip_prefix("current ")).collect();
    match currents.as_slice() {
        [current] if log.lines().any(|line| line.trim() == "checks end") => number(current, "off device current"),
        _ => Err(format!("the off device's log has {} current rows, not one, or stops short:\n{log}", currents.len())),
    }
}

/// This runs the session of the code under test, not the committed Liberty, so that a change of the deck is seen.
fn leakage_of(result: &characterise::CellResult, condition: &str) -> Result<f64, String> {
    result
        .leakage
        .iter()
        .find(|(name, _)| name == condition)
        .map(|(_, value)| *value)
        .ok_or_else(|| format!("{} has no leakage state {condition}", result.cell))
}

fn characterised(name: &str) -> Result<characterise::CellResult, String> {
    let config = characterise::Config::load(&root().join("tech/characterise.toml"), &root())
        .map_err(|error| format!("{error} (run make library first)"))?;
    let cell = config.cells.iter().find(|cell| cell.name == name).ok_or_else(|| format!("tech/characterise.toml has no cell {name}"))?;
    let corner = config
        .corners
        .iter()
        .find(|corner| corner.name == CORNER)
        .ok_or_else(|| format!("signoff/aon33.limits.toml has no corner {CORNER}"))?;
    let _turn = NGSPICE.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    let folder = tempfile::tempdir().map_err(|error| format!("cannot make a run folder: {error}"))?;
    characterise::session::run(&config, cell, corner, folder.path())
}

// checks

#[test]
fn pin_capacitance_matches_gate_area() -> Result<(), String> {
    let corner = corner()?;
    let kit = kit(&corner)?;
    let library = library()?;
    for cell in ["aon33__inv_1", "aon33__inv_4", "aon33__buf_2"] {
        let estimate = pin_estimate(&schematic(cell)?, &extracted(cell)?, &kit, "A")?;
        let hand = (estimate.gate + estimate.overlap + estimate.wiring) * 1e12;
        let liberty = library.group("cell", cell)?.group("pin", "A")?.number("capacitance")?;
        let ratio = liberty / hand;
        report(&format!("{cell} A capacitance"), "pF", liberty, hand, PIN_TOLERANCE, "pin_capacitance_matches_gate_area");
        println!(
            "     {cell} A: gate {:.6} pF, overlap {:.6} pF, wiring {:.6} pF",
            estimate.gate * 1e12,
            estimate.overlap * 1e12,
            estimate.wiring * 1e12
        );
        // a factor of 2 must fail
        if ratio_within(2.0 * ratio, PIN_TOLERANCE) || ratio_within(0.5 * ratio, PIN_TOLERANCE) {
            return Err(format!("{cell}: the tolerance would pass twice or half the Liberty capacitance"));
        }
        if !ratio_within(ratio, PIN_TOLERANCE) {
            return Err(format!("{cell} A: Liberty {liberty} pF against {hand} pF estimated from the gate area, ratio {ratio:.3}"));
        }
    }
    Ok(())
}

#[test]
fn leakage_matches_an_operating_point() -> Result<(), String> {
    let corner = corner()?;
    let library = library()?;
    let cells = ["aon33__inv_1", "aon33__inv_4", "aon33__buf_2"];
    // the characteriser's options, then ngspice's default gmin for contrast
    let default_gmin = "gmin=1e-12".to_string();
    let currents = operating_points(&cells, "A", &corner, &[corner.options.clone(), default_gmin.clone()])?;
    let power = |gmin: usize, level: usize, cell: usize| -currents[&(gmin, level, cell)] * corner.vdd * 1e9;
    for (number, cell) in cells.iter().enumerate() {
        for (level, when, other) in [(1, "A", 0), (0, "!A", 1)] {
            let liberty = leakage(&library, cell, when)?;
            let chosen = power(0, level, number);
            let opposite = power(0, other, number);
            let ratio = liberty / chosen;
            report(&format!("{cell} leakage when {when}"), "nW", liberty, chosen, LEAKAGE_TOLERANCE, "leakage_matches_an_operating_point");
            println!("     {cell} when {when}: {:.7} nW with {default_gmin}", power(1, level, number));
            if !ratio_within(ratio, LEAKAGE_TOLERANCE) {
                return Err(format!(
                    "{cell} when {when}: Liberty {liberty} nW against {chosen} nW at an operating point, ratio {ratio:.4}"
                ));
            }
            // swapped states
            if !ratio_within(opposite / chosen, LEAKAGE_TOLERANCE) && (opposite - liberty).abs() <= (chosen - liberty).abs() {
                return Err(format!(
                    "{cell} when {when}: Liberty {liberty} nW is nearer the other state ({opposite} nW) than its own ({chosen} nW)"
                ));
            }
        }
    }
    Ok(())
}

#[test]
fn leakage_of_a_state_matches_its_off_device_alone() -> Result<(), String> {
    let (cell, when, other) = ("aon33__inv_1", "!A", "A");
    let corner = corner()?;
    let layout = extracted(cell)?;
    let result = characterised(cell)?;
    let (own, opposite) = (leakage_of(&result, when)?, leakage_of(&result, other)?);

    // with A low the NMOS is off with VDD across it
    let found: Vec<&Device> = layout.devices.iter().filter(|device| device.gate == "A" && device.model.contains("nfet")).collect();
    let [nmos] = found.as_slice() else {
        return Err(format!("{cell} has {} NMOS devices on A, not one", found.len()));
    };
    if !GROUND.contains(&nmos.source.as_str()) {
        return Err(format!("{cell}: the NMOS on A has its source on {}, not on a ground port", nmos.source));
    }
    let alone = -off_device(nmos, &corner)? * corner.vdd * 1e9;

    let ratio = own / alone;
    report(&format!("{cell} leakage when {when}"), "nW", own, alone, LEAKAGE_TOLERANCE, "leakage_of_a_state_matches_its_off_device_alone");
    println!("     {cell} when {when}: {own:.7} nW, NMOS alone {alone:.7} nW");
    println!("     {cell} when {other}: {opposite:.7} nW, {:.5} times the NMOS alone", opposite / alone);
    if !ratio_within(ratio, LEAKAGE_TOLERANCE) {
        return Err(format!(
            "{cell} when {when}: the characteriser gives {own} nW against {alone} nW for its NMOS alone, ratio {ratio:.4}"
        ));
    }

    // swapped states must fail
    if ratio_within(opposite / alone, LEAKAGE_TOLERANCE) {
        return Err(format!("{cell}: the tolerance would pass the leakage of {other} ({opposite} nW) as that of {when}"));
    }
    Ok(())
}

#[test]
fn switching_energy_matches_charged_capacitance() -> Result<(), String> {
    let (cell, input, output) = ("aon33__inv_1", "A", "Y");
    let (slew, load) = (0.02, 0.004);
    let corner = corner()?;
    let kit = kit(&corner)?;
    let library = library()?;
    let vdd = corner.vdd;
    let (rise, fall) = energy(&library, cell, output, input, slew, load)?;
    let own = own_capacitance(&extracted(cell)?, &kit, input, output, vdd)?;
    let load_energy = load * vdd * vdd;
    let own_energy = own.total() * vdd * vdd * 1e12;
    let liberty = rise + fall + load_energy;
    let hand = load_energy + own_energy;
    let ratio = liberty / hand;
    let figure = format!("{cell} {input} to {output} energy a cycle at {slew} ns, {load} pF");
    report(&figure, "pJ", liberty, hand, ENERGY_TOLERANCE, "switching_energy_matches_charged_capacitance");
    println!(
        "     {cell}: rise_power {rise} pJ, fall_power {fall} pJ, load {load_energy:.6} pJ, own {own_energy:.6} pJ \
(wiring {:.6} pF, junction {:.6} pF, overlap {:.6} pF)",
        own.wiring * 1e12,
        own.junction * 1e12,
        own.overlap * 1e12
    );
    // a factor of 2 must fail
    for factor in [2.0, 0.5] {
        let moved = ((rise + fall) * factor + load_energy) / hand;
        println!("     {cell}: {factor} times the internal energy gives a ratio of {moved:.4}");
        if ratio_within(moved, ENERGY_TOLERANCE) {
            return Err(format!("{cell}: the tolerance would pass {factor} times the internal energy"));
        }
    }
    if !ratio_within(ratio, ENERGY_TOLERANCE) {
        return Err(format!("{figure}: Liberty {liberty} pJ against {hand} pJ estimated from the charged capacitance, ratio {ratio:.3}"));
    }

    // the rising output takes its own charge from VPWR, the falling one takes no load charge
    println!("edge | {cell} rise_power {rise} pJ above fall_power {fall} pJ, |fall_power| below own C x VDD^2 {own_energy:.6} pJ");
    if rise <= fall {
        return Err(format!("{figure}: rise_power {rise} pJ is not above fall_power {fall} pJ"));
    }
    if fall.abs() >= own_energy {
        return Err(format!(
            "{figure}: fall_power {fall} pJ is as large as the cell's own {own_energy} pJ, as if the load were taken from the wrong half"
        ));
    }
    Ok(())
}

#[test]
fn inv_4_drives_four_times_the_load_of_inv_1() -> Result<(), String> {
    let (slew, load) = (0.3, 0.01);
    let library = library()?;
    let single = delays(&library, "aon33__inv_1", "Y", "A", slew, load)?;
    let quadruple = delays(&library, "aon33__inv_4", "Y", "A", slew, 4.0 * load)?;
    for (edge, one, four) in [("rise", single.0, quadruple.0), ("fall", single.1, quadruple.1)] {
        let figure = format!("aon33__inv_4 cell_{edge} at {slew} ns, {} pF, against aon33__inv_1 at {load} pF", 4.0 * load);
        report(&figure, "ns", four, one, DRIVE_TOLERANCE, "inv_4_drives_four_times_the_load_of_inv_1");
        if !ratio_within(four / one, DRIVE_TOLERANCE) {
            return Err(format!("{figure}: {four} ns against {one} ns, ratio {:.3}", four / one));
        }
    }

    let capacitance = |cell: &str| library.group("cell", cell)?.group("pin", "A")?.number("capacitance");
    let (one, four) = (capacitance("aon33__inv_1")?, capacitance("aon33__inv_4")?);
    report("aon33__inv_4 A capacitance against 4 x aon33__inv_1", "pF", four, 4.0 * one, DRIVE_TOLERANCE, "inv_4_drives_four_times_the_load_of_inv_1");
    if !ratio_within(four / (4.0 * one), DRIVE_TOLERANCE) {
        return Err(format!("aon33__inv_4 A: {four} pF against four times the {one} pF of aon33__inv_1, ratio {:.3}", four / (4.0 * one)));
    }
    Ok(())
}

// power switch

/// The supply, ground or gate node of each port in a deck of the switch alone.
fn switch_node(port: &str, switched: &str, gate: &str) -> Result<String, String> {
    if POWER.contains(&port) {
        Ok("supply".into())
    } else if GROUND.contains(&port) {
        Ok("0".into())
    } else if port == SWITCHED {
        Ok(switched.into())
    } else if port == SWITCH_INPUT {
        Ok(gate.into())
    } else {
        Err(format!("{HEADER}: a device on {port}, which this check does not cover"))
    }
}

/// The devices of `netlist` whose gate is SLEEP, as X lines with each port on the node that `switch_node` gives.
fn switch_devices(netlist: &Netlist, switched: &str, gate: &str) -> Result<String, String> {
    let mut lines = String::new();
    for (number, device) in netlist.devices.iter().enumerate() {
        if device.gate != SWITCH_INPUT {
            return Err(format!("{HEADER}: a device has its gate on {}, not {SWITCH_INPUT}", device.gate));
        }
        let nodes = [&device.drain, &device.gate, &device.source, &device.body]
            .map(|port| switch_node(port, switched, gate))
            .into_iter()
            .collect::<Result<Vec<_>, _>>()?;
        let sizes: Vec<String> = device.sizes.iter().map(|(name, value)| format!("{name}={value}")).collect();
        lines.push_str(&format!("xswitch{number} {} {} {}\n", nodes.join(" "), device.model, sizes.join(" ")));
    }
    if lines.is_empty() {
        return Err(format!("{HEADER} has no device"));
    }
    Ok(lines)
}

fn deck_head(title: &str, corner: &Corner) -> String {
    let mut deck = format!("* {title} at {CORNER}\n");
    deck.push_str(&format!(".lib \"{}\" {}\n.temp {}\n", corner.models.display(), corner.process, corner.temperature));
    if !corner.options.is_empty() {
        deck.push_str(&format!(".options {}\n", corner.options));
    }
    deck
}

/// Gate capacitance of the schematic switch at each SLEEP level from 0 to VDD, by a small-signal run at 1 MHz with
/// VPWR and VVPWR at VDD, as (level, farads).
fn gate_sweep(schematic: &Netlist, corner: &Corner) -> Result<Vec<(f64, f64)>, String> {
    let mut deck = deck_head("SLEEP capacitance of the schematic switch", corner);
    deck.push_str(&format!("vsupply supply 0 {}\nvgate gate 0 dc 0 ac 1\n", corner.vdd));
    deck.push_str(&switch_devices(schematic, "supply", "gate")?);
    deck.push_str(&format!(".control\nlet index = 0\nwhile index <= {SWEEP_STEPS}\n"));
    deck.push_str(&format!("  let level = {} * index / {SWEEP_STEPS}\n  alter vgate dc = $&level\n  ac lin 1 1e6 1e6\n", corner.vdd));
    deck.push_str("  let capacitance = -imag(vgate#branch) / (2 * pi * 1e6)\n  echo \"point $&index $&level $&capacitance\"\n");
    deck.push_str("  destroy all\n  let index = index + 1\nend\necho \"checks end\"\n.endc\n.end\n");

    sweep_points(&ngspice(&deck)?)
}

fn sweep_points(log: &str) -> Result<Vec<(f64, f64)>, String> {
    let mut points = Vec::new();
    for line in log.lines().filter(|line| line.starts_with("point ")) {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.len() != 4 || words[1] != points.len().to_string() {
            return Err(format!("unreadable row: {line}"));
        }
        points.push((number(words[2], line)?, number(words[3], line)?));
    }
    if points.len() != SWEEP_STEPS + 1 || !log.lines().any(|line| line.trim() == "checks end") {
        return Err(format!("the sweep has {} points, not {}:\n{log}", points.len(), SWEEP_STEPS + 1));
    }
    Ok(points)
}

/// charge over swing of a capacitance curve, by the trapezoid rule
fn swing_capacitance(points: &[(f64, f64)]) -> Result<f64, String> {
    let (Some(first), Some(last)) = (points.first(), points.last()) else {
        return Err("no sweep points".into());
    };
    let swing = last.0 - first.0;
    if swing <= 0.0 {
        return Err(format!("the sweep runs from {} V to {} V", first.0, last.0));
    }
    let charge: f64 = points.windows(2).map(|pair| (pair[1].0 - pair[0].0) * (pair[0].1 + pair[1].1) / 2.0).sum();
    Ok(charge / swing)
}

#[test]
fn switch_pin_capacitance_matches_a_small_signal_sweep() -> Result<(), String> {
    let corner = corner()?;
    let kit = kit(&corner)?;
    let schematic = schematic(HEADER)?;
    let layout = extracted(HEADER)?;
    let result = characterised(HEADER)?;
    let (rise, fall) = *result.capacitance.get(SWITCH_INPUT).ok_or_else(|| format!("{HEADER} has no capacitance of {SWITCH_INPUT}"))?;

    // the gate by the sweep, the wiring from the extraction
    let estimate = pin_estimate(&schematic, &layout, &kit, SWITCH_INPUT)?;
    let points = gate_sweep(&schematic, &corner)?;
    let gate = swing_capacitance(&points)?;
    let check = (gate + estimate.wiring) * 1e12;
    for (edge, liberty) in [("rising", rise), ("falling", fall)] {
        let figure = format!("{HEADER} {SWITCH_INPUT} capacitance {edge}");
        report(&figure, "pF", liberty, check, SWITCH_CAPACITANCE_TOLERANCE, "switch_pin_capacitance_matches_a_small_signal_sweep");
        if !ratio_within(liberty / check, SWITCH_CAPACITANCE_TOLERANCE) {
            return Err(format!("{figure}: {liberty} pF against {check} pF from the sweep, ratio {:.4}", liberty / check));
        }
    }
    let lowest = points.iter().map(|point| point.1).fold(f64::INFINITY, f64::min);
    let highest = points.iter().map(|point| point.1).fold(0.0, f64::max);
    println!(
        "     {HEADER} {SWITCH_INPUT}: sweep {:.6} pF ({:.6} to {:.6} pF), wiring {:.6} pF",
        gate * 1e12,
        lowest * 1e12,
        highest * 1e12,
        estimate.wiring * 1e12
    );
    for factor in [2.0, 0.5] {
        if ratio_within(factor * rise / check, SWITCH_CAPACITANCE_TOLERANCE) {
            return Err(format!("{HEADER}: the tolerance would pass {factor} times the capacitance"));
        }
    }

    // between the overlap alone, with the channel gone, and the whole gate area at eps_ox / toxe
    let floor = (estimate.overlap + estimate.wiring) * 1e12;
    let ceiling = (estimate.gate + estimate.overlap + estimate.wiring) * 1e12;
    println!("     {HEADER} {SWITCH_INPUT}: gate area {:.6} pF, overlap {:.6} pF", estimate.gate * 1e12, estimate.overlap * 1e12);
    for liberty in [rise, fall] {
        if !strictly_between(liberty, floor, ceiling) {
            return Err(format!("{HEADER} {SWITCH_INPUT}: {liberty} pF lies outside {floor} to {ceiling} pF from the gate area"));
        }
    }
    Ok(())
}

fn strictly_between(value: f64, low: f64, high: f64) -> bool {
    value > low && value < high
}

/// Supply current of the extracted switch alone, cut off with SLEEP at VDD and VVPWR at 0 V.
fn switch_off_current(layout: &Netlist, corner: &Corner) -> Result<f64, String> {
    let mut deck = deck_head("switch alone, cut off", corner);
    deck.push_str(&format!("vsupply supply 0 {}\n", corner.vdd));
    deck.push_str(&switch_devices(layout, "0", "supply")?);
    deck.push_str(".control\nop\nlet current = vsupply#branch\necho \"current $&current\"\necho \"checks end\"\n.endc\n.end\n");
    let log = ngspice(&deck)?;
    let currents: Vec<&str> = log.lines().filter_map(|line| line.strip_prefix("current ")).collect();
    match currents.as_slice() {
        [current] if log.lines().any(|line| line.trim() == "checks end") => number(current, "switch current"),
        _ => Err(format!("the switch's log has {} current rows, not one, or stops short:\n{log}", currents.len())),
    }
}

#[test]
fn switch_leakage_asleep_matches_the_switch_alone() -> Result<(), String> {
    let corner = corner()?;
    let layout = extracted(HEADER)?;
    let result = characterised(HEADER)?;
    let (asleep, awake) = (leakage_of(&result, SWITCH_INPUT)?, leakage_of(&result, &format!("!{SWITCH_INPUT}"))?);
    let alone = -switch_off_current(&layout, &corner)? * corner.vdd * 1e9;
    let ratio = asleep / alone;
    report(&format!("{HEADER} leakage when {SWITCH_INPUT}"), "nW", asleep, alone, LEAKAGE_TOLERANCE, "switch_leakage_asleep_matches_the_switch_alone");
    println!("     {HEADER} when {SWITCH_INPUT}: {asleep:.7} nW, switch alone {alone:.7} nW");
    println!("     {HEADER} when !{SWITCH_INPUT}: {awake:.9} nW, {:.6} times the switch alone", awake / alone);
    if !ratio_within(ratio, LEAKAGE_TOLERANCE) {
        return Err(format!("{HEADER} when {SWITCH_INPUT}: {asleep} nW against {alone} nW for the switch alone, ratio {ratio:.4}"));
    }

    // swapped states must fail
    if ratio_within(awake / alone, LEAKAGE_TOLERANCE) {
        return Err(format!("{HEADER}: the tolerance would pass the awake leakage ({awake} nW) as the asleep one"));
    }
    Ok(())
}

// the helpers

const SMALL_LIBERTY: &str = r#"/* generated */
library ("small") {
    nom_voltage : 3.3;
    lu_table_template ("delay_template") {
        variable_1 : input_net_transition;
        index_1 ("0.02, 0.3");
        index_2 ("0.001, 0.004");
    }
    power_lut_template ("energy_template") {
        variable_1 : input_transition_time;
        index_1 ("0.02, 0.3");
        index_2 ("0.001, 0.004");
    }
    cell ("aon33__inv_1") {
        leakage_power () {
            when : "!A";
            value : 0.02;
        }
        leakage_power () {
            when : "A";
            value : 0.01;
        }
        pin ("A") {
            capacitance : 0.0049;
        }
        pin ("Y") {
            timing () {
                related_pin : "A";
                cell_rise ("delay_template") {
                    values ("0.1, 0.4", \
                            "0.2, 0.5");
                }
                cell_fall ("delay_template") {
                    values ("0.05, 0.35", \
                            "0.15, 0.45");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_template") {
                    values ("1, 2", \
                            "3, 4");
                }
                fall_power ("energy_template") {
                    values ("-1, -2", \
                            "-3, -4");
                }
            }
        }
    }
}
"#;

#[test]
fn liberty_reader_picks_values_by_name_and_index() -> Result<(), String> {
    let library = parse_liberty(SMALL_LIBERTY)?;
    assert_eq!(library.group("cell", "aon33__inv_1")?.group("pin", "A")?.number("capacitance")?, 0.0049);
    assert_eq!(leakage(&library, "aon33__inv_1", "A")?, 0.01);
    assert_eq!(leakage(&library, "aon33__inv_1", "!A")?, 0.02);
    assert_eq!(energy(&library, "aon33__inv_1", "Y", "A", 0.02, 0.004)?, (2.0, -2.0));
    assert_eq!(energy(&library, "aon33__inv_1", "Y", "A", 0.3, 0.001)?, (3.0, -3.0));
    assert!(energy(&library, "aon33__inv_1", "Y", "A", 0.05, 0.004).is_err());
    assert!(energy(&library, "aon33__inv_1", "Y", "B", 0.02, 0.004).is_err());
    Ok(())
}

#[test]
fn drive_tolerance_is_fifteen_percent() {
    assert!(ratio_within(1.1499, DRIVE_TOLERANCE) && ratio_within(0.8501, DRIVE_TOLERANCE));
    assert!(!ratio_within(1.1501, DRIVE_TOLERANCE) && !ratio_within(0.8499, DRIVE_TOLERANCE));
}

#[test]
fn switch_capacitance_tolerance_is_three_percent_and_its_bounds_exclusive() {
    assert!(ratio_within(1.0299, SWITCH_CAPACITANCE_TOLERANCE) && ratio_within(0.9701, SWITCH_CAPACITANCE_TOLERANCE));
    assert!(!ratio_within(1.0301, SWITCH_CAPACITANCE_TOLERANCE) && !ratio_within(0.9699, SWITCH_CAPACITANCE_TOLERANCE));
    assert!(strictly_between(21.01, 21.0, 68.2) && strictly_between(68.19, 21.0, 68.2));
    assert!(!strictly_between(21.0, 21.0, 68.2) && !strictly_between(68.2, 21.0, 68.2));
    assert!(!strictly_between(20.99, 21.0, 68.2) && !strictly_between(68.21, 21.0, 68.2));
}

#[test]
fn delays_are_read_at_index_points_and_between_loads() -> Result<(), String> {
    let library = parse_liberty(SMALL_LIBERTY)?;
    let close = |(rise, fall): (f64, f64), expected: (f64, f64)| (rise - expected.0).abs() < 1e-12 && (fall - expected.1).abs() < 1e-12;
    assert!(close(delays(&library, "aon33__inv_1", "Y", "A", 0.02, 0.001)?, (0.1, 0.05)));
    assert!(close(delays(&library, "aon33__inv_1", "Y", "A", 0.3, 0.004)?, (0.5, 0.45)));
    // a third of the way from 0.001 to 0.004 pF
    assert!(close(delays(&library, "aon33__inv_1", "Y", "A", 0.3, 0.002)?, (0.3, 0.25)));

    // loads just outside the index, a transition between points, another input
    assert!(delays(&library, "aon33__inv_1", "Y", "A", 0.3, 0.00401).is_err());
    assert!(delays(&library, "aon33__inv_1", "Y", "A", 0.3, 0.00099).is_err());
    assert!(delays(&library, "aon33__inv_1", "Y", "A", 0.05, 0.002).is_err());
    assert!(delays(&library, "aon33__inv_1", "Y", "B", 0.3, 0.002).is_err());
    let garbled = parse_liberty(&SMALL_LIBERTY.replace("\"0.2, 0.5\"", "\"0.2, 0.5x\""))?;
    assert!(delays(&garbled, "aon33__inv_1", "Y", "A", 0.3, 0.002).is_err());
    Ok(())
}

#[test]
fn liberty_reader_refuses_a_garbled_number() -> Result<(), String> {
    let library = parse_liberty(&SMALL_LIBERTY.replace("capacitance : 0.0049", "capacitance : 0.00.49"))?;
    let error = library.group("cell", "aon33__inv_1")?.group("pin", "A")?.number("capacitance").unwrap_err();
    assert!(error.contains("0.00.49"), "{error}");
    let library = parse_liberty(&SMALL_LIBERTY.replace("\"3, 4\"", "\"3, 4x\""))?;
    assert!(energy(&library, "aon33__inv_1", "Y", "A", 0.02, 0.004).is_err());
    let library = parse_liberty(&SMALL_LIBERTY.replace("value : 0.01;", "value : ;"))?;
    assert!(leakage(&library, "aon33__inv_1", "A").is_err());
    assert!(parse_liberty(&SMALL_LIBERTY.replace("value : 0.01;", "value : 0.01")).is_err());
    Ok(())
}

#[test]
fn liberty_reader_refuses_a_missing_cell() -> Result<(), String> {
    let library = parse_liberty(SMALL_LIBERTY)?;
    let error = library.group("cell", "aon33__buf_2").unwrap_err();
    assert!(error.contains("aon33__buf_2"), "{error}");
    assert!(leakage(&library, "aon33__buf_2", "A").is_err());
    let doubled =
        SMALL_LIBERTY.replacen("leakage_power () {\n            when : \"!A\"", "leakage_power () {\n            when : \"A\"", 1);
    assert!(leakage(&parse_liberty(&doubled)?, "aon33__inv_1", "A").is_err());
    Ok(())
}

#[test]
fn netlist_reader_takes_devices_and_wiring() -> Result<(), String> {
    let text = "* cell\n.subckt aon33__inv_1 A VGND VNB VPB VPWR Y\n\
X0 Y A VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.4725 pd=3.63 as=0.4725 ps=3.63 w=1.5 l=0.5\n\
Cw0 A Y 2.8756e-16\n.ends aon33__inv_1\n";
    let netlist = Netlist::parse(text, "aon33__inv_1")?;
    assert_eq!(netlist.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert_eq!(netlist.devices[0].size("pd")?, 3.63);
    assert_eq!(netlist.devices[0].count(), 1.0);
    assert_eq!(netlist.capacitors, [("A".to_string(), "Y".to_string(), 2.8756e-16)]);
    assert!(Netlist::parse(&text.replace("2.8756e-16", "2.87x56e-16"), "aon33__inv_1").is_err());
    assert!(Netlist::parse(&text.replace("w=1.5", "w=1,5"), "aon33__inv_1").is_err());
    assert!(Netlist::parse(text, "aon33__buf_2").is_err());
    Ok(())
}

#[test]
fn netlist_reader_joins_the_nodes_of_a_net_through_its_resistors() -> Result<(), String> {
    let text = ".subckt aon33__header_single SLEEP VPB VPWR VVPWR\n\
X0 VVPWR__3 SLEEP__2 VPWR__1 VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5\n\
R0 SLEEP__2 SLEEP__4 300\nR1 SLEEP__4 SLEEP 5\nR2 VPWR__1 VPWR 0.1\nR3 VVPWR VVPWR__3 1.5\n\
C0 SLEEP__4 VPWR__1 4e-16\nC1 SLEEP__2 SLEEP__4 1e-16\nC2 VVPWR__3 INNER 1e-17\n.ends\n";
    let netlist = Netlist::parse(text, HEADER)?;
    let device = &netlist.devices[0];
    assert_eq!([&device.drain, &device.gate, &device.source, &device.body], ["VVPWR", "SLEEP", "VPWR", "VPB"]);
    assert_eq!(netlist.capacitors, [("SLEEP".to_string(), "VPWR".to_string(), 4e-16), ("VVPWR".to_string(), "INNER".to_string(), 1e-17)]);
    let error = Netlist::parse(&text.replace("R3 VVPWR VVPWR__3", "R3 VVPWR VPWR__1"), HEADER).unwrap_err();
    assert!(error.contains("resistors join ports"), "{error}");
    assert!(Netlist::parse(&text.replace("SLEEP 5\n", "SLEEP 5x\n"), HEADER).is_err());
    assert!(Netlist::parse(&text.replace("R0 SLEEP__2 SLEEP__4 300", "R0 SLEEP__2 300"), HEADER).is_err());
    Ok(())
}

#[test]
fn missing_extracted_netlist_names_make_library() {
    let error = extracted("aon33__none_1").unwrap_err();
    assert!(error.contains("make library"), "{error}");
}

#[test]
fn kit_reader_evaluates_parameters_and_picks_one_bin() -> Result<(), String> {
    let mut kit = Kit::default();
    kit.add(
        ".param corner_factor=1\n.param mc_pr_switch=0\n\
.param sw_tox_hv_corner = {1.16e-08+corner_factor*0.0} + MC_PR_SWITCH*AGAUSS(0,1.5e-09,1)\n\
.param\n+ sw_tox_hv_nom = 11.60E-09 ; nominal\n+ sw_func_tox_hv_ratio = {sw_tox_hv_corner/sw_tox_hv_nom}\n\
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b\n.param l = 1 w = 1\n\
Msky130_fd_pr__nfet_g5v0d10v5 d g s b nhv_model l = {l} w = {w}\n\
.model nhv_model.1 nmos\n+ lmin = 5E-7 lmax = 6E-7 wmin = 7.5E-7\n+ wmax = 1E-6 cgso = {2.754679E-10/sw_func_tox_hv_ratio}\n\
.model nhv_model.2 nmos\n+ lmin = 5E-7 lmax = 6E-7 wmin = 1E-6 wmax = 3E-6 cgso = 1e-10\n\
.ends sky130_fd_pr__nfet_g5v0d10v5\n",
    );
    assert!(!kit.parameters.contains_key("l"));
    assert!((kit.evaluate("sw_func_tox_hv_ratio")? - 1.0).abs() < 1e-12);
    assert_eq!(kit.evaluate("-2**2 + 3*(1+1)/2")?, -1.0);
    let bin = kit.bin("sky130_fd_pr__nfet_g5v0d10v5", 0.5, 0.75)?;
    assert_eq!(bin.name, "nhv_model.1");
    assert!((bin.value("cgso")? - 2.754679e-10).abs() < 1e-20);
    assert_eq!(kit.bin("sky130_fd_pr__nfet_g5v0d10v5", 0.5, 1.0)?.name, "nhv_model.2");
    assert!(kit.bin("sky130_fd_pr__nfet_g5v0d10v5", 0.7, 0.75).is_err());
    assert!(kit.bin("sky130_fd_pr__pfet_g5v0d10v5", 0.5, 0.75).is_err());
    assert!(kit.evaluate("sw_unknown*2").is_err());
    assert!(kit.evaluate("1u").is_err());
    kit.parameters.insert("loop".into(), "{loop+1}".into());
    assert!(kit.evaluate("loop").is_err());
    Ok(())
}

#[test]
fn junction_average_is_charge_over_swing() {
    let linear = swing_average(1e-15, 0.7, 0.0, 3.3);
    assert!((linear - 1e-15).abs() < 1e-27);
    let graded = swing_average(1e-15, 0.7, 0.5, 3.3);
    let expected = 1e-15 * 2.0 * 0.7 * ((1.0f64 + 3.3 / 0.7).sqrt() - 1.0) / 3.3;
    assert!((graded - expected).abs() < 1e-27);
    assert!(graded < 1e-15);
}

#[test]
fn sweep_rows_are_read_in_order_and_averaged_over_the_swing() -> Result<(), String> {
    let rows: String = (0..=SWEEP_STEPS)
        .map(|index| {
            let level = 3.3 * index as f64 / SWEEP_STEPS as f64;
            let capacitance = if level < 1.125 { 4e-14 } else { 2e-14 };
            format!("point {index} {level} {capacitance:e}\n")
        })
        .collect();
    let log = format!("{rows}checks end\n");
    let points = sweep_points(&log)?;
    assert_eq!(points.len(), SWEEP_STEPS + 1);

    // a step from 40 to 20 fF between 1.1 and 1.15 V, which the trapezoid rule takes at 30 fF
    let step = 3.3 / SWEEP_STEPS as f64;
    let expected = (4e-14 * 1.1 + 3e-14 * step + 2e-14 * (3.3 - 1.1 - step)) / 3.3;
    assert!((swing_capacitance(&points)? - expected).abs() < 1e-20, "{} against {expected}", swing_capacitance(&points)?);
    assert!((swing_capacitance(&[(0.0, 1e-14), (3.3, 1e-14)])? - 1e-14).abs() < 1e-26);

    assert!(sweep_points(&log.replace("point 5 ", "point 50 ")).unwrap_err().contains("unreadable row"));
    assert!(sweep_points(&log.replacen("point 7 ", "point 7 x", 1)).is_err());
    assert!(sweep_points(&log.replace("checks end\n", "")).unwrap_err().contains("not 67"));
    let short: String = log.lines().filter(|line| !line.starts_with(&format!("point {SWEEP_STEPS} "))).map(|line| format!("{line}\n")).collect();
    assert!(sweep_points(&short).unwrap_err().contains("the sweep has 66 points, not 67"));
    assert!(swing_capacitance(&[]).is_err());
    assert!(swing_capacitance(&[(3.3, 1e-14), (0.0, 1e-14)]).is_err());
    Ok(())
}

#[test]
fn switch_devices_take_the_bias_of_their_ports_and_refuse_another_net() -> Result<(), String> {
    let text = ".subckt aon33__header_single SLEEP VGND VNB VPB VPWR VVPWR\n\
X0 VVPWR SLEEP VPWR VPB sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 w=1.53 l=0.5\n\
X1 VPWR SLEEP VVPWR VPB sky130_fd_pr__pfet_g5v0d10v5 w=1.53 l=0.5\nC0 SLEEP VPWR 1e-16\n.ends\n";
    let netlist = Netlist::parse(text, HEADER)?;
    assert_eq!(
        switch_devices(&netlist, "0", "supply")?,
        "xswitch0 0 supply supply supply sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 l=0.5 w=1.53\n\
xswitch1 supply supply 0 supply sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1.53\n"
    );
    let other_gate = Netlist::parse(&text.replacen("VVPWR SLEEP", "VVPWR EN", 1), HEADER)?;
    assert!(switch_devices(&other_gate, "0", "supply").unwrap_err().contains("gate on EN"));
    let other_net = Netlist::parse(&text.replacen("VPWR VPB", "VPWR INNER", 1), HEADER)?;
    assert!(switch_devices(&other_net, "0", "supply").unwrap_err().contains("a device on INNER"));
    assert!(switch_devices(&Netlist::parse(".subckt aon33__header_single SLEEP\n.ends\n", HEADER)?, "0", "supply").is_err());
    Ok(())
}
