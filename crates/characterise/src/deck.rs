use crate::config::{Cell, Config, Corner};
use crate::function::{self, Arc};

fn node(config: &Config, port: &str) -> String {
    if config.power.iter().any(|name| name == port) {
        "vpwr".into()
    } else if config.ground.iter().any(|name| name == port) {
        "0".into()
    } else {
        port.to_lowercase()
    }
}

fn held(level: f64) -> String {
    format!("[ {level} {level} 1e-9 1e-9 1e-9 1e-8 2e-8 ]")
}

pub fn cell_arcs(cell: &Cell) -> Result<Vec<Arc>, String> {
    let mut arcs = Vec::new();
    for (output, expression) in &cell.outputs {
        arcs.extend(function::arcs(output, expression, &cell.inputs).map_err(|error| format!("{}: {error}", cell.name))?);
    }
    Ok(arcs)
}

/// Control lines that set the ramp, the two input edges, the stop time and the time step of one transient.
fn edge_times(config: &Config, ramp: &str, load_hold: &str, indent: &str) -> Vec<String> {
    let measure = &config.measure;
    let largest = measure.largest_step_ps * 1e-12;
    [
        format!("let ramp = {ramp}"),
        format!("let hold = {} + 2 * ramp{load_hold}", measure.hold_ns * 1e-9),
        "let first = 1e-9".into(),
        "let second = first + ramp + hold".into(),
        "let stop = second + ramp + hold".into(),
        "let period = 4 * stop".into(),
        format!("let step = ramp / {}", measure.steps_per_ramp),
        format!("if step > {largest}"),
        format!("  let step = {largest}"),
        "end".into(),
        "set time_first = $&first".into(),
        "set time_second = $&second".into(),
        "set time_stop = $&stop".into(),
    ]
    .into_iter()
    .map(|text| format!("{indent}{text}"))
    .collect()
}

