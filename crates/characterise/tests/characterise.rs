use characterise::config::{self, CellEntry, Index, Measure, Output, Switch};
use characterise::function::{self, Sense};
use characterise::results::{self, Half, Point, Session};
use characterise::{deck, liberty, session, verilog, Cell, Config, Corner};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;

fn measure() -> Measure {
    Measure {
        delay_threshold_pct: 50.0,
        slew_low_pct: 20.0,
        slew_high_pct: 80.0,
        settle_pct: 1.0,
        hold_ns: 2.0,
        hold_ns_per_pf: 100.0,
        largest_step_ps: 5.0,
        steps_per_ramp: 10.0,
        capacitance_point: [1, 0],
        switch_on_residue_fa: 20.0,
        verilog_point: [1, 1],
    }
}

fn corner() -> Corner {
    Corner { name: "tt_025C_3v30".into(), process: "tt".into(), vdd: 3.3, temp: 25.0 }
}

fn inverter() -> Cell {
    let entry = CellEntry { name: "aon33__inv_1".into(), outputs: vec![Output { pin: "Y".into(), function: "!A".into() }], reason: None, switch: None };
    let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
    Cell::new(&entry, ports, &["VPWR".into(), "VPB".into()], &["VGND".into(), "VNB".into()], PathBuf::from("x.spice"), 7.8144).unwrap()
}

fn buffer() -> Cell {
    let entry = CellEntry { name: "aon33__buf_2".into(), outputs: vec![Output { pin: "X".into(), function: "A".into() }], reason: None, switch: None };
    let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"].map(String::from).to_vec();
    Cell::new(&entry, ports, &["VPWR".into(), "VPB".into()], &["VGND".into(), "VNB".into()], PathBuf::from("x.spice"), 11.7216).unwrap()
}

