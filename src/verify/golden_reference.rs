use std::path::Path;

use sha2::{Digest, Sha256};

use super::golden::Case;
use crate::liberty::kit::KitHeader;
use crate::mission::{Mission, Mode};
use crate::{fail, read_text, Result};

const BOLTZMANN_EV_PER_K: f64 = 8.617333e-5;
const KELVIN_AT_0C: f64 = 273.15;

/// A shift above this stops some cells from switching (the engine refuses it too).
const MOST_SHIFT_V: f64 = 0.35;

/// The routine lists pulses one by one, so a case holds at most this many.
pub const MOST_PULSES: usize = 100_000;

/// Samples inside each static step of the mode, besides its ends.
const STATIC_SAMPLES: usize = 64;

/// The second input edge of the reference deck, and its end.
pub const SECOND_EDGE_S: f64 = 5e-9;
pub const DECK_END_S: f64 = 10e-9;
pub const DECK_STEP_S: f64 = 0.1e-12;

/// One mechanism's constants, read from the parameter file's own table.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Constants {
    pub a: f64,
    pub gamma: f64,
    pub ea: f64,
    pub n: f64,
}

impl Constants {
    /// K = A exp(gamma V) exp(-Ea / kT).
    pub fn prefactor(&self, vdd: f64, temp_c: f64) -> f64 {
        self.a * (self.gamma * vdd).exp() * (-self.ea / (BOLTZMANN_EV_PER_K * (temp_c + KELVIN_AT_0C))).exp()
    }
}

/// The nbti or pbti table of the parameter file. The reference shares no code with the path it
/// checks, so it reads the file itself rather than through the parameter loader, and likewise
/// computes its own prefactor, held rule, duty and sums, and writes each shift as a literal source.
pub fn constants(path: &Path, table: &str) -> Result<Constants> {
    let text = read_text(path)?;
    let parsed: toml::Table = text.parse().map_err(|problem| crate::error(format!("{}: not readable TOML: {problem}", path.display())))?;
    let Some(toml::Value::Table(section)) = parsed.get(table) else {
        fail!("{}: no [{table}] table", path.display());
    };
    let number = |key: &str| -> Result<f64> {
        match section.get(key) {
            Some(toml::Value::Float(value)) if value.is_finite() => Ok(*value),
            Some(toml::Value::Integer(value)) => Ok(*value as f64),
            _ => fail!("{}: {table}.{key} is not a number", path.display()),
        }
    };
    Ok(Constants { a: number("a")?, gamma: number("gamma")?, ea: number("ea")?, n: number("n")? })
}

/// A stress pulse: the device is stressed from `start` to `end` at prefactor `k`.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Pulse {
    pub start: f64,
    pub end: f64,
    pub k: f64,
}

/// How a device is stressed in one mode.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Held {
    Stressed,
    Relaxed,
    Duty(f64),
}

/// One device of an inverter cell template, read from its line.
#[derive(Clone, Debug, PartialEq)]
pub struct TemplateDevice {
    pub instance: String,
    pub pfet: bool,
    pub model: String, // the kit device, sky130_fd_pr__...
    pub nodes: [String; 4],
    pub geometry: String,
}

/// The device lines of a cell template: instance, d g s b, the wrapper and its parameters.
pub fn template_devices(path: &Path) -> Result<Vec<TemplateDevice>> {
    let mut devices = Vec::new();
    for (number, line) in read_text(path)?.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if !words.first().is_some_and(|word| word.to_ascii_lowercase().starts_with('x')) {
            continue;
        }
        let (pfet, flavour) = match words.get(5).map(|wrapper| (wrapper.strip_prefix("kdd_nfet_"), wrapper.strip_prefix("kdd_pfet_"))) {
            Some((Some(flavour), None)) => (false, format!("nfet_{flavour}")),
            Some((None, Some(flavour))) => (true, format!("pfet_{flavour}")),
            _ => fail!("{}:{}: '{line}' is not a device line with a kdd_nfet_ or kdd_pfet_ wrapper", path.display(), number + 1),
        };
        let geometry: Vec<&str> = words[6..].iter().copied().filter(|word| !word.starts_with("dvt=")).collect();
        devices.push(TemplateDevice {
            instance: words[0].to_ascii_lowercase(),
            pfet,
            model: format!("sky130_fd_pr__{flavour}"),
            nodes: [words[1], words[2], words[3], words[4]].map(str::to_string),
            geometry: geometry.join(" "),
        });
    }
    if devices.is_empty() {
        fail!("{}: no device line", path.display());
    }
    Ok(devices)
}