pub fn session(config: &Config, cell: &Cell, corner: &Corner, netlist: &str) -> Result<String, String> {
    let measure = &config.measure;
    let vdd = corner.vdd;
    let middle = vdd * measure.delay_threshold_pct / 100.0;
    let low = vdd * measure.slew_low_pct / 100.0;
    let high = vdd * measure.slew_high_pct / 100.0;
    let ramp_share = (measure.slew_high_pct - measure.slew_low_pct) / 100.0;

    // circuit
    let mut deck = String::new();
    let mut line = |text: String| {
        deck.push_str(&text);
        deck.push('\n');
    };

    line(format!("* {} at {}", cell.name, corner.name));
    line(format!(".lib \"{}\" {}", config.models.display(), corner.process));
    line(format!(".include \"{netlist}\""));
    line(format!(".temp {}", corner.temp));
    if !config.spice_options.is_empty() {
        line(format!(".options {}", config.spice_options));
    }
    line(format!("vsupply vpwr 0 {vdd}"));
    for input in &cell.inputs {
        line(format!("vin_{} {} 0 pulse(0 0 1e-9 1e-9 1e-9 1e-8 2e-8)", input.to_lowercase(), input.to_lowercase()));
    }
    if let Some((pin, _)) = &cell.switch {
        line(format!("vswitched_{} {} 0 {vdd}", pin.to_lowercase(), pin.to_lowercase()));
    }
    let nodes: Vec<String> = cell.ports.iter().map(|port| node(config, port)).collect();
    line(format!("xdut {} {}", nodes.join(" "), cell.name));
    for (output, _) in &cell.outputs {
        line(format!("cload_{} {} 0 {}", output.to_lowercase(), output.to_lowercase(), config.index.output_load_pf[0] * 1e-12));
    }

    // every arc and side state over the grid
    line(".control".into());
    let slews: Vec<String> = config.index.input_transition_ns.iter().map(|value| format!("{value}e-9")).collect();
    let loads: Vec<String> = config.index.output_load_pf.iter().map(|value| format!("{value}e-12")).collect();
    for arc in cell_arcs(cell)? {
        for (state_number, side) in arc.side_states.iter().enumerate() {
            let input = arc.input.to_lowercase();
            let output = arc.output.to_lowercase();
            let (first_edge, second_edge) = match arc.sense {
                function::Sense::Positive => ("rise", "fall"),
                function::Sense::Negative => ("fall", "rise"),
            };
            let (first_from, first_to, second_from, second_to) = match arc.sense {
                function::Sense::Positive => (low, high, high, low),
                function::Sense::Negative => (high, low, low, high),
            };
            line(format!("* {} to {}, side state {state_number}", arc.input, arc.output));
            for (pin, level) in side {
                line(format!("alter @vin_{}[pulse] = {}", pin.to_lowercase(), held(if *level { vdd } else { 0.0 })));
            }
            line(format!("foreach slew {}", slews.join(" ")));
            line(format!("  foreach load {}", loads.join(" ")));
            let load_hold = format!(" + $load * {}", measure.hold_ns_per_pf * 1e-9 / 1e-12);
            for text in edge_times(config, &format!("$slew / {ramp_share}"), &load_hold, "    ") {
                line(text);
            }
            line(format!("    alter cload_{output} $load"));
            line(format!("    alter @vin_{input}[pulse] = [ 0 {vdd} $&first $&ramp $&ramp $&hold $&period ]"));
            line("    let run = stop + 10 * step".into());
            line("    tran $&step $&run 0 $&step".into());
            line(format!("    meas tran delay_first trig v({input}) val={middle} rise=1 targ v({output}) val={middle} {first_edge}=1"));
            line(format!("    meas tran slew_first trig v({output}) val={first_from} {first_edge}=1 targ v({output}) val={first_to} {first_edge}=1"));
            line("    meas tran supply_first integ i(vsupply) from=$time_first to=$time_second".into());
            line(format!("    meas tran input_first integ i(vin_{input}) from=$time_first to=$time_second"));
            line(format!("    meas tran end_first find v({output}) at=$time_second"));
            line(format!("    meas tran delay_second trig v({input}) val={middle} fall=1 targ v({output}) val={middle} {second_edge}=1"));
            line(format!("    meas tran slew_second trig v({output}) val={second_from} {second_edge}=1 targ v({output}) val={second_to} {second_edge}=1"));
            line("    meas tran supply_second integ i(vsupply) from=$time_second to=$time_stop".into());
            line(format!("    meas tran input_second integ i(vin_{input}) from=$time_second to=$time_stop"));
            line(format!("    meas tran end_second find v({output}) at=$time_stop"));
            // fields in the order that results::parse reads
            line(format!(
                "    echo \"point {} {} {state_number} $slew $load $&delay_first $&slew_first $&supply_first $&input_first $&end_first \
$&delay_second $&slew_second $&supply_second $&input_second $&end_second $time_first $time_second $time_stop\"",
                arc.input, arc.output
            ));
            line("    destroy all".into());
            line("  end".into());
            line("end".into());
            for (pin, _) in side {
                line(format!("alter @vin_{}[pulse] = {}", pin.to_lowercase(), held(0.0)));
            }
        }
    }

    // charge of each switch input, the switched pin held at VDD
    if cell.switch.is_some() {
        let slew = config.index.input_transition_ns[measure.capacitance_point[0]];
        for input in &cell.inputs {
            let name = input.to_lowercase();
            line(format!("* {input} charge"));
            for text in edge_times(config, &format!("{slew}e-9 / {ramp_share}"), "", "") {
                line(text);
            }
            line(format!("alter @vin_{name}[pulse] = [ 0 {vdd} $&first $&ramp $&ramp $&hold $&period ]"));
            line("let run = stop + 10 * step".into());
            line("tran $&step $&run 0 $&step".into());
            line(format!("meas tran input_first integ i(vin_{name}) from=$time_first to=$time_second"));
            line(format!("meas tran input_second integ i(vin_{name}) from=$time_second to=$time_stop"));
            line(format!("echo \"charge {input} {slew}e-9 $&input_first $&input_second\""));
            line("destroy all".into());
            line(format!("alter @vin_{name}[pulse] = {}", held(0.0)));
        }
    }

    // leakage of every input state, a switched pin at 0 V while cut off and at VDD while on
    for (number, state) in function::states(&cell.inputs).iter().enumerate() {
        for (pin, level) in state {
            line(format!("alter @vin_{}[pulse] = {}", pin.to_lowercase(), held(if *level { vdd } else { 0.0 })));
        }
        if let Some((pin, function)) = &cell.switch {
            let off = function.evaluate(state)?;
            line(format!("alter vswitched_{} dc = {}", pin.to_lowercase(), if off { 0.0 } else { vdd }));
        }
        line("op".into());
        line("let supply = vsupply#branch".into());
        line(format!("echo \"leakage {number} $&supply\""));
        line("destroy all".into());
    }

    line("echo \"session end\"".into());
    line(".endc".into());
    line(".end".into());
    Ok(deck)
}
