pub mod check;
pub mod deck;
pub mod slice;
pub mod stage;

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use crate::cells::Cell;
use crate::liberty::kit::KitHeader;
use crate::tables::{self, Table};
use crate::{fail, read_text, Result};
use slice::Slice;
use stage::{Limits, Member, Net, Solved, Wave, Window};

pub const PATHS: &str = "tests/cases/paths";
pub const MOST_STAGES: usize = 64;
pub const MOST_FANOUT: usize = 16;
pub const MOST_SLEW_PS: f64 = 2000.0;
pub const MOST_LOAD_FF: f64 = 500.0;

// STIMULUS
// The input starts low, rises at EDGE_START and falls EDGE_GAP later; every stage must have settled
// within 1% of its rail before the next edge and before the end.
pub const EDGE_START_S: f64 = 20e-12;
pub const EDGE_GAP_S: f64 = 5e-9;
const SETTLED: f64 = 0.01;

// PATH FILE
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct PathFile {
    family: String,
    label: String,
    supply: f64,
    temp: f64,
    input_slew_ps: f64,
    final_load_ff: f64,
    stage: Vec<StageFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct StageFile {
    cell: String,
    fanout: usize,
    dvt_mv: BTreeMap<String, f64>,
}

/// One stage of a path: a cell, how many copies of the next stage's cell its output drives (the
/// next stage and fanout - 1 side copies whose outputs are left open), and each device's shift.
#[derive(Clone, Debug)]
pub struct Stage {
    pub cell: Cell,
    pub fanout: usize,
    pub shifts: BTreeMap<String, f64>, // V
}

/// A path of cells, each driving the next, from an input ramp to a final load.
#[derive(Clone, Debug)]
pub struct Chain {
    pub name: String,
    pub family: String,
    pub label: String,
    pub supply: f64,
    pub temp: f64,
    pub input_slew: f64, // s, between the kit's slew thresholds
    pub final_load: f64, // F, on the last stage's output
    pub stages: Vec<Stage>,
}

impl Chain {
    pub fn load(root: &Path, path: &Path) -> Result<Chain> {
        let file = path.display();
        let text = read_text(path)?;
        let parsed: PathFile = toml::from_str(&text).map_err(|problem| crate::error(format!("{file}: {}", problem.to_string().trim_end())))?;
        let name = path.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
        if !(parsed.supply > 0.0 && parsed.supply <= 2.0) {
            fail!("{file}: supply {} V is outside (0, 2.0] V, the span of the device tables' biases", parsed.supply);
        }
        if !parsed.temp.is_finite() {
            fail!("{file}: temp {} is not a number", parsed.temp);
        }
        if !(parsed.input_slew_ps > 0.0 && parsed.input_slew_ps <= MOST_SLEW_PS) {
            fail!("{file}: input_slew_ps {} is outside (0, {MOST_SLEW_PS}]", parsed.input_slew_ps);
        }
        if !(parsed.final_load_ff >= 0.0 && parsed.final_load_ff <= MOST_LOAD_FF) {
            fail!("{file}: final_load_ff {} is outside [0, {MOST_LOAD_FF}]", parsed.final_load_ff);
        }
        if parsed.stage.is_empty() || parsed.stage.len() > MOST_STAGES {
            fail!("{file}: {} stages, where a path has 1 to {MOST_STAGES}", parsed.stage.len());
        }
        let count = parsed.stage.len();
        let mut stages = Vec::with_capacity(count);
        for (index, given) in parsed.stage.iter().enumerate() {
            let at = format!("{file}: stage {}", index + 1);
            let cell = Cell::load(root, &parsed.family, &given.cell).map_err(|problem| crate::error(format!("{at}: {problem}")))?;
            if cell.inputs.len() != 1 {
                fail!("{at}: {} has {} inputs, and the solver steps single-input stages only so far", cell.name, cell.inputs.len());
            }
            let last = index + 1 == count;
            if last && given.fanout != 0 {
                fail!("{at}: the last stage drives the final load alone, so its fanout is 0, not {}", given.fanout);
            }
            if !last && !(1..=MOST_FANOUT).contains(&given.fanout) {
                fail!("{at}: fanout {} is outside 1 to {MOST_FANOUT}", given.fanout);
            }
            let mut shifts = BTreeMap::new();
            for device in &cell.devices {
                let Some(millivolts) = given.dvt_mv.get(&device.instance) else {
                    fail!("{at}: no dvt_mv for device {} of {}", device.instance, cell.name);
                };
                let volts = millivolts * 1e-3;
                crate::bti::check_shift(volts, &format!("{at} device {}", device.instance))?;
                let most = tables::DVT_NODES[tables::DVT_NODES.len() - 1];
                if volts > most + 1e-12 {
                    fail!("{at}: device {} has dvt {millivolts} mV, past the device tables' {:.0} mV", device.instance, most * 1e3);
                }
                shifts.insert(device.instance.clone(), volts);
            }
            if let Some(extra) = given.dvt_mv.keys().find(|key| !cell.devices.iter().any(|device| device.instance == **key)) {
                fail!("{at}: dvt_mv names {extra}, which is not a device of {}", cell.name);
            }
            stages.push(Stage { cell, fanout: given.fanout, shifts });
        }
        Ok(Chain {
            name,
            family: parsed.family,
            label: parsed.label,
            supply: parsed.supply,
            temp: parsed.temp,
            input_slew: parsed.input_slew_ps * 1e-12,
            final_load: parsed.final_load_ff * 1e-15,
            stages,
        })
    }

    pub fn stop(&self) -> f64 {
        EDGE_START_S + 2.0 * EDGE_GAP_S
    }

    /// The input source: low, a rising ramp at EDGE_START_S, a falling one EDGE_GAP_S later.
    pub fn stimulus(&self, kit: &KitHeader) -> Wave {
        let (rise, fall) = (kit.ramp(self.input_slew, true), kit.ramp(self.input_slew, false));
        let corners = [
            (0.0, 0.0),
            (EDGE_START_S, 0.0),
            (EDGE_START_S + rise, self.supply),
            (EDGE_START_S + EDGE_GAP_S, self.supply),
            (EDGE_START_S + EDGE_GAP_S + fall, 0.0),
            (self.stop(), 0.0),
        ];
        let mut wave = Wave::default();
        for (time, volts) in corners {
            wave.push(time, volts);
        }
        wave.breakpoints = corners[1..5].iter().map(|(time, _)| *time).collect();
        wave
    }

    /// The device flavours the path uses.
    pub fn flavours(&self) -> Result<Vec<tables::Flavour>> {
        let mut found: Vec<tables::Flavour> = Vec::new();
        for stage in &self.stages {
            for device in &stage.cell.devices {
                let flavour = device_flavour(&stage.cell, device)?;
                if !found.contains(&flavour) {
                    found.push(flavour);
                }
            }
        }
        Ok(found)
    }
}

/// The flavour whose table models a device: its wrapper names it, and its size must be the table's.
pub fn device_flavour(cell: &Cell, device: &crate::cells::Device) -> Result<tables::Flavour> {
    let name = device.wrapper.strip_prefix("kdd_").unwrap_or(&device.wrapper);
    let flavour = tables::flavour(name).map_err(|problem| crate::error(format!("{} device {}: {problem}", cell.name, device.instance)))?;
    if (device.w - flavour.w).abs() > 1e-9 || (device.l - flavour.l).abs() > 1e-9 {
        fail!("{} device {} is w={} l={}, and the {} table is swept at w={} l={}", cell.name, device.instance, device.w, device.l, flavour.name, flavour.w, flavour.l);
    }
    Ok(flavour)
}

/// Every path file under a folder, by name.
pub fn path_files(folder: &Path) -> Result<Vec<PathBuf>> {
    let entries = std::fs::read_dir(folder).map_err(|problem| crate::error(format!("{}: {problem}", folder.display())))?;
    let mut found: Vec<PathBuf> = entries.filter_map(|entry| entry.ok().map(|entry| entry.path())).filter(|path| path.extension().is_some_and(|ext| ext == "toml")).collect();
    found.sort();
    if found.is_empty() {
        fail!("{}: no path file", folder.display());
    }
    Ok(found)
}

// TABLES
/// The tables of a path's flavours at its temperature, loaded once.
pub struct Tables {
    pub tables: Vec<Table>,
}

impl Tables {
    pub fn load(folder: &Path, flavours: &[tables::Flavour], temp: f64) -> Result<Tables> {
        let mut loaded = Vec::new();
        for flavour in flavours {
            let path = Table::path(folder, flavour, temp);
            if !path.is_file() {
                fail!("{}: no table of {} at {temp} C; kilodaydrift tables --flavours {} writes it", path.display(), flavour.name, flavour.name);
            }
            loaded.push(Table::load(&path)?);
        }
        Ok(Tables { tables: loaded })
    }

    fn index(&self, flavour: &tables::Flavour) -> Result<usize> {
        match self.tables.iter().position(|table| table.flavour == *flavour) {
            Some(index) => Ok(index),
            None => fail!("no table of {} is loaded", flavour.name),
        }
    }
}

// WINDOWS
fn rail(net: &str, supply: f64) -> Option<f64> {
    match net {
        "VGND" | "VNB" => Some(0.0),
        "VPWR" | "VPB" => Some(supply),
        _ => None,
    }
}

/// The members of one cell instance whose input is on `input` and output on `output`.
fn instance(chain: &Chain, tables: &Tables, slices: &[Slice], stage: &Stage, label: &str, input: Net, output: Net, count: f64, gate_only: bool) -> Result<Vec<Member>> {
    let cell = &stage.cell;
    let mut members = Vec::new();
    for device in &cell.devices {
        let net = |name: &str| -> Result<Net> {
            if let Some(volts) = rail(name, chain.supply) {
                return Ok(Net::Rail(volts));
            }
            if name == cell.inputs[0] {
                return Ok(input);
            }
            if name == cell.output {
                return Ok(output);
            }
            fail!("{} device {} is on internal net {name}, and the solver steps single-node stages only so far", cell.name, device.instance);
        };
        let flavour = device_flavour(cell, device)?;
        let table = tables.index(&flavour)?;
        let dvt = stage.shifts[&device.instance];
        let nets = [net(&device.gate)?, net(&device.drain)?, net(&device.source)?, net(&device.body)?];
        let slice = match (nets[2], nets[3]) {
            (Net::Rail(source), Net::Rail(body)) if source == body => slices.iter().position(|slice| std::ptr::eq(slice.table, &tables.tables[table]) && slice.vbs == 0.0 && slice.dvt == dvt),
            _ => None,
        };
        members.push(Member { name: format!("{label}.{}", device.instance), table, dvt, count, nets, gate_only, slice });
    }
    Ok(members)
}

/// The window of stage `index`: its output, the next stage's output and its side copies' output
/// are the unknowns; the stage after next loads the next stage's output with its gate charge, its
/// own output taken as the complement of its input.
pub fn window<'a>(chain: &Chain, tables: &'a Tables, slices: &'a [Slice<'a>], index: usize, input_level: f64) -> Result<Window<'a>> {
    let stage = &chain.stages[index];
    let level = |input: f64| if input < 0.5 * chain.supply { chain.supply } else { 0.0 };
    let mut nodes = vec![format!("n{}", index + 1)];
    let mut grounded = vec![0.0];
    let mut guess = vec![level(input_level)];
    let mut members = instance(chain, tables, slices, stage, &format!("x{}", index + 1), Net::Input, Net::Node(0), 1.0, false)?;
    if index + 1 == chain.stages.len() {
        grounded[0] = chain.final_load;
    } else {
        let next = &chain.stages[index + 1];
        nodes.push(format!("n{}", index + 2));
        guess.push(level(guess[0]));
        grounded.push(if index + 2 == chain.stages.len() { chain.final_load } else { 0.0 });
        members.extend(instance(chain, tables, slices, next, &format!("x{}", index + 2), Net::Node(0), Net::Node(1), 1.0, false)?);
        if stage.fanout > 1 {
            nodes.push(format!("n{}_side", index + 2));
            guess.push(level(guess[0]));
            grounded.push(0.0);
            members.extend(instance(chain, tables, slices, next, &format!("x{}_side", index + 2), Net::Node(0), Net::Node(2), (stage.fanout - 1) as f64, false)?);
        }
        if let Some(after) = chain.stages.get(index + 2) {
            members.extend(instance(chain, tables, slices, after, &format!("x{}", index + 3), Net::Node(1), Net::Complement(1), next.fanout as f64, true)?);
        }
    }
    Ok(Window { name: format!("{} stage {} ({})", chain.name, index + 1, stage.cell.name), tables: &tables.tables, slices, members, nodes, grounded, guess, from_guess: false, vdd: chain.supply })
}

