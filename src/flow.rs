use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::bti::stress::{mode_shift, stress_in, ModeShift};
use crate::bti::Params;
use crate::cells::Cell;
use crate::corners::{self, Bound, Corner, Sample};
use crate::characterise::{self, Axes, Miss, ModeResult, ModeSetup};
use crate::liberty::kit::KitHeader;
use crate::liberty::{writer, LibCell, Library};
use crate::mission::Mission;
use crate::{fail, read_text, spice, write_text, Result};

pub const PARAMS: &str = "params/bti_assumed.toml";

pub struct Context {
    pub root: PathBuf,
    pub build: PathBuf, // root/build but in tests
    pub family: String,
    pub params: Params,
    pub cells: Vec<Cell>,
    pub wrappers: String,
}

/// The cells built so far in each family.
pub fn cell_kinds(family: &str) -> Result<&'static [&'static str]> {
    match family {
        "kdd_hvt" => Ok(&["inv_1", "inv_4"]),
        "kdd_svt" | "kdd_lvt" => fail!("family {family} is not built yet"),
        _ => fail!("no family is named '{family}'"),
    }
}

impl Context {
    pub fn load(root: &Path, family: &str) -> Result<Context> {
        let params = Params::load(&root.join(PARAMS))?;
        let cells = cell_kinds(family)?.iter().map(|base| Cell::load(root, family, base)).collect::<Result<Vec<_>>>()?;
        let wrappers = read_text(&root.join("templates/devices.sp"))?;
        Ok(Context { root: root.to_path_buf(), build: root.join("build"), family: family.to_string(), params, cells, wrappers })
    }

    pub fn netlist_path(&self, corner: &str, cell: &str) -> PathBuf {
        self.build.join("netlists").join(corner).join(format!("{cell}.sp"))
    }

    pub fn verilog_path(&self, cell: &str) -> PathBuf {
        self.build.join("verilog").join(format!("{cell}.v"))
    }

    pub fn library_path(&self, corner: &str) -> PathBuf {
        self.build.join("liberty").join(format!("{}__{corner}.lib", self.family))
    }

    /// The cells of a corner's library: the family's cells, or at a held corner every held variant of each.
    pub fn lib_cells(&self, corner: &Corner) -> Result<Vec<Cell>> {
        Ok(self.cells.iter().map(|cell| characterise::cells_at(corner, cell)).collect::<Result<Vec<_>>>()?.into_iter().flatten().collect())
    }

    /// Each device's shift at a corner in volts.
    pub fn shifts(&self, cell: &Cell, corner: &Corner) -> Result<BTreeMap<String, f64>> {
        Ok(self.mode_shifts(cell, corner)?.into_iter().map(|(device, shift)| (device, shift.volts)).collect())
    }

    /// Each device's shift at a corner: zero when fresh, else the engine's largest value in the mode.
    /// A static mode stresses only the devices whose gate condition holds at the variant's held
    /// levels, and an AC mode each device for the probability of its gate condition.
    pub fn mode_shifts(&self, cell: &Cell, corner: &Corner) -> Result<BTreeMap<String, ModeShift>> {
        if corner.is_bound() {
            fail!("corner {} is a bound taken from other corners and has no netlist of its own", corner.name);
        }
        match (corner.held, &cell.held) {
            (true, None) => fail!("corner {} is a held library, and {} is not one of its held variants", corner.name, cell.name),
            (false, Some(_)) => fail!("{} is a held variant, which only a held library holds, and corner {} is not one", cell.name, corner.name),
            _ => {}
        }
        match &corner.mission {
            None => Ok(cell.devices.iter().map(|device| (device.instance.clone(), ModeShift { volts: 0.0, seconds: 0.0, ramp_segments: 0 })).collect()),
            Some(name) => {
                let mission = Mission::load(&self.root.join("missions").join(format!("{name}.toml")))?;
                self.device_shifts(cell, &mission, &corner.mode, cell.held.as_deref(), &format!("corner {}", corner.name))
            }
        }
    }

