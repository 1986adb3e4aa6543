use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use serde::Deserialize;

use super::golden_reference;
use crate::cells::Cell;
use crate::characterise::simulate::Simulator;
use crate::characterise::{delay_ratio, shift_error_pt, Point};
use crate::flow::Context;
use crate::liberty::kit::KitHeader;
use crate::mission::Mission;
use crate::{fail, greatest, read_text, spice, write_text, Result};

pub const CASES: &str = "tests/cases/golden/cases.toml";

/// The shift bound of the golden row, in percentage points.
pub const SHIFT_BOUND_PT: f64 = 0.5;

/// The aged netlist loaded as written and the fresh one with the shifts altered in must agree
/// this closely, or the two routes into a library differ.
const ROUTES_AGREE_S: f64 = 1e-15;

#[derive(Clone, Debug, PartialEq)]
pub struct Case {
    pub name: String,
    pub about: String,
    pub cell: String, // a family cell, or the held variant whose levels a static mode holds
    pub mission: PathBuf,
    pub mode: String,
    pub pfet_mv: (f64, f64), // the band that its pfet shift must lie in
    pub slew: f64,           // s
    pub load: f64,           // F
    pub deck: PathBuf,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CasesFile {
    case: Vec<CaseFile>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CaseFile {
    name: String,
    about: String,
    cell: String,
    mission: String,
    mode: String,
    held_state: Option<toml::Value>,
    pfet_mv: [f64; 2],
    slew_ps: f64,
    load_ff: f64,
}

/// The golden cases, each with its mission and deck beside the case file.
pub fn load_cases(path: &Path) -> Result<Vec<Case>> {
    let text = read_text(path)?;
    let parsed: CasesFile = match toml::from_str(&text) {
        Ok(parsed) => parsed,
        Err(problem) => {
            let (line, column) = crate::line_and_column(&text, problem.span().map_or(0, |span| span.start));
            fail!("{}:{line}:{column}: not a readable golden case file: {}", path.display(), problem.message());
        }
    };
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut cases: Vec<Case> = Vec::new();
    for case in parsed.case {
        let what = format!("{}: case '{}'", path.display(), case.name);
        if let Some(state) = &case.held_state {
            fail!("{what}: held_state = {state} is gone; a case names the held variant as its cell instead (cell = \"kdd_hvt__inv_1__held{state}\" holds A at {state})");
        }
        if case.name.is_empty() || !case.name.chars().all(|c| c.is_ascii_lowercase() || c.is_ascii_digit() || c == '_') {
            fail!("{what}: a case name is lower-case letters, digits and underscores");
        }
        if cases.iter().any(|known| known.name == case.name) {
            fail!("{what}: the name is given twice");
        }
        for (key, value) in [("slew_ps", case.slew_ps), ("load_ff", case.load_ff)] {
            if !(value.is_finite() && value > 0.0) {
                fail!("{what}: {key} = {value}, and it must be a positive number");
            }
        }
        let [low, high] = case.pfet_mv;
        if !(low.is_finite() && high.is_finite() && low >= 0.0 && low < high) {
            fail!("{what}: pfet_mv = [{low}, {high}] is not a band from a lower to a higher shift");
        }
        cases.push(Case {
            deck: folder.join(format!("{}.sp", case.name)),
            name: case.name,
            about: case.about,
            cell: case.cell,
            mission: folder.join(case.mission),
            mode: case.mode,
            pfet_mv: (low, high),
            slew: case.slew_ps * 1e-12,
            load: case.load_ff * 1e-15,
        });
    }
    if cases.is_empty() {
        fail!("{}: no case", path.display());
    }
    Ok(cases)
}

/// Delays of one stage by output edge, fresh and aged, in seconds.
#[derive(Clone, Copy, Debug, Default, PartialEq)]
pub struct Delays {
    pub fresh_rise: f64,
    pub fresh_fall: f64,
    pub aged_rise: f64,
    pub aged_fall: f64,
}

/// The tool's side of one case, with each device's shift from the engine.
#[derive(Clone, Debug)]
pub struct ToolSide {
    pub delays: Delays,
    pub shifts: BTreeMap<String, f64>,
}

/// The header of a case: the models of `header` (signoff's or the tool's own), then the case's
/// temperature and supply, which come later and so replace any that the header sets.
pub fn case_header(header: &str, temp: f64, vdd: f64) -> String {
    format!("{header}.temp {temp}\n.param vdd={vdd}\n")
}

/// The fresh netlist that signoff hands a bench (a file of .include lines) must hold exactly the
/// cell netlist that the wrapper writes now, comments aside, so that the golden row simulates what
/// the tool builds. A stale file would hide a fault in the wrapper.
pub fn check_fresh_netlist(context: &Context, cell: &Cell, path: &Path) -> Result<()> {
    let body = |text: &str| text.lines().filter(|line| !line.trim_start().starts_with('*') && !line.trim().is_empty()).map(str::to_string).collect::<Vec<_>>();
    let zero: BTreeMap<String, f64> = cell.devices.iter().map(|device| (device.instance.clone(), 0.0)).collect();
    let wanted = body(&cell.netlist(&context.wrappers, &zero, "")?);
    let found: Vec<PathBuf> = super::included_files(path)?.into_iter().map(|(_, included)| included).collect();
    match found.as_slice() {
        [included] if body(&read_text(included)?) == wanted => Ok(()),
        [included] => fail!("{}: it is not the fresh netlist of {} that the wrapper writes now; run kilodaydrift netlists", included.display(), cell.name),
        _ => fail!("{}: it includes {} netlists, and the golden bench takes the fresh netlist of {} alone", path.display(), found.len(), cell.name),
    }
}

/// A case's family cell, and the levels that its held variant holds, from the cell's own reading
/// of the variant's name. The case runs the family cell's netlist with the variant's shifts.
pub fn case_cell<'a>(context: &'a Context, case: &Case) -> Result<(&'a Cell, Option<Vec<bool>>)> {
    let base = crate::cells::split_variant(&case.cell).map_or(case.cell.as_str(), |(base, _)| base);
    let Some(cell) = context.cells.iter().find(|cell| cell.name == base) else {
        fail!("golden case {}: cell {} is not a built cell of {}", case.name, case.cell, context.family);
    };
    let held = if base == case.cell { None } else { Some(cell.held_levels(&case.cell).map_err(|problem| crate::error(format!("golden case {}: {}", case.name, problem.0)))?) };
    Ok((cell, held))
}

/// The tool's own path on a case: the engine gives each device's largest shift in the case's
/// mode, the wrapper writes the aged netlist, and the characterisation testbench runs at the
/// case's slew and load on the fresh netlist (signoff's, where it gives one), entering the aged
/// state by altering the shifts in as the characteriser does. The aged netlist is also loaded as
/// written, and both routes must agree.
pub fn tool_side(context: &Context, case: &Case, mission: &Mission, header: &str, given: Option<&Path>, folder: &Path) -> Result<ToolSide> {
    let (cell, held) = case_cell(context, case)?;
    let mode = &mission.modes[mission.mode(&case.mode)?];
    let found = context.device_shifts(cell, mission, &case.mode, held.as_deref(), &format!("golden case {}", case.name))?;
    let shifts: BTreeMap<String, f64> = found.iter().map(|(device, shift)| (device.clone(), shift.volts)).collect();
    let zero: BTreeMap<String, f64> = shifts.keys().map(|device| (device.clone(), 0.0)).collect();
    let note = |state: &str| format!("Generated by kilodaydrift (kilodaydrift verify golden) for golden case {}, {state}; do not edit.\n{}", case.name, context.params.provenance());
    let fresh_netlist = folder.join("fresh").join(format!("{}.sp", cell.name));
    let aged_netlist = folder.join("aged").join(format!("{}.sp", cell.name));
    write_text(&aged_netlist, &cell.netlist(&context.wrappers, &shifts, &note("aged by the engine's shifts"))?)?;
    let fresh_netlist = match given {
        Some(path) => {
            check_fresh_netlist(context, cell, path)?;
            path.to_path_buf()
        }
        None => {
            write_text(&fresh_netlist, &cell.netlist(&context.wrappers, &zero, &note("fresh"))?)?;
            fresh_netlist
        }
    };

    let kit = KitHeader::nearest("tt", mode.vdd, mode.temp)?;
    let header = case_header(header, mode.temp, mode.vdd);
    let point = Point { arc: 0, slew: (case.slew * 1e15).round() as i64, load: (case.load * 1e18).round() as i64 };
    let name = format!("golden case {}", case.name);
    let mut session = Simulator::start(&name, &folder.join("characterise"), cell, &kit, mode.vdd, &header, &fresh_netlist)?;
    let fresh = session.run("fresh", None, &[point])?.0[&point];
    let aged = session.run("aged", Some(&shifts), &[point])?.0[&point];
    drop(session);
    let mut loaded = Simulator::start(&format!("{name}, aged netlist"), &folder.join("aged_netlist"), cell, &kit, mode.vdd, &header, &aged_netlist)?;
    let written = loaded.run("aged", None, &[point])?.0[&point];
    for (edge, altered, netlist) in [("rise", aged.rise.delay, written.rise.delay), ("fall", aged.fall.delay, written.fall.delay)] {
        if (altered - netlist).abs() > ROUTES_AGREE_S {
            fail!("{name}: the aged {edge} delay is {:.4} ps with the shifts altered in and {:.4} ps from the aged netlist as written", altered * 1e12, netlist * 1e12);
        }
    }
    Ok(ToolSide { delays: Delays { fresh_rise: fresh.rise.delay, fresh_fall: fresh.fall.delay, aged_rise: aged.rise.delay, aged_fall: aged.fall.delay }, shifts })
}

/// The literal gate sources of a reference deck (v<gate> lines), each device's shift in volts.
pub fn deck_shifts(text: &str, path: &Path) -> Result<BTreeMap<String, f64>> {
    let mut found = BTreeMap::new();
    for (number, line) in text.lines().enumerate() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(device) = words.first().and_then(|word| word.strip_prefix("vg_")) else { continue };
        match (words.len(), words.get(3), words.get(4).and_then(|value| value.parse::<f64>().ok())) {
            (5, Some(&"dc"), Some(volts)) if volts.is_finite() => {
                found.insert(device.to_string(), volts);
            }
            _ => fail!("{}:{}: '{line}' is not a literal gate source 'vg_DEVICE plus minus dc VOLTS'", path.display(), number + 1),
        }
    }
    if found.is_empty() {
        fail!("{}: no literal gate source", path.display());
    }
    Ok(found)
}