/// Every stage output's waveform, stage by stage, each window driven by the last one's output.
pub struct Run {
    pub waves: Vec<Wave>, // the input, then each stage's output
    pub steps: usize,
    pub rejected: usize,
    pub most_newton: usize,
}

/// One slice for each flavour and shift of the path's devices, each at zero body bias, since every
/// device of a single-input stage has its source and body on one rail.
pub fn slices<'a>(chain: &Chain, tables: &'a Tables) -> Result<Vec<Slice<'a>>> {
    let mut found: Vec<Slice> = Vec::new();
    for stage in &chain.stages {
        for device in &stage.cell.devices {
            let table = &tables.tables[tables.index(&device_flavour(&stage.cell, device)?)?];
            let dvt = stage.shifts[&device.instance];
            if !found.iter().any(|slice| std::ptr::eq(slice.table, table) && slice.dvt == dvt) {
                found.push(Slice::new(table, 0.0, dvt));
            }
        }
    }
    Ok(found)
}

pub fn solve(chain: &Chain, tables: &Tables, kit: &KitHeader, limits: &Limits) -> Result<Run> {
    let slices = slices(chain, tables)?;
    let mut waves = vec![chain.stimulus(kit)];
    let (mut steps, mut rejected, mut most_newton) = (0, 0, 0);
    for index in 0..chain.stages.len() {
        let input = &waves[index];
        let window = window(chain, tables, &slices, index, input.at(0.0))?;
        let Solved { waves: solved, steps: taken, rejected: cut, most_newton: newton } = window.run(input, chain.stop(), limits)?;
        steps += taken;
        rejected += cut;
        most_newton = most_newton.max(newton);
        let Some(output) = solved.into_iter().next() else {
            fail!("{}: the window gave no output", window.name);
        };
        waves.push(output);
    }
    Ok(Run { waves, steps, rejected, most_newton })
}

