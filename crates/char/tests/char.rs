use char::config::{self, CellChar, Library};
use char::deck::{self, Trial};
use char::verilog::{parse, Group};
use char::{characterise, figures, lef_area, tables, Options};
use std::path::{Path, PathBuf};
use std::process::Command;

const ROOT: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../..");
const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/char");

fn case(name: &str) -> PathBuf {
    Path::new(CASES).join(name)
}

fn refusal<T>(result: anyhow::Result<T>) -> String {
    match result {
        Ok(_) => panic!("accepted, where a failure was expected"),
        Err(error) => format!("{error:#}"),
    }
}

fn scratch(name: &str) -> PathBuf {
    let nanos = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).unwrap().as_nanos();
    let folder = std::env::temp_dir().join(format!("gec-char-{name}-{}-{nanos}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

fn close(found: f64, wanted: f64, tolerance: f64) -> bool {
    (found - wanted).abs() <= tolerance * wanted.abs()
}

fn small() -> Library {
    Library::read(&case("tech/small.toml")).unwrap()
}

fn ring_stage() -> CellChar {
    CellChar::read(&case("cells/gec_ring_stage_1/gec_ring_stage_1.char.toml")).unwrap()
}

// table indices and thresholds

// the file name is taken out of each message, since it can hold the key itself
fn refused_file<T>(path: &Path, read: impl Fn(&Path) -> anyhow::Result<T>) -> String {
    refusal(read(path)).replace(&path.display().to_string(), "FILE")
}

fn tech_refused(file: &str, key: &str) {
    let text = refused_file(&case(&format!("tech/{file}.toml")), Library::read);
    assert!(text.contains(key), "{file}: the message does not name {key}: {text}");
}

#[test]
fn indices_at_their_limits_pass() {
    let library = Library::read(&case("tech/at_limits.toml")).unwrap();
    assert_eq!(library.slews_ns, vec![0.0001, 2.5074]);
    assert_eq!(library.loads_pf, vec![0.00001, 0.3]);
    small().check().unwrap();
}

#[test]
fn slew_one_step_past_max_transition_fails() {
    tech_refused("slew_past_max", "slews_ns");
}

#[test]
fn load_just_past_max_capacitance_fails() {
    tech_refused("load_past_max", "loads_pf");
}

#[test]
fn slew_below_a_tenth_of_a_picosecond_fails() {
    tech_refused("slew_below_least", "slews_ns");
}

#[test]
fn load_below_a_hundredth_of_a_femtofarad_fails() {
    tech_refused("load_below_least", "loads_pf");
}

#[test]
fn slews_that_repeat_an_entry_fail() {
    tech_refused("slews_not_rising", "slews_ns");
}

#[test]
fn loads_that_fall_fail() {
    tech_refused("loads_not_rising", "loads_pf");
}

#[test]
fn max_transition_of_nan_fails() {
    tech_refused("max_transition_nan", "max_transition_ns");
}

#[test]
fn input_threshold_at_zero_fails() {
    tech_refused("input_pct_zero", "input_pct");
}

#[test]
fn output_threshold_at_hundred_fails() {
    tech_refused("output_pct_hundred", "output_pct");
}

#[test]
fn slew_lower_threshold_at_zero_fails() {
    tech_refused("slew_lower_zero", "slew_lower_pct");
}

#[test]
fn slew_upper_threshold_at_hundred_fails() {
    tech_refused("slew_upper_hundred", "slew_upper_pct");
}

#[test]
fn slew_thresholds_that_meet_fail() {
    tech_refused("slew_lower_not_below_upper", "slew_lower_pct");
    tech_refused("slew_lower_not_below_upper", "slew_upper_pct");
}

// corners

#[test]
fn typical_limits_give_one_corner() {
    let corners = config::corners(&case("limits/typical.toml")).unwrap();
    assert_eq!(corners.len(), 1);
    assert_eq!(
        (corners[0].name.as_str(), corners[0].process.as_str(), corners[0].vdd, corners[0].temp),
        ("typ_1p20V_25C", "tt", 1.2, 25.0)
    );
}

#[test]
fn limits_without_a_corner_fail() {
    let text = refused_file(&case("limits/no_corner.toml"), config::corners);
    assert!(text.contains("no corner"), "{text}");
}

#[test]
fn corner_of_an_unknown_process_fails() {
    let text = refused_file(&case("limits/nokit_process.toml"), config::corners);
    assert!(text.contains("nokit") && text.contains("odd_1p20V_25C"), "{text}");
}

// cell descriptions

fn char_refused(file: &str, words: &[&str]) {
    let text = refused_file(&case(&format!("chars/{file}.char.toml")), CellChar::read);
    for word in words {
        assert!(text.contains(word), "{file}: the message does not name {word}: {text}");
    }
}

#[test]
fn ring_stage_description_reads() {
    let cell = ring_stage();
    assert_eq!(cell.inputs, ["A", "EN"]);
    assert_eq!(cell.outputs, ["Y", "TAP"]);
    assert_eq!(cell.arc.len(), 4);
    assert_eq!(cell.leakage.len(), 4);
    assert_eq!(cell.vector("EN=1 A=0").unwrap(), vec![0, 1]);
}

#[test]
fn unknown_key_fails() {
    char_refused("unknown_key", &["edge"]);
}

#[test]
fn vector_without_an_input_fails() {
    char_refused("omits_input", &["EN", "no level"]);
}

#[test]
fn vector_with_an_input_twice_fails() {
    char_refused("input_twice", &["A is given twice"]);
}

#[test]
fn function_of_a_pin_that_is_no_output_fails() {
    char_refused("function_no_output", &["TAP", "no output"]);
}

#[test]
fn path_that_moves_the_related_pin_the_wrong_way_fails() {
    char_refused("swapped_edge", &["A=0", "wrong way", "negative_unate"]);
}

// inputs of a run, all refused before ngspice starts

fn options(name: &str, extracted: &str, lef: &str, tech: &str) -> (Options, PathBuf) {
    let folder = scratch(name);
    let options = Options {
        cells: vec!["gec_ring_stage_1".into()],
        cells_dir: case("cells"),
        extracted: case(extracted),
        lef: case(lef),
        tech: case(tech),
        limits: case("limits/typical.toml"),
        work: folder.join("work"),
        out: folder.join("out"),
        jobs: 2,
    };
    (options, folder)
}

fn run_refused(name: &str, extracted: &str, lef: &str, tech: &str, words: &[&str]) {
    let (options, folder) = options(name, extracted, lef, tech);
    let text = refusal(characterise(&options));
    for word in words {
        assert!(text.contains(word), "{name}: the message does not name {word}: {text}");
    }
    assert!(!options.work.exists(), "{name}: a deck was written to {}", options.work.display());
    assert!(!options.out.exists(), "{name}: a Liberty was written to {}", options.out.display());
    std::fs::remove_dir_all(folder).unwrap();
}

#[test]
fn missing_netlist_fails() {
    run_refused(
        "missing-netlist",
        "nowhere",
        "lef",
        "tech/small.toml",
        &["cannot read the extracted netlist", "gec_ring_stage_1.spice"],
    );
}

#[test]
fn netlist_without_the_subcircuit_fails() {
    run_refused("other-subcircuit", "netlist_other", "lef", "tech/small.toml", &["holds no subcircuit gec_ring_stage_1"]);
}

#[test]
fn missing_lef_fails() {
    run_refused("missing-lef", "netlist", "nowhere", "tech/small.toml", &["cannot read", "gec_ring_stage_1.lef"]);
}

#[test]
fn lef_without_size_fails() {
    run_refused("lef-without-size", "netlist", "lef_nosize", "tech/small.toml", &["no SIZE", "gec_ring_stage_1"]);
}

#[test]
fn model_library_that_does_not_exist_fails() {
    run_refused("no-model", "netlist", "lef", "tech/no_model.toml", &["no model library", "nokit"]);
}

// simulator log

#[test]
fn well_formed_log_gives_every_trial() {
    let log = "Circuit: * gec char\nd = 4.0e-11 targ= 1.0e-9\ngec_point 1 4.0e-11 -2.5e-11 3\nnote: no echo\ngec_point 0 1 2.5 -3e-14\n";
    let values = deck::points(log, 2, 3).unwrap();
    assert_eq!(values, vec![vec![1.0, 2.5, -3e-14], vec![4.0e-11, -2.5e-11, 3.0]]);
}

fn log_refused(log: &str, words: &[&str]) {
    let text = refusal(deck::points(log, 2, 3));
    for word in words {
        assert!(text.contains(word), "the message does not name {word}: {text}");
    }
}

#[test]
fn garbled_number_fails() {
    log_refused("gec_point 0 1 2 3\ngec_point 1 4.0e-11 2.5e-1x1 3\n", &["measure failed", "2.5e-1x1"]);
}

#[test]
fn unset_measure_fails() {
    log_refused("gec_point 0 1 2 3\ngec_point 1 $&d 2 3\n", &["measure failed"]);
}

#[test]
fn garbled_trial_index_fails() {
    log_refused("gec_point 0 1 2 3\ngec_point one 1 2 3\n", &["unreadable"]);
}

#[test]
fn missing_trial_fails() {
    log_refused("gec_point 0 1 2 3\n", &["trial 1 gave no result"]);
}

#[test]
fn trial_reported_twice_fails() {
    log_refused("gec_point 0 1 2 3\ngec_point 1 1 2 3\ngec_point 0 1 2 3\n", &["trial 0 is reported twice"]);
}

#[test]
fn trial_past_the_end_fails() {
    log_refused("gec_point 0 1 2 3\ngec_point 1 1 2 3\ngec_point 2 1 2 3\n", &["trial 2"]);
}

#[test]
fn line_with_too_few_values_fails() {
    log_refused("gec_point 0 1 2 3\ngec_point 1 1 2\n", &["measure failed"]);
}

#[test]
fn line_with_too_many_values_fails() {
    log_refused("gec_point 0 1 2 3\ngec_point 1 1 2 3 4\n", &["measure failed"]);
}

// figures of one trial

const VDD: f64 = 1.2;

fn trial(path: usize, slew: usize, load: usize) -> Trial {
    Trial {
        path,
        slew,
        load,
        start: 2e-9,
        stop: 5e-9,
        load_f: 10e-15,
    }
}

// a supply charge of -30 fC with -1 uA standing over the 3 ns window leaves 27 fC, so 32.4 fJ
// is drawn at 1.2 V, and C V^2 of one rising 10 fF output is 14.4 fJ
fn measured(outputs: &[(f64, f64)]) -> Vec<f64> {
    let mut values = vec![40e-12, 30e-12, -30e-15, -1e-6, 3.6e-15, 0.0];
    for (before, after) in outputs {
        values.extend([*before, *after]);
    }
    values
}

fn energy(outputs: &[(f64, f64)]) -> f64 {
    let (delay, transition, energy, capacitance) = figures(&measured(outputs), &trial(0, 0, 0), VDD).unwrap();
    assert_eq!((delay, transition), (40e-12, 30e-12));
    assert!(close(capacitance, 3.0e-15, 1e-3), "input capacitance {capacitance}, by hand 3.0 fF");
    energy
}

#[test]
fn energy_of_one_rising_output() {
    let found = energy(&[(0.0, VDD)]);
    assert!(close(found, 18.0e-15, 1e-3), "{found}, by hand 18.0 fJ");
}

#[test]
fn energy_of_one_falling_output() {
    let found = energy(&[(VDD, 0.0)]);
    assert!(close(found, 32.4e-15, 1e-3), "{found}, by hand 32.4 fJ");
}

#[test]
fn energy_of_one_output_rising_and_one_falling() {
    let found = energy(&[(0.0, VDD), (VDD, 0.0)]);
    assert!(close(found, 9.0e-15, 1e-3), "{found}, by hand 9.0 fJ");
}

#[test]
fn energy_of_two_rising_outputs() {
    let found = energy(&[(0.0, VDD), (0.0, VDD)]);
    assert!(close(found, 1.8e-15, 1e-3), "{found}, by hand 1.8 fJ");
}

#[test]
fn energy_is_shared_only_over_outputs_that_switch() {
    let found = energy(&[(0.0, VDD), (VDD, VDD)]);
    assert!(close(found, 18.0e-15, 1e-3), "{found}, by hand 18.0 fJ");
}

#[test]
fn input_capacitance_of_a_falling_input_with_standing_current() {
    // (-3.6 fC + 0.1 uA x 3 ns) over 1.2 V
    let mut values = measured(&[(VDD, 0.0)]);
    values[4] = -3.6e-15;
    values[5] = -1e-7;
    let (_, _, _, capacitance) = figures(&values, &trial(0, 0, 0), VDD).unwrap();
    assert!(close(capacitance, 2.75e-15, 1e-3), "{capacitance}, by hand 2.75 fF");
}

#[test]
fn no_output_switching_fails() {
    let text = refusal(figures(&measured(&[(0.0, 0.0), (VDD, VDD)]), &trial(0, 0, 0), VDD));
    assert!(text.contains("no output switched"), "{text}");
}

#[test]
fn transition_that_is_not_positive_fails() {
    let mut values = measured(&[(0.0, VDD)]);
    values[1] = 0.0;
    let text = refusal(figures(&values, &trial(0, 0, 0), VDD));
    assert!(text.contains("transition"), "{text}");
}

#[test]
fn values_without_the_last_output_level_fail() {
    let mut values = measured(&[(0.0, VDD)]);
    values.pop();
    let outcome = std::panic::catch_unwind(|| figures(&values, &trial(0, 0, 0), VDD).is_err());
    assert!(matches!(outcome, Ok(true)), "figures panicked or accepted a list without the last output level");
}

// worst of the side states

// path 0 draws 18.0 fJ and path 1 25.2 fJ, see measured()
fn side_states(delays: [f64; 2], reversed: bool) -> (char::liberty::Tables, f64) {
    let transitions = [30e-12, 45e-12];
    let charges = [-30e-15, -36e-15];
    let inputs = [3.6e-15, 4.8e-15];
    let mut trials = Vec::new();
    let mut values = Vec::new();
    for path in 0..2 {
        for slew in 0..2 {
            for load in 0..2 {
                let mut found = measured(&[(0.0, VDD)]);
                found[0] = if (slew, load) == (1, 0) { delays[path] } else { 50e-12 };
                found[1] = transitions[path];
                found[2] = charges[path];
                found[4] = inputs[path];
                trials.push(trial(path, slew, load));
                values.push(found);
            }
        }
    }
    if reversed {
        trials.reverse();
        values.reverse();
    }
    tables(&small(), &trials, &values, VDD).unwrap()
}

fn check_side_states(delays: [f64; 2], slowest: usize) {
    let transitions = [30e-12, 45e-12];
    for reversed in [false, true] {
        let (found, capacitance) = side_states(delays, reversed);
        assert_eq!(found.delay[1][0], delays[slowest], "delays {delays:?}, reversed {reversed}");
        assert_eq!(
            found.transition[1][0], transitions[slowest],
            "transition of the slower path, delays {delays:?}, reversed {reversed}"
        );
        assert_eq!(found.delay[0][1], 50e-12);
        for row in &found.energy {
            for value in row {
                assert!(close(*value, 21.6e-15, 1e-3), "energy {value}, by hand the mean 21.6 fJ");
            }
        }
        assert!(close(capacitance, 3.5e-15, 1e-3), "input capacitance {capacitance}, by hand the mean 3.5 fF");
    }
}

#[test]
fn second_path_slower() {
    check_side_states([100e-12, 120e-12], 1);
}

#[test]
fn first_path_slower() {
    check_side_states([120e-12, 100e-12], 0);
}

#[test]
fn table_point_without_a_trial_fails() {
    let trials: Vec<Trial> = [(0, 0), (0, 1), (1, 0)].iter().map(|(slew, load)| trial(0, *slew, *load)).collect();
    let values = vec![measured(&[(0.0, VDD)]); 3];
    let text = refusal(tables(&small(), &trials, &values, VDD));
    assert!(text.contains("no trial"), "{text}");
}

// input sources

#[test]
fn ramp_spans_the_full_swing() {
    let mut library = small();
    assert!(close(library.ramp(0.33e-9), 0.55e-9, 1e-9));
    library.slew_lower_pct = 10.0;
    library.slew_upper_pct = 90.0;
    assert!(close(library.ramp(0.33e-9), 0.4125e-9, 1e-9));
}

#[test]
fn sources_follow_the_path_then_ramp_the_related_pin() {
    let library = small();
    let path = vec![vec![0, 0], vec![1, 0], vec![1, 1]];
    let (hold, ramp) = (2e-9, library.ramp(0.33e-9));
    let found = deck::sources(&library, &path, hold, Some((0, ramp)));

    // A steps up at 1 x hold, EN at 2 x hold, each in 50 ps, then A falls in 0.55 ns at 3 x hold
    let by_hand = [
        vec![(0.0, 0.0), (2e-9, 0.0), (2.05e-9, 1.0), (6e-9, 1.0), (6.55e-9, 0.0)],
        vec![(0.0, 0.0), (4e-9, 0.0), (4.05e-9, 1.0)],
    ];
    assert_eq!(found.len(), 2);
    for (pin, (points, wanted)) in found.iter().zip(&by_hand).enumerate() {
        assert_eq!(points.len(), wanted.len(), "pin {pin}: {points:?}");
        for ((time, level), (want_time, want_level)) in points.iter().zip(wanted) {
            assert!((time - want_time).abs() < 1e-15 && level == want_level, "pin {pin}: {points:?}, by hand {wanted:?}");
        }
    }

    let still = deck::sources(&library, &path, hold, None);
    assert_eq!(still[0].len(), 3);
    assert_eq!(still[1], found[1]);
}

// decks

fn deck_library() -> Library {
    let mut library = small();
    library.models = case("models/placeholder.lib").display().to_string();
    library
}

fn typical() -> config::Corner {
    config::corners(&case("limits/typical.toml")).unwrap().remove(0)
}

#[test]
fn ports_come_in_netlist_order() {
    let text = std::fs::read_to_string(case("netlist/gec_ring_stage_1.spice")).unwrap();
    assert_eq!(deck::ports(&text, "gec_ring_stage_1").unwrap(), ["A", "EN", "Y", "TAP", "VDD", "VSS"]);
    let other = std::fs::read_to_string(case("netlist_other/gec_ring_stage_1.spice")).unwrap();
    let message = refusal(deck::ports(&other, "gec_ring_stage_1"));
    assert!(message.contains("holds no subcircuit gec_ring_stage_1"), "{message}");
}

fn ring_deck(rising: bool) -> (String, Vec<Trial>) {
    let netlist = case("netlist/gec_ring_stage_1.spice");
    let ports = deck::ports(&std::fs::read_to_string(&netlist).unwrap(), "gec_ring_stage_1").unwrap();
    deck::arc_deck(&deck_library(), &ring_stage(), &typical(), "gec_ring_stage_1", &netlist, &ports, 0, rising).unwrap()
}

#[test]
fn arc_deck_of_a_rising_output() {
    let (text, trials) = ring_deck(true);
    assert_eq!(trials.len(), 4);
    let order: Vec<_> = trials.iter().map(|trial| (trial.path, trial.slew, trial.load)).collect();
    assert_eq!(order, [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1)]);

    // 0.33 ns slew at 35 fF: hold 2 ns + 40 ns/pF x 0.035 pF, ramp 0.55 ns
    let last = trials[3];
    assert!(
        close(last.start, 3.4e-9, 1e-9) && close(last.stop, 7.35e-9, 1e-9) && close(last.load_f, 35e-15, 1e-9),
        "{last:?}"
    );
    let td = format!("{:.6e}", 3.4e-9 - 1e-12);
    let delay = format!("meas tran d trig v(a) val=0.600000 td={td} fall=1 targ v(y) val=0.600000 td={td} rise=1");
    let slew = format!("meas tran s trig v(y) val=0.240000 td={td} rise=1 targ v(y) val=0.960000 td={td} rise=1");
    assert!(text.contains(&delay), "no line {delay:?} in\n{text}");
    assert!(text.contains(&slew), "no line {slew:?} in\n{text}");
    assert!(text.contains("alter cload_tap = 3.500000e-14"), "{text}");
    assert!(text.contains(" mos_tt\n"), "{text}");
    let echoes: Vec<&str> = text.lines().filter(|line| line.starts_with("echo gec_point")).collect();
    assert_eq!(echoes.len(), 4);
    assert_eq!(echoes[3], "echo gec_point 3 $&d $&s $&qv $&iv $&qi $&ii $&b0 $&a0 $&b1 $&a1");
}

#[test]
fn arc_deck_of_a_falling_output() {
    let (text, trials) = ring_deck(false);
    assert_eq!(trials.len(), 4);
    let td = format!("{:.6e}", 2.04e-9 - 1e-12);
    let delay = format!("meas tran d trig v(a) val=0.600000 td={td} rise=1 targ v(y) val=0.600000 td={td} fall=1");
    let slew = format!("meas tran s trig v(y) val=0.960000 td={td} fall=1 targ v(y) val=0.240000 td={td} fall=1");
    assert!(text.contains(&delay), "no line {delay:?} in\n{text}");
    assert!(text.contains(&slew), "no line {slew:?} in\n{text}");
}

#[test]
fn arc_deck_of_two_side_states() {
    let cell = CellChar::read(&case("chars/two_states.char.toml")).unwrap();
    let ports: Vec<String> = ["T", "B", "Q", "QN", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
    let netlist = case("netlist/gec_ring_stage_1.spice");
    let (_, trials) = deck::arc_deck(&deck_library(), &cell, &typical(), "latch", &netlist, &ports, 0, false).unwrap();
    assert_eq!(trials.len(), 8);
    assert_eq!((trials[0].path, trials[4].path), (0, 1));

    // the second path is two vectors long, so its edge comes one hold later
    assert!(close(trials[0].start, 2.04e-9, 1e-9) && close(trials[4].start, 4.08e-9, 1e-9), "{trials:?}");
}

#[test]
fn leakage_deck_covers_every_stored_state() {
    let cell = CellChar::read(&case("chars/two_states.char.toml")).unwrap();
    let ports: Vec<String> = ["T", "B", "Q", "QN", "VDD", "VSS"].iter().map(|port| port.to_string()).collect();
    let netlist = case("netlist/gec_ring_stage_1.spice");
    let (text, owners, finals) = deck::leakage_deck(&deck_library(), &cell, &typical(), "latch", &netlist, &ports).unwrap();
    assert_eq!(owners, [0, 1, 1]);
    assert_eq!(finals, [vec![0, 0], vec![1, 1], vec![1, 1]]);
    assert_eq!(text.lines().filter(|line| line.starts_with("tran ")).count(), 3);
    assert!(text.contains("wrnodev nodes2.txt\necho gec_point 2 0"), "{text}");
}

#[test]
fn deck_without_a_supply_port_fails() {
    let ports: Vec<String> = ["A", "EN", "Y", "TAP", "VDD"].iter().map(|port| port.to_string()).collect();
    let netlist = case("netlist/gec_ring_stage_1.spice");
    let text = refusal(deck::arc_deck(&deck_library(), &ring_stage(), &typical(), "gec_ring_stage_1", &netlist, &ports, 0, true));
    assert!(text.contains("VSS"), "{text}");
}

// cell area

#[test]
fn area_comes_from_the_named_macro() {
    let text = std::fs::read_to_string(case("lef/two_macros.lef")).unwrap();
    assert!(close(lef_area(&text, "gec_ring_stage_1").unwrap(), 3.36 * 3.78, 1e-12));
    assert!(close(lef_area(&text, "gec_ring_stage_10").unwrap(), 5.28 * 3.78, 1e-12));
    assert!(close(lef_area(&text, "gec_puf_bit_1").unwrap(), 7.68 * 3.78, 1e-12));
    let message = refusal(lef_area(&text, "gec_arbiter_latch_1"));
    assert!(message.contains("gec_arbiter_latch_1"), "{message}");
}

#[test]
fn lef_of_one_macro() {
    let text = std::fs::read_to_string(case("lef/gec_ring_stage_1.lef")).unwrap();
    assert!(close(lef_area(&text, "gec_ring_stage_1").unwrap(), 12.7008, 1e-12));
}

#[test]
fn size_after_the_macro_is_not_taken() {
    let text = std::fs::read_to_string(case("lef/size_after_end.lef")).unwrap();
    let message = refusal(lef_area(&text, "gec_ring_stage_1"));
    assert!(message.contains("no SIZE"), "{message}");
}

// liberty tables for the full run

fn child<'a>(group: &'a Group, kind: &str, name: &str) -> &'a Group {
    group
        .groups
        .iter()
        .find(|found| found.kind == kind && found.names.first().map(String::as_str) == Some(name))
        .unwrap_or_else(|| panic!("no {kind} ({name}) in {} ({})", group.kind, group.names.join(", ")))
}

