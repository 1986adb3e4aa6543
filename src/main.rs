use std::path::Path;
use std::process::ExitCode;

use kilodaydrift::bti;
use kilodaydrift::corners;
use kilodaydrift::characterise;
use kilodaydrift::flow::{self, Context};
use kilodaydrift::{fail, jobs, verify, write_text, Result};

const USAGE: &str = "usage:
  kilodaydrift run                                   netlists and libraries of every built corner, with reports
  kilodaydrift characterise [--family F] [--corners A,B] [--config NAME] [--keep]
                                                     NAME keys the pending rows of cells left out (default: the family)
  kilodaydrift bti shifts [--family F]               each device's shift at every built aged corner
  kilodaydrift bti cycles [--years Y] [--clock-hz F] [--activity A]
                                                     the cycle count, by default of the paper's case
  kilodaydrift bti trace FILE [--duty D] [--held relaxed] [--times N] [--out PREFIX]
                                                     NBTI and PBTI shifts over a CSV trace or a mission,
                                                     as CSV on standard output and in PREFIX.csv, and
                                                     as a plot in PREFIX.svg
  kilodaydrift bti missions                          the shipped missions' shifts beside DC stress
  kilodaydrift bti bench                             timings of the sums on one core
  kilodaydrift unseen [--family F] --mode M [--seed N] [--count K]
                                                     draws the unseen points inside the built domain of mode M
  kilodaydrift verify unseen [--family F] [--corner C] [--seed N --count K]
                                                     an aged corner's library against ngspice at the unseen
                                                     points, in shift and, for a bound, in delay; with
                                                     --seed, at a fresh draw, as a score
  kilodaydrift verify golden                         the tool's aged delays and shifts on the golden cases
                                                     against their reference decks
  kilodaydrift netlists [--family F] --corners A,B   writes the cell netlists of those corners alone
  kilodaydrift golden write                          writes the golden reference decks with the
                                                     pulse-by-pulse routine
  kilodaydrift tables [--flavours A,B]               device tables of those flavours (default: every one)
                                                     at each mode temperature, under build/tables
  kilodaydrift tables points                         writes the fixed playback points of both modes
  kilodaydrift verify tables [--flavours A,B] [--corner C]
                                                     the tables against ngspice at a fresh corner: shift
                                                     identity, charge check, table3D and lookup playback
  kilodaydrift pending check                         the classes of signoff/pending's keys
Workers default to the number of cores; KILODAYDRIFT_JOBS sets them.";

const DEFAULT_SEED: u64 = 20261219;

struct Options {
    words: Vec<String>,
    family: String,
    corners: Option<Vec<String>>,
    corner: Option<String>,
    mode: Option<String>,
    config: Option<String>,
    seed: u64,
    seed_given: bool,
    count: usize,
    keep: bool,
    numbers: std::collections::BTreeMap<String, f64>,
    held: bool,
    out: Option<String>,
    flavours: Option<Vec<String>>,
}

