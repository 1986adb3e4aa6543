pub mod golden;
pub mod golden_reference;

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use crate::corners::{self, Corner};
use crate::flow::Context;
use crate::jobs;
use crate::characterise::simulate::Simulator;
use crate::characterise::{bound_of_points, delay_ratio, shift_error_at, Axes, Figure, Measured, Point, SLEW_MIN_S};
use crate::liberty::kit::KitHeader;
use crate::liberty::{reader, LibCell, Library, Table};
use crate::{fail, greatest, read_text, spice, write_text, Result};

const EDGE_GAP: f64 = 1.05;
const DRAWS_PER_POINT: usize = 1000;

// UNSEEN POINTS

/// SplitMix64, so a seed gives the same points on every machine.
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw(seed)
    }

    pub fn next(&mut self) -> f64 {
        self.0 = self.0.wrapping_add(0x9e3779b97f4a7c15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58476d1ce4e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d049bb133111eb);
        ((z ^ (z >> 31)) >> 11) as f64 / (1u64 << 53) as f64
    }

    fn within(&mut self, low: f64, high: f64) -> f64 {
        low * (high / low).powf(self.next())
    }
}

/// An unseen point: slew in seconds and load per unit of drive in farads.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Unseen {
    pub slew: f64,
    pub load: f64,
}

/// The domain that every cell of a mode declares, per unit of drive, and every axis line of their
/// tables, which no unseen point may sit on.
#[derive(Clone, Debug, PartialEq)]
pub struct Region {
    pub max_transition: f64,
    pub min_capacitance: f64,
    pub max_capacitance: f64,
    pub slew_lines: Vec<f64>,
    pub load_lines: Vec<f64>,
}

impl Region {
    /// The common domain of the library's cells, each load divided by the cell's drive.
    pub fn of_library(library: &Library, drives: &BTreeMap<String, f64>) -> Result<Region> {
        let mut region: Option<Region> = None;
        for cell in &library.cells {
            let Some(drive) = drives.get(&cell.name) else {
                fail!("library {} holds cell {}, which the family does not build", library.name, cell.name);
            };
            let mut lines = (Vec::new(), Vec::new());
            for arc in &cell.arcs {
                for table in [&arc.cell_rise, &arc.cell_fall, &arc.rise_transition, &arc.fall_transition] {
                    lines.0.extend(table.index_1.iter().copied());
                    lines.1.extend(table.index_2.iter().map(|load| load / drive));
                }
            }
            let own = Region { max_transition: cell.max_transition, min_capacitance: cell.min_capacitance / drive, max_capacitance: cell.max_capacitance / drive, slew_lines: lines.0, load_lines: lines.1 };
            region = Some(match region {
                None => own,
                Some(mut common) => {
                    common.max_transition = crate::least([common.max_transition, own.max_transition])?.unwrap();
                    common.min_capacitance = greatest([common.min_capacitance, own.min_capacitance])?.unwrap();
                    common.max_capacitance = crate::least([common.max_capacitance, own.max_capacitance])?.unwrap();
                    common.slew_lines.extend(own.slew_lines);
                    common.load_lines.extend(own.load_lines);
                    common
                }
            });
        }
        match region {
            Some(region) if region.min_capacitance < region.max_capacitance => Ok(region),
            Some(_) => fail!("library {}: its cells' domains share no load", library.name),
            None => fail!("library {} holds no cell", library.name),
        }
    }

    fn on_a_line(&self, point: &Unseen) -> bool {
        self.slew_lines.iter().any(|value| (value - point.slew).abs() < 1e-16) || self.load_lines.iter().any(|value| (value - point.load).abs() < 1e-19)
    }

    pub fn holds(&self, point: &Unseen) -> bool {
        point.slew > SLEW_MIN_S && point.slew < self.max_transition && point.load > self.min_capacitance && point.load < self.max_capacitance
    }
}

/// The most unseen points of one draw; each costs two transients per arc and corner.
pub const MOST_POINTS: usize = 1000;