/// The template that a case's cell comes from and the level its input is held at, read from the
/// name by this routine's own rule, apart from the tool's: an inverter's held variant is its name
/// followed by "__held" and one digit, 1 with the input high.
pub fn case_cell(name: &str) -> Result<(String, Option<bool>)> {
    let Some((template, digits)) = name.split_once("__held") else {
        return Ok((name.to_string(), None));
    };
    match digits {
        "0" => Ok((template.to_string(), Some(false))),
        "1" => Ok((template.to_string(), Some(true))),
        _ => fail!("cell {name}: an inverter's held variant ends in __held0 or __held1, and this one holds '{digits}'"),
    }
}

/// The stress of a device whose gate is the cell's only input: an nfet while its gate is high, a
/// pfet while it is low. A static mode holds the input at the level `high`; an AC mode gives the
/// gate condition the probability that the input is high.
pub fn held_rule(pfet: bool, mode: &Mode, high: Option<bool>) -> Result<Held> {
    if mode.is_static() {
        let Some(high) = high else {
            fail!("mode '{}' is static and the case names no held variant", mode.name);
        };
        return Ok(if high != pfet { Held::Stressed } else { Held::Relaxed });
    }
    let duty = if pfet { 1.0 - mode.signal_probability } else { mode.signal_probability };
    Ok(match duty {
        duty if duty <= 0.0 => Held::Relaxed,
        duty if duty >= 1.0 => Held::Stressed,
        duty => Held::Duty(duty),
    })
}

/// One step of the mission as it ran for one device: a static or steady step, or an AC step with
/// its cycle bottoms (the start of each cycle, and the end where it falls on a whole cycle).
#[derive(Clone, Debug, PartialEq)]
pub struct Span {
    pub mode: usize,
    pub start: f64,
    pub end: f64,
    pub bottoms: Option<Vec<f64>>,
}

/// Every stress pulse of one device over the whole mission, listed one by one, and the steps as
/// they ran. Each repetition of the pattern starts its clock at the start of a stress pulse; the
/// clock runs on from one AC step to the next within a repetition, and any other step stops it.
/// `restart` starts the clock afresh at every step instead, which is how the sizing check sees a
/// planted fault of the clock rule.
pub fn pulses(mission: &Mission, constants: &Constants, stress: &dyn Fn(&Mode) -> Result<Held>, restart: bool) -> Result<(Vec<Pulse>, Vec<Span>)> {
    if mission.trace.is_some() {
        fail!("{}: a golden case is a pattern of steps, not a trace", mission.path.display());
    }
    if mission.ramp_seconds != 0.0 {
        fail!("{}: a golden case has no ramps, and this one ramps for {} s", mission.path.display(), mission.ramp_seconds);
    }
    let (mut found, mut spans) = (Vec::new(), Vec::new());
    let mut time = 0.0;
    while time < mission.total_seconds {
        let mut phase = 0.0; // cycles of the clock in progress, restarted at each repetition
        let mut running = false;
        for step in &mission.pattern {
            if time >= mission.total_seconds {
                break;
            }
            let end = (time + step.seconds).min(mission.total_seconds);
            let mode = &mission.modes[step.mode];
            let k = constants.prefactor(mode.vdd, mode.temp);
            let mut bottoms = None;
            match stress(mode)? {
                Held::Stressed => {
                    found.push(Pulse { start: time, end, k });
                    running = false;
                }
                Held::Relaxed => running = false,
                Held::Duty(duty) => {
                    let period = 1.0 / (mode.clock_hz * mode.activity);
                    if !running || restart {
                        phase = 0.0;
                    }
                    let slack = 1e-9 * period;
                    let mut listed = Vec::new();
                    let mut cycle = 0.0;
                    loop {
                        let begins = time + (cycle - phase) * period;
                        if begins > end + slack {
                            break;
                        }
                        if begins >= time - slack && (phase == 0.0 || cycle > 0.0) {
                            listed.push(begins.min(end));
                        }
                        let (from, to) = (begins.max(time), (begins + duty * period).min(end));
                        if to > from && begins < end - slack {
                            found.push(Pulse { start: from, end: to, k });
                            if found.len() > MOST_PULSES {
                                fail!("{}: more than {MOST_PULSES} pulses; a golden case is short", mission.path.display());
                            }
                        }
                        cycle += 1.0;
                    }
                    let total = phase + (end - time) / period;
                    phase = if (total - total.round()).abs() < 1e-9 { 0.0 } else { total - total.floor() };
                    running = true;
                    bottoms = Some(listed);
                }
            }
            spans.push(Span { mode: step.mode, start: time, end, bottoms });
            time = end;
        }
    }
    Ok((found, spans))
}