fn config() -> Config {
    let pg_pins: BTreeMap<String, String> = [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")]
        .map(|(pin, kind)| (pin.to_string(), kind.to_string()))
        .into();
    Config {
        library: "aon33".into(),
        corners: vec![corner()],
        models: PathBuf::from("models.spice"),
        spice_options: "gmin=1e-15".into(),
        pg_pins,
        power: vec!["VPB".into(), "VPWR".into()],
        ground: vec!["VGND".into(), "VNB".into()],
        measure: measure(),
        index: Index { input_transition_ns: vec![0.02, 0.3], output_load_pf: vec![0.001, 0.01] },
        cells: vec![inverter()],
    }
}

// the inverter at 3.3 V, its output falling while its input rises
fn log() -> String {
    let mut text = String::from("Circuit: aon33__inv_1 at tt_025C_3v30\n");
    for slew in ["0.02e-9", "0.3e-9"] {
        for (load, scale) in [("0.001e-12", 1.0), ("0.01e-12", 3.0)] {
            text.push_str(&format!(
                "point A Y 0 {slew} {load} {} 3e-11 -1e-15 -1.65e-14 0.001 {} 4e-11 -4e-14 1.65e-14 3.299 1e-9 4e-9 8e-9\n",
                2e-11 * scale,
                3e-11 * scale
            ));
        }
    }
    text.push_str("leakage 0 -6e-12\nleakage 1 -3e-12\nsession end\n");
    text
}

fn table(rows: &[&[f64]]) -> results::Table {
    rows.iter().map(|row| row.to_vec()).collect()
}

// functions and arcs

#[test]
fn inverter_arc_is_negative_and_buffer_arc_positive() {
    let inputs = vec!["A".to_string()];
    let arcs = function::arcs("Y", &function::parse("!A").unwrap(), &inputs).unwrap();
    assert_eq!(arcs.len(), 1);
    assert_eq!(arcs[0].sense, Sense::Negative);
    let arcs = function::arcs("X", &function::parse("A").unwrap(), &inputs).unwrap();
    assert_eq!(arcs[0].sense, Sense::Positive);
}

#[test]
fn and_gate_arc_keeps_only_the_side_state_that_moves_the_output() {
    let inputs = vec!["A".to_string(), "B".to_string()];
    let arcs = function::arcs("X", &function::parse("A&B").unwrap(), &inputs).unwrap();
    assert_eq!(arcs.len(), 2);
    assert_eq!(arcs[0].side_states, vec![BTreeMap::from([("B".to_string(), true)])]);
    assert_eq!(function::condition(&inputs, &BTreeMap::from([("A".into(), false), ("B".into(), true)])), "!A&B");
}

#[test]
fn tie_output_has_no_arc() {
    let arcs = function::arcs("HI", &function::parse("1").unwrap(), &[]).unwrap();
    assert!(arcs.is_empty());
}

#[test]
fn non_unate_arc_fails() {
    let inputs = vec!["A".to_string(), "B".to_string()];
    let error = function::arcs("X", &function::parse("A^B").unwrap(), &inputs).unwrap_err();
    assert!(error.contains("not unate"), "{error}");
}

#[test]
fn garbled_function_fails() {
    for text in ["A &", "A $ B", "(A", "", "!"] {
        assert!(function::parse(text).is_err(), "{text} was read");
    }
}

#[test]
fn function_names_an_unknown_pin() {
    let error = function::arcs("Y", &function::parse("!C").unwrap(), &["A".to_string()]).unwrap_err();
    assert!(error.contains("C"), "{error}");
}

// worst side state

#[test]
fn worst_takes_the_larger_value_in_either_order() {
    let slow_rise = table(&[&[2.0, 1.0]]);
    let slow_fall = table(&[&[1.0, 3.0]]);
    let expected = table(&[&[2.0, 3.0]]);
    assert_eq!(results::worst(&[slow_rise.clone(), slow_fall.clone()]).unwrap(), expected);
    assert_eq!(results::worst(&[slow_fall, slow_rise]).unwrap(), expected);
}

#[test]
fn worst_of_tables_of_different_shapes_fails() {
    assert!(results::worst(&[table(&[&[1.0, 2.0]]), table(&[&[1.0]])]).is_err());
    assert!(results::worst(&[]).is_err());
}

// limits

#[test]
fn output_just_inside_the_settle_limit_passes_and_just_past_fails() {
    let vdd = 3.3;
    let limit = vdd * 0.01;
    assert!(results::check_settled(limit * 0.99, 0.0, vdd, 1.0, "low").is_ok());
    assert!(results::check_settled(limit * 1.01, 0.0, vdd, 1.0, "low").is_err());
    assert!(results::check_settled(vdd - limit * 0.99, vdd, vdd, 1.0, "high").is_ok());
    assert!(results::check_settled(vdd - limit * 1.01, vdd, vdd, 1.0, "high").is_err());
}

#[test]
fn delay_that_falls_with_load_fails() {
    assert!(results::check_rising(&table(&[&[0.1, 0.2, 0.3]]), "rising").is_ok());
    assert!(results::check_rising(&table(&[&[0.1, 0.3, 0.299]]), "falling").is_err());
}

#[test]
fn supply_that_takes_in_current_fails() {
    assert!((results::leakage_nw(-3e-12, 3.3, "state").unwrap() - 0.0099).abs() < 1e-12);
    assert_eq!(results::leakage_nw(0.0, 3.3, "state").unwrap(), 0.0);
    assert!(results::leakage_nw(1e-15, 3.3, "state").is_err());
}

// session decks

fn edge_measures(cell: &Cell) -> Vec<String> {
    let deck = deck::session(&config(), cell, &corner(), "cell.spice").unwrap();
    deck.lines()
        .map(str::trim)
        .filter(|line| line.starts_with("meas tran delay_") || line.starts_with("meas tran slew_"))
        .map(String::from)
        .collect()
}

#[test]
fn buffer_deck_measures_a_rising_output_on_the_rising_input() {
    assert_eq!(
        edge_measures(&buffer()),
        [
            "meas tran delay_first trig v(a) val=1.65 rise=1 targ v(x) val=1.65 rise=1",
            "meas tran slew_first trig v(x) val=0.66 rise=1 targ v(x) val=2.64 rise=1",
            "meas tran delay_second trig v(a) val=1.65 fall=1 targ v(x) val=1.65 fall=1",
            "meas tran slew_second trig v(x) val=2.64 fall=1 targ v(x) val=0.66 fall=1",
        ]
    );
}

#[test]
fn inverter_deck_measures_a_falling_output_on_the_rising_input() {
    assert_eq!(
        edge_measures(&inverter()),
        [
            "meas tran delay_first trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1",
            "meas tran slew_first trig v(y) val=2.64 fall=1 targ v(y) val=0.66 fall=1",
            "meas tran delay_second trig v(a) val=1.65 fall=1 targ v(y) val=1.65 rise=1",
            "meas tran slew_second trig v(y) val=0.66 rise=1 targ v(y) val=2.64 rise=1",
        ]
    );
}

// session logs

#[test]
fn whole_log_is_read() {
    let session = results::parse(&log(), &config(), &inverter()).unwrap();
    assert_eq!(session.points.len(), 4);
    assert_eq!(session.leakage_current, vec![-6e-12, -3e-12]);
}

#[test]
fn empty_or_cut_log_fails() {
    let error = results::parse("", &config(), &inverter()).unwrap_err();
    assert!(error.contains("stops before"), "{error}");
    let cut: String = log().lines().take(3).map(|line| format!("{line}\n")).collect();
    assert!(results::parse(&cut, &config(), &inverter()).is_err());
}

#[test]
fn garbled_value_fails() {
    let garbled = log().replacen("3e-11 -1e-15", "3e-11 -1e-1x", 1);
    let error = results::parse(&garbled, &config(), &inverter()).unwrap_err();
    assert!(error.contains("unreadable value"), "{error}");
}

#[test]
fn failed_measure_leaves_a_short_row_and_fails() {
    let short = log().replacen(" 0.001 ", " ", 1);
    let error = results::parse(&short, &config(), &inverter()).unwrap_err();
    assert!(error.contains("fields"), "{error}");
}

#[test]
fn ngspice_error_line_fails() {
    let text = format!("{}Error: measure  end_second  find(AT) : out of interval\n", log());
    let error = results::parse(&text, &config(), &inverter()).unwrap_err();
    assert!(error.contains("ngspice reported"), "{error}");
}

#[test]
fn missing_or_repeated_point_fails() {
    let text = log();
    let lines: Vec<&str> = text.lines().collect();
    let missing: String = lines.iter().filter(|line| !line.contains("0.3e-9 0.01e-12")).map(|line| format!("{line}\n")).collect();
    assert!(results::parse(&missing, &config(), &inverter()).is_err());
    let repeated = format!("{}\n{}", lines[1], log());
    assert!(results::parse(&repeated, &config(), &inverter()).is_err());
}

#[test]
fn point_off_the_index_fails() {
    let text = log().replacen("0.02e-9", "0.021e-9", 1);
    let error = results::parse(&text, &config(), &inverter()).unwrap_err();
    assert!(error.contains("not a point of the index"), "{error}");
}

#[test]
fn missing_leakage_row_fails() {
    let text = log().replace("leakage 1 -3e-12\n", "");
    let error = results::parse(&text, &config(), &inverter()).unwrap_err();
    assert!(error.contains("leakage"), "{error}");
}

// tables from a session

fn evaluated() -> results::CellResult {
    let session = results::parse(&log(), &config(), &inverter()).unwrap();
    results::evaluate(&session, &config(), &inverter(), &corner()).unwrap()
}

#[test]
fn input_rise_of_an_inverter_fills_the_fall_tables() {
    let result = evaluated();
    let arc = &result.arcs[0];
    assert!((arc.cell_fall[0][0] - 0.02).abs() < 1e-9);
    assert!((arc.cell_rise[0][0] - 0.03).abs() < 1e-9);
    assert!((arc.fall_transition[0][1] - 0.03).abs() < 1e-9);
    assert!((arc.rise_transition[0][1] - 0.04).abs() < 1e-9);
}

#[test]
fn load_energy_comes_out_of_the_rising_output_only() {
    let result = evaluated();
    let arc = &result.arcs[0];
    let vdd: f64 = 3.3;
    // each half less the leakage of the state that it ends in, over its length
    let rise = (4e-14 * vdd - 1e-15 * vdd * vdd - 19.8e-12 * 4e-9) * 1e12;
    let fall = (1e-15 * vdd - 9.9e-12 * 3e-9) * 1e12;
    assert!((arc.rise_energy[0][0] - rise).abs() < 1e-9, "{} against {rise}", arc.rise_energy[0][0]);
    assert!((arc.fall_energy[0][0] - fall).abs() < 1e-9, "{} against {fall}", arc.fall_energy[0][0]);
}

#[test]
fn pin_capacitance_is_charge_over_swing() {
    let result = evaluated();
    let (rise, fall) = result.capacitance["A"];
    assert!((rise - 0.005).abs() < 1e-9);
    assert!((fall - 0.005).abs() < 1e-9);
    assert_eq!(result.leakage[0].0, "!A");
    assert!((result.leakage[0].1 - 0.0198).abs() < 1e-12);
}

#[test]
fn output_that_does_not_settle_fails() {
    let text = log().replacen(" 0.001 ", " 0.04 ", 1);
    let session = results::parse(&text, &config(), &inverter()).unwrap();
    let error = results::evaluate(&session, &config(), &inverter(), &corner()).unwrap_err();
    assert!(error.contains("more than 1% of VDD"), "{error}");
}

fn with_input_charges(rising: f64, falling: f64) -> String {
    let row = "point A Y 0 0.3e-9 0.001e-12 ";
    log()
        .lines()
        .map(|line| {
            if line.starts_with(row) {
                format!("{row}2e-11 3e-11 -1e-15 {rising:e} 0.001 3e-11 4e-11 -4e-14 {falling:e} 3.299 1e-9 4e-9 8e-9\n")
            } else {
                format!("{line}\n")
            }
        })
        .collect()
}

fn capacitance_from(text: &str) -> Result<(f64, f64), String> {
    let session = results::parse(text, &config(), &inverter())?;
    Ok(results::evaluate(&session, &config(), &inverter(), &corner())?.capacitance["A"])
}

#[test]
fn negative_input_charge_on_either_edge_at_the_capacitance_point_fails() {
    let (rise, fall) = capacitance_from(&with_input_charges(-1.65e-14, 1.65e-14)).unwrap();
    assert!((rise - 0.005).abs() < 1e-9 && (fall - 0.005).abs() < 1e-9, "{rise} {fall}");

    // the input draws charge while it rises and gives it back while it falls
    for (rising, falling, figures) in [
        (1.65e-14, 1.65e-14, "-0.005 pF rising, 0.005 pF falling"),
        (-1.65e-14, -1.65e-14, "0.005 pF rising, -0.005 pF falling"),
        (-1.65e-14, 0.0, "0.005 pF rising, 0 pF falling"),
    ] {
        let error = capacitance_from(&with_input_charges(rising, falling)).unwrap_err();
        let sentence = format!("input transition 0.3 ns, load 0.001 pF: input capacitance {figures}, is not positive");
        assert!(error.ends_with(&sentence), "{error}");
    }

    // just inside the limit on each edge
    assert!(capacitance_from(&with_input_charges(-1e-20, 1.65e-14)).is_ok());
    assert!(capacitance_from(&with_input_charges(-1.65e-14, 1e-20)).is_ok());
}

#[test]
fn input_charge_of_the_wrong_sign_fails() {
    let mut session: Session = results::parse(&log(), &config(), &inverter()).unwrap();
    let point: &mut Point = session.points.iter_mut().find(|point| point.slew_index == 1 && point.load_index == 0).unwrap();
    point.first = Half { input_charge: 1.65e-14, ..point.first };
    assert!(results::evaluate(&session, &config(), &inverter(), &corner()).is_err());
}

// views

#[test]
fn liberty_holds_the_header_and_both_edges() {
    let text = liberty::library(&config(), &corner(), &[evaluated()], "test").unwrap();
    for expected in [
        "library (\"aon33__tt_025C_3v30\")",
        "voltage_map (\"VPWR\", 3.3);",
        "slew_lower_threshold_pct_rise : 20;",
        "pg_type : nwell;",
        "timing_sense : negative_unate;",
        "function : \"!A\";",
        "when : \"!A\";",
        "area : 7.8144;",
    ] {
        assert!(text.contains(expected), "no {expected}");
    }
    assert_eq!(text.matches('{').count(), text.matches('}').count());
}

fn has_line(text: &str, expected: &str) -> bool {
    text.lines().any(|line| line.trim() == expected)
}

#[test]
fn output_limit_is_the_largest_load_and_input_limit_the_largest_slew() {
    let config = config();
    assert_eq!((config.index.input_transition_ns[1], config.index.output_load_pf[1]), (0.3, 0.01));
    let text = liberty::library(&config, &corner(), &[evaluated()], "test").unwrap();
    assert!(has_line(&text, "max_capacitance : 0.01;"), "{text}");
    assert!(has_line(&text, "max_transition : 0.3;"), "{text}");
    assert!(has_line(&text, "default_max_transition : 0.3;"), "{text}");
}

#[test]
fn liberty_relates_pins_to_the_primary_supplies_and_fails_without_one() {
    let text = liberty::library(&config(), &corner(), &[evaluated()], "test").unwrap();
    assert!(has_line(&text, "related_power_pin : \"VPWR\";"), "{text}");
    assert!(has_line(&text, "related_ground_pin : \"VGND\";"), "{text}");
    for (pin, kind) in [("VPWR", "primary_power"), ("VGND", "primary_ground")] {
        let mut config = config();
        config.pg_pins.remove(pin);
        let error = liberty::library(&config, &corner(), &[evaluated()], "test").unwrap_err();
        assert!(error.contains(kind), "{error}");
    }
    let mut config = config();
    config.pg_pins.insert("VPB".into(), "primary_power".into());
    let error = liberty::library(&config, &corner(), &[evaluated()], "test").unwrap_err();
    assert!(error.contains("VPB") && error.contains("VPWR"), "{error}");
}

#[test]
fn liberty_numbers_keep_six_digits() {
    assert_eq!(liberty::number(0.0005), "0.0005");
    assert_eq!(liberty::number(1.16239), "1.16239");
    assert_eq!(liberty::number(-0.0431623), "-0.0431623");
    assert_eq!(liberty::number(2.5e-9), "2.50000e-9");
    assert_eq!(liberty::number(0.0), "0");
}

#[test]
fn liberty_numbers_round_at_the_sixth_digit_and_take_an_exponent_outside_a_millionth_to_a_million() {
    for (value, text) in [
        // areas, corners and indices
        (7.8144, "7.8144"),
        (3.3, "3.3"),
        (-40.0, "-40"),
        (0.15, "0.15"),
        // delays, transitions and energies
        (1.1623949, "1.16239"),
        (1.1623951, "1.1624"),
        (0.9999994, "0.999999"),
        (0.9999996, "1"),
        (-0.00847123, "-0.00847123"),
        (-0.008471234, "-0.00847123"),
        (12345.678, "12345.7"),
        (99999.96, "100000"),
        (123456.7, "123457"),
        (999999.7, "1000000"),
        // leakage in nW
        (0.00003129964, "0.0000312996"),
        (0.00003129966, "0.0000312997"),
        (0.0000313, "0.0000313"),
        (0.000001, "0.000001"),
        (0.0000009999996, "1.00000e-6"),
        (0.00000012345649, "1.23456e-7"),
        (-0.00000012345651, "-1.23457e-7"),
        (1e6, "1.00000e6"),
        (2.5e7, "2.50000e7"),
    ] {
        assert_eq!(liberty::number(value), text, "{value:e}");
    }
}

#[test]
fn verilog_delay_is_the_typical_table_at_its_point() {
    let text = verilog::model(&config(), "aon33__inv_1", &corner(), &evaluated(), "test").unwrap();
    assert!(text.contains("assign Y = ~A;"), "{text}");
    assert!(text.contains("(A -=> Y) = (0.090, 0.060);"), "{text}");
}

// sessions

#[test]
fn each_session_gives_its_line_as_it_ends() {
    let folder = tempfile::tempdir().unwrap();
    let lines = std::sync::Mutex::new(Vec::new());
    let outcomes = session::run_all(&config(), folder.path(), 2, |outcome| lines.lock().unwrap().push(session::line(outcome)));
    let lines = lines.into_inner().unwrap();
    let [line] = lines.as_slice() else { panic!("{lines:?}") };
    assert!(line.starts_with("aon33__inv_1 tt_025C_3v30 ") && line.ends_with(" s failed"), "{line}");
    let error = outcomes[0].result.as_ref().unwrap_err();
    assert!(error.contains("x.spice"), "{error}");
}

// inputs

#[test]
fn lef_area_and_ports_are_read() {
    let lef = "MACRO aon33__inv_1 ;\n    SIZE 1.92 BY 4.07 ;\nEND aon33__inv_1\n";
    assert!((config::lef_area(lef, "aon33__inv_1").unwrap() - 7.8144).abs() < 1e-9);
    assert!(config::lef_area(lef, "aon33__buf_2").is_err());
    assert!(config::lef_area("MACRO aon33__inv_1 ;\n SIZE 1.92 BY x ;\n", "aon33__inv_1").is_err());
    let netlist = ".subckt aon33__inv_1 A VGND\n+ VNB VPB VPWR Y\n.ends\n";
    assert_eq!(config::subcircuit_ports(netlist, "aon33__inv_1").unwrap(), ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert!(config::subcircuit_ports(netlist, "aon33__buf_2").is_err());
}

#[test]
fn cell_without_output_needs_a_reason() {
    let entry = CellEntry { name: "aon33__tap_1".into(), outputs: vec![], reason: None, switch: None };
    let ports = ["VGND", "VNB", "VPB", "VPWR"].map(String::from).to_vec();
    let power = ["VPWR".to_string(), "VPB".to_string()];
    let ground = ["VGND".to_string(), "VNB".to_string()];
    assert!(Cell::new(&entry, ports.clone(), &power, &ground, PathBuf::new(), 1.0).is_err());
    let entry = CellEntry { reason: Some("no signal pin".into()), ..entry };
    assert!(Cell::new(&entry, ports[..3].to_vec(), &power, &ground, PathBuf::new(), 1.0).is_err());
    assert!(Cell::new(&entry, ports, &power, &ground, PathBuf::new(), 1.0).is_ok());
}

#[test]
fn missing_or_garbled_configuration_fails() {
    let folder = tempfile::tempdir().unwrap();
    let path = folder.path().join("characterise.toml");
    assert!(Config::load(&path, folder.path()).is_err());
    std::fs::write(&path, "library = \n").unwrap();
    assert!(Config::load(&path, folder.path()).is_err());
    std::fs::write(folder.path().join("corners.toml"), "kind = \"cells\"\n").unwrap();
    assert!(config::read_corners(&folder.path().join("corners.toml")).unwrap_err().contains("no [[corner]]"));
    std::fs::write(folder.path().join("corners.toml"), "[[corner]]\nname = \"tt\"\nprocess = \"tt\"\nvdd = \"high\"\ntemp = 25\n").unwrap();
    assert!(config::read_corners(&folder.path().join("corners.toml")).unwrap_err().contains("not a number"));
}

#[test]
fn configuration_cut_short_or_empty_fails_with_a_sentence() {
    let folder = tempfile::tempdir().unwrap();
    let path = write_configuration(folder.path(), [0, 0], [0, 0], SUPPLIES);
    let whole = std::fs::read_to_string(&path).unwrap();
    let cut = &whole[..whole.rfind('=').unwrap() + 1];
    std::fs::write(&path, cut).unwrap();
    let error = Config::load(&path, folder.path()).unwrap_err();
    assert!(error.ends_with("the file ends where a value should follow `=`, so it was cut short"), "{error}");

    std::fs::write(&path, "\n\n").unwrap();
    let error = Config::load(&path, folder.path()).unwrap_err();
    assert_eq!(error, format!("{}: the file is empty", path.display()));

    let corners = folder.path().join("corners.toml");
    std::fs::write(&corners, "[[corner]]\nname = \"tt\"\nprocess =").unwrap();
    let error = config::read_corners(&corners).unwrap_err();
    assert!(error.ends_with("so it was cut short"), "{error}");
}

const SUPPLIES: &str = "VPWR = \"primary_power\"\nVGND = \"primary_ground\"\nVPB = \"nwell\"\nVNB = \"pwell\"\n";

// the inverter on three slews and two loads
fn write_configuration(folder: &Path, capacitance_point: [usize; 2], verilog_point: [usize; 2], supplies: &str) -> PathBuf {
    let corners = "[[corner]]\nname = \"tt_025C_3v30\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n";
    std::fs::write(folder.join("corners.toml"), corners).unwrap();
    std::fs::write(folder.join("aon33__inv_1.spice"), ".subckt aon33__inv_1 A VGND VNB VPB VPWR Y\n.ends\n").unwrap();
    std::fs::write(folder.join("aon33__inv_1.lef"), "MACRO aon33__inv_1\n  SIZE 1.92 BY 4.07 ;\nEND aon33__inv_1\n").unwrap();

    let head = "library = \"aon33\"\ncorners = \"corners.toml\"\nmodels = \"models.spice\"\nspice_options = \"\"\n\
                extracted = \"{cell}.spice\"\nlef = \"{cell}.lef\"\n";
    let measure = "delay_threshold_pct = 50\nslew_low_pct = 20\nslew_high_pct = 80\nsettle_pct = 1\nhold_ns = 2\n\
                   hold_ns_per_pf = 100\nlargest_step_ps = 5\nsteps_per_ramp = 10\nswitch_on_residue_fa = 20\n";
    let index = "input_transition_ns = [0.02, 0.3, 1.5]\noutput_load_pf = [0.001, 0.01]\n";
    let cell = "name = \"aon33__inv_1\"\noutputs = [{ pin = \"Y\", function = \"!A\" }]\n";
    let text = format!(
        "{head}\n[pg_pin]\n{supplies}\n[measure]\n{measure}capacitance_point = {capacitance_point:?}\n\
         verilog_point = {verilog_point:?}\n\n[index]\n{index}\n[[cell]]\n{cell}"
    );
    let path = folder.join("characterise.toml");
    std::fs::write(&path, text).unwrap();
    path
}

#[test]
fn grid_point_on_the_last_index_passes_and_one_past_fails() {
    let folder = tempfile::tempdir().unwrap();
    let load = |capacitance_point, verilog_point| {
        Config::load(&write_configuration(folder.path(), capacitance_point, verilog_point, SUPPLIES), folder.path())
    };
    let config = load([2, 1], [2, 1]).unwrap();
    assert_eq!(config.cells[0].inputs, ["A"]);
    for (name, capacitance_point, verilog_point) in [
        ("capacitance_point", [3, 1], [2, 1]),
        ("capacitance_point", [2, 2], [2, 1]),
        ("verilog_point", [2, 1], [3, 1]),
        ("verilog_point", [2, 1], [2, 2]),
    ] {
        let error = load(capacitance_point, verilog_point).unwrap_err();
        assert!(error.contains(&format!("{name} lies outside the index")), "{error}");
    }
}

#[test]
fn switch_residue_below_zero_or_not_a_number_fails_to_load() {
    let folder = tempfile::tempdir().unwrap();
    let path = write_configuration(folder.path(), [0, 0], [0, 0], SUPPLIES);
    let text = std::fs::read_to_string(&path).unwrap();
    for (value, loads) in [("0", true), ("-0.001", false), ("nan", false), ("inf", false)] {
        std::fs::write(&path, text.replace("switch_on_residue_fa = 20", &format!("switch_on_residue_fa = {value}"))).unwrap();
        match Config::load(&path, folder.path()) {
            Ok(_) => assert!(loads, "{value} was taken"),
            Err(error) => assert!(!loads && error.ends_with("switch_on_residue_fa must be a finite number of fA, at least 0"), "{value}: {error}"),
        }
    }
}

#[test]
fn supplies_without_exactly_one_primary_power_and_one_primary_ground_fail_to_load() {
    let folder = tempfile::tempdir().unwrap();
    for (supplies, fault) in [
        (SUPPLIES.replace("VPWR = \"primary_power\"\n", ""), "has no primary_power pin"),
        (SUPPLIES.replace("VGND = \"primary_ground\"\n", ""), "has no primary_ground pin"),
        (SUPPLIES.replace("\"nwell\"", "\"primary_power\""), "has more than one primary_power pin (VPB, VPWR)"),
        (SUPPLIES.replace("\"pwell\"", "\"primary_ground\""), "has more than one primary_ground pin (VGND, VNB)"),
    ] {
        let path = write_configuration(folder.path(), [0, 0], [0, 0], &supplies);
        let error = Config::load(&path, folder.path()).unwrap_err();
        assert!(error.starts_with(&format!("{}: [pg_pin]", path.display())) && error.contains(fault), "{error}");
    }
}

// switch cells

const HEADER_PORTS: [&str; 6] = ["SLEEP", "VGND", "VNB", "VPB", "VPWR", "VVPWR"];

fn header_entry(pin: &str, function: &str) -> CellEntry {
    CellEntry {
        name: "aon33__header_single".into(),
        outputs: vec![],
        reason: Some("it switches VPWR onto VVPWR".into()),
        switch: Some(Switch { pin: pin.into(), function: function.into() }),
    }
}

fn new_header(entry: &CellEntry, ports: &[&str]) -> Result<Cell, String> {
    let ports = ports.iter().map(|port| port.to_string()).collect();
    let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/characterise/aon33__header_single.spice");
    Cell::new(entry, ports, &["VPWR".into(), "VPB".into()], &["VGND".into(), "VNB".into()], netlist, 41.0256)
}

fn header() -> Cell {
    new_header(&header_entry("VVPWR", "SLEEP"), &HEADER_PORTS).unwrap()
}

fn switch_config() -> Config {
    Config { cells: vec![inverter(), header()], ..config() }
}

// 40 fF rising and 50 fF falling at 3.3 V, 30 fA awake and 370 fA asleep
const HEADER_ROWS: [&str; 4] = ["charge SLEEP 0.3e-9 -1.32e-13 1.65e-13", "leakage 0 -3e-14", "leakage 1 -3.7e-13", "session end"];

fn header_log(rows: &[&str]) -> String {
    let mut text = String::from("Circuit: aon33__header_single at tt_025C_3v30\n");
    for row in rows {
        text.push_str(row);
        text.push('\n');
    }
    text
}

fn header_result(rows: &[&str]) -> Result<results::CellResult, String> {
    let session = results::parse(&header_log(rows), &switch_config(), &header())?;
    results::evaluate(&session, &switch_config(), &header(), &corner())
}

#[test]
fn switch_pin_is_neither_an_input_nor_a_supply() {
    let cell = header();
    assert_eq!(cell.inputs, ["SLEEP"]);
    let (pin, function) = cell.switch.as_ref().unwrap();
    assert_eq!((pin.as_str(), liberty::liberty_function(function).as_str()), ("VVPWR", "SLEEP"));
    assert!(!switch_config().is_supply("VVPWR"));
}

#[test]
fn switch_entry_faults_fail_with_a_sentence() {
    let with_enable = [&HEADER_PORTS[..], &["EN"]].concat();
    let with_output = [&HEADER_PORTS[..], &["Y"]].concat();
    let mut with_logic = header_entry("VVPWR", "SLEEP");
    with_logic.outputs = vec![Output { pin: "Y".into(), function: "!SLEEP".into() }];
    with_logic.reason = None;
    let without_reason = CellEntry { reason: None, ..header_entry("VVPWR", "SLEEP") };
    for (entry, ports, fault) in [
        (header_entry("VVPWR", "SLEEP"), &HEADER_PORTS[..5], "the netlist has no switch pin VVPWR"),
        (header_entry("VVPWR", "SLEEP_N"), &HEADER_PORTS[..], "switch function names SLEEP_N, which is not an input"),
        (header_entry("VVPWR", "SLEEP"), &HEADER_PORTS[1..], "switch function names SLEEP, which is not an input"),
        (header_entry("VVPWR", "VVPWR"), &HEADER_PORTS[..], "switch function names VVPWR, which is not an input"),
        (header_entry("VVPWR", "VPWR"), &HEADER_PORTS[..], "switch function names VPWR, which is not an input"),
        (header_entry("VPWR", "SLEEP"), &HEADER_PORTS[..], "switch pin VPWR is a supply of [pg_pin], not a switched one"),
        (header_entry("VGND", "SLEEP"), &HEADER_PORTS[..], "switch pin VGND is a supply of [pg_pin], not a switched one"),
        (header_entry("VVPWR", "SLEEP &"), &HEADER_PORTS[..], "switch function: ends early"),
        (header_entry("VVPWR", ""), &HEADER_PORTS[..], "switch function is empty"),
        (header_entry("VVPWR", "1"), &HEADER_PORTS[..], "the switch of VVPWR moves with no input"),
        (header_entry("VVPWR", "SLEEP ^ EN"), &with_enable[..], "is not unate"),
        (header_entry("VVPWR", "SLEEP"), &with_enable[..], "input EN does not move the switch of VVPWR"),
        (with_logic, &with_output[..], "a switch cell has no logic output"),
        (without_reason, &HEADER_PORTS[..], "a cell with no output needs a reason"),
    ] {
        let error = new_header(&entry, ports).unwrap_err();
        assert!(error.starts_with("aon33__header_single: ") && error.contains(fault), "{fault}: {error}");
    }
    assert_eq!(new_header(&header_entry("VVPWR", "SLEEP & EN"), &with_enable).unwrap().inputs, ["SLEEP", "EN"]);
}

#[test]
fn switch_entry_is_read_and_a_garbled_one_fails_to_load() {
    let folder = tempfile::tempdir().unwrap();
    let path = write_configuration(folder.path(), [0, 0], [0, 0], SUPPLIES);
    let inverter_only = std::fs::read_to_string(&path).unwrap();
    std::fs::write(folder.path().join("aon33__header_single.spice"), format!(".subckt aon33__header_single {}\n.ends\n", HEADER_PORTS.join(" ")))
        .unwrap();
    std::fs::write(folder.path().join("aon33__header_single.lef"), "MACRO aon33__header_single\n  SIZE 10.08 BY 4.07 ;\nEND aon33__header_single\n")
        .unwrap();
    let load = |switch: &str| {
        let text = format!("{inverter_only}\n[[cell]]\nname = \"aon33__header_single\"\n{switch}\nreason = \"a power switch\"\n");
        std::fs::write(&path, text).unwrap();
        Config::load(&path, folder.path())
    };

    let config = load("switch = { pin = \"VVPWR\", function = \"SLEEP\" }").unwrap();
    assert_eq!(config.cells[1].inputs, ["SLEEP"]);
    assert_eq!(config.cells[1].switch.as_ref().map(|(pin, _)| pin.as_str()), Some("VVPWR"));
    for (switch, fault) in [
        ("switch = \"VVPWR\"", "invalid type: string \"VVPWR\""),
        ("switch = { pin = \"VVPWR\" }", "missing field `function`"),
        ("switch = { pin = \"VVPWR\", function = \"SLEEP\", kind = \"header\" }", "unknown field `kind`"),
        ("switch = { pin = \"VVPWR\", function = 1 }", "invalid type: integer `1`"),
        ("switch = { pin = \"VVPWR\", function = \"SLEEP\"", "invalid inline table, expected `}`"),
        ("switch = { pin = \"VVPWR\", function = \"SLEEP + \" }", "aon33__header_single: switch function: ends early"),
    ] {
        let error = load(switch).unwrap_err();
        assert!(error.starts_with(&path.display().to_string()) || error.starts_with("aon33__header_single"), "{error}");
        assert!(error.contains(fault), "{switch}: {error}");
    }
}

#[test]
fn switch_deck_holds_the_switched_pin_at_vdd_for_the_charge_and_by_state_for_leakage() {
    let deck = deck::session(&switch_config(), &header(), &corner(), "cell.spice").unwrap();
    let steps: Vec<&str> = deck
        .lines()
        .map(str::trim)
        .filter(|line| ["vswitched", "alter", "tran", "meas", "echo", "let ramp", "op"].iter().any(|start| line.starts_with(start)))
        .collect();
    assert_eq!(
        steps,
        [
            "vswitched_vvpwr vvpwr 0 3.3",
            "let ramp = 0.3e-9 / 0.6",
            "alter @vin_sleep[pulse] = [ 0 3.3 $&first $&ramp $&ramp $&hold $&period ]",
            "tran $&step $&run 0 $&step",
            "meas tran input_first integ i(vin_sleep) from=$time_first to=$time_second",
            "meas tran input_second integ i(vin_sleep) from=$time_second to=$time_stop",
            "echo \"charge SLEEP 0.3e-9 $&input_first $&input_second\"",
            "alter @vin_sleep[pulse] = [ 0 0 1e-9 1e-9 1e-9 1e-8 2e-8 ]",
            "alter @vin_sleep[pulse] = [ 0 0 1e-9 1e-9 1e-9 1e-8 2e-8 ]",
            "alter vswitched_vvpwr dc = 3.3",
            "op",
            "echo \"leakage 0 $&supply\"",
            "alter @vin_sleep[pulse] = [ 3.3 3.3 1e-9 1e-9 1e-9 1e-8 2e-8 ]",
            "alter vswitched_vvpwr dc = 0",
            "op",
            "echo \"leakage 1 $&supply\"",
            "echo \"session end\"",
        ]
    );
    assert!(deck.contains("xdut sleep 0 0 vpwr vpwr vvpwr aon33__header_single\n"), "{deck}");

    let logic = deck::session(&switch_config(), &inverter(), &corner(), "cell.spice").unwrap();
    assert!(!logic.contains("vswitched") && !logic.contains("charge"), "{logic}");
}

#[test]
fn whole_switch_log_is_read() {
    let session = results::parse(&header_log(&HEADER_ROWS), &switch_config(), &header()).unwrap();
    assert!(session.points.is_empty());
    assert_eq!(session.charges, BTreeMap::from([("SLEEP".to_string(), (-1.32e-13, 1.65e-13))]));
    assert_eq!(session.leakage_current, [-3e-14, -3.7e-13]);
}

#[test]
fn switch_log_with_a_row_missing_fails() {
    for (missing, fault) in [
        (0, "no charge row for switch input SLEEP"),
        (1, "no leakage row for input state 0"),
        (2, "no leakage row for input state 1"),
        (3, "the log stops before the session's last row"),
    ] {
        let rows: Vec<&str> = HEADER_ROWS.iter().enumerate().filter(|(number, _)| *number != missing).map(|(_, row)| *row).collect();
        let error = results::parse(&header_log(&rows), &switch_config(), &header()).unwrap_err();
        assert_eq!(error, fault);
    }
}

#[test]
fn garbled_switch_row_fails() {
    let charge = HEADER_ROWS[0];
    for (row, fault) in [
        ("charge SLEEP 0.3e-9 -1.32e-13 1.65e-1x", "unreadable value \"1.65e-1x\""),
        ("charge SLEEP 0.3e-9 -1.32e-13", "a charge row has 4 fields, not 5"),
        ("charge SLEEP 0.3e-9 -1.32e-13 1.65e-13 0", "a charge row has 6 fields, not 5"),
        ("charge SLEEP 0.02e-9 -1.32e-13 1.65e-13", "a charge row at another input transition than the capacitance point"),
        ("charge SLEEP 0.31e-9 -1.32e-13 1.65e-13", "is not a point of the index"),
        ("charge EN 0.3e-9 -1.32e-13 1.65e-13", "a charge row for EN, which is not a switch input of aon33__header_single"),
        ("charge VVPWR 0.3e-9 -1.32e-13 1.65e-13", "a charge row for VVPWR, which is not a switch input"),
    ] {
        let rows = [row, HEADER_ROWS[1], HEADER_ROWS[2], HEADER_ROWS[3]];
        let error = results::parse(&header_log(&rows), &switch_config(), &header()).unwrap_err();
        assert!(error.contains(fault), "{row}: {error}");
    }
    let repeated = [charge, charge, HEADER_ROWS[1], HEADER_ROWS[2], HEADER_ROWS[3]];
    assert_eq!(results::parse(&header_log(&repeated), &switch_config(), &header()).unwrap_err(), "charge of SLEEP given twice");

    // a charge row in the log of a logic cell, for its own input too
    for row in [charge, "charge A 0.3e-9 -1.32e-13 1.65e-13"] {
        let text = log().replace("session end", &format!("{row}\nsession end"));
        let error = results::parse(&text, &switch_config(), &inverter()).unwrap_err();
        let input = row.split_whitespace().nth(1).unwrap();
        assert!(error.contains(&format!("a charge row for {input}, which is not a switch input of aon33__inv_1")), "{error}");
    }
}

#[test]
fn switch_capacitance_is_charge_over_swing_on_each_edge() {
    let result = header_result(&HEADER_ROWS).unwrap();
    assert!(result.arcs.is_empty());
    let (rise, fall) = result.capacitance["SLEEP"];
    assert!((rise - 0.04).abs() < 1e-12 && (fall - 0.05).abs() < 1e-12, "{rise} {fall}");
}

#[test]
fn switch_charge_of_the_wrong_sign_on_either_edge_fails() {
    for (charge, figures) in [
        ("charge SLEEP 0.3e-9 1.32e-13 1.65e-13", "-0.04 pF rising, 0.05 pF falling"),
        ("charge SLEEP 0.3e-9 -1.32e-13 -1.65e-13", "0.04 pF rising, -0.05 pF falling"),
        ("charge SLEEP 0.3e-9 0 1.65e-13", "-0 pF rising, 0.05 pF falling"),
    ] {
        let error = header_result(&[charge, HEADER_ROWS[1], HEADER_ROWS[2], HEADER_ROWS[3]]).unwrap_err();
        let sentence = format!("aon33__header_single SLEEP at tt_025C_3v30, input transition 0.3 ns: input capacitance {figures}, is not positive");
        assert_eq!(error, sentence);
    }
    assert!(header_result(&["charge SLEEP 0.3e-9 -1e-25 1e-25", HEADER_ROWS[1], HEADER_ROWS[2], HEADER_ROWS[3]]).is_ok());
}

#[test]
fn switch_leakage_follows_the_state_number_in_either_order() {
    let vdd = 3.3;
    let (awake, asleep) = (3e-14 * vdd * 1e9, 3.7e-13 * vdd * 1e9);
    let [charge, first, second, end] = HEADER_ROWS;
    let swapped = ["leakage 0 -3.7e-13", "leakage 1 -3e-14"];
    for (rows, expected) in [
        ([charge, first, second, end], [awake, asleep]),
        ([charge, second, first, end], [awake, asleep]),
        ([charge, swapped[0], swapped[1], end], [asleep, awake]),
        ([charge, swapped[1], swapped[0], end], [asleep, awake]),
    ] {
        let result = header_result(&rows).unwrap();
        let conditions: Vec<&str> = result.leakage.iter().map(|(when, _)| when.as_str()).collect();
        assert_eq!(conditions, ["!SLEEP", "SLEEP"]);
        for ((_, value), expected) in result.leakage.iter().zip(expected) {
            assert!((value - expected).abs() < 1e-12, "{rows:?}: {value} against {expected}");
        }

        // the mean of the two states
        let text = liberty::library(&switch_config(), &corner(), &[evaluated(), result], "test").unwrap();
        let mean = liberty::number((awake + asleep) / 2.0);
        assert!(group(&text, "cell (\"aon33__header_single\")").contains(&format!("\n        cell_leakage_power : {mean};\n")), "{text}");
    }
}

#[test]
fn switch_supply_that_takes_in_current_in_either_state_fails() {
    let [charge, first, second, end] = HEADER_ROWS;
    for (rows, state) in [
        ([charge, "leakage 0 3e-14", second, end], "state !SLEEP"),
        ([charge, first, "leakage 1 3.7e-13", end], "state SLEEP"),
        ([charge, first, "leakage 1 1e-16", end], "state SLEEP"),
    ] {
        let error = header_result(&rows).unwrap_err();
        assert!(error.contains(&format!("{state}: the supply takes in")) && error.contains("which a cell at rest cannot give"), "{error}");
    }
}

#[test]
fn switch_on_current_within_the_residue_is_no_leakage_and_one_past_it_counts() {
    let residue = measure().switch_on_residue_fa * 1e-15;
    let [charge, _, second, end] = HEADER_ROWS;
    for (current, expected) in [
        (residue, Some(0.0)),
        (-residue, Some(0.0)),
        (-residue * 1.001, Some(residue * 1.001 * 3.3e9)),
        (residue * 1.001, None),
    ] {
        let row = format!("leakage 0 {current:e}");
        match (header_result(&[charge, &row, second, end]), expected) {
            (Ok(result), Some(value)) => assert!((result.leakage[0].1 - value).abs() < 1e-15, "{row}: {:?}", result.leakage),
            (Err(error), None) => assert!(error.contains("state !SLEEP: the supply takes in"), "{row}: {error}"),
            (outcome, _) => panic!("{row}: {outcome:?}"),
        }
    }
    assert_eq!(results::switch_on_leakage_nw(-1e-15, 3.3, 0.0, "on").unwrap(), 3.3e-6);
}

/// The text of the group that opens with `head`, to its closing brace.
fn group<'a>(text: &'a str, head: &str) -> &'a str {
    let start = text.find(&format!("{head} {{")).unwrap_or_else(|| panic!("no {head} in {text}"));
    let mut depth = 0;
    for (offset, character) in text[start..].char_indices() {
        match character {
            '{' => depth += 1,
            '}' => {
                depth -= 1;
                if depth == 0 {
                    return &text[start..start + offset + 1];
                }
            }
            _ => {}
        }
    }
    panic!("{head} is not closed");
}

