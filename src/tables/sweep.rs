use std::path::{Path, PathBuf};
use std::time::Instant;

use sha2::{Digest, Sha256};

use super::{axes, Curve, Flavour, Parts, Quantity, Table};
use crate::spice::raw::Raw;
use crate::{fail, mission::Mission, spice, Result};

pub const TEMPLATES: &str = "templates/devices.sp";
pub const FOLDER: &str = "build/tables";

/// The fine sweeps that give overlap and junction charge by integration, in volts.
pub const FINE_STEP: f64 = 0.001;
const GATE_SPAN: (f64, f64) = (-5.0, 5.0);
const JUNCTION_SPAN: (f64, f64) = (-4.8, 0.4);

/// Every temperature at which a mode of a loaded mission runs, ascending and without repeats.
pub fn temperatures(root: &Path) -> Result<Vec<f64>> {
    let folder = root.join("missions");
    let mut files: Vec<PathBuf> = std::fs::read_dir(&folder)
        .map_err(|problem| crate::error(format!("{}: {problem}", folder.display())))?
        .filter_map(|entry| entry.ok().map(|entry| entry.path()))
        .filter(|path| path.extension().is_some_and(|extension| extension == "toml"))
        .collect();
    files.sort();
    if files.is_empty() {
        fail!("{}: no mission files", folder.display());
    }
    let mut temps = Vec::new();
    for file in &files {
        for mode in Mission::load(file)?.modes {
            if !temps.contains(&mode.temp) {
                temps.push(mode.temp);
            }
        }
    }
    temps.sort_by(f64::total_cmp);
    Ok(temps)
}

/// Every file that ngspice reads for a section of a model library, in the order it reads them:
/// the section's own lines, and each .include and nested .lib, followed down.
pub fn loaded_files(library: &Path, section: &str) -> Result<Vec<PathBuf>> {
    let mut files = Vec::new();
    follow(library, Some(section), &mut files, 0)?;
    Ok(files)
}

fn follow(path: &Path, section: Option<&str>, files: &mut Vec<PathBuf>, depth: usize) -> Result<()> {
    if depth > 16 {
        fail!("{}: includes nest more than 16 deep", path.display());
    }
    let text = crate::read_text(path)?;
    if !files.contains(&path.to_path_buf()) {
        files.push(path.to_path_buf());
    }
    let folder = path.parent().unwrap_or(Path::new("."));
    let mut inside = section.is_none();
    let mut found = section.is_none();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first().map(|word| word.to_ascii_lowercase()) else { continue };
        if let Some(wanted) = section {
            if first == ".lib" && words.len() == 2 && words[1].eq_ignore_ascii_case(wanted) {
                inside = true;
                found = true;
                continue;
            }
            if first == ".endl" {
                inside = false;
                continue;
            }
        }
        if !inside {
            continue;
        }
        let target = |word: &str| folder.join(word.trim_matches('"').trim_matches('\''));
        if (first == ".include" || first == ".inc") && words.len() >= 2 {
            follow(&target(words[1]), None, files, depth + 1)?;
        } else if first == ".lib" && words.len() == 3 {
            follow(&target(words[1]), Some(words[2]), files, depth + 1)?;
        }
    }
    if !found {
        fail!("{}: no section {} in this model library", path.display(), section.unwrap_or(""));
    }
    Ok(())
}

/// One digest over every loaded file's name and content, so that an edit to any model file that the
/// sweep reads gives the table another header.
pub fn models_digest(files: &[PathBuf]) -> Result<String> {
    let mut digest = Sha256::new();
    for file in files {
        let bytes = std::fs::read(file).map_err(|problem| crate::error(format!("{}: {problem}", file.display())))?;
        digest.update(file.display().to_string().as_bytes());
        digest.update([0]);
        digest.update(&bytes);
    }
    Ok(format!("{:x}", digest.finalize()))
}

pub fn instance(flavour: &Flavour) -> String {
    instance_named(flavour, "x1")
}

/// The BSIM4 instance inside a wrapper instance, as ngspice names it for an @ vector.
pub fn instance_named(flavour: &Flavour, wrapper: &str) -> String {
    format!("@m.{wrapper}.xm.m{}", flavour.model())
}