/// The shift at `time`: each pulse that has begun adds K (t - start)^n, less K (t - end)^n once it
/// has ended. `recovered` false leaves the second term out, which bounds the shift from above.
pub fn shift_at(pulses: &[Pulse], n: f64, time: f64, recovered: bool) -> f64 {
    let mut sum = 0.0;
    for pulse in pulses.iter().filter(|pulse| pulse.start < time) {
        sum += pulse.k * (time - pulse.start).powf(n);
        if recovered && time > pulse.end {
            sum -= pulse.k * (time - pulse.end).powf(n);
        }
    }
    sum
}

/// The largest shift while the chip is in `mode` in the last pattern length of the mission (the
/// whole mission if it is shorter), and when it is reached. It is read where the mode is entered,
/// at each cycle bottom of its AC steps, and at samples through its other steps. A mode with no
/// such instant in that window is read at the starts and ends of its steps.
pub fn largest_in(mission: &Mission, pulses: &[Pulse], spans: &[Span], n: f64, mode: &str) -> Result<(f64, f64)> {
    let target = mission.mode(mode)?;
    let window = (mission.total_seconds - mission.pattern_seconds()).max(0.0);
    let mut instants = Vec::new();
    let mut edges = Vec::new();
    for (index, span) in spans.iter().enumerate() {
        if span.mode != target || span.end <= window {
            continue;
        }
        let from = span.start.max(window);
        edges.extend([from, span.end]);
        let entered = index == 0 || spans[index - 1].mode != target;
        if entered && span.start >= window {
            instants.push(span.start);
        }
        match &span.bottoms {
            Some(bottoms) => instants.extend(bottoms.iter().copied().filter(|bottom| *bottom >= from)),
            None => instants.extend((0..=STATIC_SAMPLES).map(|sample| from + (span.end - from) * sample as f64 / STATIC_SAMPLES as f64)),
        }
    }
    if instants.is_empty() {
        instants = edges;
    }
    let mut best: Option<(f64, f64)> = None;
    for instant in instants {
        let value = shift_at(pulses, n, instant, true);
        if !value.is_finite() {
            fail!("{}: the shift at {instant} s is not finite", mission.path.display());
        }
        if best.is_none_or(|(most, _)| value > most) {
            best = Some((value, instant));
        }
    }
    match best {
        Some(found) => Ok(found),
        None => fail!("{}: mode '{mode}' is never entered in the last pattern", mission.path.display()),
    }
}

/// The ways the sizing check varies a case, each as a planted fault would.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Variant {
    Good,
    EaInMev,
    RecoveryDropped,
    DutySwapped,
    HeldRuleSwapped,
    AllHeldAged,
    ClockRestarted,
}

impl Variant {
    pub const ALL: [Variant; 7] = [Variant::Good, Variant::EaInMev, Variant::RecoveryDropped, Variant::DutySwapped, Variant::HeldRuleSwapped, Variant::AllHeldAged, Variant::ClockRestarted];

    pub fn name(self) -> &'static str {
        match self {
            Variant::Good => "as written",
            Variant::EaInMev => "with Ea read as meV",
            Variant::RecoveryDropped => "with the recovery term dropped",
            Variant::DutySwapped => "with 1 - duty",
            Variant::HeldRuleSwapped => "with the held rule swapped",
            Variant::AllHeldAged => "with every device aged when held",
            Variant::ClockRestarted => "with the clock restarted at every step",
        }
    }
}