// MEASUREMENT
/// One stage's delay and output slew on one input edge of the path.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct StageTiming {
    pub delay: f64,
    pub slew: f64,
    pub output_rising: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct EdgeTiming {
    pub input_rising: bool,
    pub stages: Vec<StageTiming>,
    pub path_delay: f64,
}

/// The times at which a waveform crosses `level` in one direction inside [from, to), by linear
/// interpolation between its points.
pub fn crossings(wave: &Wave, level: f64, rising: bool, from: f64, to: f64) -> Vec<f64> {
    let mut found = Vec::new();
    for index in 1..wave.times.len() {
        let (t0, t1) = (wave.times[index - 1], wave.times[index]);
        let (v0, v1) = (wave.volts[index - 1], wave.volts[index]);
        let crossed = if rising { v0 < level && v1 >= level } else { v0 > level && v1 <= level };
        if !crossed {
            continue;
        }
        let time = t0 + (t1 - t0) * (level - v0) / (v1 - v0);
        if time >= from && time < to {
            found.push(time);
        }
    }
    found
}

fn crossing(wave: &Wave, level: f64, rising: bool, from: f64, to: f64, what: &str) -> Result<f64> {
    let found = crossings(wave, level, rising, from, to);
    match found.as_slice() {
        [time] => Ok(*time),
        [] => fail!("{what} never {} through {level:.4} V between {:.1} and {:.1} ps", if rising { "rises" } else { "falls" }, from * 1e12, to * 1e12),
        _ => fail!("{what} {} through {level:.4} V {} times between {:.1} and {:.1} ps, where one crossing is a clean edge", if rising { "rises" } else { "falls" }, found.len(), from * 1e12, to * 1e12),
    }
}