/// ngspice on a case's reference deck, with the models of `header` after the title line, and the
/// deck's literal gate sources. Each output must have settled within 1% of its rail before the
/// second edge and at the end.
pub fn reference_side(case: &Case, header: &str, vdd: f64, folder: &Path) -> Result<(Delays, BTreeMap<String, f64>)> {
    let text = read_text(&case.deck)?;
    let literal = deck_shifts(&text, &case.deck)?;
    let Some((title, rest)) = text.split_once('\n') else {
        fail!("{}: the deck has no line after its title", case.deck.display());
    };
    let outcome = spice::run(folder, &format!("{title}\n{header}{rest}"))?;
    let take = |name: &str| spice::take(&outcome, name, folder);
    for stage in ["aged", "fresh"] {
        let (low, high) = (take(&format!("{stage}_low"))?, take(&format!("{stage}_high"))?);
        if low.abs() > 0.01 * vdd || (high - vdd).abs() > 0.01 * vdd {
            fail!("{}: the {stage} output is at {low:.4} V before the second edge and {high:.4} V at the end, not within 1% of its rails", case.deck.display());
        }
    }
    Ok((Delays { fresh_rise: take("fresh_rise")?, fresh_fall: take("fresh_fall")?, aged_rise: take("aged_rise")?, aged_fall: take("aged_fall")? }, literal))
}