/// Draws `count` points log-uniform over the domain: two in the last slew interval of the base grid
/// that the domain keeps, two in its last load interval, one in both, two in its first load interval,
/// one in that and the last slew interval (where the fresh fall nears zero), the rest anywhere
/// inside. A base line within 5% of a domain edge bounds no interval of its own. Each point is
/// rounded to 0.1 ps and 0.01 fF and lies on no axis line.
pub fn draw_points(seed: u64, count: usize, region: &Region) -> Result<Vec<Unseen>> {
    let base = Axes::base(1.0);
    let slews = base.slew_seconds();
    let loads = base.load_farads();
    let (low_slew, high_slew) = (SLEW_MIN_S, region.max_transition);
    let (low_load, high_load) = (region.min_capacitance, region.max_capacitance);
    let last_slew = greatest(slews.iter().copied().filter(|slew| *slew * EDGE_GAP < high_slew))?.unwrap_or(low_slew);
    let last_load = greatest(loads.iter().copied().filter(|load| *load * EDGE_GAP < high_load && *load > low_load * EDGE_GAP))?.unwrap_or(low_load);
    let first_load = crate::least(loads.iter().copied().filter(|load| *load > low_load * EDGE_GAP && *load * EDGE_GAP < high_load))?.unwrap_or(high_load);
    let regions = [
        (last_slew, high_slew, low_load, high_load),
        (last_slew, high_slew, low_load, high_load),
        (low_slew, high_slew, last_load, high_load),
        (low_slew, high_slew, last_load, high_load),
        (last_slew, high_slew, last_load, high_load),
        (low_slew, high_slew, low_load, first_load),
        (low_slew, high_slew, low_load, first_load),
        (last_slew, high_slew, low_load, first_load),
    ];
    let mut draw = Draw::new(seed);
    let mut points = Vec::new();
    for _ in 0..count * DRAWS_PER_POINT {
        if points.len() == count {
            return Ok(points);
        }
        let (slew_low, slew_high, load_low, load_high) = regions.get(points.len()).cloned().unwrap_or((low_slew, high_slew, low_load, high_load));
        let point = Unseen { slew: (draw.within(slew_low, slew_high) * 1e13).round() / 1e13, load: (draw.within(load_low, load_high) * 1e17).round() / 1e17 };
        let on_base = slews.iter().any(|value| (value - point.slew).abs() < 1e-16) || loads.iter().any(|value| (value - point.load).abs() < 1e-19);
        if region.holds(&point) && !on_base && !region.on_a_line(&point) {
            points.push(point);
        }
    }
    fail!("{} of {count} points drawn after {} tries; the domain is too narrow for points on a 0.1 ps and 0.01 fF grid", points.len(), count * DRAWS_PER_POINT)
}

pub fn points_text(seed: u64, mode: &str, points: &[Unseen]) -> String {
    let mut text = format!("# Generated by kilodaydrift (kilodaydrift unseen --mode {mode} --seed {seed} --count {}); do not edit\n", points.len());
    text += "# input slew in ps, output load in fF per unit of drive, inside the declared domain of the mode\nslew_ps,load_ff\n";
    for point in points {
        text += &format!("{:.1},{:.2}\n", point.slew * 1e12, point.load * 1e15);
    }
    text
}

pub fn read_points(path: &Path) -> Result<Vec<Unseen>> {
    let points = parse_points(path)?;
    if points.is_empty() {
        fail!("{}: no point", path.display());
    }
    Ok(points)
}

/// The points placed by hand where a probe found a miss, which may be none. Unlike the drawn file,
/// kilodaydrift unseen never writes it, so a redraw keeps them.
pub fn read_found(path: &Path) -> Result<Vec<Unseen>> {
    parse_points(path)
}

fn parse_points(path: &Path) -> Result<Vec<Unseen>> {
    let text = read_text(path)?;
    let mut points = Vec::new();
    let mut header = false;
    for (number, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('#') {
            continue;
        }
        if !header {
            if line != "slew_ps,load_ff" {
                fail!("{}:{}: the header is '{line}', not 'slew_ps,load_ff'", path.display(), number + 1);
            }
            header = true;
            continue;
        }
        let fields: Vec<&str> = line.split(',').collect();
        let parsed: Vec<f64> = fields.iter().filter_map(|field| field.trim().parse::<f64>().ok()).filter(|value| value.is_finite()).collect();
        if fields.len() != 2 || parsed.len() != 2 {
            fail!("{}:{}: '{line}' is not two numbers", path.display(), number + 1);
        }
        points.push(Unseen { slew: parsed[0] * 1e-12, load: parsed[1] * 1e-15 });
    }
    if !header {
        fail!("{}: no 'slew_ps,load_ff' header", path.display());
    }
    Ok(points)
}

pub fn points_path(root: &Path, family: &str, mode: &str) -> PathBuf {
    root.join("tests/cases/unseen").join(format!("{family}_{mode}.csv"))
}

pub fn found_path(root: &Path, family: &str, mode: &str) -> PathBuf {
    root.join("tests/cases/unseen").join(format!("{family}_{mode}_found.csv"))
}

/// Cells that signoff/pending lists as left out of a corner's library (NAME:liberty:CELL/CORNER/present).
pub fn listed_left_out(path: &Path) -> Result<BTreeSet<(String, String)>> {
    let mut found = BTreeSet::new();
    for line in read_text(path)?.lines() {
        let Some(key) = line.split_whitespace().next().filter(|key| !key.starts_with('#')) else { continue };
        let parts: Vec<&str> = key.split(':').collect();
        if let [_, "liberty", item] = parts.as_slice() {
            if let [cell, corner, "present"] = item.split('/').collect::<Vec<_>>().as_slice() {
                found.insert((cell.to_string(), corner.to_string()));
            }
        }
    }
    Ok(found)
}