fn body(group: &str) -> Vec<&str> {
    let lines: Vec<&str> = group.lines().map(str::trim).collect();
    lines[1..lines.len() - 1].to_vec()
}

#[test]
fn liberty_of_a_switch_cell_holds_every_attribute() {
    let text = liberty::library(&switch_config(), &corner(), &[evaluated(), header_result(&HEADER_ROWS).unwrap()], "test").unwrap();
    let cell = group(&text, "cell (\"aon33__header_single\")");
    assert_eq!(cell.matches("switch_cell_type : coarse_grain;").count(), 1, "{cell}");
    assert_eq!(text.lines().filter(|line| line.starts_with("    voltage_map (\"VVPWR\"")).collect::<Vec<_>>(), ["    voltage_map (\"VVPWR\", 3.3);"]);
    let logic_only = liberty::library(&config(), &corner(), &[evaluated()], "test").unwrap();
    assert!(!logic_only.contains("VVPWR"), "{logic_only}");
    assert!(!group(&text, "cell (\"aon33__inv_1\")").contains("switch"), "{text}");
    assert_eq!(
        body(group(cell, "pg_pin (\"VVPWR\")")),
        ["pg_type : internal_power;", "voltage_name : \"VVPWR\";", "direction : output;", "pg_function : \"VPWR\";", "switch_function : \"SLEEP\";"]
    );
    assert_eq!(
        body(group(cell, "pin (\"SLEEP\")")),
        [
            "direction : input;",
            "switch_pin : true;",
            "capacitance : 0.045;",
            "rise_capacitance : 0.04;",
            "fall_capacitance : 0.05;",
            "max_transition : 0.3;",
            "related_power_pin : \"VPWR\";",
            "related_ground_pin : \"VGND\";",
        ]
    );
    for (pin, kind) in [("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")] {
        assert_eq!(body(group(cell, &format!("pg_pin (\"{pin}\")")))[..2], [format!("pg_type : {kind};"), format!("voltage_name : \"{pin}\";")]);
    }
    assert_eq!(body(group(cell, "leakage_power ()")), ["when : \"!SLEEP\";", "value : 0.000099;"]);
    assert!(cell.contains("when : \"SLEEP\";\n            value : 0.001221;"), "{cell}");
    assert!(!cell.contains("\n        pin (\"VVPWR\")") && !cell.contains("timing ()"), "{cell}");
    assert_eq!(text.matches('{').count(), text.matches('}').count());
}