/// Delay and slew of every stage on both input edges, at the kit's thresholds. Every stage must
/// settle within 1% of its rail before the next edge and at the end.
pub fn timing(chain: &Chain, waves: &[Wave], kit: &KitHeader) -> Result<Vec<EdgeTiming>> {
    if waves.len() != chain.stages.len() + 1 {
        fail!("{}: {} waveforms for {} stages and the input", chain.name, waves.len(), chain.stages.len());
    }
    let vdd = chain.supply;
    let mut edges = Vec::new();
    for (edge, input_rising) in [(0, true), (1, false)] {
        let from = EDGE_START_S + edge as f64 * EDGE_GAP_S;
        let to = from + EDGE_GAP_S;
        let mut stages = Vec::new();
        let mut first_input = None;
        let mut last_output = 0.0;
        for index in 0..chain.stages.len() {
            let rising_in = input_rising ^ (index % 2 == 1);
            let rising_out = !rising_in;
            let name = |node: usize| if node == 0 { format!("{} input", chain.name) } else { format!("{} stage {} output", chain.name, node) };
            let input_pct = if rising_in { kit.input_threshold_pct_rise } else { kit.input_threshold_pct_fall };
            let output_pct = if rising_out { kit.output_threshold_pct_rise } else { kit.output_threshold_pct_fall };
            let (lower, upper) = if rising_out { (kit.slew_lower_threshold_pct_rise, kit.slew_upper_threshold_pct_rise) } else { (kit.slew_lower_threshold_pct_fall, kit.slew_upper_threshold_pct_fall) };
            let start = crossing(&waves[index], input_pct / 100.0 * vdd, rising_in, from, to, &name(index))?;
            let end = crossing(&waves[index + 1], output_pct / 100.0 * vdd, rising_out, from, to, &name(index + 1))?;
            let low = crossing(&waves[index + 1], lower / 100.0 * vdd, rising_out, from, to, &name(index + 1))?;
            let high = crossing(&waves[index + 1], upper / 100.0 * vdd, rising_out, from, to, &name(index + 1))?;
            let slew = if rising_out { high - low } else { low - high } / kit.slew_derate_from_library;
            let settled = waves[index + 1].at(to);
            let rail = if rising_out { vdd } else { 0.0 };
            if (settled - rail).abs() > SETTLED * vdd {
                fail!("{} is at {settled:.4} V at {:.1} ps, more than {}% from its rail, so the edges are too close for this path", name(index + 1), to * 1e12, SETTLED * 100.0);
            }
            first_input.get_or_insert(start);
            last_output = end;
            stages.push(StageTiming { delay: end - start, slew, output_rising: rising_out });
        }
        edges.push(EdgeTiming { input_rising, stages, path_delay: last_output - first_input.unwrap_or(0.0) });
    }
    Ok(edges)
}

