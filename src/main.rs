use std::path::Path;
use std::process::ExitCode;

use kilodaydrift::corners;
use kilodaydrift::liberty::characterise;
use kilodaydrift::flow::{self, Context};
use kilodaydrift::{fail, jobs, verify, write_text, Result};

const USAGE: &str = "usage:
  kilodaydrift run                                   netlists and libraries of every built corner, with reports
  kilodaydrift characterise [--family F] [--corners A,B] [--keep]
  kilodaydrift bti shifts [--family F]               each device's shift at every built aged corner
  kilodaydrift unseen [--family F] [--seed N] [--count K]
  kilodaydrift verify unseen [--family F] [--corner C]   libraries against ngspice at the unseen points
Workers default to the number of cores; KILODAYDRIFT_JOBS sets them.";

const DEFAULT_SEED: u64 = 20261219;

struct Options {
    words: Vec<String>,
    family: String,
    corners: Option<Vec<String>>,
    corner: Option<String>,
    seed: u64,
    count: usize,
    keep: bool,
}

fn options(arguments: &[String]) -> Result<Options> {
    let mut found = Options { words: Vec::new(), family: "kdd_hvt".into(), corners: None, corner: None, seed: DEFAULT_SEED, count: 16, keep: false };
    let mut index = 0;
    while index < arguments.len() {
        let word = &arguments[index];
        let mut value = || -> Result<String> {
            index += 1;
            match arguments.get(index) {
                Some(value) => Ok(value.clone()),
                None => fail!("{word} needs a value"),
            }
        };
        match word.as_str() {
            "--family" => found.family = value()?,
            "--corners" => found.corners = Some(value()?.split(',').map(str::to_string).collect()),
            "--corner" => found.corner = Some(value()?),
            "--seed" => found.seed = value()?.parse().map_err(|_| kilodaydrift::error("--seed takes a whole number"))?,
            "--count" => found.count = value()?.parse().map_err(|_| kilodaydrift::error("--count takes a whole number"))?,
            "--keep" => found.keep = true,
            other if other.starts_with("--") => fail!("unknown option {other}\n{USAGE}"),
            other => found.words.push(other.to_string()),
        }
        index += 1;
    }
    Ok(found)
}

fn characterise(root: &Path, options: &Options) -> Result<()> {
    let context = Context::load(root, &options.family)?;
    let names = options.corners.clone().unwrap_or_else(|| corners::BUILT.iter().map(|name| name.to_string()).collect());
    let started = std::time::Instant::now();
    let done = flow::characterise(&context, &names, jobs::workers(), options.keep)?;
    let seconds = started.elapsed().as_secs_f64();

    let mut report = format!("# Characterisation of {}\n\n{}\n\n", context.family, context.params.provenance());
    report += &format!("Corners {} on {} workers took {seconds:.0} s.\n\n", names.join(", "), jobs::workers());
    report += "| mode | rounds | points simulated | ngspice processes | process seconds |\n|---|---|---|---|---|\n";
    for (mode, group) in done.modes.iter().zip(done.corners.chunk_by(|a, b| a.mode == b.mode)) {
        report += &format!("| {} | {} | {} | {} | {:.0} |\n", group[0].mode, mode.rounds, mode.simulated_points, mode.processes, mode.process_seconds);
    }
    report += "\n| corner | cell | worst centre delay or slew ratio | worst centre shift error (points) |\n|---|---|---|---|\n";
    for mode in &done.modes {
        for ((corner, cell), (ratio, shift)) in &mode.worst_centre {
            report += &format!("| {corner} | {cell} | {ratio:.3} | {shift:.3} |\n");
        }
    }
    report += "\n| aged corner | cell | least rise shift on the grid | least fall shift on the grid |\n|---|---|---|---|\n";
    for (mode, group) in done.modes.iter().zip(done.corners.chunk_by(|a, b| a.mode == b.mode)) {
        for corner in group.iter().filter(|corner| corner.is_aged()) {
            for cell in &context.cells {
                let aged = characterise::lib_cell(cell, corner, mode)?;
                let fresh = characterise::lib_cell(cell, &group[0], mode)?;
                let least = |pick: &dyn Fn(&kilodaydrift::liberty::TimingArc) -> &kilodaydrift::liberty::Table| -> Result<f64> {
                    let shifts = aged.arcs.iter().zip(&fresh.arcs).flat_map(|(old, new)| {
                        pick(old).values.iter().flatten().zip(pick(new).values.iter().flatten()).map(|(a, f)| 100.0 * (a - f) / f.abs()).collect::<Vec<_>>()
                    });
                    Ok(kilodaydrift::least(shifts)?.unwrap_or(f64::NAN))
                };
                report += &format!("| {} | {} | {:+.2}% | {:+.2}% |\n", corner.name, cell.name, least(&|arc| &arc.cell_rise)?, least(&|arc| &arc.cell_fall)?);
            }
        }
    }
    let misses: Vec<_> = done.modes.iter().flat_map(|mode| mode.misses.iter()).collect();
    if !misses.is_empty() {
        report += "\n| corner | cell | figure | check | slew (ps) | load (fF) | error |\n|---|---|---|---|---|---|---|\n";
        for miss in misses {
            report += &format!(
                "| {} | {} | {} | {} | {:.1} | {:.2} | {:.3} |\n",
                miss.corner,
                miss.cell,
                miss.figure.name(),
                if miss.shift { "shift, points" } else { "ratio" },
                miss.slew as f64 * 1e-3,
                miss.load as f64 * 1e-3,
                miss.error
            );
        }
    }
    report += "\n| mode | cell | input slew axis (ps) | load axis (fF) |\n|---|---|---|---|\n";
    for (mode, group) in done.modes.iter().zip(done.corners.chunk_by(|a, b| a.mode == b.mode)) {
        for (cell, axes) in &mode.axes {
            let slews: Vec<String> = axes.slews.iter().map(|slew| format!("{:.1}", *slew as f64 * 1e-3)).collect();
            let loads: Vec<String> = axes.loads.iter().map(|load| format!("{:.2}", *load as f64 * 1e-3)).collect();
            report += &format!("| {} | {cell} | {} | {} |\n", group[0].mode, slews.join(" "), loads.join(" "));
        }
    }
    if !done.left_out.is_empty() {
        report += "\nLeft out of the written libraries, with their measured error:\n\n";
        for row in &done.left_out {
            report += &format!("    {row}\n");
        }
    }
    write_text(&root.join("build/reports").join(format!("characterise_{}.md", context.family)), &report)?;
    print!("{report}");
    for path in &done.libraries {
        println!("wrote {}", path.display());
    }
    Ok(())
}