    /// Each device's largest shift in one mode of a mission, from the engine. `held` gives the
    /// input levels held in a static mode, in the cell's input order; `place` names the corner or
    /// case in errors.
    pub fn device_shifts(&self, cell: &Cell, mission: &Mission, mode: &str, held: Option<&[bool]>, place: &str) -> Result<BTreeMap<String, ModeShift>> {
        if let Some(levels) = held {
            if levels.len() != cell.inputs.len() {
                fail!("{} has {} inputs, and {place} holds {} levels", cell.name, cell.inputs.len(), levels.len());
            }
        }
        let mut shifts = BTreeMap::new();
        for device in &cell.devices {
            let stress = |mode: &crate::mission::Mode| {
                let condition = match held {
                    Some(levels) => Some(cell.gate_stressed(device, levels)?),
                    None => None,
                };
                stress_in(mode, condition, cell.duty(device, mode.signal_probability)?)
                    .map_err(|problem| crate::error(format!("{}, {place}, {} {}: {problem}", mission.path.display(), cell.name, device.instance)))
            };
            shifts.insert(device.instance.clone(), mode_shift(mission, &self.params, device.kind, mode, &stress)?);
        }
        Ok(shifts)
    }

    fn state_words(&self, corner: &Corner) -> String {
        match &corner.mission {
            None => "fresh, every shift zero".to_string(),
            Some(mission) if corner.held => match corner.static_mode {
                true => format!("aged by mission {mission} in mode {}, one variant cell per held input vector, in which only devices whose gate condition holds are stressed", corner.mode),
                false => format!("aged by mission {mission} in mode {}, one variant cell per input vector held in its static modes, where only devices whose gate condition holds are stressed, and each device stressed for its duty elsewhere", corner.mode),
            },
            Some(mission) if corner.bound == Some(Bound::Slowest) => format!("aged by mission {mission} in mode {}; each table entry is the slowest of the held variants", corner.mode),
            Some(mission) if corner.bound == Some(Bound::Fastest) => format!("aged by mission {mission} in mode {}; each table entry is the fastest of the held variants and fresh, for hold checks", corner.mode),
            Some(mission) => format!("aged by mission {mission} in mode {}", corner.mode),
        }
    }

    pub fn note(&self, corner: &Corner, what: &str, command: &str) -> String {
        format!(
            "Generated by kilodaydrift ({command}) from cells/ and templates/devices.sp; do not edit.\n{what} at corner {} ({}, {} V, {} C, {}).\n{}",
            corner.name,
            self.state_words(corner),
            corner.vdd,
            corner.temp,
            corner.process,
            self.params.provenance()
        )
    }

    /// Writes the netlist of every cell of a corner's library; a bound has none of its own.
    pub fn write_netlists(&self, corner: &Corner, command: &str) -> Result<()> {
        if corner.is_bound() {
            return Ok(());
        }
        for cell in self.lib_cells(corner)? {
            let what = match cell.held_words() {
                Some(levels) => format!("{} ({} held at {levels})", cell.name, cell.base),
                None => cell.name.clone(),
            };
            let text = cell.netlist(&self.wrappers, &self.shifts(&cell, corner)?, &self.note(corner, &what, command))?;
            write_text(&self.netlist_path(&corner.name, &cell.name), &text)?;
        }
        Ok(())
    }

    /// Writes the Verilog view of a library cell, whose specify delays come from its tables at
    /// `corner` (see `specify_delays`).
    pub fn write_verilog(&self, cell: &Cell, lib: &LibCell, corner: &Corner, command: &str) -> Result<()> {
        let (delays, entry) = specify_delays(lib)?;
        let what = match cell.held_words() {
            Some(levels) => format!("{}: {} held at {levels} in the static modes of mission {}", cell.name, cell.base, corner.mission.as_deref().unwrap_or_default()),
            None => cell.name.clone(),
        };
        let note = format!("Generated by kilodaydrift ({command}); do not edit.\n{what}\nThe specify delays are the cell_rise and cell_fall entries at {entry} of corner {}.", corner.name);
        write_text(&self.verilog_path(&cell.name), &cell.verilog(&note, &delays))
    }

