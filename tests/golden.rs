use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use kilodaydrift::flow::Context;
use kilodaydrift::mission::{Mission, Mode};
use kilodaydrift::verify::golden::{self, compare, deck_shifts, load_cases, worst, Case, Compared, Delays};
use kilodaydrift::verify::golden_reference::{self as reference, constants, held_rule, largest_in, pulses, shift_at, Constants, Pulse, Variant};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn params_path() -> PathBuf {
    root().join("params/bti_assumed.toml")
}

fn cases() -> Vec<Case> {
    load_cases(&root().join(golden::CASES)).unwrap()
}

fn case(name: &str) -> Case {
    cases().into_iter().find(|case| case.name == name).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("kilodaydrift-golden-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn written(name: &str, text: &str) -> PathBuf {
    let path = scratch(name);
    std::fs::write(&path, text).unwrap();
    path
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs()
}

#[test]
fn committed_decks_are_what_the_routine_writes() {
    for case in cases() {
        let now = golden::reference_deck(root(), &case, &params_path()).unwrap();
        let committed = std::fs::read_to_string(&case.deck).unwrap();
        assert!(now == committed, "{} is not what kilodaydrift golden write gives now; run it again and commit the deck", case.deck.display());
    }
}

#[test]
fn reference_shifts_match_a_hand_calculation() {
    // sign: 42,000 s of DC at 1.80 V and 125 C. exp(4.0 x 1.8) = 1339.431, 0.10 eV / (8.617333e-5 x
    // 398.15 K) = 2.914610 and exp(-2.914610) = 0.0542252, 42000^0.2 = 8.40717, so the pfet shifts by
    // 2.62e-5 x 1339.431 x 0.0542252 x 8.40717 = 15.998 mV; the nfet is relaxed while the input is low.
    let sign = reference::reference_shifts(root(), &case("sign"), &params_path()).unwrap();
    let pfet = sign.iter().find(|shift| shift.device.pfet).unwrap();
    assert!((pfet.volts - 15.998e-3).abs() < 0.002e-3, "{}", pfet.volts);
    assert_eq!(sign.iter().find(|shift| !shift.device.pfet).unwrap().volts, 0.0);
    // recovery: two cycles of 2e8 s at duty 0.5, read at the end (4e8 s), where the pulses began 4e8
    // and 2e8 s before and ended 3e8 and 1e8 s before: 4e8^0.2 - 3e8^0.2 + 2e8^0.2 - 1e8^0.2 =
    // 52.5306 - 49.5934 + 45.7305 - 39.8107 = 8.8570, and K = 2.62e-5 x 1339.431 x 0.0542252 =
    // 1.90293e-3, so 16.854 mV.
    let recovery = reference::reference_shifts(root(), &case("recovery"), &params_path()).unwrap();
    let pfet = recovery.iter().find(|shift| shift.device.pfet).unwrap();
    assert!((pfet.volts - 16.854e-3).abs() < 0.002e-3, "{}", pfet.volts);
    assert_eq!((pfet.at, pfet.pulses), (4e8, 2));
}

#[test]
fn engine_matches_the_pulse_by_pulse_routine_on_every_case() {
    let context = Context::load(root(), "kdd_hvt").unwrap();
    for case in cases() {
        let (cell, held) = kilodaydrift::verify::golden::case_cell(&context, &case).unwrap();
        let mission = Mission::load(&case.mission).unwrap();
        let engine = context.device_shifts(cell, &mission, &case.mode, held.as_deref(), "test").unwrap();
        for shift in reference::reference_shifts(root(), &case, &params_path()).unwrap() {
            let found = &engine[&shift.device.instance];
            if shift.volts == 0.0 {
                assert_eq!(found.volts, 0.0, "{} {}", case.name, shift.device.instance);
            } else {
                assert!(relative(found.volts, shift.volts) < 1e-9, "{} {}: engine {} V, routine {} V", case.name, shift.device.instance, found.volts, shift.volts);
            }
        }
    }
}

#[test]
fn variants_move_the_shift_as_each_fault_would() {
    // sign: 42,000 s at 1.80 V and 125 C with the input held low
    let sign = case("sign");
    let devices = reference::template_devices(&root().join("cells/kdd_hvt__inv_1.sp")).unwrap();
    let pfet = devices.iter().find(|device| device.pfet).unwrap();
    let nfet = devices.iter().find(|device| !device.pfet).unwrap();
    let (nbti, pbti) = (constants(&params_path(), "nbti").unwrap(), constants(&params_path(), "pbti").unwrap());
    let shift = |device: &reference::TemplateDevice, constants: &Constants, case: &Case, variant: Variant| reference::variant_shift(&Mission::load(&case.mission).unwrap(), device, constants, case, variant).unwrap().0;
    let good = shift(pfet, &nbti, &sign, Variant::Good);
    assert!((good - nbti.prefactor(1.8, 125.0) * 42000f64.powf(0.2)).abs() < 1e-15);
    // Ea read as meV grows the shift by exp(0.0999 eV / kT) = exp(2.911695) = 18.3879 at 398.15 K
    assert!((shift(pfet, &nbti, &sign, Variant::EaInMev) / good - 18.3879).abs() < 1e-3);
    // the held rule swapped and every device aged move the stress to the nfet
    let nfet_dc = pbti.prefactor(1.8, 125.0) * 42000f64.powf(0.18);
    assert_eq!(shift(pfet, &nbti, &sign, Variant::HeldRuleSwapped), 0.0);
    assert!((shift(nfet, &pbti, &sign, Variant::HeldRuleSwapped) - nfet_dc).abs() < 1e-15);
    assert!((shift(nfet, &pbti, &sign, Variant::AllHeldAged) - nfet_dc).abs() < 1e-15);
    assert_eq!(shift(pfet, &nbti, &sign, Variant::AllHeldAged), good);
    assert_eq!(shift(pfet, &nbti, &sign, Variant::DutySwapped), good);
    // recovery dropped: K (4e8^0.2 + 2e8^0.2) = 1.90293e-3 x (52.5306 + 45.7305) = 186.98 mV
    let recovery = case("recovery");
    assert!((shift(pfet, &nbti, &recovery, Variant::RecoveryDropped) - 0.18698).abs() < 0.00002);
    // 1 - duty on the duty case, pfet at 0.8 rather than 0.2: K T^n (1 - 0.2^0.2) against K T^n (1 - 0.8^0.2)
    let duty = case("duty");
    let ratio = shift(pfet, &nbti, &duty, Variant::DutySwapped) / shift(pfet, &nbti, &duty, Variant::Good);
    assert!((ratio - (1.0 - 0.2f64.powf(0.2)) / (1.0 - 0.8f64.powf(0.2))).abs() < 1e-9, "{ratio}");
    // the clock restarted moves the schedule case, whose 1.30 V steps start halfway through a cycle
    let schedule = case("schedule");
    assert!(shift(pfet, &nbti, &schedule, Variant::ClockRestarted) != shift(pfet, &nbti, &schedule, Variant::Good));
}

#[test]
fn a_case_that_a_fault_would_take_past_the_limit_is_refused() {
    // A raised 20%: the sign case holds 19.2 mV, inside its band, and Ea read as meV gives 353 mV
    let text = std::fs::read_to_string(params_path()).unwrap().replacen("a = 2.62e-5", "a = 3.144e-5", 1);
    let problem = reference::reference_shifts(root(), &case("sign"), &written("raised.toml", &text)).unwrap_err().0;
    assert!(problem.contains("xmp0 reaches 353") && problem.contains("with Ea read as meV"), "{problem}");
    // A lowered 10%: the sign case falls to 14.4 mV, under its band
    let text = std::fs::read_to_string(params_path()).unwrap().replacen("a = 2.62e-5", "a = 2.358e-5", 1);
    let problem = reference::reference_shifts(root(), &case("sign"), &written("lowered.toml", &text)).unwrap_err().0;
    assert!(problem.contains("outside the case's 15 to 20 mV"), "{problem}");
}

fn mode(name: &str, vdd: f64, clock_hz: f64, probability: f64, clock_gated: bool) -> Mode {
    Mode { name: name.into(), vdd, temp: 85.0, clock_hz, activity: 1.0, signal_probability: probability, clock_gated }
}

fn mission_of(modes: Vec<Mode>, steps: &[(usize, f64)], total: f64) -> Mission {
    Mission {
        name: "test".into(),
        path: PathBuf::from("test.toml"),
        modes,
        pattern: steps.iter().map(|(mode, seconds)| kilodaydrift::mission::Step { mode: *mode, seconds: *seconds }).collect(),
        ramp_seconds: 0.0,
        total_seconds: total,
        trace: None,
    }
}

#[test]
fn pulses_follow_the_clock_rule() {
    // period 4 s at duty 0.25 (nfet, probability 0.25), then a 1 s period at duty 0.25: the clock runs
    // on from the first AC step to the second, a static step stops it, and each repetition restarts it
    let modes = vec![mode("slow", 1.8, 0.25, 0.25, false), mode("fast", 1.6, 1.0, 0.25, false), mode("held", 1.8, 1.0, 0.5, true)];
    let mission = mission_of(modes, &[(0, 6.0), (1, 2.5), (2, 1.0), (1, 1.5)], 22.0);
    let unit = Constants { a: 1.0, gamma: 0.0, ea: 0.0, n: 0.5 };
    let (listed, steps) = pulses(&mission, &unit, &|mode: &Mode| held_rule(false, mode, Some(true)), false).unwrap();
    let spans: Vec<(f64, f64)> = listed.iter().map(|pulse| (pulse.start, pulse.end)).collect();
    // repetition one (11 s): slow cycles at 0 and 4 (the second cut at 6, half a cycle in), so the
    // fast step starts at phase 0.5 of its own cycle and its pulses begin at 6.5, 7.5 and 8.5; the held
    // step stresses the nfet throughout (input high); the last step restarts at 9.5 + 1 = 10
    let expected = [(0.0, 1.0), (4.0, 5.0), (6.5, 6.75), (7.5, 7.75), (8.5, 8.5), (8.5, 9.5), (9.5, 9.75), (10.5, 10.75)];
    let first: Vec<(f64, f64)> = spans.iter().copied().filter(|(start, _)| *start < 11.0).filter(|(start, end)| end > start).collect();
    let wanted: Vec<(f64, f64)> = expected.iter().copied().filter(|(start, end)| end > start).collect();
    assert_eq!(first, wanted, "{spans:?}");
    // the second repetition starts at 11 with a fresh clock, and the total cuts it at 22
    assert!(spans.contains(&(11.0, 12.0)) && spans.contains(&(15.0, 16.0)));
    assert_eq!(spans.last(), Some(&(21.5, 21.75)));
    // cycle bottoms: the first fast step's end falls on a whole cycle, the last one's does not
    let bottoms: Vec<Option<Vec<f64>>> = steps.iter().take(4).map(|step| step.bottoms.clone()).collect();
    assert_eq!(bottoms, [Some(vec![0.0, 4.0]), Some(vec![6.5, 7.5, 8.5]), None, Some(vec![9.5, 10.5])]);
    // restarting the clock at every step moves the first fast step's pulses half a cycle
    let (restarted, _) = pulses(&mission, &unit, &|mode: &Mode| held_rule(false, mode, Some(true)), true).unwrap();
    assert!(restarted.iter().any(|pulse| (pulse.start, pulse.end) == (6.0, 6.25)));
    // the value of one pulse at a later time is K ((t - a)^n - (t - b)^n)
    let one = [Pulse { start: 1.0, end: 2.0, k: 3.0 }];
    assert!((shift_at(&one, 0.5, 5.0, true) - 3.0 * (2.0 - 3f64.sqrt())).abs() < 1e-15);
    assert!((shift_at(&one, 0.5, 5.0, false) - 3.0 * 2.0).abs() < 1e-15);
    assert!((shift_at(&one, 0.5, 1.25, true) - 3.0 * 0.5).abs() < 1e-15);
    assert_eq!(shift_at(&one, 0.5, 1.0, true), 0.0);
}

#[test]
fn the_largest_shift_is_picked_in_either_order() {
    let unit = Constants { a: 1.0, gamma: 0.0, ea: 0.0, n: 0.5 };
    // a relaxed step after a stressed one: the largest is where the mode is entered, its first instant
    let modes = vec![mode("on", 1.8, 1.0, 0.5, true), mode("off", 1.8, 1.0, 0.5, true)];
    let falling = mission_of(modes.clone(), &[(0, 4.0), (1, 4.0)], 8.0);
    let (listed, steps) = pulses(&falling, &unit, &|mode: &Mode| held_rule(false, mode, Some(mode.name == "on")), false).unwrap();
    assert_eq!(largest_in(&falling, &listed, &steps, 0.5, "off").unwrap(), (2.0, 4.0));
    // a stressed step after a relaxed one: the largest is at its end, its last instant
    let rising = mission_of(modes, &[(1, 4.0), (0, 4.0)], 8.0);
    let (listed, steps) = pulses(&rising, &unit, &|mode: &Mode| held_rule(false, mode, Some(mode.name == "on")), false).unwrap();
    assert_eq!(largest_in(&rising, &listed, &steps, 0.5, "on").unwrap(), (2.0, 8.0));
    assert!(largest_in(&rising, &listed, &steps, 0.5, "nokit").is_err());
    // an AC step that ends halfway through its stress pulse is read at its bottoms, not at its end:
    // 1.5 cycles of a 4 s clock at duty 0.5 give 2^0.5 - 0^0.5 ... at the bottom at 4 s, sqrt(4) -
    // sqrt(2) = 0.586, against sqrt(6) - sqrt(4) + sqrt(2) = 0.864 at the end
    let half = mission_of(vec![mode("ac", 1.8, 0.25, 0.5, false), mode("other", 1.8, 1.0, 0.5, true)], &[(0, 6.0)], 6.0);
    let (listed, steps) = pulses(&half, &unit, &|mode: &Mode| held_rule(false, mode, None), false).unwrap();
    let (volts, at) = largest_in(&half, &listed, &steps, 0.5, "ac").unwrap();
    assert_eq!(at, 4.0);
    assert!((volts - (2.0 - 2f64.sqrt())).abs() < 1e-15);
}

#[test]
fn limits_of_the_routine_fail_just_past_them() {
    // a pulse count one past the limit: a 1 s period over MOST_PULSES + 1 s
    let modes = vec![mode("ac", 1.8, 1.0, 0.5, false), mode("other", 1.8, 1.0, 0.5, false)];
    let unit = Constants { a: 1e-6, gamma: 0.0, ea: 0.0, n: 0.2 };
    let at_limit = mission_of(modes.clone(), &[(0, reference::MOST_PULSES as f64)], reference::MOST_PULSES as f64);
    assert_eq!(pulses(&at_limit, &unit, &|mode: &Mode| held_rule(false, mode, None), false).unwrap().0.len(), reference::MOST_PULSES);
    let past = mission_of(modes, &[(0, reference::MOST_PULSES as f64 + 1.0)], reference::MOST_PULSES as f64 + 1.0);
    assert!(pulses(&past, &unit, &|mode: &Mode| held_rule(false, mode, None), false).unwrap_err().0.contains("more than"));
    // the pfet just past 0.35 V: the sign case with Ea at zero and A set so that it reaches 0.3501 V,
    // where Ea read as meV changes nothing
    let sign = case("sign");
    let reach = |volts: f64| {
        let unit = constants(&params_path(), "nbti").unwrap();
        let a = volts / ((unit.gamma * 1.8).exp() * 42000f64.powf(unit.n));
        let text = std::fs::read_to_string(params_path()).unwrap().replacen("a = 2.62e-5", &format!("a = {a:e}"), 1).replacen("ea = 0.10", "ea = 0.0", 1);
        written(&format!("reach_{volts}.toml"), &text)
    };
    let mut wide = sign.clone();
    wide.pfet_mv = (1.0, 400.0);
    assert!(reference::reference_shifts(root(), &wide, &reach(0.3501)).unwrap_err().0.contains("reaches 350.1 mV as written"));
    assert!(reference::reference_shifts(root(), &wide, &reach(0.3499)).is_ok());
    // a held variant that an inverter does not have, and a static mode without one
    assert!(reference::case_cell("kdd_hvt__inv_1__held2").is_err());
    assert!(reference::case_cell("kdd_hvt__inv_1__held10").is_err());
    assert_eq!(reference::case_cell("kdd_hvt__inv_1__held1").unwrap(), ("kdd_hvt__inv_1".to_string(), Some(true)));
    assert_eq!(reference::case_cell("kdd_hvt__inv_1").unwrap(), ("kdd_hvt__inv_1".to_string(), None));
    assert!(held_rule(true, &mode("held", 1.8, 1.0, 0.5, true), None).is_err());
}

#[test]
fn garbled_and_missing_inputs_fail() {
    assert!(load_cases(&scratch("absent.toml")).is_err());
    assert!(load_cases(&written("garbled.toml", "[[case]]\nname = \"x\"\nslew_ps = \"fast\"\n")).unwrap_err().0.contains(":3:"));
    let one = "[[case]]\nname = \"one\"\nabout = \"a\"\ncell = \"kdd_hvt__inv_1\"\nmission = \"m.toml\"\nmode = \"nominal\"\npfet_mv = [1.0, 2.0]\nslew_ps = 40.0\nload_ff = LOAD\n";
    assert!(load_cases(&written("good.toml", &one.replace("LOAD", "6.0"))).is_ok());
    assert!(load_cases(&written("zero_load.toml", &one.replace("LOAD", "0.0"))).unwrap_err().0.contains("load_ff"));
    assert!(load_cases(&written("twice.toml", &format!("{}{}", one.replace("LOAD", "6.0"), one.replace("LOAD", "6.0")))).unwrap_err().0.contains("twice"));
    assert!(load_cases(&written("empty.toml", "case = []\n")).unwrap_err().0.contains("no case"));
    assert!(load_cases(&written("band.toml", &one.replace("LOAD", "6.0").replace("[1.0, 2.0]", "[2.0, 2.0]"))).unwrap_err().0.contains("pfet_mv"));
    // the old held-state number names the variant that replaces it
    let old = load_cases(&written("held_state.toml", &one.replace("LOAD", "6.0").replace("mode = \"nominal\"\n", "mode = \"nominal\"\nheld_state = 1\n"))).unwrap_err().0;
    assert!(old.contains("held_state = 1 is gone") && old.contains("cell = \"kdd_hvt__inv_1__held1\""), "{old}");
    // a variant whose digits do not fit the cell fails on both sides, naming the variant
    let context = Context::load(root(), "kdd_hvt").unwrap();
    let mut wide = case("sign");
    wide.cell = "kdd_hvt__inv_1__held10".into();
    let problem = golden::case_cell(&context, &wide).unwrap_err().0;
    assert!(problem.contains("kdd_hvt__inv_1__held10") && problem.contains("kdd_hvt__inv_1 needs one digit"), "{problem}");
    assert!(reference::reference_shifts(root(), &wide, &params_path()).unwrap_err().0.contains("kdd_hvt__inv_1__held10"));
    // a static-mode case that names the family cell and no variant fails on both sides
    let mut bare = case("sign");
    bare.cell = "kdd_hvt__inv_1".into();
    let mission = Mission::load(&bare.mission).unwrap();
    let (cell, held) = golden::case_cell(&context, &bare).unwrap();
    assert!(held.is_none() && context.device_shifts(cell, &mission, &bare.mode, None, "test").is_err());
    assert!(reference::reference_shifts(root(), &bare, &params_path()).unwrap_err().0.contains("no held variant"));
    assert!(constants(&written("no_table.toml", "status = \"assumed\"\n"), "nbti").is_err());
    assert!(constants(&written("text_a.toml", "[nbti]\na = \"big\"\ngamma = 4.0\nea = 0.1\nn = 0.2\n"), "nbti").unwrap_err().0.contains("nbti.a"));
    // literal gate sources of a deck
    let path = Path::new("deck.sp");
    let shifts = deck_shifts("* title\nvg_xmp0 g_xmp0 a dc 1.848100e-2\nvg_xmn0 a g_xmn0 dc 0.000000e0\n", path).unwrap();
    assert_eq!(shifts, BTreeMap::from([("xmn0".to_string(), 0.0), ("xmp0".to_string(), 0.018481)]));
    assert!(deck_shifts("vg_xmp0 g_xmp0 a dc twenty\n", path).unwrap_err().0.contains("deck.sp:1:"));
    assert!(deck_shifts("* none\n", path).is_err());
    // a case whose deck is missing stops the reference side
    let mut lost = case("sign");
    lost.deck = scratch("absent.sp");
    assert!(golden::reference_side(&lost, "", 1.8, &scratch("lost")).is_err());
}

#[test]
fn comparison_matches_a_hand_calculation_on_each_edge() {
    // rise: tool 100 -> 110 ps, reference 100 -> 105 ps: aged error 5 ps over 5.25 ps is 0.952, and
    // the shift is 10% against 5%, 5 points off. fall: tool 30 -> 31 ps, reference 30 -> 30.5 ps:
    // 0.5 ps over the 2 ps floor is 0.25, and the shift is 3.333% against 1.667%, 1.667 points off.
    let tool = Delays { fresh_rise: 100e-12, aged_rise: 110e-12, fresh_fall: 30e-12, aged_fall: 31e-12 };
    let reference = Delays { fresh_rise: 100e-12, aged_rise: 105e-12, fresh_fall: 30e-12, aged_fall: 30.5e-12 };
    let found = compare("hand", &tool, &reference).unwrap();
    assert_eq!((found[0].edge, found[1].edge), ("rise", "fall"));
    assert!((found[0].ratio - 5.0 / 5.25).abs() < 1e-12 && (found[0].shift_error - 5.0).abs() < 1e-9, "{:?}", found[0]);
    assert!((found[1].ratio - 0.25).abs() < 1e-12 && (found[1].shift_error - 5.0 / 3.0).abs() < 1e-9, "{:?}", found[1]);
    assert!((Compared::shift_pct(found[0].tool) - 10.0).abs() < 1e-9);
    // a fresh delay at or below zero has no shift
    let broken = Delays { fresh_fall: 0.0, ..reference };
    assert!(compare("hand", &tool, &broken).unwrap_err().0.contains("output fall"));
}

#[test]
fn the_worst_edge_is_picked_in_either_order() {
    let edge = |ratio: f64, shift_error: f64| Compared { case: "c".into(), edge: "rise", tool: (1.0, 1.0), reference: (1.0, 1.0), ratio, shift_error };
    for list in [vec![edge(0.3, 0.45), edge(0.9, 0.1)], vec![edge(0.9, 0.1), edge(0.3, 0.45)]] {
        let (ratio, shift, figure) = worst(&list).unwrap();
        assert_eq!((ratio, shift), (0.9, 0.45));
        assert!((figure - 0.9).abs() < 1e-12);
    }
    // the shift over its 0.5 point bound can be the worse: 0.6 point is 1.2
    for list in [vec![edge(0.3, 0.6), edge(0.9, 0.1)], vec![edge(0.9, 0.1), edge(0.3, 0.6)]] {
        assert!((worst(&list).unwrap().2 - 1.2).abs() < 1e-12);
    }
    assert!(worst(&[]).is_err());
    assert!(worst(&[edge(f64::NAN, 0.1)]).is_err());
}

#[test]
fn signoff_fresh_netlist_must_be_what_the_wrapper_writes_now() {
    let mut context = Context::load(root(), "kdd_hvt").unwrap();
    context.build = scratch("netlists_build");
    let fresh = kilodaydrift::corners::corner(root(), "fresh_nominal").unwrap();
    context.write_netlists(&fresh, "test").unwrap();
    let cell = context.cells.iter().find(|cell| cell.name == "kdd_hvt__inv_1").unwrap().clone();
    let netlist = context.netlist_path("fresh_nominal", &cell.name);
    let include = |path: &Path| format!("* The cells of bench golden\n.include \"{}\"\n", path.display());
    assert!(golden::check_fresh_netlist(&context, &cell, &written("cells.spice", &include(&netlist))).is_ok());
    // the wrapper's sign reversed in the netlist on disk, as a stale file from before a change would be
    let text = std::fs::read_to_string(&netlist).unwrap().replacen("vshift g gi dc {dvt}", "vshift gi g dc {dvt}", 1);
    let stale = written("stale.sp", &text);
    assert!(golden::check_fresh_netlist(&context, &cell, &written("stale_cells.spice", &include(&stale))).unwrap_err().0.contains("kilodaydrift netlists"));
    // an aged netlist is not the fresh one
    let aged = written("aged.sp", &std::fs::read_to_string(&netlist).unwrap().replace("dvt=0 ", "dvt=1.000000e-2 ").replace("dvt=0\n", "dvt=1.000000e-2\n"));
    assert!(golden::check_fresh_netlist(&context, &cell, &written("aged_cells.spice", &include(&aged))).is_err());
    let two = format!("{}.include \"{}\"\n", include(&netlist), netlist.display());
    assert!(golden::check_fresh_netlist(&context, &cell, &written("two.spice", &two)).unwrap_err().0.contains("2 netlists"));
    assert!(golden::check_fresh_netlist(&context, &cell, &written("garbled.spice", "R1 a b 1k\n")).unwrap_err().0.contains(":1:"));
    assert!(golden::check_fresh_netlist(&context, &cell, &scratch("absent.spice")).is_err());
}