/// One output edge of one case, tool against reference.
#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub case: String,
    pub edge: &'static str,
    pub tool: (f64, f64),      // fresh, aged
    pub reference: (f64, f64), // fresh, aged
    pub ratio: f64,            // the worse of fresh and aged: error over max(5%, 2 ps)
    pub shift_error: f64,      // percentage points
}

pub const COMPARED_HEADER: &str = "case,edge,tool_fresh_ps,tool_aged_ps,reference_fresh_ps,reference_aged_ps,delay_ratio,shift_tool_pct,shift_reference_pct,shift_error_pt";

impl Compared {
    pub fn shift_pct(pair: (f64, f64)) -> f64 {
        100.0 * (pair.1 - pair.0) / pair.0
    }

    pub fn row(&self) -> String {
        format!(
            "{},{},{:.3},{:.3},{:.3},{:.3},{:.4},{:.3},{:.3},{:.4}",
            self.case,
            self.edge,
            self.tool.0 * 1e12,
            self.tool.1 * 1e12,
            self.reference.0 * 1e12,
            self.reference.1 * 1e12,
            self.ratio,
            Compared::shift_pct(self.tool),
            Compared::shift_pct(self.reference),
            self.shift_error
        )
    }
}

/// Both edges of a case: each delay's error over its allowance, fresh and aged, and the error of
/// the aged-minus-fresh shift in percentage points.
pub fn compare(case: &str, tool: &Delays, reference: &Delays) -> Result<Vec<Compared>> {
    let mut found = Vec::new();
    for (edge, tool_pair, reference_pair) in [("rise", (tool.fresh_rise, tool.aged_rise), (reference.fresh_rise, reference.aged_rise)), ("fall", (tool.fresh_fall, tool.aged_fall), (reference.fresh_fall, reference.aged_fall))] {
        let ratio = greatest([delay_ratio(tool_pair.0, reference_pair.0), delay_ratio(tool_pair.1, reference_pair.1)])?.unwrap();
        let shift_error = shift_error_pt(tool_pair.0, tool_pair.1, reference_pair.0, reference_pair.1).map_err(|problem| crate::error(format!("golden case {case}, output {edge}: {problem}")))?;
        found.push(Compared { case: case.to_string(), edge, tool: tool_pair, reference: reference_pair, ratio, shift_error });
    }
    Ok(found)
}