fn nodes_text(nodes: &[f64]) -> String {
    let step = ((nodes[1] - nodes[0]) * 1e6).round() / 1e6;
    format!("{} {} {step}", nodes[0], nodes[nodes.len() - 1])
}

/// The sweep deck: the fine gate and junction sweeps, then one grid of vgs by vds for each body bias
/// and shift, each written to its own raw file.
pub fn deck(root: &Path, flavour: &Flavour, temp: f64) -> Result<String> {
    let header = spice::header("tt", 1.8, temp)?;
    let device = instance(flavour);
    let [vgs, vds, vbs, dvt] = axes(flavour);
    let is_fine = |volts: &f64| super::VDS_FINE.iter().any(|fine| (volts.abs() - fine).abs() < 1e-9);
    let coarse: Vec<f64> = vds.iter().copied().filter(|volts| !is_fine(volts)).collect();
    let fine: Vec<f64> = vds.iter().copied().filter(is_fine).collect();
    let junction = if flavour.pfet { (-JUNCTION_SPAN.1, -JUNCTION_SPAN.0) } else { JUNCTION_SPAN };
    let mut text = format!("* device table sweep of {} at {temp} C\n{header}", flavour.name);
    text += &format!(".include \"{}\"\n.param dvt=0\n", root.join(TEMPLATES).display());
    text += "vg g 0 dc 0\nvd d 0 dc 0\nvb b 0 dc 0\n";
    text += &format!("x1 d g 0 b {} {} dvt={{dvt}}\n", flavour.wrapper(), flavour.geometry());
    text += &format!(".options {}\n", spice::OPTIONS);
    text += ".control\nset filetype=binary\n";
    text += &format!("save v(g) {device}[cgdo] {device}[cgso] {device}[cgbo]\n");
    text += &format!("dc vg {} {} {FINE_STEP}\nwrite gate.raw\n", GATE_SPAN.0, GATE_SPAN.1);
    text += &format!("save v(b) {device}[capbd] {device}[capbs]\n");
    text += &format!("dc vb {} {} {FINE_STEP}\nwrite junction.raw\n", junction.0, junction.1);
    for (shift_index, shift) in dvt.iter().enumerate() {
        text += &format!("alterparam dvt={shift}\nreset\n");
        text += &format!("save v(d) v(g) i(vd) {device}[qg] {device}[qd] {device}[qs] {device}[qb]\n");
        for (body_index, body) in vbs.iter().enumerate() {
            text += &format!("alter vb dc={body}\n");
            text += &format!("dc vg {} vd {}\nwrite grid_{shift_index}_{body_index}.raw\n", nodes_text(&vgs), nodes_text(&coarse));
            text += &format!("dc vg {} vd {}\nwrite fine_{shift_index}_{body_index}.raw\n", nodes_text(&vgs), nodes_text(&fine));
        }
    }
    text += ".endc\n.end\n";
    Ok(text)
}

pub struct Swept {
    pub table: Table,
    pub seconds: f64,
}

/// Sweeps one flavour at one temperature in batch ngspice in `folder`, and builds its table. A
/// failed run stops with its deck and log kept in the folder.
pub fn sweep(root: &Path, flavour: &Flavour, temp: f64, folder: &Path, provenance: &str) -> Result<Swept> {
    let started = Instant::now();
    let _ = std::fs::remove_dir_all(folder);
    let deck = deck(root, flavour, temp)?;
    spice::run(folder, &deck).map_err(|problem| crate::error(format!("{} at {temp} C: {problem}", flavour.name)))?;
    let seconds = started.elapsed().as_secs_f64();
    let table = assemble(flavour, temp, folder, provenance).map_err(|problem| crate::error(format!("{} at {temp} C: {problem}; deck and log are kept in {}", flavour.name, folder.display())))?;
    for entry in std::fs::read_dir(folder).map_err(|problem| crate::error(format!("{}: {problem}", folder.display())))?.flatten() {
        if entry.path().extension().is_some_and(|extension| extension == "raw") {
            let _ = std::fs::remove_file(entry.path());
        }
    }
    Ok(Swept { table, seconds })
}