fn shifts(root: &Path, options: &Options) -> Result<()> {
    let context = Context::load(root, &options.family)?;
    println!("# {}", context.params.provenance());
    println!("corner,cell,device,kind,shift_mv");
    let mut aged = Vec::new();
    for name in corners::BUILT {
        let corner = corners::corner(root, name)?;
        if corner.is_envelope() {
            for state in 0..context.held_states()? {
                aged.push(corners::corner(root, &corners::held_name(name, state))?);
            }
        } else if corner.is_aged() {
            aged.push(corner);
        }
    }
    for corner in &aged {
        let name = &corner.name;
        for cell in &context.cells {
            let values = context.shifts(cell, corner)?;
            for device in &cell.devices {
                println!("{name},{},{},{},{:.3}", cell.name, device.instance, device.kind.mechanism_name(), values[&device.instance] * 1e3);
            }
        }
    }
    Ok(())
}

fn main_inner(arguments: &[String]) -> Result<()> {
    let root = std::env::current_dir().map_err(|problem| kilodaydrift::error(problem.to_string()))?;
    let options = options(arguments)?;
    let words: Vec<&str> = options.words.iter().map(String::as_str).collect();
    match words.as_slice() {
        ["run"] | ["characterise"] => characterise(&root, &options),
        ["bti", "shifts"] => shifts(&root, &options),
        ["unseen"] => {
            let points = verify::draw_points(options.seed, options.count);
            let path = verify::points_path(&root, &options.family);
            write_text(&path, &verify::points_text(options.seed, &points))?;
            println!("wrote {} points from seed {} to {}", points.len(), options.seed, path.display());
            Ok(())
        }
        ["verify", "unseen"] => {
            let context = Context::load(&root, &options.family)?;
            let bench = verify::Bench::from_environment(&root, options.corner.as_deref())?;
            let outcome = verify::shift_unseen(&context, &bench)?;
            let table = verify::write_rows(&bench, "unseen.csv", &outcome.rows)?;
            println!("* every point is in {}", table.display());
            println!("delay_error_ratio = {:.4}", outcome.delay_ratio);
            match outcome.shift_points {
                Some(points) => {
                    println!("shift_error_pt = {points:.4}");
                    match outcome.relative_points {
                        Some(relative) if relative.is_finite() => println!("relative_shift_error_pt = {relative:.4}"),
                        _ => println!("* the relative shift is infinite where a fresh delay is zero"),
                    }
                }
                None => println!("* no aged library of this mode is built, so no shift is compared"),
            }
            match outcome.held_ratio {
                Some(ratio) => println!("held_state_ratio = {ratio:.4}"),
                None => println!("* no library here is the envelope of held states"),
            }
            Ok(())
        }
        _ => fail!("{USAGE}"),
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    match main_inner(&arguments) {
        Ok(()) => ExitCode::SUCCESS,
        Err(problem) => {
            eprintln!("kilodaydrift: {problem}");
            ExitCode::FAILURE
        }
    }
}