fn attribute<'a>(group: &'a Group, key: &str) -> &'a [String] {
    group
        .attributes
        .iter()
        .find(|(name, _)| name == key)
        .map(|(_, values)| values.as_slice())
        .unwrap_or_else(|| panic!("no {key} in {} ({})", group.kind, group.names.join(", ")))
}

fn row(text: &str) -> Vec<f64> {
    text.trim_matches('"')
        .split(',')
        .map(|value| value.trim().parse::<f64>().unwrap_or_else(|_| panic!("{value:?} in {text:?} is no number")))
        .collect()
}

// full run, which needs ngspice on the PATH and PDK_ROOT, and fails without them

#[test]
fn ring_stage_full_run_needs_ngspice_and_pdk() {
    let pdk = std::env::var("PDK_ROOT").expect("this test needs PDK_ROOT, the folder that holds ihp-sg13g2");
    let models = format!("{pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib");
    let osdi = PathBuf::from(format!("{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"));
    assert!(Path::new(&models).is_file(), "this test needs the IHP models at {models}");
    let ngspice = Command::new("ngspice").arg("-v").output();
    assert!(
        matches!(&ngspice, Ok(output) if output.status.success()),
        "this test needs ngspice on the PATH: {ngspice:?}"
    );
    let extracted = Path::new(ROOT).join("build/extracted");
    let lef = Path::new(ROOT).join("build/lef");
    let netlist = extracted.join("gec_ring_stage_1.spice");
    for file in [&netlist, &lef.join("gec_ring_stage_1.lef")] {
        assert!(file.is_file(), "{} is missing, and the extraction and LEF steps of the flow write it", file.display());
    }

    let folder = scratch("full-run");
    let options = Options {
        cells: vec!["gec_ring_stage_1".into()],
        cells_dir: case("cells"),
        extracted,
        lef,
        tech: case("tech/small.toml"),
        limits: case("limits/typical.toml"),
        work: folder.join("work"),
        out: folder.join("out"),
        jobs: 2,
    };
    let summary = characterise(&options).unwrap_or_else(|error| panic!("{error:#}"));
    // eight arc decks of four trials, and the leakage job's transient and operating point
    assert_eq!((summary.processes, summary.trials), (10, 36));
    assert_eq!(summary.written, [folder.join("out/gec_typ_1p20V_25C.lib")]);

    // liberty tables of Y from A
    let text = std::fs::read_to_string(&summary.written[0]).unwrap();
    let library = parse(&text).unwrap_or_else(|error| panic!("{error:#}"));
    assert_eq!(library.names, ["gec_typ_1p20V_25C"]);
    let cell = child(&library, "cell", "gec_ring_stage_1");
    assert!(close(row(&attribute(cell, "area")[0]).remove(0), 12.7008, 1e-6), "area {:?}", attribute(cell, "area"));
    let pin = child(cell, "pin", "Y");
    let timing = pin.all("timing").find(|group| group.get("related_pin") == Some("A")).expect("no timing of Y from A");
    assert_eq!(timing.get("timing_sense"), Some("negative_unate"));
    let rise = child(timing, "cell_rise", "delay_2x2");
    let slews = row(&attribute(rise, "index_1")[0]);
    let loads = row(&attribute(rise, "index_2")[0]);
    assert_eq!((slews.as_slice(), loads.as_slice()), (&[0.0186, 0.33][..], &[0.001, 0.035][..]));
    let values: Vec<Vec<f64>> = attribute(rise, "values").iter().map(|text| row(text)).collect();
    assert_eq!(values.len(), 2);
    for found in values.iter().flatten() {
        assert!(*found > 0.0 && *found < 1.0, "cell_rise of {found} ns");
    }
    assert!(values[1][1] > values[0][0], "cell_rise does not grow with slew and load: {values:?}");

    // a second simulation of the same point: A falls in a straight ramp, EN high
    let ports = std::fs::read_to_string(&netlist).unwrap();
    assert!(
        ports
            .lines()
            .any(|line| line.split_whitespace().collect::<Vec<_>>() == [".subckt", "gec_ring_stage_1", "A", "EN", "Y", "TAP", "VDD", "VSS"]),
        "the port order of {} has changed",
        netlist.display()
    );
    let ramp = slews[1] / 0.6;
    let deck = format!(
        "* gec char test: gec_ring_stage_1 A fall to Y rise\n\
         .lib {models} mos_tt\n\
         .temp 25\n\
         .include \"{}\"\n\
         xdut a en y tap vdd vss gec_ring_stage_1\n\
         vvdd vdd 0 1.2\n\
         vvss vss 0 0\n\
         ven en 0 1.2\n\
         va a 0 pwl(0 1.2 2n 1.2 {}n 0)\n\
         cy y 0 {}p\n\
         ctap tap 0 {}p\n\
         .option method=gear reltol=1e-4\n\
         .control\n\
         tran 0.2p 6n\n\
         meas tran d trig v(a) val=0.6 fall=1 targ v(y) val=0.6 rise=1\n\
         echo gec_check $&d\n\
         quit\n\
         .endc\n\
         .end\n",
        netlist.display(),
        2.0 + ramp,
        loads[1],
        loads[1]
    );
    let check = folder.join("check");
    std::fs::create_dir_all(&check).unwrap();
    std::fs::write(check.join("deck.sp"), deck).unwrap();
    let mut found: Vec<PathBuf> = std::fs::read_dir(&osdi)
        .unwrap()
        .map(|entry| entry.unwrap().path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "osdi"))
        .collect();
    found.sort();
    let init: String = std::iter::once("set num_threads=1\n".to_string())
        .chain(found.iter().map(|path| format!("osdi {}\n", path.display())))
        .collect();
    std::fs::write(check.join(".spiceinit"), init).unwrap();
    let output = Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(&check).output().unwrap();
    let log = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(output.status.success(), "ngspice failed on the check deck:\n{log}");
    let seconds: f64 = log
        .lines()
        .find_map(|line| line.strip_prefix("gec_check "))
        .and_then(|value| value.trim().parse().ok())
        .unwrap_or_else(|| panic!("the check deck gave no delay:\n{log}"));
    let ns = seconds * 1e9;
    assert!(
        close(values[1][1], ns, 0.02),
        "cell_rise {} ns at 0.33 ns and 35 fF, the plain deck gives {ns} ns",
        values[1][1]
    );

    std::fs::remove_dir_all(folder).unwrap();
}