fn assemble(flavour: &Flavour, temp: f64, folder: &Path, provenance: &str) -> Result<Table> {
    let device = instance(flavour);
    let sign = flavour.sign();
    let axes = axes(flavour);
    let [vgs, vds, vbs, dvt] = &axes;

    // overlap and junction charge
    let gate = Raw::load(&folder.join("gate.raw"))?;
    let gate_volts = gate.column("v(g)")?;
    let gate_drain = Curve::integrate(&gate_volts, &gate.column(&format!("{device}[cgdo]"))?, "cgdo")?;
    let gate_source = Curve::integrate(&gate_volts, &gate.column(&format!("{device}[cgso]"))?, "cgso")?;
    let body_overlap = gate.column(&format!("{device}[cgbo]"))?;
    let cgbo = body_overlap[0];
    if body_overlap.iter().any(|value| (value - cgbo).abs() > 1e-6 * cgbo.abs().max(1e-21)) {
        fail!("cgbo varies with the gate voltage, and the table takes it as a constant");
    }
    let junction = Raw::load(&folder.join("junction.raw"))?;
    let body_volts = junction.column("v(b)")?;
    let body_drain = Curve::integrate(&body_volts, &junction.column(&format!("{device}[capbd]"))?, "capbd")?;
    let body_source = Curve::integrate(&body_volts, &junction.column(&format!("{device}[capbs]"))?, "capbs")?;

    // a reversed device is read with drain and source exchanged, which holds for a symmetric one only
    for (drain, source, name) in [(&gate_drain, &gate_source, "overlap"), (&body_drain, &body_source, "junction")] {
        let largest = drain.capacitance.iter().fold(0.0_f64, |held, value| held.max(value.abs()));
        if drain.capacitance.iter().zip(&source.capacitance).any(|(one, other)| (one - other).abs() > 1e-6 * largest) {
            fail!("the drain and source {name} capacitances differ, so the device is not symmetric and drain and source may not be exchanged");
        }
    }
    let parts = Parts { gate_drain, gate_source, cgbo, body_drain, body_source };

    let points = vgs.len() * vds.len() * vbs.len() * dvt.len();
    let library = spice::model_library()?;
    let files = loaded_files(&library, "tt")?;
    let models = format!("{} section tt, {} files", library.display(), files.len());
    let mut table = Table { flavour: *flavour, temp, models, models_sha256: models_digest(&files)?, provenance: provenance.to_string(), axes: axes.clone(), values: vec![0.0; points * Quantity::ALL.len()], parts };
    let mut filled = vec![false; points];
    for shift_index in 0..dvt.len() {
        for body_index in 0..vbs.len() {
            for name in [format!("grid_{shift_index}_{body_index}.raw"), format!("fine_{shift_index}_{body_index}.raw")] {
                let raw = Raw::load(&folder.join(&name))?;
                if raw.points % vgs.len() != 0 {
                    fail!("{name} holds {} points, not a whole number of vgs sweeps of {}", raw.points, vgs.len());
                }
                let gates = raw.column("v(g)")?;
                let drains = raw.column("v(d)")?;
                let current = raw.column("i(vd)")?;
                let intrinsic: Vec<Vec<f64>> = ["qg", "qd", "qs", "qb"].iter().map(|charge| raw.column(&format!("{device}[{charge}]"))).collect::<Result<_>>()?;
                for point in 0..raw.points {
                    let gate_index = point % vgs.len();
                    let (vg, vd) = (gates[point], drains[point]);
                    let Some(drain_index) = vds.iter().position(|node| (node - vd).abs() < 1e-9) else {
                        fail!("{name} point {point} is at vd {vd} V, which is not a node of the vds axis");
                    };
                    if (vg - vgs[gate_index]).abs() > 1e-9 {
                        fail!("{name} point {point} is at vg {vg} V, where the grid has {}", vgs[gate_index]);
                    }

                    // BSIM4 gives a pfet's intrinsic charges in the nfet's sense
                    let grid = [-current[point], sign * intrinsic[0][point], sign * intrinsic[1][point], sign * intrinsic[2][point], sign * intrinsic[3][point]];
                    for (quantity, value) in Quantity::ALL.iter().zip(grid) {
                        if !value.is_finite() {
                            fail!("{name}: {} is {value} at vgs {vg}, vds {vd}", quantity.name());
                        }
                        let index = table.index(*quantity, [gate_index, drain_index, body_index, shift_index]);
                        table.values[index] = value;
                    }
                    filled[table.index(Quantity::Id, [gate_index, drain_index, body_index, shift_index])] = true;
                }
            }
        }
    }
    if let Some(missing) = filled.iter().position(|done| !done) {
        fail!("grid point {missing} of {points} was not swept");
    }
    Ok(table)
}