// BENCH SETTING

/// What a signoff bench passes in its environment, or the tool's own header outside signoff.
pub struct Bench {
    pub corner: Corner,
    pub header: String,
    pub folder: PathBuf,
    pub netlist: Option<PathBuf>, // signoff's $SIGNOFF_NETLIST, which the decks of its own corner include
}

impl Bench {
    pub fn from_environment(root: &Path, corner: Option<&str>) -> Result<Bench> {
        let name = match (corner, std::env::var("SIGNOFF_CORNER")) {
            (Some(name), _) => name.to_string(),
            (None, Ok(name)) => name,
            (None, Err(_)) => fail!("no corner: give --corner or run under signoff, which sets SIGNOFF_CORNER"),
        };
        let corner = corners::corner(root, &name)?;
        let header = match std::env::var("SIGNOFF_HEADER") {
            Ok(path) => {
                if let Ok(vdd) = std::env::var("SIGNOFF_VDD") {
                    if vdd.parse::<f64>().ok() != Some(corner.vdd) {
                        fail!("signoff gives vdd {vdd} at corner {name}, and the corner's mode is at {} V", corner.vdd);
                    }
                }
                spice::header_from_file(Path::new(&path))?
            }
            Err(_) => spice::header(&corner.process, corner.vdd, corner.temp)?,
        };
        let folder = match std::env::var("SIGNOFF_DIR") {
            Ok(folder) => PathBuf::from(folder),
            Err(_) => root.join("build/verify").join(&name),
        };
        let netlist = std::env::var("SIGNOFF_NETLIST").ok().map(PathBuf::from);
        Ok(Bench { corner, header, folder, netlist })
    }
}

/// The files that signoff's cells file includes, each line being a comment or an .include.
pub fn included_files(path: &Path) -> Result<Vec<(usize, PathBuf)>> {
    let mut found = Vec::new();
    for (number, line) in read_text(path)?.lines().enumerate() {
        let line = line.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let Some(included) = line.strip_prefix(".include").map(|rest| rest.trim().trim_matches('"')) else {
            fail!("{}:{}: '{line}' is neither a comment nor an .include", path.display(), number + 1);
        };
        found.push((number + 1, PathBuf::from(included)));
    }
    Ok(found)
}

/// The corner whose netlists signoff's cells file includes: every line is a comment or an
/// .include of build/netlists/CORNER/CELL.sp for one corner and each cell of that corner's library.
pub fn netlist_corner(context: &Context, path: &Path) -> Result<String> {
    let mut found: BTreeMap<String, BTreeSet<String>> = BTreeMap::new();
    for (number, included) in included_files(path)? {
        let included = included.as_path();
        let known = included.parent().and_then(|folder| folder.file_name()).zip(included.file_stem()).map(|(corner, cell)| (corner.to_string_lossy().to_string(), cell.to_string_lossy().to_string()));
        match known {
            Some((corner, cell)) if context.netlist_path(&corner, &cell) == included || std::fs::canonicalize(context.netlist_path(&corner, &cell)).ok().as_deref() == Some(included) => {
                found.entry(corner).or_default().insert(cell);
            }
            _ => fail!("{}:{number}: {} is not a netlist that kilodaydrift characterise wrote", path.display(), included.display()),
        }
    }
    match found.into_iter().collect::<Vec<_>>().as_slice() {
        [(corner, cells)] => {
            let library: BTreeSet<String> = context.lib_cells(&corners::corner(&context.root, corner)?)?.into_iter().map(|cell| cell.name).collect();
            if *cells != library {
                fail!("{}: it includes the netlists of {} at {corner}, not of every cell of that corner's library", path.display(), cells.iter().cloned().collect::<Vec<_>>().join(", "));
            }
            Ok(corner.clone())
        }
        [] => fail!("{}: it includes no netlist", path.display()),
        _ => fail!("{}: it includes netlists of more than one corner", path.display()),
    }
}