// energy of an input edge without an arc

#[test]
fn pin_energy_path_that_leaves_the_pin_low_fails() {
    let text = refused_file(&case("chars/pin_energy_wrong_level.char.toml"), CellChar::read);
    assert!(text.contains("pin_energy of R fall: the path ends with the pin already there"), "{text}");
}

#[test]
fn pin_energy_by_hand() {
    let trial = Trial { path: 0, slew: 0, load: 0, start: 2e-9, stop: 5e-9, load_f: 1e-15 };
    let window = (5e-9 - 1e-12) - (2e-9 - 1e-12);
    // supply charge -30 fC with 1 nA standing, input -8 fC with 0.5 nA standing; Q falls and QN stays high
    let values = [-30e-15, -1e-9, -8e-15, 0.5e-9, 1.2, 0.0, 1.2, 1.2];
    let (energy, capacitance) = char::pin_figures(&values, &trial, 1.2).unwrap();
    let drawn = 1.2 * (30e-15 - 1e-9 * window);
    assert!(close(energy, drawn, 1e-3), "{energy} against {drawn}");
    assert!(close(capacitance, (8e-15 + 0.5e-9 * window) / 1.2, 1e-3), "{capacitance}");
    // an output that rose is charged to the load, not to the pin
    let rose = [-30e-15, -1e-9, -8e-15, 0.5e-9, 0.0, 1.2, 1.2, 1.2];
    let (energy, _) = char::pin_figures(&rose, &trial, 1.2).unwrap();
    assert!(close(energy, drawn - 1e-15 * 1.44, 1e-3), "{energy}");
    assert!(char::pin_figures(&values[..7], &trial, 1.2).is_err());
    assert!(char::pin_figures(&values[..4], &trial, 1.2).is_err());
}

#[test]
fn pin_energy_table_is_the_mean_of_its_paths_at_each_slew() {
    let library = small();
    let trial = |path, slew| Trial { path, slew, load: 0, start: 2e-9, stop: 5e-9, load_f: 1e-15 };
    let row = |charge: f64| vec![charge, 0.0, -1e-15, 0.0, 1.2, 0.0, 1.2, 1.2];
    let trials = [trial(0, 0), trial(0, 1), trial(1, 0), trial(1, 1)];
    let values = [row(-10e-15), row(-20e-15), row(-30e-15), row(-60e-15)];
    let (energy, _) = char::pin_table(&library, &trials, &values, 1.0).unwrap();
    assert!(close(energy[0], 20e-15, 1e-9) && close(energy[1], 40e-15, 1e-9), "{energy:?}");
    assert!(char::pin_table(&library, &trials[..1], &values[..1], 1.0).is_err(), "a slew without a trial passed");
}