#[test]
fn verilog_of_a_switch_cell_passes_the_supply_while_awake_in_icarus() -> Result<(), String> {
    let text = verilog::model(&switch_config(), "aon33__header_single", &corner(), &header_result(&HEADER_ROWS)?, "test")?;
    assert!(
        text.contains(
            "module aon33__header_single (\n    input  wire SLEEP,\n    inout  wire VGND,\n    inout  wire VNB,\n    inout  wire VPB,\n    \
inout  wire VPWR,\n    inout  wire VVPWR\n);\n    assign VVPWR = SLEEP ? 1'bz : VPWR;\nendmodule\n"
        ),
        "{text}"
    );

    let folder = tempfile::tempdir().map_err(|error| error.to_string())?;
    let model = folder.path().join("aon33__header_single.v");
    std::fs::write(&model, &text).map_err(|error| error.to_string())?;
    let bench = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/characterise/header_bench.v");
    let program = folder.path().join("header.vvp");
    let compiled = Command::new("iverilog")
        .arg("-Wall")
        .arg("-o")
        .args([&program, &bench, &model])
        .output()
        .map_err(|error| format!("cannot start iverilog: {error}"))?;
    let messages = format!("{}{}", String::from_utf8_lossy(&compiled.stdout), String::from_utf8_lossy(&compiled.stderr));
    if !compiled.status.success() || !messages.trim().is_empty() {
        return Err(format!("iverilog exited with {}:\n{messages}", compiled.status));
    }
    let run = Command::new("vvp").arg("-n").arg(&program).output().map_err(|error| format!("cannot start vvp: {error}"))?;
    let printed = String::from_utf8_lossy(&run.stdout);
    let lines: Vec<&str> = printed.lines().filter(|line| line.starts_with("SLEEP")).collect();
    assert!(run.status.success(), "{printed}");
    assert_eq!(lines, ["SLEEP 1 VVPWR z", "SLEEP 0 VVPWR 1", "SLEEP x VVPWR x"]);
    Ok(())
}