/// One device's shift in a case as a variant gives it. With the recovery term dropped the shift
/// only grows, so it is read at the end of the mission, which bounds it at every instant. A fault
/// that leaves pulses out or reads at another instant can only give a shift under that bound.
pub fn variant_shift(mission: &Mission, device: &TemplateDevice, constants: &Constants, case: &Case, variant: Variant) -> Result<(f64, f64, usize)> {
    let constants = match variant {
        Variant::EaInMev => Constants { ea: constants.ea * 1e-3, ..*constants },
        _ => *constants,
    };
    let (_, high) = case_cell(&case.cell)?;
    let held = |mode: &Mode| -> Result<Held> {
        let rule = held_rule(device.pfet, mode, high)?;
        let held = mode.is_static();
        Ok(match (variant, rule) {
            (Variant::DutySwapped, Held::Duty(duty)) => Held::Duty(1.0 - duty),
            (Variant::HeldRuleSwapped, Held::Stressed) if held => Held::Relaxed,
            (Variant::HeldRuleSwapped, Held::Relaxed) if held => Held::Stressed,
            (Variant::AllHeldAged, _) if held => Held::Stressed,
            (_, rule) => rule,
        })
    };
    let (listed, spans) = pulses(mission, &constants, &held, variant == Variant::ClockRestarted)?;
    if variant == Variant::RecoveryDropped {
        return Ok((shift_at(&listed, constants.n, mission.total_seconds, false), mission.total_seconds, listed.len()));
    }
    let (volts, at) = largest_in(mission, &listed, &spans, constants.n, &case.mode)?;
    Ok((volts, at, listed.len()))
}

/// One device's reference shift.
#[derive(Clone, Debug, PartialEq)]
pub struct DeviceShift {
    pub device: TemplateDevice,
    pub mechanism: &'static str,
    pub volts: f64,
    pub at: f64,
    pub pulses: usize,
}