/// ngspice at the unseen points for every library cell at each simulated corner, one process per
/// cell and corner. The corner of signoff's netlist file includes that file, and no other corner
/// may. That file brings every cell of the corner, and ngspice keeps the first of the identical
/// device wrappers that each netlist carries and ignores the others with a warning.
fn simulate(context: &Context, bench: &Bench, kit: &KitHeader, corners: &[Corner], points: &[Unseen]) -> Result<BTreeMap<(String, String), BTreeMap<Point, Measured>>> {
    let given = match &bench.netlist {
        Some(path) => Some((netlist_corner(context, path)?, path.clone())),
        None => None,
    };
    if let Some((corner, path)) = &given {
        if !corners.iter().any(|one| &one.name == corner) {
            fail!("{}: signoff's netlists are those of {corner}, which the bench at {} does not simulate", path.display(), bench.corner.name);
        }
    }
    let mut work = Vec::new();
    for corner in corners {
        for cell in context.lib_cells(corner)? {
            let netlist = match &given {
                Some((name, path)) if *name == corner.name => path.clone(),
                _ => context.netlist_path(&corner.name, &cell.name),
            };
            if !netlist.is_file() {
                fail!("{}: the netlist is missing; run kilodaydrift characterise first", netlist.display());
            }
            let mut wanted = Vec::new();
            for arc in 0..cell.arcs().len() {
                for point in points {
                    wanted.push(Point { arc, slew: (point.slew * 1e15).round() as i64, load: (point.load * cell.drive * 1e18).round() as i64 });
                }
            }
            work.push((corner, cell, netlist, wanted));
        }
    }
    // one process per cell and corner, each running the netlist as it stands
    let results = jobs::run_all("unseen points", &work, jobs::workers(), |(corner, cell, netlist, wanted)| {
        let name = format!("{} at {}", cell.name, corner.name);
        let mut simulator = Simulator::start(&name, &bench.folder.join(format!("{}_{}", corner.name, cell.name)), cell, kit, corner.vdd, &bench.header, netlist)?;
        Ok(simulator.run(&corner.name, None, wanted)?.0)
    });
    let mut found = BTreeMap::new();
    for ((corner, cell, _, _), result) in work.iter().zip(results) {
        found.insert((corner.name.clone(), cell.name.clone()), result?);
    }
    Ok(found)
}

/// A cell of a library, or None where signoff/pending lists it as left out of that corner.
fn lib_cell<'a>(library: &'a Library, name: &str, corner: &str, path: &Path, listed: &BTreeSet<(String, String)>) -> Result<Option<&'a LibCell>> {
    match library.cells.iter().find(|cell| cell.name == name) {
        Some(cell) => Ok(Some(cell)),
        None if listed.contains(&(name.to_string(), corner.to_string())) => Ok(None),
        None => fail!("{}: cell {name} is not in the library, and signoff/pending does not list it as left out", path.display()),
    }
}

fn table(cell: &LibCell, arc: usize, figure: Figure) -> &Table {
    let timing = &cell.arcs[arc];
    match figure {
        Figure::CellRise => &timing.cell_rise,
        Figure::CellFall => &timing.cell_fall,
        Figure::RiseTransition => &timing.rise_transition,
        Figure::FallTransition => &timing.fall_transition,
    }
}

fn check_unseen(table: &Table, slew: f64, load: f64, what: &str) -> Result<()> {
    if table.index_1.iter().any(|value| (value - slew).abs() < 1e-16) || table.index_2.iter().any(|value| (value - load).abs() < 1e-19) {
        fail!("{what}: the unseen point ({:.1} ps, {:.2} fF) lies on a grid line of the table", slew * 1e12, load * 1e15);
    }
    Ok(())
}

fn check_inside(cell: &LibCell, slew: f64, load: f64, what: &str) -> Result<()> {
    if !(slew <= cell.max_transition && load >= cell.min_capacitance && load <= cell.max_capacitance) {
        fail!(
            "{what}: the unseen point ({:.1} ps, {:.2} fF) lies outside the declared domain (max_transition {:.1} ps, capacitance {:.2} to {:.2} fF); draw the points again with kilodaydrift unseen",
            slew * 1e12,
            load * 1e15,
            cell.max_transition * 1e12,
            cell.min_capacitance * 1e15,
            cell.max_capacitance * 1e15
        );
    }
    Ok(())
}

/// The corners to simulate for a judged corner: a bound is the held library it is taken from, and
/// fresh is simulated once for the shift.
pub fn simulated_corners(context: &Context, judged: &Corner) -> Result<Vec<Corner>> {
    let fresh = corners::corner(&context.root, &format!("fresh_{}", judged.mode))?;
    let mut simulated = vec![fresh];
    if judged.is_bound() {
        simulated.push(context.held_corner(judged)?);
    } else if judged.is_aged() {
        simulated.push(judged.clone());
    }
    Ok(simulated)
}

/// One cell of one library against ngspice at the unseen points: the delay and slew where the
/// library has no netlist of its own, and the relative shift of every delay against fresh.
#[derive(Debug)]
pub struct Judged {
    pub ratios: Vec<f64>,
    pub shifts: Vec<f64>,
    pub rows: Vec<String>,
}