/// What a tool printed while it read `text` as a Liberty file.
fn read_by(tool: &str, text: &str) -> Result<String, String> {
    let folder = tempfile::tempdir().map_err(|error| error.to_string())?;
    let liberty = folder.path().join("aon33.lib");
    std::fs::write(&liberty, text).map_err(|error| error.to_string())?;
    let mut command = match tool {
        "sta" => {
            let script = folder.path().join("read.tcl");
            let commands = format!("read_liberty {}\nreport_lib_cell aon33__tt_025C_3v30/aon33__header_single\nexit\n", liberty.display());
            std::fs::write(&script, commands).map_err(|error| error.to_string())?;
            let mut command = Command::new("sta");
            command.args(["-no_init", "-no_splash", "-exit"]).arg(&script);
            command
        }
        _ => {
            let mut command = Command::new("yosys");
            command.arg("-p").arg(format!("read_liberty -lib {}", liberty.display()));
            command
        }
    };
    let output = command.current_dir(folder.path()).output().map_err(|error| format!("cannot start {tool}: {error}"))?;
    let printed = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        return Err(format!("{tool} exited with {}:\n{printed}", output.status));
    }
    Ok(printed)
}

fn warned(printed: &str) -> bool {
    printed.lines().any(|line| {
        let lower = line.to_lowercase();
        lower.contains("warning") || lower.contains("error")
    })
}

