use std::collections::BTreeMap;
use std::io::Write;
use std::path::Path;

use crate::cells::Cell;
use crate::liberty::kit::KitHeader;
use crate::Result;

use super::deck;
use super::measure::{self, Measured, Point};
use super::session::Session;

/// One cell's testbench in one ngspice process. A corner is entered by altering the gate sources,
/// and a point by altering the input sources and the load, so the circuit and its models load once.
/// Every finished point is appended to points.csv in the run folder as soon as it is read.
pub struct Simulator<'a> {
    session: Session,
    cell: &'a Cell,
    kit: &'a KitHeader,
    vdd: f64,
    corner: String,
    leakage: BTreeMap<String, Vec<f64>>,
    points: std::fs::File,
    pub simulated: usize, // points, each two transients
}

impl<'a> Simulator<'a> {
    /// `name` heads every error, for example "kdd_hvt__inv_1 in mode nominal".
    pub fn start(name: &str, folder: &Path, cell: &'a Cell, kit: &'a KitHeader, vdd: f64, header: &str, netlist: &Path) -> Result<Simulator<'a>> {
        std::fs::create_dir_all(folder).map_err(|problem| crate::error(format!("{}: {problem}", folder.display())))?;
        if !netlist.is_file() {
            crate::fail!("{name}: the netlist {} is missing", netlist.display());
        }
        let mut points = std::fs::File::create(folder.join("points.csv")).map_err(|problem| crate::error(format!("{}: {problem}", folder.join("points.csv").display())))?;
        writeln!(points, "corner,arc,slew_fs,load_af,rise_delay,rise_transition,rise_input_charge,rise_energy,fall_delay,fall_transition,fall_input_charge,fall_energy,input_rising_charge,input_falling_charge")
            .map_err(|problem| crate::error(format!("{}: {problem}", folder.join("points.csv").display())))?;
        let session = Session::start(name, folder, &deck::circuit(&format!("kilodaydrift characterise {name}"), cell, header, netlist))?;
        Ok(Simulator { session, cell, kit, vdd, corner: String::new(), leakage: BTreeMap::new(), points, simulated: 0 })
    }

    /// Enters a corner: with `shifts`, every device's gate source takes its shift, and without, the
    /// loaded netlist stands as it is. The leakage of every input state is measured on first entry.
    pub fn enter(&mut self, corner: &str, shifts: Option<&BTreeMap<String, f64>>) -> Result<Vec<f64>> {
        self.corner = corner.to_string();
        if let Some(shifts) = shifts {
            for (device, volts) in shifts {
                crate::bti::check_shift(*volts, &format!("{} device {device} at {corner}", self.cell.name))?;
            }
            self.session.run(&deck::shift_commands(shifts))?;
        }
        if let Some(known) = self.leakage.get(corner) {
            return Ok(known.clone());
        }
        let mut found = Vec::new();
        for (index, state) in self.cell.states().iter().enumerate() {
            let output = self.session.run(&deck::leakage_commands(self.cell, self.vdd, state, index))?;
            found.push(measure::leakage(&output, index).map_err(|problem| self.failed(&format!("input state {index}"), &problem.0))?);
        }
        self.leakage.insert(corner.to_string(), found.clone());
        Ok(found)
    }

    /// One point at the corner last entered, with the largest step of the step rule divided by
    /// `divisor` (1 in characterisation).
    pub fn measure(&mut self, point: &Point, divisor: f64) -> Result<Measured> {
        let Some(leakage) = self.leakage.get(&self.corner).cloned() else {
            crate::fail!("{}: no corner was entered before point {point:?}", self.cell.name);
        };
        let arcs = self.cell.arcs();
        let Some(arc) = arcs.get(point.arc) else {
            crate::fail!("{} has no arc {}", self.cell.name, point.arc);
        };
        let output = self.session.run(&deck::point_commands(self.cell, self.vdd, self.kit, arc, point, divisor))?;
        self.simulated += 1;
        let found = measure::point(&output, arc, point.load as f64 * 1e-18, self.vdd, self.kit, &leakage)
            .map_err(|problem| self.failed(&format!("arc {} at {} fs and {} aF", point.arc, point.slew, point.load), &problem.0))?;
        let (rise, fall) = (found.rise, found.fall);
        writeln!(
            self.points,
            "{},{},{},{},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e},{:e}",
            self.corner, point.arc, point.slew, point.load, rise.delay, rise.transition, rise.input_charge, rise.energy, fall.delay, fall.transition, fall.input_charge, fall.energy, found.input_rising_charge, found.input_falling_charge
        )
        .map_err(|problem| self.failed("points.csv", &problem.to_string()))?;
        Ok(found)
    }

    /// Every point at one corner, entered first.
    pub fn run(&mut self, corner: &str, shifts: Option<&BTreeMap<String, f64>>, points: &[Point]) -> Result<(BTreeMap<Point, Measured>, Vec<f64>)> {
        let leakage = self.enter(corner, shifts)?;
        let mut found = BTreeMap::new();
        for point in points {
            found.insert(*point, self.measure(point, 1.0)?);
        }
        Ok((found, leakage))
    }

    fn failed(&self, what: &str, problem: &str) -> crate::Error {
        crate::error(format!("{} at {}, {what}: {problem}; its log is {}", self.session.name(), self.corner, self.session.log_path().display()))
    }

    pub fn pid(&self) -> u32 {
        self.session.pid()
    }

    pub fn load_seconds(&self) -> f64 {
        self.session.load_seconds
    }

    pub fn seconds(&self) -> f64 {
        self.session.seconds()
    }
}