pub struct Built {
    pub flavour: Flavour,
    pub temp: f64,
    pub path: PathBuf,
    pub seconds: f64,
    pub bytes: usize,
}

/// Sweeps every named flavour at every mode temperature, one ngspice process per flavour and
/// temperature, each in its own run folder, and writes the tables under build/tables.
pub fn build(root: &Path, flavours: &[Flavour], provenance: &str, workers: usize) -> Result<Vec<Built>> {
    let temps = temperatures(root)?;
    let jobs: Vec<(Flavour, f64)> = flavours.iter().flat_map(|flavour| temps.iter().map(move |temp| (*flavour, *temp))).collect();
    let folder = root.join(FOLDER);
    let results = crate::jobs::run_all("device tables", &jobs, workers, |(flavour, temp)| {
        let run_folder = folder.join("run").join(format!("{}__{temp}C", flavour.name));
        let swept = sweep(root, flavour, *temp, &run_folder, provenance)?;
        super::check::shift_direction(&swept.table).map_err(|problem| crate::error(format!("{problem}; deck and log are kept in {}", run_folder.display())))?;
        let held = super::check::shift_identity(&swept.table)?;
        if held.worst > super::check::SHIFT_IDENTITY_LIMIT {
            fail!("{}: a shift slice stands {:.2e} from the fresh slice moved by the shift, at {}; deck and log are kept in {}", swept.table.describe(), held.worst, held.at, run_folder.display());
        }
        let path = Table::path(&folder, flavour, *temp);
        swept.table.write(&path)?;
        Ok(Built { flavour: *flavour, temp: *temp, path, seconds: swept.seconds, bytes: swept.table.values.len() * 8 })
    });
    let mut built = Vec::new();
    let mut problems = Vec::new();
    for result in results {
        match result {
            Ok(one) => built.push(one),
            Err(problem) => problems.push(problem.0),
        }
    }
    if !problems.is_empty() {
        fail!("{} of {} sweeps failed:\n{}", problems.len(), jobs.len(), problems.join("\n"));
    }
    Ok(built)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_curve_integrates_from_zero_and_reads_its_capacitance_as_the_slope() {
        // C = 1 fF + 0.5 fF/V * v from -0.003 V to 0.004 V: Q(v) = 1e-15 v + 0.25e-15 v^2
        let volts: Vec<f64> = (-3..=4).map(|step| step as f64 * FINE_STEP).collect();
        let capacitance: Vec<f64> = volts.iter().map(|volt| 1e-15 + 0.5e-15 * volt).collect();
        let curve = Curve::integrate(&volts, &capacitance, "test").unwrap();
        assert_eq!(curve.at(0.0).unwrap(), (0.0, 1e-15));
        for volt in [-0.003, 0.0015, 0.004] {
            let (charge, slope) = curve.at(volt).unwrap();
            assert!((charge - (1e-15 * volt + 0.25e-15 * volt * volt)).abs() < 1e-24, "{volt}");
            assert!((slope - (1e-15 + 0.5e-15 * volt)).abs() < 1e-24, "{volt}");
        }
        assert!(curve.at(0.0041).is_none());
        assert!(curve.at(-0.0031).is_none());
        assert_eq!(Curve::zero().at(7.0), Some((0.0, 0.0)));
    }

    #[test]
    fn a_fine_sweep_off_its_step_or_without_zero_is_refused() {
        assert!(Curve::integrate(&[0.0, 0.001, 0.0025], &[1.0, 1.0, 1.0], "gate").unwrap_err().0.contains("point 2"));
        assert!(Curve::integrate(&[0.001, 0.002], &[1.0, 1.0], "body").unwrap_err().0.contains("does not pass 0 V"));
        assert!(Curve::integrate(&[0.0, 0.001], &[1.0], "body").is_err());
    }
}