#[test]
fn opensta_and_yosys_read_a_library_with_a_switch_cell_without_a_warning() -> Result<(), String> {
    let text = liberty::library(&switch_config(), &corner(), &[evaluated(), header_result(&HEADER_ROWS)?], "test")?;
    let printed = read_by("sta", &text)?;
    assert!(!warned(&printed), "{printed}");
    for pin in [" VVPWR power", " VPWR power", " VGND ground", " SLEEP input"] {
        assert!(printed.lines().any(|line| line.starts_with(pin)), "no {pin}: {printed}");
    }
    let printed = read_by("yosys", &text)?;
    assert!(!warned(&printed), "{printed}");
    assert!(printed.contains("Imported 2 cell types from liberty file."), "{printed}");

    // a switch attribute that OpenSTA does not accept must show
    let printed = read_by("sta", &text.replace("switch_pin : true", "switch_pin : maybe"))?;
    assert!(warned(&printed), "{printed}");
    Ok(())
}

#[test]
fn switch_session_on_the_schematic_switch_runs_and_tells_the_states_apart() -> Result<(), String> {
    let kit = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?;
    let config = Config { models: Path::new(&kit).join("sky130A/libs.tech/combined/sky130.lib.spice"), ..switch_config() };
    let folder = tempfile::tempdir().map_err(|error| error.to_string())?;
    let result = session::run(&config, &header(), &corner(), folder.path())?;
    let (rise, fall) = result.capacitance["SLEEP"];
    let leakage: BTreeMap<&str, f64> = result.leakage.iter().map(|(when, value)| (when.as_str(), *value)).collect();
    println!("SLEEP {rise} pF rising, {fall} pF falling; leakage {leakage:?} nW");

    // a quasi-static gate gives back on the fall what it took on the rise
    assert!((rise / fall - 1.0).abs() < 0.01, "{rise} against {fall}");
    assert!(leakage["SLEEP"] > 100.0 * leakage["!SLEEP"], "{leakage:?}");
    Ok(())
}
