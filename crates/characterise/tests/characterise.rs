use characterise::config::{self, CellEntry, Index, Measure, Output};
use characterise::function::{self, Sense};
use characterise::results::{self, Half, Point, Session};
use characterise::{deck, liberty, session, verilog, Cell, Config, Corner};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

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
        verilog_point: [1, 1],
    }
}

fn corner() -> Corner {
    Corner { name: "tt_025C_3v30".into(), process: "tt".into(), vdd: 3.3, temp: 25.0 }
}

fn inverter() -> Cell {
    let entry = CellEntry { name: "aon33__inv_1".into(), outputs: vec![Output { pin: "Y".into(), function: "!A".into() }], reason: None };
    let ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].map(String::from).to_vec();
    Cell::new(&entry, ports, &["VPWR".into(), "VPB".into()], &["VGND".into(), "VNB".into()], PathBuf::from("x.spice"), 7.8144).unwrap()
}

fn buffer() -> Cell {
    let entry = CellEntry { name: "aon33__buf_2".into(), outputs: vec![Output { pin: "X".into(), function: "A".into() }], reason: None };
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
    let entry = CellEntry { name: "aon33__tap_1".into(), outputs: vec![], reason: None };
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
                   hold_ns_per_pf = 100\nlargest_step_ps = 5\nsteps_per_ramp = 10\n";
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