pub fn judge_cell(library: &str, lib: &LibCell, fresh_lib: Option<&LibCell>, measured: &BTreeMap<Point, Measured>, fresh_measured: &BTreeMap<Point, Measured>, delays: bool) -> Result<Judged> {
    let mut judged = Judged { ratios: Vec::new(), shifts: Vec::new(), rows: Vec::new() };
    let what = format!("{library} {}", lib.name);
    for (point, found) in measured {
        let (slew, load) = (point.slew as f64 * 1e-15, point.load as f64 * 1e-18);
        check_inside(lib, slew, load, &what)?;
        for figure in Figure::ALL {
            let model_table = table(lib, point.arc, figure);
            check_unseen(model_table, slew, load, &format!("{what} {}", figure.name()))?;
            let (model, sim) = (model_table.at(slew, load)?, figure.of(found));
            let mut row = format!("{library},{},{},{},{:.1},{:.3},{:.3},{:.3}", lib.name, point.arc, figure.name(), slew * 1e12, load * 1e15, model * 1e12, sim * 1e12);
            if delays {
                let ratio = delay_ratio(model, sim);
                judged.ratios.push(ratio);
                row += &format!(",{ratio:.3}");
            } else {
                row += ",";
            }
            match fresh_lib {
                Some(fresh_lib) if figure.is_delay() => {
                    check_inside(fresh_lib, slew, load, &format!("fresh {}", lib.name))?;
                    let Some(fresh_found) = fresh_measured.get(point) else {
                        fail!("{what}: no fresh simulation at ({:.1} ps, {:.2} fF)", slew * 1e12, load * 1e15);
                    };
                    let (model_fresh, sim_fresh) = (table(fresh_lib, point.arc, figure).at(slew, load)?, figure.of(fresh_found));
                    let error = shift_error_at(&what, point.arc, figure, slew, load, (model_fresh, model), (sim_fresh, sim))?;
                    judged.shifts.push(error);
                    row += &format!(",{:.3},{:.3},{:.3},{:.3}", 100.0 * (model - model_fresh) / model_fresh, 100.0 * (sim - sim_fresh) / sim_fresh, error, sim_fresh * 1e12);
                }
                _ => row += ",,,,",
            }
            judged.rows.push(row);
        }
    }
    Ok(judged)
}

#[derive(Debug)]
pub struct UnseenOutcome {
    pub bound_ratio: Option<f64>,
    pub shift_points: Option<f64>,
    pub rows: Vec<String>,
    pub notes: Vec<String>,
}

/// The unseen-point bench at one aged corner, on the committed points or on a fresh draw, which
/// is a score. A library with a netlist of its own is judged in shift against fresh, because
/// signoff's arcs check judges its delays. A bound is judged in delay and slew against the same
/// bound of the ngspice runs it is taken from, and in shift. Every point must lie inside each
/// library's declared domain, and a cell that signoff/pending lists as left out is absent.
pub fn unseen(context: &Context, bench: &Bench, listed: &BTreeSet<(String, String)>, drawn: Option<Vec<Unseen>>) -> Result<UnseenOutcome> {
    let corner = &bench.corner;
    if !corner.is_aged() {
        fail!("corner {} is fresh, so it has no shift, and signoff's arcs check judges its delays on and off the grid", corner.name);
    }
    let points = match drawn {
        Some(points) => points,
        None => {
            let mut points = read_points(&points_path(&context.root, &context.family, &corner.mode))?;
            points.extend(read_found(&found_path(&context.root, &context.family, &corner.mode))?);
            points
        }
    };
    let kit = KitHeader::nearest(&corner.process, corner.vdd, corner.temp)?;
    let simulated = simulated_corners(context, corner)?;
    let fresh = simulated[0].clone();
    let runs = simulate(context, bench, &kit, &simulated, &points)?;

    let mut rows = vec![format!("# {}", context.params.provenance()), "library,cell,arc,figure,slew_ps,load_ff,library_ps,ngspice_ps,delay_ratio,shift_library_pct,shift_ngspice_pct,shift_error_pt,ngspice_fresh_ps".to_string()];
    let (mut ratios, mut shifts, mut notes) = (Vec::new(), Vec::new(), Vec::new());
    let fresh_path = context.library_path(&fresh.name);
    let fresh_library = reader::read(&fresh_path)?;
    let path = context.library_path(&corner.name);
    let judged = context.lib_cells(corner)?;
    let library = if path.is_file() || !judged.iter().all(|cell| listed.contains(&(cell.name.clone(), corner.name.clone()))) { Some(reader::read(&path)?) } else { None };
    for cell in &judged {
        let Some(lib) = library.as_ref().map(|library| lib_cell(library, &cell.name, &corner.name, &path, listed)).transpose()?.flatten() else {
            notes.push(format!("{} is left out of {} and listed in signoff/pending, so it is not judged there", cell.name, corner.name));
            continue;
        };
        let fresh_lib = lib_cell(&fresh_library, &cell.base, &fresh.name, &fresh_path, listed)?;
        if fresh_lib.is_none() {
            notes.push(format!("{} is left out of {}, so the shift of {} at {} is not judged", cell.base, fresh.name, cell.name, corner.name));
        }
        let fresh_measured = &runs[&(fresh.name.clone(), cell.base.clone())];
        let measured = match corner.bound {
            None => runs[&(corner.name.clone(), cell.name.clone())].clone(),
            Some(kind) => {
                let mut parts: Vec<&BTreeMap<Point, Measured>> = Vec::new();
                for part in simulated.iter().filter(|part| part.enters(corner)) {
                    for one in crate::characterise::cells_at(part, cell)? {
                        parts.push(&runs[&(part.name.clone(), one.name)]);
                    }
                }
                bound_of_points(&parts, kind)?
            }
        };
        let judged = judge_cell(&corner.name, lib, fresh_lib, &measured, fresh_measured, corner.is_bound())?;
        ratios.extend(judged.ratios);
        shifts.extend(judged.shifts);
        rows.extend(judged.rows);
    }
    let bound_ratio = greatest(ratios)?;
    if corner.is_bound() && bound_ratio.is_none() {
        fail!("no delay of {} was compared", corner.name);
    }
    Ok(UnseenOutcome { bound_ratio, shift_points: greatest(shifts)?, rows, notes })
}