/// Every device's shift in a golden case, summed pulse by pulse. The case must hold its pfet
/// inside the case's band, and no variant may take a device past the 0.35 V that every cell
/// still switches with, because a planted fault is caught only on a delay and never by that error.
pub fn reference_shifts(root: &Path, case: &Case, params: &Path) -> Result<Vec<DeviceShift>> {
    let mission = Mission::load(&case.mission)?;
    mission.mode(&case.mode)?;
    let mut found = Vec::new();
    let (template, _) = case_cell(&case.cell)?;
    for device in template_devices(&root.join("cells").join(format!("{template}.sp")))? {
        let (table, mechanism) = if device.pfet { ("nbti", "NBTI") } else { ("pbti", "PBTI") };
        let constants = constants(params, table)?;
        let mut good = None;
        for variant in Variant::ALL {
            let (volts, at, count) = variant_shift(&mission, &device, &constants, case, variant)?;
            if volts > MOST_SHIFT_V {
                fail!("golden case {}: device {} reaches {:.1} mV {}, above the {:.0} mV that every cell still switches with", case.name, device.instance, volts * 1e3, variant.name(), MOST_SHIFT_V * 1e3);
            }
            if variant == Variant::Good {
                good = Some((volts, at, count));
            }
        }
        let (volts, at, pulses) = good.unwrap();
        if device.pfet && !(volts * 1e3 >= case.pfet_mv.0 && volts * 1e3 <= case.pfet_mv.1) {
            fail!("golden case {}: the pfet shift is {:.3} mV, outside the case's {} to {} mV", case.name, volts * 1e3, case.pfet_mv.0, case.pfet_mv.1);
        }
        found.push(DeviceShift { device, mechanism, volts, at, pulses });
    }
    Ok(found)
}

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// The reference deck of a golden case: the cell's kit devices twice, aged with each gate shift as
/// a literal source and fresh with none, both driven by one input that rises at 10 ps and falls at
/// 5 ns with the library's ramp, each into the case's load. It prints the 50% delays aged_fall,
/// aged_rise, fresh_fall and fresh_rise (by output edge) and each output just before the second
/// edge (aged_low, fresh_low) and at the end (aged_high, fresh_high). The bench puts the models
/// after the title line; the deck sets the case's temperature and supply itself.
pub fn deck(case: &Case, mode: &Mode, shifts: &[DeviceShift], params: &Path, kit: &KitHeader) -> Result<String> {
    let vdd = mode.vdd;
    let digest = Sha256::digest(read_text(params)?.as_bytes()).iter().map(|byte| format!("{byte:02x}")).collect::<String>();
    let mission_name = case.mission.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let params_name = params.file_name().map(|name| name.to_string_lossy().into_owned()).unwrap_or_default();
    let mut text = format!("* Golden case {}: {}\n", case.name, case.about);
    text += "* Reference deck, generated by kilodaydrift (kilodaydrift golden write) with the pulse-by-pulse routine of\n";
    text += &format!("* src/verify/golden_reference.rs from tests/cases/golden/{mission_name} and params/{params_name} (sha256 {digest}); do not edit.\n");
    text += "* The kit devices are instantiated directly, and each gate shift is a literal source.\n";
    for shift in shifts {
        text += &format!(
            "* {} {} {}: {:.4} mV, largest in mode {} at {:.6e} s; stress pulses summed: {}\n",
            shift.device.instance,
            shift.device.model,
            shift.mechanism,
            shift.volts * 1e3,
            case.mode,
            shift.at,
            shift.pulses
        );
    }
    text += &format!(".temp {}\n.options reltol=1e-5\n", mode.temp);
    let node = |name: &str, output: &str| -> Result<String> {
        Ok(match name {
            "A" => "a".into(),
            "Y" => output.into(),
            "VGND" | "VNB" => "0".into(),
            "VPWR" | "VPB" => "vpwr".into(),
            other => fail!("{}: node {other} is not a port of an inverter", case.cell),
        })
    };
    text += "* aged stage\n";
    for shift in shifts {
        let device = &shift.device;
        let gate = format!("g_{}", device.instance);
        // an nfet's internal gate sits the shift below the input, a pfet's the shift above it
        let (plus, minus) = if device.pfet { (gate.clone(), node(&device.nodes[1], "ya")?) } else { (node(&device.nodes[1], "ya")?, gate.clone()) };
        text += &format!("v{gate} {plus} {minus} dc {}\n", number(shift.volts));
        text += &format!("{}_aged {} {gate} {} {} {} {}\n", device.instance, node(&device.nodes[0], "ya")?, node(&device.nodes[2], "ya")?, node(&device.nodes[3], "ya")?, device.model, device.geometry);
    }
    text += "* fresh stage\n";
    for shift in shifts {
        let device = &shift.device;
        let [d, g, s, b] = [0, 1, 2, 3].map(|index| node(&device.nodes[index], "yf"));
        text += &format!("{}_fresh {} {} {} {} {} {}\n", device.instance, d?, g?, s?, b?, device.model, device.geometry);
    }
    let (rise, fall) = (kit.ramp(case.slew, true), kit.ramp(case.slew, false));
    text += &format!("vsup vpwr 0 {}\n", number(vdd));
    text += &format!(
        "va a 0 pwl(0 0 {} 0 {} {v} {} {v} {} 0)\n",
        number(10e-12),
        number(10e-12 + rise),
        number(SECOND_EDGE_S),
        number(SECOND_EDGE_S + fall),
        v = number(vdd)
    );
    text += &format!("cla ya 0 {}\nclf yf 0 {}\n", number(case.load), number(case.load));
    let input = |rising: bool| number(if rising { kit.input_threshold_pct_rise } else { kit.input_threshold_pct_fall } / 100.0 * vdd);
    let output = |rising: bool| number(if rising { kit.output_threshold_pct_rise } else { kit.output_threshold_pct_fall } / 100.0 * vdd);
    text += ".control\n";
    text += &format!("tran {step} {} 0 {step}\n", number(DECK_END_S), step = number(DECK_STEP_S));
    for (stage, out) in [("aged", "ya"), ("fresh", "yf")] {
        text += &format!("meas tran {stage}_fall trig v(a) val={} rise=1 targ v({out}) val={} fall=1\n", input(true), output(false));
        text += &format!("meas tran {stage}_rise trig v(a) val={} fall=1 targ v({out}) val={} rise=1\n", input(false), output(true));
        text += &format!("meas tran {stage}_low find v({out}) at={}\n", number(SECOND_EDGE_S - 10e-12));
        text += &format!("meas tran {stage}_high find v({out}) at={}\n", number(DECK_END_S - 10e-12));
    }
    text += ".endc\n.end\n";
    Ok(text)
}