fn options(arguments: &[String]) -> Result<Options> {
    let mut found = Options { words: Vec::new(), family: "kdd_hvt".into(), corners: None, corner: None, mode: None, config: None, seed: DEFAULT_SEED, seed_given: false, count: 16, keep: false, numbers: Default::default(), held: true, out: None, flavours: None };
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
            "--mode" => found.mode = Some(value()?),
            "--config" => found.config = Some(value()?),
            "--seed" => {
                found.seed = value()?.parse().map_err(|_| kilodaydrift::error("--seed takes a whole number"))?;
                found.seed_given = true;
            }
            "--count" => found.count = value()?.parse().map_err(|_| kilodaydrift::error("--count takes a whole number"))?,
            "--keep" => found.keep = true,
            "--duty" | "--years" | "--clock-hz" | "--activity" | "--times" => {
                let text = value()?;
                let Ok(number) = text.parse::<f64>() else {
                    fail!("{word} takes a number, and '{text}' is not one");
                };
                found.numbers.insert(word.trim_start_matches('-').to_string(), number);
            }
            "--held" => {
                found.held = match value()?.as_str() {
                    "stressed" => true,
                    "relaxed" => false,
                    other => fail!("--held takes stressed or relaxed, and '{other}' is neither"),
                }
            }
            "--out" => found.out = Some(value()?),
            "--flavours" => found.flavours = Some(value()?.split(',').map(str::to_string).collect()),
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
    let run = flow::Run::new(jobs::workers(), options.keep, options.config.as_deref().unwrap_or(&options.family));
    let done = flow::characterise(&context, &names, &run)?;
    let seconds = started.elapsed().as_secs_f64();

    let mut report = format!("# Characterisation of {}\n\n{}\n\n", context.family, context.params.provenance());
    report += &format!("Corners {} on {} workers took {seconds:.0} s.\n\n", names.join(", "), jobs::workers());
    report += "| mode | cell | rounds | points simulated (two transients each) | process seconds | of which loading the circuit |\n|---|---|---|---|---|---|\n";
    let (mut process_seconds, mut load_seconds, mut group_corners, mut processes) = (0.0, 0.0, 0, 0);
    for (mode, group) in done.modes.iter().zip(done.corners.chunk_by(|a, b| a.mode == b.mode)) {
        for cell in &context.cells {
            let points: usize = mode.round_points.iter().filter(|((name, _), _)| *name == cell.name).map(|(_, count)| count).sum();
            let rounds = mode.rounds.get(&cell.name).copied().unwrap_or(0);
            report += &format!("| {} | {} | {rounds} | {points} | | |\n", group[0].mode, cell.name);
            group_corners += cell.arcs().len() * group.iter().filter(|corner| !corner.is_bound()).count();
        }
        report += &format!("| {} | every cell | | {} | {:.0} | {:.0} |\n", group[0].mode, mode.simulated_points, mode.process_seconds, mode.load_seconds);
        process_seconds += mode.process_seconds;
        load_seconds += mode.load_seconds;
        processes += mode.processes;
    }
    report += &format!(
        "\nOne ngspice process per cell and mode ({processes} in all): loading the circuit and its models took {load_seconds:.0} of {process_seconds:.0} process seconds ({:.1}%), and one timing group at one simulated corner took {:.1} core seconds.\n",
        100.0 * load_seconds / process_seconds,
        process_seconds / group_corners as f64
    );
    report += "\n| corner | cell | worst centre delay or slew ratio | worst centre shift error (points) |\n|---|---|---|---|\n";
    for mode in &done.modes {
        for ((corner, cell), (ratio, shift)) in &mode.worst_centre {
            report += &format!("| {corner} | {cell} | {ratio:.3} | {shift:.3} |\n");
        }
    }
    report += "\n| aged corner | cell | least rise shift on the grid | least fall shift on the grid |\n|---|---|---|---|\n";
    for (mode, group) in done.modes.iter().zip(done.corners.chunk_by(|a, b| a.mode == b.mode)) {
        for corner in group.iter().filter(|corner| corner.is_aged()) {
            for cell in context.cells.iter().filter(|cell| !mode.no_domain.contains_key(&cell.name)) {
                let aged = characterise::lib_cell(cell, corner, mode)?;
                let fresh = characterise::lib_cell(cell, &group[0], mode)?;
                let least = |pick: &dyn Fn(&kilodaydrift::liberty::TimingArc) -> &kilodaydrift::liberty::Table| -> Result<f64> {
                    let shifts = aged.arcs.iter().zip(&fresh.arcs).flat_map(|(aged_arc, fresh_arc)| {
                        pick(aged_arc).values.iter().flatten().zip(pick(fresh_arc).values.iter().flatten()).map(|(a, f)| 100.0 * (a - f) / f.abs()).collect::<Vec<_>>()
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
    report += "\nDeclared domain of each cell, shared by every corner of its mode, with the measured reason for each limit:\n\n";
    report += "| mode | cell | limit | value | reason |\n|---|---|---|---|---|\n";
    for (mode, group) in done.modes.iter().zip(done.corners.chunk_by(|a, b| a.mode == b.mode)) {
        let kit = kilodaydrift::liberty::kit::KitHeader::nearest(&group[0].process, group[0].vdd, group[0].temp)?;
        let kit_words = match kit.default_max_transition {
            Some(seconds) => format!("; the kit's default_max_transition is {:.1} ps", seconds * 1e12),
            None => "; the kit file gives no default_max_transition".to_string(),
        };
        for (cell, domain) in &mode.domains {
            report += &format!("| {} | {cell} | max_transition | {:.1} ps | {}{kit_words} |\n", group[0].mode, domain.max_transition.value as f64 * 1e-3, domain.max_transition.reason);
            report += &format!("| {} | {cell} | min_capacitance | {:.2} fF | {} |\n", group[0].mode, domain.min_capacitance.value as f64 * 1e-3, domain.min_capacitance.reason);
            report += &format!("| {} | {cell} | max_capacitance | {:.2} fF | {} |\n", group[0].mode, domain.max_capacitance.value as f64 * 1e-3, domain.max_capacitance.reason);
        }
        for (cell, reason) in &mode.no_domain {
            report += &format!("| {} | {cell} | none | | {reason} |\n", group[0].mode);
        }
    }
    report += "\nAxis points added by refinement, each with the grid-cell centres that missed in the interval it splits (none for a capacitance limit put on the axis):\n\n";
    report += "| mode | cell | round | axis | point | misses | worst miss |\n|---|---|---|---|---|---|---|\n";
    for (mode, group) in done.modes.iter().zip(done.corners.chunk_by(|a, b| a.mode == b.mode)) {
        for added in &mode.added {
            let (axis, value) = if added.slew_axis { ("slew", format!("{:.1} ps", added.value as f64 * 1e-3)) } else { ("load", format!("{:.2} fF", added.value as f64 * 1e-3)) };
            let worst = added.misses.iter().max_by(|a, b| a.error.total_cmp(&b.error)).map(|miss| {
                format!("{} {} at {}, {:.3}{} at {:.1} ps and {:.2} fF", miss.figure.name(), if miss.shift { "shift" } else { "ratio" }, miss.corner, miss.error, if miss.shift { " point" } else { "" }, miss.slew as f64 * 1e-3, miss.load as f64 * 1e-3)
            });
            report += &format!("| {} | {} | {} | {axis} | {value} | {} | {} |\n", group[0].mode, added.cell, added.round + 1, added.misses.len(), worst.unwrap_or_else(|| "capacitance limit".into()));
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
    let bounds: Vec<&str> = done.corners.iter().filter(|corner| corner.is_bound()).map(|corner| corner.name.as_str()).collect();
    if !bounds.is_empty() {
        report += &format!(
            "\n{} take each table entry from the held states (the fastest-of also from fresh) and bound a cell whose held state is unknown. Timed paths never read them, because a path held in one input vector gives each instance the cell of its own held state.\n",
            bounds.join(" and ")
        );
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
    println!("corner,cell,device,kind,shift_mv,at_s,ramp_segments");
    let mut aged = Vec::new();
    for name in corners::BUILT {
        let corner = corners::corner(root, name)?;
        if corner.bound == Some(corners::Bound::Slowest) {
            aged.extend(context.held_corners(&corner)?);
        } else if corner.is_aged() && !corner.is_bound() {
            aged.push(corner);
        }
    }
    for corner in &aged {
        let name = &corner.name;
        for cell in &context.cells {
            let values = context.mode_shifts(cell, corner)?;
            for device in &cell.devices {
                let shift = &values[&device.instance];
                println!("{name},{},{},{},{:.3},{:.6e},{}", cell.name, device.instance, device.kind.mechanism_name(), shift.volts * 1e3, shift.seconds, shift.ramp_segments);
            }
        }
    }
    Ok(())
}

/// The domain that every cell of a mode shares, from the built fresh library of the mode.
fn mode_region(context: &Context, mode: &str) -> Result<verify::Region> {
    let fresh = corners::corner(&context.root, &format!("fresh_{mode}"))?;
    let library = kilodaydrift::liberty::reader::read(&context.library_path(&fresh.name))?;
    let drives = context.cells.iter().map(|cell| (cell.name.clone(), cell.drive)).collect();
    verify::Region::of_library(&library, &drives)
}

const CAPACITANCE_KEY: &str = "kdd:part:charge_small_signal";

/// The device tables of the chosen flavours against ngspice at one corner: the shift identity, the
/// charge check and the playback at the corner's mode points.
fn verify_tables(root: &Path, options: &Options) -> Result<()> {
    use kilodaydrift::tables::{check, playback, Table};
    let bench = verify::Bench::from_environment(root, options.corner.as_deref())?;
    let flavours = chosen_flavours(options)?;
    let points = playback::load_points(&playback::points_path(root, &bench.corner.mode))?;
    let mut table3d_pct: f64 = 0.0;
    let mut lookup_pct: f64 = 0.0;
    let mut relative_pct: f64 = 0.0;
    let mut charge_pct: f64 = 0.0;
    let mut small_signal_pct: f64 = 0.0;
    let mut identity: f64 = 0.0;
    let mut rows = Vec::new();
    println!("* corner {} ({} V, {} C), {} playback points of the {} mode", bench.corner.name, bench.corner.vdd, bench.corner.temp, points.len(), bench.corner.mode);
    println!("* flavour, on-current at 0 / 60 / 45 mV (uA), worst table3D point, worst lookup point, worst charge derivative");
    for flavour in &flavours {
        let path = Table::path(&root.join(kilodaydrift::tables::sweep::FOLDER), flavour, bench.corner.temp);
        if !path.is_file() {
            fail!("{}: no table of {} at {} C; kilodaydrift tables --flavours {} writes it", path.display(), flavour.name, bench.corner.temp, flavour.name);
        }
        let table = Table::load(&path)?;
        let folder = bench.folder.join(flavour.name);
        let held = check::shift_identity(&table)?;
        let charges = check::charge_check(root, &table, &bench.header, &folder.join("charge"))?;
        let played = playback::run(root, &table, &bench.header, bench.corner.vdd, &points, &folder.join("playback"))?;
        let by_charge = check::worst(&charges.charges)?;
        let by_small_signal = check::worst(&charges.small_signal)?;
        let on: Vec<String> = played.on_currents.iter().map(|current| format!("{:.1}", current * 1e6)).collect();
        println!(
            "* {}: on {}; table3D {:.3}% at {} ({}); lookup {:.3}% at {} ({}), {:.2}% of its own current at {} ({}); {} {:.2}% of its own capacitance at {} against the charges' derivatives, {} {:.2}% at {} against ngspice's small-signal capacitances",
            flavour.name,
            on.join(" / "),
            played.table3d.percent,
            played.table3d.label,
            played.table3d.bias,
            played.lookup.percent,
            played.lookup.label,
            played.lookup.bias,
            played.relative.percent,
            played.relative.label,
            played.relative.bias,
            by_charge.name,
            100.0 * by_charge.error,
            by_charge.bias,
            by_small_signal.name,
            100.0 * by_small_signal.error,
            by_small_signal.bias
        );
        rows.extend(played.rows.iter().skip(1).map(|row| format!("{},{row}", flavour.name)));
        table3d_pct = table3d_pct.max(played.table3d.percent);
        lookup_pct = lookup_pct.max(played.lookup.percent);
        relative_pct = relative_pct.max(played.relative.percent);
        charge_pct = charge_pct.max(100.0 * by_charge.error);
        small_signal_pct = small_signal_pct.max(100.0 * by_small_signal.error);
        identity = identity.max(held.worst);
        if held.worst > check::SHIFT_IDENTITY_LIMIT {
            fail!("{}: the shift slices stand {:.2e} from the fresh slice moved by the shift, at {}", table.describe(), held.worst, held.at);
        }
    }
    // ngspice's small-signal capacitances are not the derivatives of BSIM4's reported charges
    // everywhere, so this figure stands on the pending list while it misses, and must leave it once
    // it holds
    let listed = kilodaydrift::read_text(&root.join("signoff/pending"))?.lines().any(|line| line.split_whitespace().next() == Some(CAPACITANCE_KEY));
    let misses = small_signal_pct > 100.0 * check::CHARGE_LIMIT;
    if misses && !listed {
        fail!("the tables' charge derivatives stand {small_signal_pct:.2}% from ngspice's small-signal capacitances, past {}%, and signoff/pending has no {CAPACITANCE_KEY} row", 100.0 * check::CHARGE_LIMIT);
    }
    if !misses && listed {
        println!("* {CAPACITANCE_KEY} now holds at {small_signal_pct:.2}% for these flavours at this corner; its row leaves signoff/pending once every flavour holds");
    }
    let path = bench.folder.join("playback.csv");
    write_text(&path, &(format!("flavour,{}\n", "label,vgs,vds,vbs,dvt_mv,exchanged,device_a,table3d_a,lookup_a,table3d_pct,lookup_pct") + &rows.join("\n") + "\n"))?;
    println!("* every playback point is in {}", path.display());
    println!("table3d_pct = {table3d_pct:.4}");
    println!("lookup_pct = {lookup_pct:.4}");
    println!("lookup_relative_pct = {relative_pct:.4}");
    println!("charge_pct = {charge_pct:.4}");
    println!("small_signal_pct = {small_signal_pct:.4}");
    println!("shift_identity = {identity:.3e}");
    Ok(())
}

fn chosen_flavours(options: &Options) -> Result<Vec<kilodaydrift::tables::Flavour>> {
    match &options.flavours {
        None => Ok(kilodaydrift::tables::FLAVOURS.to_vec()),
        Some(names) => names.iter().map(|name| kilodaydrift::tables::flavour(name)).collect(),
    }
}

fn main_inner(arguments: &[String]) -> Result<()> {
    let root = std::env::current_dir().map_err(|problem| kilodaydrift::error(problem.to_string()))?;
    let options = options(arguments)?;
    let words: Vec<&str> = options.words.iter().map(String::as_str).collect();
    match words.as_slice() {
        ["run"] | ["characterise"] => characterise(&root, &options),
        ["bti", "shifts"] => shifts(&root, &options),
        ["bti", "cycles"] => {
            let number = |name: &str, default: f64| options.numbers.get(name).copied().unwrap_or(default);
            print!("{}", bti::report::cycles_text(number("years", bti::report::PAPER_YEARS), number("clock-hz", bti::report::PAPER_CLOCK_HZ), number("activity", bti::report::PAPER_ACTIVITY))?);
            Ok(())
        }
        ["bti", "trace", file] => {
            let params = bti::Params::load(&root.join(flow::PARAMS))?;
            let duty = options.numbers.get("duty").copied().unwrap_or(0.5);
            let times = options.numbers.get("times").copied().unwrap_or(400.0);
            if times.fract() != 0.0 || times < 2.0 {
                fail!("--times takes a whole number of 2 or more");
            }
            let run = bti::report::trace(&params, Path::new(file), duty, options.held, times as usize)?;
            let stem = Path::new(file).file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
            let prefix = options.out.clone().unwrap_or_else(|| format!("build/reports/bti_trace_{stem}"));
            write_text(Path::new(&format!("{prefix}.csv")), &run.csv)?;
            write_text(Path::new(&format!("{prefix}.svg")), &run.svg)?;
            print!("{}", run.csv);
            eprintln!("wrote {prefix}.csv and {prefix}.svg");
            Ok(())
        }
        ["bti", "missions"] => {
            let params = bti::Params::load(&root.join(flow::PARAMS))?;
            print!("{}", bti::report::missions(&root, &params)?);
            Ok(())
        }
        ["bti", "bench"] => {
            let params = bti::Params::load(&root.join(flow::PARAMS))?;
            print!("{}", bti::report::bench(&root, &params)?);
            Ok(())
        }
        ["unseen"] => {
            let Some(mode) = options.mode.as_deref() else {
                fail!("unseen needs --mode nominal or --mode safe");
            };
            let region = mode_region(&Context::load(&root, &options.family)?, mode)?;
            let points = verify::draw_points(options.seed, options.count, &region)?;
            let path = verify::points_path(&root, &options.family, mode);
            write_text(&path, &verify::points_text(options.seed, mode, &points))?;
            println!(
                "wrote {} points from seed {} to {}, inside max_transition {:.1} ps and {:.2} to {:.2} fF per unit of drive",
                points.len(),
                options.seed,
                path.display(),
                region.max_transition * 1e12,
                region.min_capacitance * 1e15,
                region.max_capacitance * 1e15
            );
            Ok(())
        }
        ["verify", "unseen"] => {
            let context = Context::load(&root, &options.family)?;
            let bench = verify::Bench::from_environment(&root, options.corner.as_deref())?;
            let listed = verify::listed_left_out(&root.join("signoff/pending"))?;
            let drawn = match options.seed_given {
                false => None,
                true => {
                    println!("* a score on {} points drawn with seed {}, not the committed points; it gates nothing", options.count, options.seed);
                    Some(verify::draw_points(options.seed, options.count, &mode_region(&context, &bench.corner.mode)?)?)
                }
            };
            let outcome = verify::unseen(&context, &bench, &listed, drawn)?;
            let table = verify::write_rows(&bench, "unseen.csv", &outcome.rows)?;
            println!("* every point is in {}", table.display());
            for note in &outcome.notes {
                println!("* {note}");
            }
            match outcome.bound_ratio {
                Some(ratio) => println!("static_error_ratio = {ratio:.4}"),
                None => println!("* {} has a netlist of its own, so signoff's arcs check judges its delays and no delay is compared here", bench.corner.name),
            }
            match outcome.shift_points {
                Some(points) => println!("shift_error_pt = {points:.4}"),
                None => fail!("no shift was compared at {}", bench.corner.name),
            }
            Ok(())
        }
        ["verify", "golden"] => {
            let context = Context::load(&root, &options.family)?;
            let header = match std::env::var("SIGNOFF_HEADER") {
                Ok(path) => kilodaydrift::spice::header_from_file(Path::new(&path))?,
                Err(_) => kilodaydrift::spice::header("tt", 1.8, 27.0)?,
            };
            let folder = match std::env::var("SIGNOFF_DIR") {
                Ok(folder) => std::path::PathBuf::from(folder),
                Err(_) => root.join("build/verify/golden"),
            };
            let cases = verify::golden::load_cases(&root.join(verify::golden::CASES))?;
            let given = std::env::var("SIGNOFF_NETLIST").ok().map(std::path::PathBuf::from);
            if given.is_some() && !std::env::var("SIGNOFF_CORNER").is_ok_and(|corner| corner.starts_with("fresh_")) {
                fail!("the golden bench runs at a fresh corner, whose netlist holds no shift");
            }
            let outcome = verify::golden::run(&context, &cases, &header, given.as_deref(), &folder)?;
            let path = folder.join("golden.csv");
            write_text(&path, &(outcome.rows.join("\n") + "\n"))?;
            println!("* {}", context.params.provenance());
            println!("* each case's temperature and supply replace the header's; every row is in {}", path.display());
            println!("* {}", verify::golden::COMPARED_HEADER);
            for one in &outcome.compared {
                println!("* {}", one.row());
            }
            println!("delay_ratio = {:.4}", outcome.delay_ratio);
            println!("shift_error_pt = {:.4}", outcome.shift_error_pt);
            println!("error_ratio = {:.4}", outcome.error_ratio);
            println!("dvt_error_uv = {:.4}", outcome.dvt_error_uv);
            Ok(())
        }
        ["netlists"] => {
            let context = Context::load(&root, &options.family)?;
            let Some(names) = &options.corners else {
                fail!("netlists needs --corners");
            };
            for name in names {
                let corner = corners::corner(&root, name)?;
                context.write_netlists(&corner, &format!("kilodaydrift netlists --family {} --corners {}", options.family, names.join(",")))?;
                println!("wrote the netlists of {name}");
            }
            Ok(())
        }
        ["golden", "write"] => {
            for path in verify::golden::write_decks(&root, &root.join(flow::PARAMS))? {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        ["tables"] => {
            let params = bti::Params::load(&root.join(flow::PARAMS))?;
            let flavours = chosen_flavours(&options)?;
            let started = std::time::Instant::now();
            let built = kilodaydrift::tables::sweep::build(&root, &flavours, &params.provenance(), jobs::workers())?;
            println!("| flavour | temperature | sweep seconds on one core | table size in memory | file |\n|---|---|---|---|---|");
            for one in &built {
                println!("| {} | {} C | {:.1} | {:.1} MB | {} |", one.flavour.name, one.temp, one.seconds, one.bytes as f64 / 1e6, one.path.display());
            }
            println!("{} tables on {} workers in {:.0} s", built.len(), jobs::workers(), started.elapsed().as_secs_f64());
            Ok(())
        }
        ["tables", "points"] => {
            for mode in ["nominal", "safe"] {
                let corner = corners::corner(&root, &format!("fresh_{mode}"))?;
                let points = kilodaydrift::tables::playback::draw_points(corner.vdd, kilodaydrift::tables::playback::SEED)?;
                let path = kilodaydrift::tables::playback::points_path(&root, mode);
                write_text(&path, &kilodaydrift::tables::playback::points_text(mode, corner.vdd, kilodaydrift::tables::playback::SEED, &points))?;
                println!("wrote {} points to {}", points.len(), path.display());
            }
            Ok(())
        }
        ["verify", "tables"] => verify_tables(&root, &options),
        ["pending", "check"] => {
            let keys = kilodaydrift::pending::check(&root)?;
            println!("signoff/pending: {} rows, each of a class that may stand there", keys.len());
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