    /// The held library of the static corner that a bound or a held library belongs to.
    pub fn held_corner(&self, corner: &Corner) -> Result<Corner> {
        corners::corner(&self.root, &corners::held_name(corner.static_name()))
    }

    pub fn comment(&self, corner: &Corner) -> String {
        format!("kilodaydrift corner {} ({}); {}", corner.name, self.state_words(corner), self.params.provenance())
    }
}

/// The Verilog view's specify delay of each input: the cell_rise and cell_fall entries of its first
/// timing group at the middle slew and load index, so that a simulation without SDF sees a delay of
/// the cell's size, and the entry in words. Timing itself comes from the Liberty tables or SDF.
pub fn specify_delays(lib: &LibCell) -> Result<(Vec<(String, f64, f64)>, String)> {
    let mut delays: Vec<(String, f64, f64)> = Vec::new();
    let mut entry = String::new();
    for arc in &lib.arcs {
        if delays.iter().any(|(pin, _, _)| *pin == arc.related_pin) {
            continue;
        }
        let (rise, fall) = (&arc.cell_rise, &arc.cell_fall);
        if rise.index_1.is_empty() || rise.index_2.is_empty() || rise.index_1 != fall.index_1 || rise.index_2 != fall.index_2 {
            fail!("{}: the cell_rise and cell_fall tables of pin {} do not share one grid", lib.name, arc.related_pin);
        }
        let (i, j) = (rise.index_1.len() / 2, rise.index_2.len() / 2);
        let (Some(up), Some(down)) = (rise.values.get(i).and_then(|row| row.get(j)), fall.values.get(i).and_then(|row| row.get(j))) else {
            fail!("{}: the tables of pin {} hold no entry at index ({i}, {j})", lib.name, arc.related_pin);
        };
        entry = format!("{:.1} ps and {:.2} fF", rise.index_1[i] * 1e12, rise.index_2[j] * 1e15);
        delays.push((arc.related_pin.clone(), *up, *down));
    }
    if delays.is_empty() {
        fail!("{} has no timing group to take a specify delay from", lib.name);
    }
    Ok((delays, entry))
}

/// Corners of one mode, fresh first, each bound preceded by its held library.
pub fn mode_groups(context: &Context, names: &[String]) -> Result<Vec<Vec<Corner>>> {
    let root = &context.root;
    let mut groups: Vec<Vec<Corner>> = Vec::new();
    for name in names {
        let corner = corners::corner(root, name)?;
        let mut members = if corner.is_bound() { vec![context.held_corner(&corner)?] } else { Vec::new() };
        members.push(corner);
        let group = match groups.iter_mut().position(|group| group[0].mode == members[0].mode) {
            Some(index) => &mut groups[index],
            None => {
                groups.push(Vec::new());
                groups.last_mut().unwrap()
            }
        };
        for member in members {
            if !group.contains(&member) {
                group.push(member);
            }
        }
    }
    for group in &mut groups {
        group.sort_by_key(|corner| (corner.is_aged(), corner.is_bound()));
        if group[0].is_aged() {
            let partner = if group[0].mode == "nominal" { "fresh_nominal" } else { "fresh_safe" };
            group.insert(0, corners::corner(root, partner)?);
        }
    }
    Ok(groups)
}

pub struct Characterised {
    pub corners: Vec<Corner>,
    pub modes: Vec<ModeResult>,
    pub libraries: Vec<PathBuf>,
    pub left_out: Vec<String>, // pending rows, signoff's key and the measured error
}

/// How a characterisation runs: workers, the sample whose configurations key its pending rows, and
/// the round limit and starting axes, which only tests change.
pub struct Run {
    pub workers: usize,
    pub keep: bool,
    pub sample: Sample,
    pub rounds: usize,
    pub start: Option<BTreeMap<String, Axes>>,
}

impl Run {
    pub fn new(workers: usize, keep: bool, sample: Sample) -> Run {
        Run { workers, keep, sample, rounds: characterise::MAX_ROUNDS, start: None }
    }
}

pub fn command(family: &str, corners: &[String]) -> String {
    format!("kilodaydrift characterise --family {family} --corners {}", corners.join(","))
}

