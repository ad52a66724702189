use crate::config::{Cell, Config, Corner};
use crate::deck::cell_arcs;
use crate::function::{self, Sense};
use std::collections::BTreeMap;

/// rows by input transition, columns by output load
pub type Table = Vec<Vec<f64>>;

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Half {
    pub delay: f64,
    pub slew: f64,
    pub supply_charge: f64,
    pub input_charge: f64,
    pub end: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub input: String,
    pub output: String,
    pub state: usize,
    pub slew_index: usize,
    pub load_index: usize,
    /// the input rises in the first half and falls in the second
    pub first: Half,
    pub second: Half,
    pub times: [f64; 3],
}

#[derive(Clone, Debug, PartialEq)]
pub struct Session {
    pub points: Vec<Point>,
    /// supply current of each input state, as ngspice gives it (negative while the supply drives)
    pub leakage_current: Vec<f64>,
    /// charge from the source of each switch input while it rises and while it falls
    pub charges: BTreeMap<String, (f64, f64)>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ArcResult {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    /// internal energy in pJ, the load's C V^2 taken out of the rising output
    pub rise_energy: Table,
    pub fall_energy: Table,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CellResult {
    pub cell: String,
    pub corner: String,
    pub arcs: Vec<ArcResult>,
    /// (rise, fall) in pF
    pub capacitance: BTreeMap<String, (f64, f64)>,
    /// (when, nW) for every input state
    pub leakage: Vec<(String, f64)>,
}

fn number(word: &str, line: &str) -> Result<f64, String> {
    word.parse::<f64>()
        .ok()
        .filter(|value| value.is_finite())
        .ok_or_else(|| format!("unreadable value \"{word}\" in: {line}"))
}

fn index_of(value: f64, index: &[f64], scale: f64, line: &str) -> Result<usize, String> {
    index
        .iter()
        .position(|entry| ((entry * scale) - value).abs() <= 1e-9 * value.abs())
        .ok_or_else(|| format!("{value} is not a point of the index, in: {line}"))
}

pub fn parse(log: &str, config: &Config, cell: &Cell) -> Result<Session, String> {
    let arcs = cell_arcs(cell)?;
    let states = function::states(&cell.inputs).len();
    let mut points = Vec::new();
    let mut leakage: Vec<Option<f64>> = vec![None; states];
    let mut charges = BTreeMap::new();
    let mut ended = false;

    // rows of the log
    for line in log.lines() {
        let lower = line.trim_start().to_lowercase();
        if lower.starts_with("error") || lower.contains("error:") || lower.starts_with("warning") {
            return Err(format!("ngspice reported: {}", line.trim()));
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            Some(&"point") => {
                if words.len() != 19 {
                    return Err(format!("a point row has {} fields, not 19: {line}", words.len()));
                }
                let values: Vec<f64> = words[4..].iter().map(|word| number(word, line)).collect::<Result<_, _>>()?;
                let state: usize = words[3].parse().map_err(|_| format!("unreadable side state in: {line}"))?;
                let half = |offset: usize| Half {
                    delay: values[offset],
                    slew: values[offset + 1],
                    supply_charge: values[offset + 2],
                    input_charge: values[offset + 3],
                    end: values[offset + 4],
                };
                points.push(Point {
                    input: words[1].into(),
                    output: words[2].into(),
                    state,
                    slew_index: index_of(values[0], &config.index.input_transition_ns, 1e-9, line)?,
                    load_index: index_of(values[1], &config.index.output_load_pf, 1e-12, line)?,
                    first: half(2),
                    second: half(7),
                    times: [values[12], values[13], values[14]],
                });
            }
            Some(&"leakage") => {
                if words.len() != 3 {
                    return Err(format!("a leakage row has {} fields, not 3: {line}", words.len()));
                }
                let state: usize = words[1].parse().map_err(|_| format!("unreadable state in: {line}"))?;
                let slot = leakage.get_mut(state).ok_or_else(|| format!("no input state {state}: {line}"))?;
                if slot.replace(number(words[2], line)?).is_some() {
                    return Err(format!("leakage of state {state} given twice"));
                }
            }
            Some(&"charge") => {
                if words.len() != 5 {
                    return Err(format!("a charge row has {} fields, not 5: {line}", words.len()));
                }
                let input = words[1];
                if cell.switch.is_none() || !cell.inputs.iter().any(|pin| pin == input) {
                    return Err(format!("a charge row for {input}, which is not a switch input of {}: {line}", cell.name));
                }
                let values: Vec<f64> = words[2..].iter().map(|word| number(word, line)).collect::<Result<_, _>>()?;
                if index_of(values[0], &config.index.input_transition_ns, 1e-9, line)? != config.measure.capacitance_point[0] {
                    return Err(format!("a charge row at another input transition than the capacitance point: {line}"));
                }
                if charges.insert(input.to_string(), (values[1], values[2])).is_some() {
                    return Err(format!("charge of {input} given twice"));
                }
            }
            Some(&"session") if words.get(1) == Some(&"end") => ended = true,
            _ => {}
        }
    }
    if !ended {
        return Err("the log stops before the session's last row".into());
    }

    // every grid point once
    let slews = config.index.input_transition_ns.len();
    let loads = config.index.output_load_pf.len();
    for arc in &arcs {
        for state in 0..arc.side_states.len() {
            for slew_index in 0..slews {
                for load_index in 0..loads {
                    let count = points
                        .iter()
                        .filter(|point| {
                            point.input == arc.input
                                && point.output == arc.output
                                && point.state == state
                                && point.slew_index == slew_index
                                && point.load_index == load_index
                        })
                        .count();
                    if count != 1 {
                        return Err(format!(
                            "{} to {} side state {state}: {count} rows for input transition {} ns and load {} pF",
                            arc.input, arc.output, config.index.input_transition_ns[slew_index], config.index.output_load_pf[load_index]
                        ));
                    }
                }
            }
        }
    }
    if points.len() != arcs.iter().map(|arc| arc.side_states.len()).sum::<usize>() * slews * loads {
        return Err("rows for an arc that the cell does not have".into());
    }

    // every switch input charged
    if let Some(input) = cell.inputs.iter().find(|input| cell.switch.is_some() && !charges.contains_key(*input)) {
        return Err(format!("no charge row for switch input {input}"));
    }

    // every input state
    let leakage_current = leakage
        .into_iter()
        .enumerate()
        .map(|(state, value)| value.ok_or_else(|| format!("no leakage row for input state {state}")))
        .collect::<Result<_, _>>()?;
    Ok(Session { points, leakage_current, charges })
}

pub fn worst(tables: &[Table]) -> Result<Table, String> {
    let first = tables.first().ok_or("no table to take the worst of")?;
    let mut result = first.clone();
    for table in &tables[1..] {
        if table.len() != first.len() || table.iter().zip(first).any(|(row, other)| row.len() != other.len()) {
            return Err("tables of different shapes".into());
        }
        for (row, other) in result.iter_mut().zip(table) {
            for (value, candidate) in row.iter_mut().zip(other) {
                *value = value.max(*candidate);
            }
        }
    }
    Ok(result)
}

pub fn check_settled(end: f64, rail: f64, vdd: f64, settle_pct: f64, what: &str) -> Result<(), String> {
    let allowed = vdd * settle_pct / 100.0;
    if (end - rail).abs() > allowed {
        return Err(format!("{what}: the output ended at {end:.4} V, more than {settle_pct}% of VDD from {rail} V, before the next edge"));
    }
    Ok(())
}

pub fn check_rising(table: &Table, what: &str) -> Result<(), String> {
    for (slew_index, row) in table.iter().enumerate() {
        for load_index in 1..row.len() {
            if row[load_index] < row[load_index - 1] {
                return Err(format!(
                    "{what}: falls from {} to {} between loads {} and {} at input transition {slew_index}",
                    row[load_index - 1],
                    row[load_index],
                    load_index - 1,
                    load_index
                ));
            }
        }
    }
    Ok(())
}

pub fn leakage_nw(current: f64, vdd: f64, what: &str) -> Result<f64, String> {
    if current > 0.0 {
        return Err(format!("{what}: the supply takes in {current:e} A, which a cell at rest cannot give"));
    }
    Ok(-current * vdd * 1e9)
}

/// A switch that is on has no voltage across its channel or junctions, so a current within the residue is taken as none.
pub fn switch_on_leakage_nw(current: f64, vdd: f64, residue_fa: f64, what: &str) -> Result<f64, String> {
    if current.abs() <= residue_fa * 1e-15 {
        return Ok(0.0);
    }
    leakage_nw(current, vdd, what)
}

/// (rise, fall) in pF from the input source's charge while the input rises and while it falls
pub fn pin_capacitance(rising_charge: f64, falling_charge: f64, vdd: f64, what: &str) -> Result<(f64, f64), String> {
    let rise = -rising_charge / vdd * 1e12;
    let fall = falling_charge / vdd * 1e12;
    if rise <= 0.0 || fall <= 0.0 {
        return Err(format!("{what}: input capacitance {rise} pF rising, {fall} pF falling, is not positive"));
    }
    Ok((rise, fall))
}

fn state_number(inputs: &[String], state: &BTreeMap<String, bool>) -> usize {
    inputs.iter().fold(0, |number, pin| number << 1 | usize::from(state[pin]))
}

pub fn evaluate(session: &Session, config: &Config, cell: &Cell, corner: &Corner) -> Result<CellResult, String> {
    let vdd = corner.vdd;
    let measure = &config.measure;
    let slews = config.index.input_transition_ns.len();
    let loads = config.index.output_load_pf.len();

    // leakage of every input state
    let mut leakage = Vec::new();
    let mut leakage_power = Vec::new();
    for (number, state) in function::states(&cell.inputs).iter().enumerate() {
        let what = format!("{} at {}, state {}", cell.name, corner.name, function::condition(&cell.inputs, state));
        let current = session.leakage_current[number];
        let switch_on = match &cell.switch {
            Some((_, function)) => !function.evaluate(state)?,
            None => false,
        };
        let power = if switch_on { switch_on_leakage_nw(current, vdd, measure.switch_on_residue_fa, &what)? } else { leakage_nw(current, vdd, &what)? };
        leakage_power.push(power);
        leakage.push((function::condition(&cell.inputs, state), power));
    }

    // tables of every arc and side state
    let mut arcs = Vec::new();
    let mut capacitance: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    for arc in cell_arcs(cell)? {
        let mut by_state: Vec<[Table; 6]> = Vec::new();
        for (state_number_in_arc, side) in arc.side_states.iter().enumerate() {
            let empty = || vec![vec![0.0; loads]; slews];
            let mut tables = [empty(), empty(), empty(), empty(), empty(), empty()];
            let mut high = side.clone();
            high.insert(arc.input.clone(), true);
            let mut low = side.clone();
            low.insert(arc.input.clone(), false);
            let leak_high = leakage_power[state_number(&cell.inputs, &high)] * 1e-9;
            let leak_low = leakage_power[state_number(&cell.inputs, &low)] * 1e-9;
            for point in session.points.iter().filter(|point| point.input == arc.input && point.output == arc.output && point.state == state_number_in_arc) {
                let (row, column) = (point.slew_index, point.load_index);
                let load = config.index.output_load_pf[column] * 1e-12;
                let what = format!(
                    "{} {} to {} at {}, input transition {} ns, load {} pF",
                    cell.name, arc.input, arc.output, corner.name, config.index.input_transition_ns[row], config.index.output_load_pf[column]
                );
                let (first_rail, second_rail) = match arc.sense {
                    Sense::Positive => (vdd, 0.0),
                    Sense::Negative => (0.0, vdd),
                };
                check_settled(point.first.end, first_rail, vdd, measure.settle_pct, &format!("{what}, input rising"))?;
                check_settled(point.second.end, second_rail, vdd, measure.settle_pct, &format!("{what}, input falling"))?;
                for half in [&point.first, &point.second] {
                    if half.slew <= 0.0 {
                        return Err(format!("{what}: output transition {} is not positive", half.slew));
                    }
                }

                // energy of each half
                let [first, second, stop] = point.times;
                let energy = |half: &Half, length: f64, leak: f64, output_rises: bool| {
                    let from_supply = -half.supply_charge * vdd - leak * length;
                    let load_share = if output_rises { load * vdd * vdd } else { 0.0 };
                    (from_supply - load_share) * 1e12
                };
                let first_rises = arc.sense == Sense::Positive;
                let first_energy = energy(&point.first, second - first, leak_high, first_rises);
                let second_energy = energy(&point.second, stop - second, leak_low, !first_rises);
                let (rise, fall) = if first_rises { (&point.first, &point.second) } else { (&point.second, &point.first) };
                let (rise_energy, fall_energy) = if first_rises { (first_energy, second_energy) } else { (second_energy, first_energy) };

                tables[0][row][column] = rise.delay * 1e9;
                tables[1][row][column] = fall.delay * 1e9;
                tables[2][row][column] = rise.slew * 1e9;
                tables[3][row][column] = fall.slew * 1e9;
                tables[4][row][column] = rise_energy;
                tables[5][row][column] = fall_energy;

                // pin capacitance at its own grid point
                if [row, column] == measure.capacitance_point {
                    let (rise_capacitance, fall_capacitance) = pin_capacitance(point.first.input_charge, point.second.input_charge, vdd, &what)?;
                    let entry = capacitance.entry(arc.input.clone()).or_insert((0.0, 0.0));
                    entry.0 = entry.0.max(rise_capacitance);
                    entry.1 = entry.1.max(fall_capacitance);
                }
            }
            for (table, name) in tables[..2].iter().zip(["cell_rise", "cell_fall"]) {
                check_rising(table, &format!("{} {} to {} at {}, {name}", cell.name, arc.input, arc.output, corner.name))?;
            }
            by_state.push(tables);
        }
        let pick = |index: usize| worst(&by_state.iter().map(|tables| tables[index].clone()).collect::<Vec<_>>());
        arcs.push(ArcResult {
            input: arc.input.clone(),
            output: arc.output.clone(),
            sense: arc.sense,
            cell_rise: pick(0)?,
            cell_fall: pick(1)?,
            rise_transition: pick(2)?,
            fall_transition: pick(3)?,
            rise_energy: pick(4)?,
            fall_energy: pick(5)?,
        });
    }

    // switch inputs at the capacitance point's input transition
    for (input, (rising, falling)) in &session.charges {
        let what = format!(
            "{} {input} at {}, input transition {} ns",
            cell.name, corner.name, config.index.input_transition_ns[measure.capacitance_point[0]]
        );
        capacitance.insert(input.clone(), pin_capacitance(*rising, *falling, vdd, &what)?);
    }

    // every input measured
    for input in &cell.inputs {
        if !capacitance.contains_key(input) {
            return Err(format!("{}: input {input} moves no output, so it has no capacitance measured", cell.name));
        }
    }
    Ok(CellResult { cell: cell.name.clone(), corner: corner.name.clone(), arcs, capacitance, leakage })
}