pub fn write_rows(bench: &Bench, name: &str, rows: &[String]) -> Result<PathBuf> {
    let path = bench.folder.join(name);
    write_text(&path, &(rows.join("\n") + "\n"))?;
    Ok(path)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn region() -> Region {
        Region { max_transition: 1.5e-9, min_capacitance: 2.08e-15, max_capacitance: 148.3e-15, slew_lines: vec![5e-12, 1.5e-9], load_lines: vec![0.5e-15, 150e-15] }
    }

    #[test]
    fn draw_is_fixed_by_its_seed() {
        let first = draw_points(7, 12, &region()).unwrap();
        assert_eq!(first, draw_points(7, 12, &region()).unwrap());
        assert_ne!(first, draw_points(8, 12, &region()).unwrap());
        assert_eq!(first.len(), 12);
    }

    #[test]
    fn points_fill_the_edges_of_the_domain_and_avoid_grid_lines() {
        let base = Axes::base(1.0);
        let (slews, loads) = (base.slew_seconds(), base.load_farads());
        let domain = region();
        let points = draw_points(20261219, 16, &domain).unwrap();
        assert!(points.iter().all(|point| domain.holds(point)));
        assert!(points.iter().filter(|point| point.slew > slews[5]).count() >= 3);
        assert!(points.iter().filter(|point| point.load > loads[5]).count() >= 3);
        assert!(points.iter().filter(|point| point.load < loads[2]).count() >= 3);
        assert!(points.iter().any(|point| point.load < loads[2] && point.slew > slews[5]));
        for point in &points {
            assert!(slews.iter().all(|value| (value - point.slew).abs() > 1e-16));
            assert!(loads.iter().all(|value| (value - point.load).abs() > 1e-19));
        }
    }

    #[test]
    fn a_domain_too_narrow_to_draw_from_fails() {
        let mut narrow = region();
        narrow.max_capacitance = 2.084e-15;
        assert!(draw_points(1, 4, &narrow).unwrap_err().0.contains("too narrow"));
        // a base line just inside an edge bounds no interval: min_capacitance 1.2925 fF under the
        // 1.2927 fF line still draws
        let mut close = region();
        close.min_capacitance = 1.2925e-15;
        assert_eq!(draw_points(1, 16, &close).unwrap().len(), 16);
    }

    #[test]
    fn domain_edges_are_held() {
        let domain = region();
        assert!(domain.holds(&Unseen { slew: 1.4999e-9, load: 2.09e-15 }));
        assert!(!domain.holds(&Unseen { slew: 1.5e-9, load: 10e-15 }));
        assert!(!domain.holds(&Unseen { slew: 100e-12, load: 2.08e-15 }));
        assert!(!domain.holds(&Unseen { slew: 100e-12, load: 148.3e-15 }));
    }

    #[test]
    fn point_file_round_trips_and_garbled_lines_fail() {
        let folder = std::env::temp_dir().join(format!("kilodaydrift-unseen-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let points = draw_points(3, 6, &region()).unwrap();
        let good = folder.join("good.csv");
        std::fs::write(&good, points_text(3, "nominal", &points)).unwrap();
        let read = read_points(&good).unwrap();
        assert_eq!(read.len(), 6);
        assert!(read.iter().zip(&points).all(|(a, b)| (a.slew - b.slew).abs() < 1e-16 && (a.load - b.load).abs() < 1e-19));
        let garbled = folder.join("garbled.csv");
        std::fs::write(&garbled, "slew_ps,load_ff\n12.5,x\n").unwrap();
        assert!(read_points(&garbled).unwrap_err().0.contains(":2:"));
        let headless = folder.join("headless.csv");
        std::fs::write(&headless, "12.5,3.0\n").unwrap();
        assert!(read_points(&headless).is_err());
        assert!(read_points(&folder.join("absent.csv")).is_err());

        // a file of found points may list none, but needs its header, and must be there
        let none = folder.join("none.csv");
        std::fs::write(&none, "# no point found\nslew_ps,load_ff\n").unwrap();
        assert!(read_found(&none).unwrap().is_empty());
        assert!(read_points(&none).unwrap_err().0.contains("no point"));
        std::fs::write(&none, "# no point found\n").unwrap();
        assert!(read_found(&none).unwrap_err().0.contains("header"));
        assert!(read_found(&garbled).unwrap_err().0.contains(":2:"));
        assert!(read_found(&folder.join("absent.csv")).is_err());
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn left_out_rows_are_read_by_key() {
        let folder = std::env::temp_dir().join(format!("kilodaydrift-listed-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("pending");
        std::fs::write(&path, "# a comment\nci:liberty:kdd_hvt__inv_4/fresh_safe/present  missed\nkdd:cell:nand2_1  not built\nci:liberty:fresh_safe/present  a corner\n").unwrap();
        let listed = listed_left_out(&path).unwrap();
        assert_eq!(listed.len(), 1);
        assert!(listed.contains(&("kdd_hvt__inv_4".to_string(), "fresh_safe".to_string())));
        assert!(listed_left_out(&folder.join("absent")).is_err());
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn each_judged_corner_simulates_fresh_and_what_it_is_taken_from() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let context = Context::load(root, "kdd_hvt").unwrap();
        let names = |judged: &str| -> Vec<String> { simulated_corners(&context, &corners::corner(root, judged).unwrap()).unwrap().into_iter().map(|corner| corner.name).collect() };
        assert_eq!(names("aged_hold_nominal_held"), ["fresh_nominal", "aged_hold_nominal_held"]);
        assert_eq!(names("aged_hold_nominal"), ["fresh_nominal", "aged_hold_nominal_held"]);
        assert_eq!(names("aged_hold_nominal_min"), ["fresh_nominal", "aged_hold_nominal_held"]);
        assert_eq!(names("aged_hold_safe"), ["fresh_safe", "aged_hold_safe_held"]);
        assert_eq!(names("fresh_safe"), ["fresh_safe"]);
    }

    fn bilinear(offset: f64) -> Table {
        let index_1 = vec![5e-12, 100e-12, 1.5e-9];
        let index_2 = vec![1e-15, 10e-15, 100e-15];
        let values = index_1.iter().map(|slew| index_2.iter().map(|load| offset + 0.3 * slew + 3000.0 * load + slew * load * 2e12).collect()).collect();
        Table { index_1, index_2, values }
    }

    fn constructed() -> LibCell {
        let arc = crate::liberty::TimingArc {
            related_pin: "A".into(),
            when: None,
            negative: true,
            cell_rise: bilinear(80e-12),
            cell_fall: bilinear(60e-12),
            rise_transition: bilinear(90e-12),
            fall_transition: bilinear(70e-12),
            rise_power: bilinear(0.0),
            fall_power: bilinear(0.0),
        };
        LibCell {
            name: "kdd_hvt__inv_1".into(),
            note: None,
            area: 3.7536,
            leakage: vec![("!A".into(), 5.7e-12), ("A".into(), 3.8e-12)],
            inputs: vec![crate::liberty::InputPin { name: "A".into(), rise_capacitance: 1.9e-15, fall_capacitance: 1.9e-15 }],
            output: "Y".into(),
            function: "!A".into(),
            arcs: vec![arc],
            max_transition: 1.5e-9,
            min_capacitance: 1e-15,
            max_capacitance: 100e-15,
        }
    }

    #[test]
    fn a_bound_ten_percent_fast_at_one_entry_passes_one() {
        // 105 ps and 10.5 fF sit next to the entry (100 ps, 10 fF), with a bilinear weight of 0.99
        let (slew, load) = (105e-12, 10.5e-15);
        let exact = |offset: f64| bilinear(offset).at(slew, load).unwrap();
        let mut found = Measured::default();
        (found.rise.delay, found.fall.delay, found.rise.transition, found.fall.transition) = (exact(80e-12), exact(60e-12), exact(90e-12), exact(70e-12));
        let measured = BTreeMap::from([(Point { arc: 0, slew: 105_000, load: 10_500 }, found)]);
        let good = judge_cell("aged_hold_nominal", &constructed(), None, &measured, &BTreeMap::new(), true).unwrap();
        assert!(greatest(good.ratios).unwrap().unwrap() < 1e-9);
        let mut fast = constructed();
        fast.arcs[0].cell_fall.values[1][1] *= 0.9;
        let judged = judge_cell("aged_hold_nominal", &fast, None, &measured, &BTreeMap::new(), true).unwrap();
        let worst = greatest(judged.ratios).unwrap().unwrap();
        // 0.1 x 0.991 x 122.0 ps off at a 125.2 ps fall is 12.09 ps against a 6.26 ps allowance
        assert!(worst > 1.0 && (worst - 1.931).abs() < 0.002, "{worst}");
        assert_eq!(judged.rows.iter().filter(|row| row.contains("cell_fall")).count(), 1);
        let without = judge_cell("aged_hold_nominal_held", &fast, None, &measured, &BTreeMap::new(), false).unwrap();
        assert!(without.ratios.is_empty());
    }

    #[test]
    fn a_point_outside_the_domain_or_on_a_line_fails() {
        let on_line = BTreeMap::from([(Point { arc: 0, slew: 100_000, load: 10_500 }, Measured::default())]);
        assert!(judge_cell("x", &constructed(), None, &on_line, &BTreeMap::new(), true).unwrap_err().0.contains("grid line"));
        let outside = BTreeMap::from([(Point { arc: 0, slew: 105_000, load: 150_000 }, Measured::default())]);
        assert!(judge_cell("x", &constructed(), None, &outside, &BTreeMap::new(), true).unwrap_err().0.contains("outside the declared domain"));
    }

    #[test]
    fn signoff_netlists_name_one_corner_of_every_cell() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let mut context = Context::load(root, "kdd_hvt").unwrap();
        let folder = std::env::temp_dir().join(format!("kilodaydrift-netlists-{}", std::process::id()));
        context.build = folder.join("build");
        let held = ["kdd_hvt__inv_1__held0", "kdd_hvt__inv_1__held1", "kdd_hvt__inv_4__held0", "kdd_hvt__inv_4__held1"];
        for cell in held {
            write_text(&context.netlist_path("aged_hold_nominal_held", cell), "* netlist\n").unwrap();
        }
        for cell in ["kdd_hvt__inv_1", "kdd_hvt__inv_4"] {
            write_text(&context.netlist_path("fresh_nominal", cell), "* netlist\n").unwrap();
            write_text(&context.netlist_path("aged_hold_nominal_held", cell), "* a family cell has no netlist at a held corner\n").unwrap();
        }
        let include = |corner: &str, cell: &str| format!(".include \"{}\"\n", context.netlist_path(corner, cell).display());
        let every_variant: String = held.iter().map(|cell| include("aged_hold_nominal_held", cell)).collect();
        let cases = [
            ("good", format!("* The cells of bench unseen\n{every_variant}"), Some("aged_hold_nominal_held")),
            ("fresh", format!("{}{}", include("fresh_nominal", "kdd_hvt__inv_1"), include("fresh_nominal", "kdd_hvt__inv_4")), Some("fresh_nominal")),
            ("one_variant_short", held[..3].iter().map(|cell| include("aged_hold_nominal_held", cell)).collect(), None),
            ("family_cells_at_the_held_corner", format!("{}{}", include("aged_hold_nominal_held", "kdd_hvt__inv_1"), include("aged_hold_nominal_held", "kdd_hvt__inv_4")), None),
            ("one_cell", include("fresh_nominal", "kdd_hvt__inv_1"), None),
            ("two_corners", format!("{}{}", include("fresh_nominal", "kdd_hvt__inv_1"), every_variant), Some("more than one corner")),
            ("garbled", format!("{}R1 a b 1k\n", include("fresh_nominal", "kdd_hvt__inv_1")), Some(":2:")),
            ("foreign", ".include \"/tmp/nokit/inv_1.sp\"\n".to_string(), Some("not a netlist")),
            ("empty", "* nothing\n".to_string(), Some("no netlist")),
        ];
        for (name, text, problem) in cases {
            let path = folder.join(format!("{name}.spice"));
            write_text(&path, &text).unwrap();
            match (name, problem) {
                ("good" | "fresh", Some(corner)) => assert_eq!(netlist_corner(&context, &path).unwrap(), corner, "{name}"),
                (_, None) => assert!(netlist_corner(&context, &path).unwrap_err().0.contains("not of every cell of that corner's library"), "{name}"),
                (_, Some(words)) => assert!(netlist_corner(&context, &path).unwrap_err().0.contains(words), "{name}"),
            }
        }
        assert!(netlist_corner(&context, &folder.join("absent.spice")).is_err());
        std::fs::remove_dir_all(&folder).ok();
    }
}