/// A stage delay's error against ngspice over its allowance, max(5% of ngspice's delay, 2 ps).
pub fn error_ratio(solver: f64, spice: f64) -> f64 {
    (solver - spice).abs() / (0.05 * spice.abs()).max(2e-12)
}

// COMMITTED PATHS
pub const CHAIN_FAMILIES: [&str; 3] = ["kdd_hvt", "kdd_svt", "kdd_lvt"];
pub const CHAIN_STAGES: usize = 8;
pub const CHAIN_FANOUTS: [usize; 2] = [1, 4];
pub const CHAIN_SUPPLIES: [f64; 2] = [1.8, 1.3];
pub const CHAIN_TEMP: f64 = 85.0;
pub const CHAIN_SLEW_PS: f64 = 50.0;
pub const LOAD_PER_FANOUT_FF: f64 = 2.0;
pub const HOLD_SHIFT_PFET_MV: f64 = 60.0; // the hold mission's shifts, rounded
pub const HOLD_SHIFT_NFET_MV: f64 = 35.0;

/// How a chain's devices are aged: fresh, every device at the hold shift, or each held input level
/// of the chain, which stresses the devices whose gate condition holds at their stage's level.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Ageing {
    Fresh,
    Aged,
    Held(bool),
}

impl Ageing {
    pub const ALL: [Ageing; 4] = [Ageing::Fresh, Ageing::Aged, Ageing::Held(false), Ageing::Held(true)];

