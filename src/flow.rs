use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::bti::stress::{mode_shift, stress_in, ModeShift};
use crate::bti::Params;
use crate::cells::Cell;
use crate::corners::{self, Bound, Corner};
use crate::characterise::{self, Axes, Miss, ModeResult, ModeSetup};
use crate::liberty::kit::KitHeader;
use crate::liberty::{writer, Library};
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

    pub fn library_path(&self, corner: &str) -> PathBuf {
        self.build.join("liberty").join(format!("{}__{corner}.lib", self.family))
    }

    /// Each device's shift at a corner in volts.
    pub fn shifts(&self, cell: &Cell, corner: &Corner) -> Result<BTreeMap<String, f64>> {
        Ok(self.mode_shifts(cell, corner)?.into_iter().map(|(device, shift)| (device, shift.volts)).collect())
    }

    /// Each device's shift at a corner: zero when fresh, else the engine's largest value in the mode.
    /// A static mode stresses only the devices whose gate condition holds in the corner's held state,
    /// and an AC mode each device for the probability of its gate condition.
    pub fn mode_shifts(&self, cell: &Cell, corner: &Corner) -> Result<BTreeMap<String, ModeShift>> {
        if corner.is_bound() {
            fail!("corner {} is a bound taken from other corners and has no netlist of its own", corner.name);
        }
        match &corner.mission {
            None => Ok(cell.devices.iter().map(|device| (device.instance.clone(), ModeShift { volts: 0.0, seconds: 0.0, ramp_segments: 0 })).collect()),
            Some(name) => {
                let mission = Mission::load(&self.root.join("missions").join(format!("{name}.toml")))?;
                self.device_shifts(cell, &mission, &corner.mode, corner.held, &format!("corner {}", corner.name))
            }
        }
    }

    /// Each device's largest shift in one mode of a mission, from the engine. `held` is the cell's
    /// input state held in a static mode; `place` names the corner or case in errors.
    pub fn device_shifts(&self, cell: &Cell, mission: &Mission, mode: &str, held: Option<usize>, place: &str) -> Result<BTreeMap<String, ModeShift>> {
        let states = cell.states();
        let held = match held {
            None => None,
            Some(index) => match states.get(index) {
                Some(state) => Some(state),
                None => fail!("{} has {} input states, and {place} holds state {index}", cell.name, states.len()),
            },
        };
        let mut shifts = BTreeMap::new();
        for device in &cell.devices {
            let stress = |mode: &crate::mission::Mode| {
                let condition = match held {
                    Some(state) => Some(cell.gate_stressed(device, state)?),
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
        match (&corner.mission, corner.held) {
            (None, _) => "fresh, every shift zero".to_string(),
            (Some(mission), Some(index)) => {
                let held = self.cells.first().map(|cell| cell.when(&cell.states()[index].iter().cloned().enumerate().collect::<Vec<_>>())).unwrap_or_default();
                match corner.static_mode {
                    true => format!("aged by mission {mission} in mode {} with input state {held} held, so only devices whose gate condition holds are stressed", corner.mode),
                    false => format!("aged by mission {mission} in mode {}, with input state {held} held in its static modes, where only devices whose gate condition holds are stressed, and each device stressed for its duty elsewhere", corner.mode),
                }
            }
            (Some(mission), None) if corner.bound == Some(Bound::Slowest) => {
                format!("aged by mission {mission} in mode {}; each table entry is the slowest of the held input states", corner.mode)
            }
            (Some(mission), None) if corner.bound == Some(Bound::Fastest) => {
                format!("aged by mission {mission} in mode {}; each table entry is the fastest of the held input states and fresh, for hold checks", corner.mode)
            }
            (Some(mission), None) => format!("aged by mission {mission} in mode {}", corner.mode),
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

    /// Writes the netlist of every cell at a corner; a bound has none of its own.
    pub fn write_netlists(&self, corner: &Corner, command: &str) -> Result<()> {
        if corner.is_bound() {
            return Ok(());
        }
        for cell in &self.cells {
            let text = cell.netlist(&self.wrappers, &self.shifts(cell, corner)?, &self.note(corner, &cell.name, command))?;
            write_text(&self.netlist_path(&corner.name, &cell.name), &text)?;
        }
        Ok(())
    }

    /// The held-state corners of the static corner that a bound or a held state belongs to.
    pub fn held_corners(&self, corner: &Corner) -> Result<Vec<Corner>> {
        (0..self.held_states()?).map(|state| corners::corner(&self.root, &corners::held_name(corner.static_name(), state))).collect()
    }

    /// The number of held input states, which every cell of a static-mode run must share.
    pub fn held_states(&self) -> Result<usize> {
        let counts: std::collections::BTreeSet<usize> = self.cells.iter().map(|cell| cell.states().len()).collect();
        match counts.len() {
            1 => Ok(*counts.first().unwrap()),
            _ => fail!("cells with different input counts need a held-state configuration each, which is not built yet"),
        }
    }

    pub fn comment(&self, corner: &Corner) -> String {
        format!("kilodaydrift corner {} ({}); {}", corner.name, self.state_words(corner), self.params.provenance())
    }
}

/// Corners of one mode, fresh first, each bound preceded by its held-state corners.
pub fn mode_groups(context: &Context, names: &[String]) -> Result<Vec<Vec<Corner>>> {
    let root = &context.root;
    let mut groups: Vec<Vec<Corner>> = Vec::new();
    for name in names {
        let corner = corners::corner(root, name)?;
        let mut members = if corner.is_bound() { context.held_corners(&corner)? } else { Vec::new() };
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

/// How a characterisation runs: workers, the configuration that names its pending rows, and the
/// round limit and starting axes, which only tests change.
pub struct Run {
    pub workers: usize,
    pub keep: bool,
    pub config: String,
    pub rounds: usize,
    pub start: Option<BTreeMap<String, Axes>>,
}

impl Run {
    pub fn new(workers: usize, keep: bool, config: &str) -> Run {
        Run { workers, keep, config: config.to_string(), rounds: characterise::MAX_ROUNDS, start: None }
    }
}

pub fn command(family: &str, corners: &[String]) -> String {
    format!("kilodaydrift characterise --family {family} --corners {}", corners.join(","))
}

pub fn generated_by(family: &str, corners: &[String]) -> String {
    format!("Generated by kilodaydrift ({}); do not edit", command(family, corners))
}

/// The cells of a mode that missed at a corner, each with its pending row. A bound also leaves out
/// every cell that a corner it is taken from left out.
pub fn left_out(config: &str, cells: &[Cell], corners: &[Corner], mode: &ModeResult) -> Result<BTreeMap<(String, String), String>> {
    let mut rows = BTreeMap::new();
    let rounds = |cell: &str| mode.rounds.get(cell).copied().unwrap_or(0);
    for corner in corners {
        for cell in cells {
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
                format!("{config}:liberty:{}/{}/present  {} grid-cell centres missed after {} rounds; {}", cell.name, corner.name, misses.len(), rounds(&cell.name), figures.join(", ")),
            );
        }
    }
    for (cell, reason) in &mode.no_domain {
        for corner in corners {
            rows.insert((corner.name.clone(), cell.clone()), format!("{config}:liberty:{cell}/{}/present  its measured domain in mode {} is empty after {} rounds: {reason}", corner.name, corner.mode, rounds(cell)));
        }
    }
    for bound in corners.iter().filter(|corner| corner.is_bound()) {
        for cell in cells {
            let parts: Vec<&str> = corners.iter().filter(|part| part.enters(bound) && rows.contains_key(&(part.name.clone(), cell.name.clone()))).map(|part| part.name.as_str()).collect();
            if !parts.is_empty() && !rows.contains_key(&(bound.name.clone(), cell.name.clone())) {
                let row = format!("{config}:liberty:{}/{}/present  the bound is taken from {}, which left the cell out", cell.name, bound.name, parts.join(" and "));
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
    for ((group, kit), mode) in groups.into_iter().zip(&kits).zip(modes) {
        let rows = left_out(&run.config, &context.cells, &group, &mode)?;
        for corner in &group {
            let mut cells = Vec::new();
            for cell in &context.cells {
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

    #[test]
    fn missed_cells_are_left_out_with_their_worst_error() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let context = Context::load(root, "kdd_hvt").unwrap();
        let names = ["fresh_nominal", "aged_hold_nominal_held0", "aged_hold_nominal_held1", "aged_hold_nominal", "aged_hold_nominal_min"];
        let corners: Vec<Corner> = names.iter().map(|name| corners::corner(root, name).unwrap()).collect();
        let miss = |corner: &str, shift: bool, error: f64| Miss {
            cell: "kdd_hvt__inv_4".into(),
            corner: corner.into(),
            arc: 0,
            figure: Figure::CellFall,
            shift,
            slew_interval: 0,
            load_interval: 0,
            slew: 1,
            load: 1,
            error,
        };
        for misses in [vec![miss("aged_hold_nominal_held1", false, 0.9), miss("aged_hold_nominal_held1", false, 1.3), miss("aged_hold_nominal_held1", true, 0.45)], vec![miss("aged_hold_nominal_held1", true, 0.45), miss("aged_hold_nominal_held1", false, 1.3), miss("aged_hold_nominal_held1", false, 0.9)]] {
            let mode = ModeResult { misses, rounds: BTreeMap::from([("kdd_hvt__inv_4".to_string(), 12)]), ..ModeResult::default() };
            let rows = left_out("ci", &context.cells, &corners, &mode).unwrap();
            assert_eq!(rows.len(), 3, "{rows:?}");
            let held = &rows[&("aged_hold_nominal_held1".to_string(), "kdd_hvt__inv_4".to_string())];
            assert!(held.starts_with("ci:liberty:kdd_hvt__inv_4/aged_hold_nominal_held1/present "), "{held}");
            assert!(held.contains("3 grid-cell centres missed after 12 rounds; worst delay or slew 1.300 of 5% or 2 ps, worst shift 0.450 point"), "{held}");
            assert!(rows.contains_key(&("aged_hold_nominal".to_string(), "kdd_hvt__inv_4".to_string())));
            assert!(rows[&("aged_hold_nominal_min".to_string(), "kdd_hvt__inv_4".to_string())].contains("taken from aged_hold_nominal_held1, which left the cell out"));
        }
        // fresh enters the fastest-of bound and not the slowest-of
        let fresh_miss = ModeResult { misses: vec![miss("fresh_nominal", false, 1.2)], ..ModeResult::default() };
        let rows = left_out("ci", &context.cells, &corners, &fresh_miss).unwrap();
        let keys: Vec<&str> = rows.keys().map(|(corner, _)| corner.as_str()).collect();
        assert_eq!(keys, ["aged_hold_nominal_min", "fresh_nominal"]);
        // an empty domain leaves the cell out at every corner of the mode
        let domainless = ModeResult { no_domain: BTreeMap::from([("kdd_hvt__inv_1".to_string(), "min_capacitance 34.64 fF is not below max_capacitance 34.64 fF".to_string())]), rounds: BTreeMap::from([("kdd_hvt__inv_1".to_string(), 1)]), ..ModeResult::default() };
        let rows = left_out("ci", &context.cells, &corners, &domainless).unwrap();
        assert_eq!(rows.len(), corners.len());
        assert!(rows.values().all(|row| row.contains("kdd_hvt__inv_1/") && row.contains("domain in mode nominal is empty after 1 rounds")), "{rows:?}");
        let nan = ModeResult { misses: vec![miss("fresh_nominal", false, f64::NAN)], ..ModeResult::default() };
        assert!(left_out("ci", &context.cells, &corners, &nan).is_err());
    }
}