/// The worst of every compared edge: the delay ratio, the shift error in points, and the golden
/// row's figure, the worse of the delay ratio and the shift error over its 0.5 point bound.
pub fn worst(compared: &[Compared]) -> Result<(f64, f64, f64)> {
    let (Some(ratio), Some(shift)) = (greatest(compared.iter().map(|one| one.ratio))?, greatest(compared.iter().map(|one| one.shift_error))?) else {
        fail!("no golden case was compared");
    };
    Ok((ratio, shift, greatest([ratio, shift / SHIFT_BOUND_PT])?.unwrap()))
}

pub struct Outcome {
    pub compared: Vec<Compared>,
    pub rows: Vec<String>,
    pub delay_ratio: f64,
    pub shift_error_pt: f64,
    pub error_ratio: f64,
    pub dvt_error_uv: f64, // the engine's shift against the deck's literal source, worst device
}

/// Every case: the tool's side and the reference deck, each in its own folder under `folder`.
pub fn run(context: &Context, cases: &[Case], header: &str, given: Option<&Path>, folder: &Path) -> Result<Outcome> {
    let work: Vec<&Case> = cases.iter().collect();
    let results = crate::jobs::run_all("golden cases", &work, crate::jobs::workers(), |case| {
        let mission = Mission::load(&case.mission)?;
        let vdd = mission.modes[mission.mode(&case.mode)?].vdd;
        let own = folder.join(&case.name);
        let tool = tool_side(context, case, &mission, header, given, &own.join("tool"))?;
        let (reference, literal) = reference_side(case, header, vdd, &own.join("reference"))?;
        Ok((tool, reference, literal))
    });
    let mut rows = vec![
        format!("# {}", context.params.provenance()),
        COMPARED_HEADER.to_string(),
    ];
    let mut shift_rows = vec!["case,device,engine_mv,reference_mv".to_string()];
    let mut compared = Vec::new();
    let mut dvt_errors = Vec::new();
    for (case, result) in cases.iter().zip(results) {
        let (tool, reference, literal) = result?;
        if literal.len() != tool.shifts.len() {
            fail!("{}: {} literal gate sources for {} devices", case.deck.display(), literal.len(), tool.shifts.len());
        }
        for (device, volts) in &tool.shifts {
            let Some(written) = literal.get(&device.to_ascii_lowercase()) else {
                fail!("{}: no literal gate source for device {device}", case.deck.display());
            };
            shift_rows.push(format!("{},{device},{:.4},{:.4}", case.name, volts * 1e3, written * 1e3));
            dvt_errors.push((volts - written).abs() * 1e6);
        }
        for one in compare(&case.name, &tool.delays, &reference)? {
            rows.push(one.row());
            compared.push(one);
        }
    }
    let (delay_ratio, shift_error_pt, error_ratio) = worst(&compared)?;
    let Some(dvt_error_uv) = greatest(dvt_errors)? else {
        fail!("no device shift was compared");
    };
    rows.push(String::new());
    rows.extend(shift_rows);
    Ok(Outcome { compared, rows, delay_ratio, shift_error_pt, error_ratio, dvt_error_uv })
}

/// Writes every case's reference deck from the pulse-by-pulse routine.
pub fn write_decks(root: &Path, params: &Path) -> Result<Vec<PathBuf>> {
    let mut written = Vec::new();
    for case in load_cases(&root.join(CASES))? {
        let text = reference_deck(root, &case, params)?;
        write_text(&case.deck, &text)?;
        written.push(case.deck.clone());
    }
    Ok(written)
}

/// What the pulse-by-pulse routine writes for a case now.
pub fn reference_deck(root: &Path, case: &Case, params: &Path) -> Result<String> {
    let mission = Mission::load(&case.mission)?;
    let mode = &mission.modes[mission.mode(&case.mode)?];
    let shifts = golden_reference::reference_shifts(root, case, params)?;
    let kit = KitHeader::nearest("tt", mode.vdd, mode.temp)?;
    golden_reference::deck(case, mode, &shifts, params, &kit)
}