    pub fn word(self) -> &'static str {
        match self {
            Ageing::Fresh => "fresh",
            Ageing::Aged => "aged",
            Ageing::Held(false) => "held0",
            Ageing::Held(true) => "held1",
        }
    }
}

fn supply_word(supply: f64) -> String {
    format!("{supply:.2}").replace('.', "v")
}

/// The committed inverter chains: every family at both fanouts and supplies, fresh, aged and in
/// each held state, as (file name, text).
pub fn chain_files(root: &Path) -> Result<Vec<(String, String)>> {
    let mut files = Vec::new();
    for family in CHAIN_FAMILIES {
        let cell = Cell::load(root, family, "inv_1")?;
        for fanout in CHAIN_FANOUTS {
            for supply in CHAIN_SUPPLIES {
                for ageing in Ageing::ALL {
                    let name = format!("{family}__inv_1_x{CHAIN_STAGES}_fo{fanout}__{}__{}.toml", supply_word(supply), ageing.word());
                    let label = match ageing {
                        Ageing::Fresh => "fresh".to_string(),
                        Ageing::Aged => format!("every pfet at {HOLD_SHIFT_PFET_MV} mV and every nfet at {HOLD_SHIFT_NFET_MV} mV"),
                        Ageing::Held(high) => format!("held with its input {}, the stressed pfets at {HOLD_SHIFT_PFET_MV} mV and nfets at {HOLD_SHIFT_NFET_MV} mV", if high { "high" } else { "low" }),
                    };
                    let mut text = format!("# Written by kilodaydrift paths write. {CHAIN_STAGES} {family} inv_1 at fanout {fanout}, {supply:.2} V, {label}.\n");
                    text += &format!("family = \"{family}\"\nlabel = \"{label}\"\nsupply = {supply:.2}\ntemp = {CHAIN_TEMP:.0}\ninput_slew_ps = {CHAIN_SLEW_PS:.0}\nfinal_load_ff = {:.1}\n", LOAD_PER_FANOUT_FF * fanout as f64);
                    for index in 0..CHAIN_STAGES {
                        let level = match ageing {
                            Ageing::Held(high) => Some(high ^ (index % 2 == 1)),
                            _ => None,
                        };
                        let mut shifts = Vec::new();
                        for device in &cell.devices {
                            let stressed = match (ageing, level) {
                                (Ageing::Fresh, _) => false,
                                (Ageing::Aged, _) => true,
                                (_, Some(level)) => cell.gate_stressed(device, &[level])?,
                                (_, None) => unreachable!(),
                            };
                            let shift = match (stressed, device.kind) {
                                (false, _) => 0.0,
                                (true, crate::bti::Kind::Pfet) => HOLD_SHIFT_PFET_MV,
                                (true, crate::bti::Kind::Nfet) => HOLD_SHIFT_NFET_MV,
                            };
                            shifts.push(format!("{} = {shift:.0}", device.instance));
                        }
                        let fanout_here = if index + 1 == CHAIN_STAGES { 0 } else { fanout };
                        text += &format!("\n[[stage]]\ncell = \"inv_1\"\nfanout = {fanout_here}\ndvt_mv = {{ {} }}\n", shifts.join(", "));
                    }
                    files.push((name, text));
                }
            }
        }
    }
    Ok(files)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    const GOOD: &str = "family = \"kdd_hvt\"\nlabel = \"two\"\nsupply = 1.8\ntemp = 85\ninput_slew_ps = 50\nfinal_load_ff = 4\n\n[[stage]]\ncell = \"inv_1\"\nfanout = 2\ndvt_mv = { xmn0 = 0, xmp0 = 60 }\n\n[[stage]]\ncell = \"inv_4\"\nfanout = 0\ndvt_mv = { xmn0 = 35, xmn1 = 35, xmn2 = 35, xmn3 = 35, xmp0 = 0, xmp1 = 0, xmp2 = 0, xmp3 = 0 }\n";

    fn load(text: &str) -> Result<Chain> {
        let folder = std::env::temp_dir().join(format!("kdd_solver_path_{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        static NEXT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let path = folder.join(format!("case{}.toml", NEXT.fetch_add(1, std::sync::atomic::Ordering::SeqCst)));
        std::fs::write(&path, text).unwrap();
        Chain::load(root(), &path)
    }

    #[test]
    fn a_path_file_gives_its_stages_and_shifts() {
        let chain = load(GOOD).unwrap();
        assert_eq!((chain.stages.len(), chain.stages[0].fanout, chain.stages[1].cell.name.as_str()), (2, 2, "kdd_hvt__inv_4"));
        assert_eq!(chain.stages[0].shifts["xmp0"], 0.060);
        assert_eq!((chain.input_slew, chain.final_load), (50e-12, 4e-15));
    }

    #[test]
    fn a_missing_or_garbled_path_file_fails() {
        assert!(Chain::load(root(), Path::new("tests/cases/paths/no_such_path.toml")).is_err());
        let cases = [
            (GOOD.replace("fanout = 0", "fanout = 1"), "fanout is 0"),
            (GOOD.replace("fanout = 2", "fanout = 0"), "fanout 0 is outside"),
            (GOOD.replace("xmn0 = 0, xmp0 = 60", "xmn0 = 0"), "no dvt_mv for device xmp0"),
            (GOOD.replace("xmp0 = 60", "xmp0 = 60, xmp9 = 1"), "xmp9"),
            (GOOD.replace("xmp0 = 60", "xmp0 = 150.5"), "past the device tables"),
            (GOOD.replace("xmp0 = 60", "xmp0 = -1"), "not a finite value of 0 or more"),
            (GOOD.replace("supply = 1.8", "supply = 2.1"), "supply"),
            (GOOD.replace("input_slew_ps = 50", "input_slew_ps = 0"), "input_slew_ps"),
            (GOOD.replace("label", "lable"), "lable"),
            (GOOD.replace("cell = \"inv_4\"", "cell = \"nand9_1\""), "nand9_1"),
            (GOOD.replace("[[stage]]", "[stage]"), "stage"),
            (GOOD[..GOOD.len() / 2].to_string(), ""),
        ];
        for (text, expected) in cases {
            let problem = load(&text).err().unwrap_or_else(|| panic!("accepted:\n{text}")).0;
            assert!(problem.contains(expected), "{problem}");
        }
    }

    #[test]
    fn committed_chains_are_the_generators() {
        let files = chain_files(root()).unwrap();
        assert_eq!(files.len(), 48);
        for (name, text) in &files {
            let path = root().join(PATHS).join(name);
            assert_eq!(&read_text(&path).unwrap(), text, "{} differs from what kilodaydrift paths write gives", path.display());
            Chain::load(root(), &path).unwrap();
        }
        assert_eq!(path_files(&root().join(PATHS)).unwrap().len(), files.len());
    }

    #[test]
    fn held_chains_alternate_their_stressed_devices() {
        let chain = Chain::load(root(), &root().join(PATHS).join("kdd_hvt__inv_1_x8_fo4__1v30__held0.toml")).unwrap();
        let first = &chain.stages[0].shifts;
        let second = &chain.stages[1].shifts;
        assert_eq!((first["xmp0"], first["xmn0"]), (0.060, 0.0));
        assert_eq!((second["xmp0"], second["xmn0"]), (0.0, 0.035));
        assert_eq!(chain.stages.iter().map(|stage| stage.fanout).collect::<Vec<_>>(), vec![4, 4, 4, 4, 4, 4, 4, 0]);
    }

    fn ramp(start: f64, end: f64, rising: bool, vdd: f64) -> Wave {
        let (low, high) = if rising { (0.0, vdd) } else { (vdd, 0.0) };
        Wave { times: vec![0.0, start, end, 20e-9], volts: vec![low, low, high, high], breakpoints: Vec::new() }
    }

    #[test]
    fn timing_by_hand_on_straight_ramps() {
        // one inverter: the input rises over 20..70 ps and the output falls over 40..100 ps, then
        // the input falls over 5020..5070 ps and the output rises over 5030..5110 ps
        let chain = load(&GOOD.replace("fanout = 2", "fanout = 1").replace("\n[[stage]]\ncell = \"inv_4\"", "\n[[unused]]\ncell = \"inv_4\"").split("\n[[unused]]").next().unwrap().replace("fanout = 1", "fanout = 0")).unwrap();
        let kit = KitHeader::nearest("tt", 1.8, 85.0).unwrap();
        assert_eq!((kit.input_threshold_pct_rise, kit.slew_lower_threshold_pct_fall, kit.slew_upper_threshold_pct_fall, kit.slew_derate_from_library), (50.0, 20.0, 80.0, 1.0));
        let join = |first: Wave, second: Wave, split: f64| {
            let mut wave = Wave::default();
            for (time, volts) in first.times.iter().zip(&first.volts).filter(|(time, _)| **time < split) {
                wave.push(*time, *volts);
            }
            for (time, volts) in second.times.iter().zip(&second.volts).filter(|(time, _)| **time >= split) {
                wave.push(*time, *volts);
            }
            wave
        };
        let input = join(ramp(20e-12, 70e-12, true, 1.8), ramp(5020e-12, 5070e-12, false, 1.8), 5000e-12);
        let output = join(ramp(40e-12, 100e-12, false, 1.8), ramp(5030e-12, 5110e-12, true, 1.8), 5000e-12);
        let edges = timing(&chain, &[input.clone(), output.clone()], &kit).unwrap();
        let close = |value: f64, expected: f64| (value - expected).abs() < 1e-15;
        assert!(close(edges[0].stages[0].delay, 70e-12 - 45e-12), "{:?}", edges[0]);
        assert!(close(edges[0].stages[0].slew, 36e-12) && !edges[0].stages[0].output_rising);
        assert!(close(edges[1].stages[0].delay, 5070e-12 - 5045e-12) && close(edges[1].stages[0].slew, 48e-12) && edges[1].stages[0].output_rising);
        assert!(close(edges[1].path_delay, 25e-12));

        // an output that does not settle, or crosses twice, fails
        let slow = join(ramp(40e-12, 100e-12, false, 1.8), ramp(5030e-12, 10100e-12, true, 1.8), 5000e-12);
        assert!(timing(&chain, &[input.clone(), slow], &kit).unwrap_err().0.contains("from its rail"));
        let mut glitch = output.clone();
        glitch.times.splice(2..2, [50e-12, 52e-12, 54e-12]);
        glitch.volts.splice(2..2, [1.8, 0.2, 1.8]);
        assert!(timing(&chain, &[input, glitch], &kit).unwrap_err().0.contains("2 times"));
    }

    #[test]
    fn error_ratio_takes_the_larger_allowance() {
        assert!((error_ratio(105e-12, 100e-12) - 1.0).abs() < 1e-9);
        assert!((error_ratio(11e-12, 10e-12) - 0.5).abs() < 1e-9);
        assert!((error_ratio(39e-12, 40e-12) - 0.5).abs() < 1e-9);
    }
}