pub fn generated_by(family: &str, corners: &[String]) -> String {
    format!("Generated by kilodaydrift ({}); do not edit", command(family, corners))
}

/// The cells of a mode that missed at a corner, each with its pending row, keyed by the
/// configuration that judges the corner. A bound also leaves out every cell that a corner it is
/// taken from left out, in any of its variants.
pub fn left_out(context: &Context, sample: Sample, corners: &[Corner], mode: &ModeResult) -> Result<BTreeMap<(String, String), String>> {
    let mut rows = BTreeMap::new();
    let rounds = |cell: &str| mode.rounds.get(cell).copied().unwrap_or(0);
    let key = |corner: &Corner, cell: &str| -> Result<String> { Ok(format!("{}:liberty:{cell}/{}/present", corners::judged_by(sample, &context.family, &corner.name)?, corner.name)) };
    for corner in corners {
        for cell in context.lib_cells(corner)? {
            let misses: Vec<&Miss> = mode.misses.iter().filter(|miss| miss.cell == cell.name && miss.corner == corner.name).collect();
            if misses.is_empty() {
                continue;
            }
            let worst = |shift: bool| -> Result<String> {
                let errors = misses.iter().filter(|miss| miss.shift == shift).map(|miss| miss.error);
                Ok(match crate::greatest(errors)? {
                    Some(error) if shift => format!("worst shift {error:.3} point"),
                    Some(error) => format!("worst delay or slew {error:.3} of 5% or 2 ps"),
                    None => String::new(),
                })
            };
            let figures: Vec<String> = [worst(false)?, worst(true)?].into_iter().filter(|words| !words.is_empty()).collect();
            rows.insert(
                (corner.name.clone(), cell.name.clone()),
                format!("{}  {} check points missed after {} rounds; {}", key(corner, &cell.name)?, misses.len(), rounds(&cell.base), figures.join(", ")),
            );
        }
    }
    for (base, reason) in &mode.no_domain {
        let Some(family_cell) = context.cells.iter().find(|cell| cell.name == *base) else {
            fail!("{base} has no measured domain, and it is no cell of family {}", context.family);
        };
        for corner in corners {
            for cell in characterise::cells_at(corner, family_cell)? {
                rows.insert((corner.name.clone(), cell.name.clone()), format!("{}  its measured domain in mode {} is empty after {} rounds: {reason}", key(corner, &cell.name)?, corner.mode, rounds(base)));
            }
        }
    }
    for bound in corners.iter().filter(|corner| corner.is_bound()) {
        for cell in &context.cells {
            let mut parts = Vec::new();
            for part in corners.iter().filter(|part| part.enters(bound)) {
                let missed: Vec<String> = characterise::cells_at(part, cell)?.into_iter().filter(|one| rows.contains_key(&(part.name.clone(), one.name.clone()))).map(|one| one.name).collect();
                if !missed.is_empty() {
                    parts.push(format!("{} at {}", missed.join(" and "), part.name));
                }
            }
            if !parts.is_empty() && !rows.contains_key(&(bound.name.clone(), cell.name.clone())) {
                let row = format!("{}  the bound is taken from {}, which was left out", key(bound, &cell.name)?, parts.join(" and "));
                rows.insert((bound.name.clone(), cell.name.clone()), row);
            }
        }
    }
    Ok(rows)
}

/// Netlists, characterisation on shared axes per mode, and one Liberty file per corner. Every cell
/// of every mode runs in its own ngspice process, which loads the fresh netlist and enters each
/// corner by its shifts. A cell that still misses after the last round is left out of that
/// corner's library, and the rest is written.
pub fn characterise(context: &Context, names: &[String], run: &Run) -> Result<Characterised> {
    let groups = mode_groups(context, names)?;
    let runs = context.build.join("runs");
    for corner in groups.iter().flatten() {
        context.write_netlists(corner, &command(&context.family, names))?;
    }
    let kits = groups.iter().map(|group| KitHeader::nearest(&group[0].process, group[0].vdd, group[0].temp)).collect::<Result<Vec<_>>>()?;
    let netlist = |corner: &Corner, cell: &Cell| context.netlist_path(&corner.name, &cell.name);
    let shifts = |corner: &Corner, cell: &Cell| context.shifts(cell, corner);
    let mut setups = Vec::new();
    for (group, kit) in groups.iter().zip(&kits) {
        setups.push(ModeSetup {
            cells: &context.cells,
            corners: group,
            kit,
            header: spice::header(&group[0].process, group[0].vdd, group[0].temp)?,
            netlist: &netlist,
            shifts: &shifts,
            runs: &runs,
            keep: run.keep,
            rounds: run.rounds,
            start: run.start.as_ref(),
        });
    }
    let modes = characterise::characterise_modes(&setups, run.workers)?;

    let mut done = Characterised { corners: Vec::new(), modes: Vec::new(), libraries: Vec::new(), left_out: Vec::new() };
    let mut viewed = std::collections::BTreeSet::new(); // a cell's Verilog view takes its delays from the first library that holds it
    for ((group, kit), mode) in groups.into_iter().zip(&kits).zip(modes) {
        let rows = left_out(context, run.sample, &group, &mode)?;
        for corner in &group {
            let members = context.lib_cells(corner)?;
            let mut cells = Vec::new();
            for cell in &members {
                match rows.get(&(corner.name.clone(), cell.name.clone())) {
                    Some(row) => done.left_out.push(row.clone()),
                    None => cells.push(characterise::lib_cell(cell, corner, &mode)?),
                }
            }
            let path = context.library_path(&corner.name);
            if cells.is_empty() {
                // no library is left behind from an earlier run to be read in its place
                let _ = std::fs::remove_file(&path);
                continue;
            }
            let library = Library {
                name: format!("{}__{}", context.family, corner.name),
                comment: context.comment(corner),
                process: corner.process.clone(),
                vdd: corner.vdd,
                temp: corner.temp,
                cells,
            };
            write_text(&path, &writer::write(&library, kit, &generated_by(&context.family, names))?)?;
            done.libraries.push(path);
            for lib in &library.cells {
                if viewed.insert(lib.name.clone()) {
                    let Some(cell) = members.iter().find(|cell| cell.name == lib.name) else {
                        fail!("{} holds {}, which is no cell of its corner", library.name, lib.name);
                    };
                    context.write_verilog(cell, lib, corner, &command(&context.family, names))?;
                }
            }
        }
        done.corners.extend(group);
        done.modes.push(mode);
    }
    Ok(done)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::Figure;

    fn miss(cell: &str, corner: &str, shift: bool, error: f64) -> Miss {
        Miss { cell: cell.into(), corner: corner.into(), arc: 0, figure: Figure::CellFall, shift, slew_interval: 0, load_interval: 0, slew: 1, load: 1, error }
    }

    fn setting() -> (Context, Vec<Corner>) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let context = Context::load(root, "kdd_hvt").unwrap();
        let names = ["fresh_nominal", "aged_hold_nominal_held", "aged_hold_nominal", "aged_hold_nominal_min"];
        (context, names.iter().map(|name| corners::corner(root, name).unwrap()).collect())
    }

    #[test]
    fn missed_cells_are_left_out_with_their_worst_error() {
        let (context, corners) = setting();
        let variant = "kdd_hvt__inv_4__held1";
        for misses in [vec![miss(variant, "aged_hold_nominal_held", false, 0.9), miss(variant, "aged_hold_nominal_held", false, 1.3), miss(variant, "aged_hold_nominal_held", true, 0.45)], vec![miss(variant, "aged_hold_nominal_held", true, 0.45), miss(variant, "aged_hold_nominal_held", false, 1.3), miss(variant, "aged_hold_nominal_held", false, 0.9)]] {
            let mode = ModeResult { misses, rounds: BTreeMap::from([("kdd_hvt__inv_4".to_string(), 12)]), ..ModeResult::default() };
            let rows = left_out(&context, Sample::Ci, &corners, &mode).unwrap();
            assert_eq!(rows.len(), 3, "{rows:?}");
            let held = &rows[&("aged_hold_nominal_held".to_string(), variant.to_string())];
            assert!(held.starts_with("ci_held:liberty:kdd_hvt__inv_4__held1/aged_hold_nominal_held/present "), "{held}");
            assert!(held.contains("3 check points missed after 12 rounds; worst delay or slew 1.300 of 5% or 2 ps, worst shift 0.450 point"), "{held}");
            let slowest = &rows[&("aged_hold_nominal".to_string(), "kdd_hvt__inv_4".to_string())];
            assert!(slowest.starts_with("ci_static:liberty:kdd_hvt__inv_4/aged_hold_nominal/present "), "{slowest}");
            let fastest = &rows[&("aged_hold_nominal_min".to_string(), "kdd_hvt__inv_4".to_string())];
            assert!(fastest.starts_with("ci_static:liberty:kdd_hvt__inv_4/aged_hold_nominal_min/present ") && fastest.contains("taken from kdd_hvt__inv_4__held1 at aged_hold_nominal_held"), "{fastest}");
            // the release run keys the same rows by the family's configurations
            let release = left_out(&context, Sample::Release, &corners, &mode).unwrap();
            assert!(release[&("aged_hold_nominal_held".to_string(), variant.to_string())].starts_with("kdd_hvt_held:liberty:"));
            assert!(release[&("aged_hold_nominal_min".to_string(), "kdd_hvt__inv_4".to_string())].starts_with("kdd_hvt_static_nominal:liberty:"));
        }
        // fresh enters the fastest-of bound and not the slowest-of
        let fresh_miss = ModeResult { misses: vec![miss("kdd_hvt__inv_4", "fresh_nominal", false, 1.2)], ..ModeResult::default() };
        let rows = left_out(&context, Sample::Ci, &corners, &fresh_miss).unwrap();
        let keys: Vec<&str> = rows.values().map(|row| row.split_whitespace().next().unwrap()).collect();
        assert_eq!(keys, ["ci_static:liberty:kdd_hvt__inv_4/aged_hold_nominal_min/present", "ci:liberty:kdd_hvt__inv_4/fresh_nominal/present"]);
        // an empty domain leaves the cell and each of its variants out at every corner of the mode
        let domainless = ModeResult { no_domain: BTreeMap::from([("kdd_hvt__inv_1".to_string(), "min_capacitance 34.64 fF is not below max_capacitance 34.64 fF".to_string())]), rounds: BTreeMap::from([("kdd_hvt__inv_1".to_string(), 1)]), ..ModeResult::default() };
        let rows = left_out(&context, Sample::Ci, &corners, &domainless).unwrap();
        assert_eq!(rows.len(), corners.len() + 1);
        assert!(rows.contains_key(&("aged_hold_nominal_held".to_string(), "kdd_hvt__inv_1__held0".to_string())) && rows.contains_key(&("aged_hold_nominal_held".to_string(), "kdd_hvt__inv_1__held1".to_string())));
        assert!(rows.values().all(|row| row.contains("kdd_hvt__inv_1") && row.contains("domain in mode nominal is empty after 1 rounds")), "{rows:?}");
        let nan = ModeResult { misses: vec![miss("kdd_hvt__inv_1", "fresh_nominal", false, f64::NAN)], ..ModeResult::default() };
        assert!(left_out(&context, Sample::Ci, &corners, &nan).is_err());
    }

    #[test]
    fn a_corner_outside_the_ci_sample_has_no_ci_key() {
        let (context, _) = setting();
        let safe_held = corners::corner(&context.root, "aged_hold_safe_held").unwrap();
        let mode = ModeResult { misses: vec![miss("kdd_hvt__inv_1__held0", "aged_hold_safe_held", false, 1.2)], ..ModeResult::default() };
        assert!(left_out(&context, Sample::Ci, &[safe_held.clone()], &mode).unwrap_err().0.contains("not in the CI sample"));
        assert!(left_out(&context, Sample::Release, &[safe_held], &mode).unwrap().values().next().unwrap().starts_with("kdd_hvt_held:liberty:kdd_hvt__inv_1__held0/aged_hold_safe_held/present"));
    }

    #[test]
    fn the_held_library_holds_every_variant_of_every_cell_once() {
        let (context, corners) = setting();
        let names: Vec<String> = context.lib_cells(&corners[1]).unwrap().into_iter().map(|cell| cell.name).collect();
        assert_eq!(names, ["kdd_hvt__inv_1__held0", "kdd_hvt__inv_1__held1", "kdd_hvt__inv_4__held0", "kdd_hvt__inv_4__held1"]);
        let bases: std::collections::BTreeSet<String> = context.lib_cells(&corners[1]).unwrap().into_iter().map(|cell| cell.base).collect();
        assert_eq!(bases.len(), context.cells.len());
        assert_eq!(context.lib_cells(&corners[0]).unwrap().len(), context.cells.len());
    }

    #[test]
    fn shifts_need_a_variant_at_a_held_corner_and_a_family_cell_elsewhere() {
        let (context, corners) = setting();
        let cell = &context.cells[0];
        let variant = cell.variant(&[false]).unwrap();
        assert!(context.shifts(cell, &corners[1]).unwrap_err().0.contains("not one of its held variants"));
        assert!(context.shifts(&variant, &corners[0]).unwrap_err().0.contains("is a held variant"));
        assert!(context.shifts(cell, &corners[2]).unwrap_err().0.contains("bound"));
        // held low, the pfet alone is stressed
        let low = context.shifts(&variant, &corners[1]).unwrap();
        let high = context.shifts(&cell.variant(&[true]).unwrap(), &corners[1]).unwrap();
        assert!(low["xmp0"] > 0.03 && low["xmn0"] == 0.0, "{low:?}");
        assert!(high["xmn0"] > 0.02 && high["xmp0"] == 0.0, "{high:?}");
    }

    #[test]
    fn specify_delays_are_the_middle_table_entry_of_each_pin() {
        let grid = |size: usize, offset: f64| crate::liberty::Table {
            index_1: (0..size).map(|i| (i + 1) as f64 * 10e-12).collect(),
            index_2: (0..size).map(|j| (j + 1) as f64 * 1e-15).collect(),
            values: (0..size).map(|i| (0..size).map(|j| offset + (10 * i + j) as f64 * 1e-12).collect()).collect(),
        };
        let arc = |size: usize| crate::liberty::TimingArc {
            related_pin: "A".into(),
            when: None,
            negative: true,
            cell_rise: grid(size, 100e-12),
            cell_fall: grid(size, 200e-12),
            rise_transition: grid(size, 0.0),
            fall_transition: grid(size, 0.0),
            rise_power: grid(size, 0.0),
            fall_power: grid(size, 0.0),
        };
        let lib = |arcs: Vec<crate::liberty::TimingArc>| LibCell { name: "kdd_hvt__inv_1".into(), note: None, area: 1.0, leakage: vec![], inputs: vec![], output: "Y".into(), function: "!A".into(), arcs, max_transition: 1e-9, min_capacitance: 0.0, max_capacitance: 1e-12 };
        // 3 x 3: entry (1, 1) at 20 ps and 2 fF; 4 x 4: entry (2, 2), in the last interval's lower corner
        let (delays, entry) = specify_delays(&lib(vec![arc(3)])).unwrap();
        assert_eq!(delays.len(), 1);
        assert!((delays[0].1 - 111e-12).abs() < 1e-18 && (delays[0].2 - 211e-12).abs() < 1e-18, "{delays:?}");
        assert_eq!(entry, "20.0 ps and 2.00 fF");
        let (delays, _) = specify_delays(&lib(vec![arc(4)])).unwrap();
        assert!((delays[0].1 - 122e-12).abs() < 1e-18 && (delays[0].2 - 222e-12).abs() < 1e-18, "{delays:?}");
        // one delay per pin, from its first group
        let mut second = arc(4);
        second.cell_rise = grid(4, 900e-12);
        assert!((specify_delays(&lib(vec![arc(3), second])).unwrap().0[0].1 - 111e-12).abs() < 1e-18);
        let mut torn = arc(3);
        torn.cell_fall = grid(4, 0.0);
        assert!(specify_delays(&lib(vec![torn])).unwrap_err().0.contains("do not share one grid"));
        assert!(specify_delays(&lib(vec![])).is_err());
    }
}
