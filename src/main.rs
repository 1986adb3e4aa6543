use std::path::{Path, PathBuf};
use std::process::ExitCode;

use clap::{ArgAction, Args, Parser, Subcommand, ValueEnum};

use kilodaydrift::bti;
use kilodaydrift::corners;
use kilodaydrift::characterise;
use kilodaydrift::flow::{self, Context};
use kilodaydrift::{fail, jobs, mission, solver, verify, write_text, Result};

// COMMAND LINE

#[derive(Parser)]
#[command(name = "kilodaydrift", version, about = "BTI ageing of timed paths over a two-mode mission, with fresh and aged NLDM Liberty proved against ngspice", after_help = "Workers default to the number of cores; KILODAYDRIFT_JOBS sets them.")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Netlists and libraries of every built corner, with reports
    Run {
        #[command(flatten)]
        family: FamilyArg,
        /// Keep the run folders of passing jobs
        #[arg(long)]
        keep: bool,
    },
    /// Netlists and libraries of chosen corners, with reports
    Characterise {
        #[command(flatten)]
        family: FamilyArg,
        /// Corners to build, comma-separated (default: every built corner)
        #[arg(long, value_delimiter = ',', action = ArgAction::Set)]
        corners: Option<Vec<String>>,
        /// Sample whose signoff configurations key the pending rows of cells left out: release (the
        /// family's configurations) or ci (ci, ci_held and ci_static)
        #[arg(long, value_enum, default_value_t = SampleArg::Release)]
        sample: SampleArg,
        /// Keep the run folders of passing jobs
        #[arg(long)]
        keep: bool,
    },
    /// The BTI engine on its own
    Bti {
        #[command(subcommand)]
        command: Bti,
    },
    /// Draws the unseen points inside the built domain of a mode
    Unseen {
        #[command(flatten)]
        family: FamilyArg,
        /// Supply mode whose domain is drawn in (nominal or safe)
        #[arg(long)]
        mode: String,
        /// Seed of the draw
        #[arg(long, default_value_t = DEFAULT_SEED)]
        seed: u64,
        /// Number of points
        #[arg(long, default_value_t = 16, allow_hyphen_values = true, value_parser = point_count)]
        count: usize,
    },
    /// One gate's figure against ngspice, as the signoff benches call it
    Verify {
        #[command(subcommand)]
        command: Verify,
    },
    /// Writes the cell netlists of chosen corners alone
    Netlists {
        #[command(flatten)]
        family: FamilyArg,
        /// Corners, comma-separated
        #[arg(long, required = true, value_delimiter = ',', action = ArgAction::Set)]
        corners: Vec<String>,
    },
    /// The golden reference decks
    Golden {
        #[command(subcommand)]
        command: Golden,
    },
    /// Device tables of chosen flavours at each mode temperature, under build/tables
    #[command(args_conflicts_with_subcommands = true)]
    Tables {
        #[command(subcommand)]
        command: Option<Tables>,
        #[command(flatten)]
        flavours: FlavoursArg,
    },
    /// Times a path file with the transient solver: each stage's delay and slew, and the path delay
    Solve {
        /// Path file (tests/cases/paths holds the committed chains)
        path: PathBuf,
        /// Also writes the ngspice netlist of the same path to this file
        #[arg(long)]
        deck: Option<PathBuf>,
        /// Leaves the transient out of that netlist, so that ngspice only loads the models
        #[arg(long, requires = "deck")]
        model_load_only: bool,
    },
    /// The committed solver paths
    Paths {
        #[command(subcommand)]
        command: Paths,
    },
    /// The pending list
    Pending {
        #[command(subcommand)]
        command: Pending,
    },
}

#[derive(Subcommand)]
enum Bti {
    /// Each device's shift at every built aged corner
    Shifts {
        #[command(flatten)]
        family: FamilyArg,
    },
    /// The cycle count, by default of the paper's case
    Cycles {
        /// Mission length in years of 365 days
        #[arg(long, default_value_t = bti::report::PAPER_YEARS, allow_hyphen_values = true, value_parser = limited("years"))]
        years: f64,
        /// Clock frequency
        #[arg(long, default_value_t = bti::report::PAPER_CLOCK_HZ, allow_hyphen_values = true, value_parser = limited("clock_hz"))]
        clock_hz: f64,
        /// Fraction of clock cycles in which a net toggles
        #[arg(long, default_value_t = bti::report::PAPER_ACTIVITY, allow_hyphen_values = true, value_parser = limited("activity"))]
        activity: f64,
    },
    /// NBTI and PBTI shifts over a CSV trace or a mission, as CSV on standard output and in
    /// PREFIX.csv, and as a plot in PREFIX.svg
    Trace {
        /// A CSV supply trace or a mission profile (.toml)
        file: PathBuf,
        /// Duty of every device in AC rows
        #[arg(long, default_value_t = 0.5, allow_hyphen_values = true, value_parser = limited("duty"))]
        duty: f64,
        /// The device's state in clock-gated rows
        #[arg(long, value_enum, default_value_t = Held::Stressed)]
        held: Held,
        /// Evaluation times, each spread log and evenly over the schedule
        #[arg(long, default_value_t = 400, allow_hyphen_values = true, value_parser = times)]
        times: usize,
        /// Prefix of the CSV and SVG files (default: build/reports/bti_trace_STEM)
        #[arg(long)]
        out: Option<String>,
    },
    /// The shipped missions' shifts beside DC stress
    Missions,
    /// Timings of the sums on one core
    Bench,
}

#[derive(Subcommand)]
enum Verify {
    /// An aged corner's library against ngspice at the unseen points, in shift and, for a bound,
    /// in delay; with --seed, at a fresh draw, as a score
    Unseen {
        #[command(flatten)]
        family: FamilyArg,
        /// Corner (default: signoff's SIGNOFF_CORNER)
        #[arg(long)]
        corner: Option<String>,
        /// Seed of a fresh draw in place of the committed points
        #[arg(long, requires = "count")]
        seed: Option<u64>,
        /// Number of points of the fresh draw
        #[arg(long, requires = "seed", allow_hyphen_values = true, value_parser = point_count)]
        count: Option<usize>,
    },
    /// The tool's aged delays and shifts on the golden cases against their reference decks
    Golden {
        #[command(flatten)]
        family: FamilyArg,
    },
    /// The solver's stage delays against ngspice on the committed chains of the corner's supply
    Solver {
        /// Families, comma-separated
        #[arg(long = "family", value_delimiter = ',', action = ArgAction::Set, default_value = "kdd_hvt")]
        families: Vec<String>,
        /// Corner (default: signoff's SIGNOFF_CORNER)
        #[arg(long)]
        corner: Option<String>,
        /// Folder of path files in place of the committed chains, as a score
        #[arg(long)]
        paths: Option<PathBuf>,
    },
    /// The tables against ngspice at a fresh corner: shift identity, charge check, table3D and
    /// lookup playback
    Tables {
        #[command(flatten)]
        flavours: FlavoursArg,
        /// Corner (default: signoff's SIGNOFF_CORNER)
        #[arg(long)]
        corner: Option<String>,
    },
}

#[derive(Subcommand)]
enum Paths {
    /// Writes the inverter chains of every family under tests/cases/paths
    Write,
}

#[derive(Subcommand)]
enum Golden {
    /// Writes the golden reference decks with the pulse-by-pulse routine
    Write,
}

#[derive(Subcommand)]
enum Tables {
    /// Writes the fixed playback points of both modes
    Points,
}

#[derive(Subcommand)]
enum Pending {
    /// The classes of signoff/pending's keys
    Check,
}

#[derive(Args)]
struct FamilyArg {
    /// Cell family
    #[arg(long, default_value = "kdd_hvt")]
    family: String,
}

#[derive(Args)]
struct FlavoursArg {
    /// Device flavours, comma-separated (default: every one)
    #[arg(long, value_delimiter = ',', action = ArgAction::Set)]
    flavours: Option<Vec<String>>,
}

#[derive(Clone, Copy, ValueEnum)]
enum SampleArg {
    Release,
    Ci,
}

#[derive(Clone, Copy, ValueEnum)]
enum Held {
    Stressed,
    Relaxed,
}

const DEFAULT_SEED: u64 = 20261219;

/// A number from a flag, held to the mission loader's rule for `key`.
fn limited(key: &'static str) -> impl Fn(&str) -> std::result::Result<f64, String> + Clone + Send + Sync + 'static {
    move |text: &str| match text.trim().parse::<f64>() {
        Ok(value) => mission::check(key, value),
        Err(_) => Err("not a number".into()),
    }
}

fn whole(text: &str, low: usize, high: usize, what: &str) -> std::result::Result<usize, String> {
    match text.trim().parse::<usize>() {
        Ok(count) if (low..=high).contains(&count) => Ok(count),
        _ => Err(format!("{what} takes a whole number from {low} to {high}")),
    }
}

fn times(text: &str) -> std::result::Result<usize, String> {
    whole(text, 2, mission::MOST_TIMES, "a trace printout")
}

fn point_count(text: &str) -> std::result::Result<usize, String> {
    whole(text, 1, verify::MOST_POINTS, "a draw of unseen points")
}

/// A word with one dash and several letters (-years) is a long flag missing a dash, which clap
/// would read as a run of short flags and name by its first letter alone.
fn single_dash(arguments: &[String]) -> Result<()> {
    for word in arguments.iter().take_while(|word| *word != "--") {
        let letters = word.strip_prefix('-').unwrap_or_default();
        if !word.starts_with("--") && letters.len() > 1 && letters.starts_with(|first: char| first.is_ascii_alphabetic()) && word.parse::<f64>().is_err() {
            fail!("'{word}' is not understood: flags take two dashes, as in -{word}");
        }
    }
    Ok(())
}

fn characterise(root: &Path, family: &str, chosen: Option<Vec<String>>, sample: SampleArg, keep: bool) -> Result<()> {
    let context = Context::load(root, family)?;
    let names = chosen.unwrap_or_else(|| corners::BUILT.iter().map(|name| name.to_string()).collect());
    let started = std::time::Instant::now();
    let sample = match sample {
        SampleArg::Release => corners::Sample::Release,
        SampleArg::Ci => corners::Sample::Ci,
    };
    let run = flow::Run::new(jobs::workers(), keep, sample);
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
            group_corners += cell.arcs().len() * characterise::sites(group, cell)?.iter().filter(|site| !site.corner.is_bound()).count();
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
    report += "\n| corner | cell | worst check-point delay or slew ratio | worst check-point shift error (points) |\n|---|---|---|---|\n";
    for mode in &done.modes {
        for ((corner, cell), (ratio, shift)) in &mode.worst_check {
            report += &format!("| {corner} | {cell} | {ratio:.3} | {shift:.3} |\n");
        }
    }
    report += "\n| aged corner | cell | least rise shift on the grid | least fall shift on the grid |\n|---|---|---|---|\n";
    for (mode, group) in done.modes.iter().zip(done.corners.chunk_by(|a, b| a.mode == b.mode)) {
        for corner in group.iter().filter(|corner| corner.is_aged()) {
            for cell in context.lib_cells(corner)?.iter().filter(|cell| !mode.no_domain.contains_key(&cell.base)) {
                let aged = characterise::lib_cell(cell, corner, mode)?;
                let Some(base) = context.cells.iter().find(|base| base.name == cell.base) else { fail!("{} has no family cell", cell.name) };
                let fresh = characterise::lib_cell(base, &group[0], mode)?;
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
    report += "\nAxis points added by refinement, each with the check points that missed in the interval it splits (none for a capacitance limit put on the axis):\n\n";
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
            "\n{} take each table entry from the held variants (the fastest-of also from fresh) and bound a cell whose held vector is unknown. Timed paths never read them, because a path held in one input vector gives each instance the variant of its own held vector, by name from the held library.\n",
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

fn shifts(root: &Path, family: &str) -> Result<()> {
    let context = Context::load(root, family)?;
    println!("# {}", context.params.provenance());
    println!("corner,cell,device,kind,shift_mv,at_s,ramp_segments");
    let mut aged = Vec::new();
    for name in corners::BUILT {
        let corner = corners::corner(root, name)?;
        if corner.is_aged() && !corner.is_bound() {
            aged.push(corner);
        }
    }
    for corner in &aged {
        let name = &corner.name;
        for cell in &context.lib_cells(corner)? {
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
fn verify_tables(root: &Path, chosen: &Option<Vec<String>>, corner: Option<&str>) -> Result<()> {
    use kilodaydrift::tables::{check, playback, Table};
    let bench = verify::Bench::from_environment(root, corner)?;
    let flavours = chosen_flavours(chosen)?;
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

fn solve(root: &Path, path: &Path, deck: Option<&Path>, model_load_only: bool) -> Result<()> {
    use kilodaydrift::liberty::kit::KitHeader;
    let chain = solver::Chain::load(root, path)?;
    let kit = KitHeader::nearest("tt", chain.supply, chain.temp)?;
    if let Some(deck) = deck {
        let header = kilodaydrift::spice::header("tt", chain.supply, chain.temp)?;
        let wrappers = kilodaydrift::read_text(&root.join("templates/devices.sp"))?;
        write_text(deck, &solver::deck::netlist(&chain, &header, &wrappers, &kit, !model_load_only)?)?;
    }
    let started = std::time::Instant::now();
    let tables = solver::Tables::load(&root.join(kilodaydrift::tables::sweep::FOLDER), &chain.flavours()?, chain.temp)?;
    let loaded = started.elapsed().as_secs_f64();
    let run = solver::solve(&chain, &tables, &kit, &solver::stage::LIMITS)?;
    let edges = solver::timing(&chain, &run.waves, &kit)?;
    let solved = started.elapsed().as_secs_f64() - loaded;
    println!("* {} ({}), {:.2} V, {} C, input slew {:.1} ps, final load {:.2} fF, thresholds of {}", chain.name, chain.label, chain.supply, chain.temp, chain.input_slew * 1e12, chain.final_load * 1e15, kit.source.display());
    println!("* {} steps, {} rejected, at most {} Newton iterations in a step; tables loaded in {loaded:.3} s, path solved in {solved:.3} s", run.steps, run.rejected, run.most_newton);
    println!("input_edge,stage,cell,fanout,output_edge,delay_ps,slew_ps");
    let edge = |rising: bool| if rising { "rise" } else { "fall" };
    for timing in &edges {
        for (index, stage) in timing.stages.iter().enumerate() {
            let given = &chain.stages[index];
            println!("{},{},{},{},{},{:.3},{:.3}", edge(timing.input_rising), index + 1, given.cell.name, given.fanout, edge(stage.output_rising), stage.delay * 1e12, stage.slew * 1e12);
        }
        println!("{},path,,,{},{:.3},", edge(timing.input_rising), edge(timing.stages.last().map_or(false, |stage| stage.output_rising)), timing.path_delay * 1e12);
    }
    Ok(())
}

fn verify_solver(root: &Path, families: &[String], corner: Option<&str>, paths: Option<&Path>) -> Result<()> {
    use kilodaydrift::liberty::kit::KitHeader;
    use solver::check;
    let bench = verify::Bench::from_environment(root, corner)?;
    let wrappers = kilodaydrift::read_text(&root.join("templates/devices.sp"))?;
    let mut chains = Vec::new();
    let folder = paths.map_or_else(|| root.join(solver::PATHS), Path::to_path_buf);
    for path in solver::path_files(&folder)? {
        let chain = solver::Chain::load(root, &path)?;
        if !families.contains(&chain.family) || (chain.supply - bench.corner.vdd).abs() > 1e-9 {
            continue;
        }
        if (chain.temp - bench.corner.temp).abs() > 1e-9 {
            fail!("{}: the path is at {} C, and corner {} at {} C", path.display(), chain.temp, bench.corner.name, bench.corner.temp);
        }
        chains.push(chain);
    }
    for family in families {
        if !chains.iter().any(|chain| chain.family == *family) {
            fail!("{}: no path of family {family} at {} V", folder.display(), bench.corner.vdd);
        }
    }
    let mut flavours = Vec::new();
    for chain in &chains {
        for flavour in chain.flavours()? {
            if !flavours.contains(&flavour) {
                flavours.push(flavour);
            }
        }
    }
    let tables = solver::Tables::load(&root.join(kilodaydrift::tables::sweep::FOLDER), &flavours, bench.corner.temp)?;
    let kit = KitHeader::nearest(&bench.corner.process, bench.corner.vdd, bench.corner.temp)?;
    println!("* corner {} ({} V, {} C), {} paths of {}, thresholds of {}", bench.corner.name, bench.corner.vdd, bench.corner.temp, chains.len(), families.join(", "), kit.source.display());
    let outcomes = jobs::run_all("solver paths", &chains, jobs::workers(), |chain| {
        check::run(chain, &tables, &kit, &bench.header, &wrappers, &solver::stage::LIMITS, &bench.folder.join("paths").join(&chain.name))
    });
    let mut rows = Vec::new();
    let (mut solver_s, mut spice_s) = (0.0, 0.0);
    for (chain, outcome) in chains.iter().zip(outcomes) {
        let outcome = outcome.map_err(|problem| kilodaydrift::error(format!("{}: {problem}", chain.name)))?;
        let worst = check::worst(&outcome.rows)?.map_or(0.0, |row| row.ratio);
        println!("* {}: worst stage {worst:.3}, solver {:.3} s in {} steps, ngspice {:.3} s", chain.name, outcome.solver_s, outcome.steps, outcome.spice_s);
        solver_s += outcome.solver_s;
        spice_s += outcome.spice_s;
        rows.extend(outcome.rows);
    }
    let Some(worst) = check::worst(&rows)? else {
        fail!("no stage was compared");
    };
    let worst = worst.clone();
    for row in rows.iter().filter(|row| row.ratio > check::STAGE_LIMIT) {
        println!("* miss: {} at {:.3} of its allowance, solver {:.3} ps, ngspice {:.3} ps", row.name(), row.ratio, row.solver_delay * 1e12, row.spice_delay * 1e12);
    }
    println!("* stages per band of error over allowance:");
    for line in check::band_rows(&rows)? {
        println!("*   {line}");
    }
    println!("* worst: {}, solver {:.3} ps, ngspice {:.3} ps", worst.name(), worst.solver_delay * 1e12, worst.spice_delay * 1e12);
    println!("* solver {solver_s:.2} s and ngspice {spice_s:.2} s in all, models loaded each run; the speed ratio is measured apart, as whole processes");
    let path = verify::write_rows(&bench, "solver.csv", &std::iter::once(check::Compared::HEADER.to_string()).chain(rows.iter().map(check::Compared::row)).collect::<Vec<_>>())?;
    println!("* every stage is in {}", path.display());
    println!("stage_error_ratio = {:.4}", worst.ratio);
    println!("stages = {}", rows.len());
    Ok(())
}

fn chosen_flavours(chosen: &Option<Vec<String>>) -> Result<Vec<kilodaydrift::tables::Flavour>> {
    match chosen {
        None => Ok(kilodaydrift::tables::FLAVOURS.to_vec()),
        Some(names) => names.iter().map(|name| kilodaydrift::tables::flavour(name)).collect(),
    }
}

fn main_inner(command: Command) -> Result<()> {
    let root = std::env::current_dir().map_err(|problem| kilodaydrift::error(problem.to_string()))?;
    match command {
        Command::Run { family, keep } => characterise(&root, &family.family, None, SampleArg::Release, keep),
        Command::Characterise { family, corners, sample, keep } => characterise(&root, &family.family, corners, sample, keep),
        Command::Bti { command: Bti::Shifts { family } } => shifts(&root, &family.family),
        Command::Bti { command: Bti::Cycles { years, clock_hz, activity } } => {
            print!("{}", bti::report::cycles_text(years, clock_hz, activity)?);
            Ok(())
        }
        Command::Bti { command: Bti::Trace { file, duty, held, times, out } } => {
            let stem = file.file_stem().map(|stem| stem.to_string_lossy().into_owned()).unwrap_or_default();
            let prefix = out.unwrap_or_else(|| format!("build/reports/bti_trace_{stem}"));
            if prefix.is_empty() || prefix.ends_with(std::path::MAIN_SEPARATOR) || Path::new(&prefix).is_dir() {
                fail!("--out '{prefix}': the prefix needs a file name, to which .csv and .svg are added");
            }
            let params = bti::Params::load(&root.join(flow::PARAMS))?;
            let run = bti::report::trace(&params, &file, duty, matches!(held, Held::Stressed), times)?;
            write_text(Path::new(&format!("{prefix}.csv")), &run.csv)?;
            write_text(Path::new(&format!("{prefix}.svg")), &run.svg)?;
            print!("{}", run.csv);
            eprintln!("wrote {prefix}.csv and {prefix}.svg");
            Ok(())
        }
        Command::Bti { command: Bti::Missions } => {
            let params = bti::Params::load(&root.join(flow::PARAMS))?;
            print!("{}", bti::report::missions(&root, &params)?);
            Ok(())
        }
        Command::Bti { command: Bti::Bench } => {
            let params = bti::Params::load(&root.join(flow::PARAMS))?;
            print!("{}", bti::report::bench(&root, &params)?);
            Ok(())
        }
        Command::Unseen { family, mode, seed, count } => {
            let family = &family.family;
            let mode = mode.as_str();
            let region = mode_region(&Context::load(&root, family)?, mode)?;
            let points = verify::draw_points(seed, count, &region)?;
            let path = verify::points_path(&root, family, mode);
            write_text(&path, &verify::points_text(seed, mode, &points))?;
            println!(
                "wrote {} points from seed {} to {}, inside max_transition {:.1} ps and {:.2} to {:.2} fF per unit of drive",
                points.len(),
                seed,
                path.display(),
                region.max_transition * 1e12,
                region.min_capacitance * 1e15,
                region.max_capacitance * 1e15
            );
            Ok(())
        }
        Command::Verify { command: Verify::Unseen { family, corner, seed, count } } => {
            let context = Context::load(&root, &family.family)?;
            let bench = verify::Bench::from_environment(&root, corner.as_deref())?;
            let listed = verify::listed_left_out(&root.join("signoff/pending"))?;
            let drawn = match seed.zip(count) {
                None => None,
                Some((seed, count)) => {
                    println!("* a score on {count} points drawn with seed {seed}, not the committed points; it gates nothing");
                    Some(verify::draw_points(seed, count, &mode_region(&context, &bench.corner.mode)?)?)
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
        Command::Verify { command: Verify::Golden { family } } => {
            let context = Context::load(&root, &family.family)?;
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
        Command::Netlists { family, corners: names } => {
            let context = Context::load(&root, &family.family)?;
            for name in &names {
                let corner = corners::corner(&root, name)?;
                context.write_netlists(&corner, &format!("kilodaydrift netlists --family {} --corners {}", family.family, names.join(",")))?;
                println!("wrote the netlists of {name}");
            }
            Ok(())
        }
        Command::Golden { command: Golden::Write } => {
            for path in verify::golden::write_decks(&root, &root.join(flow::PARAMS))? {
                println!("wrote {}", path.display());
            }
            Ok(())
        }
        Command::Tables { command: None, flavours } => {
            let params = bti::Params::load(&root.join(flow::PARAMS))?;
            let flavours = chosen_flavours(&flavours.flavours)?;
            let started = std::time::Instant::now();
            let built = kilodaydrift::tables::sweep::build(&root, &flavours, &params.provenance(), jobs::workers())?;
            println!("| flavour | temperature | sweep seconds on one core | table size in memory | file |\n|---|---|---|---|---|");
            for one in &built {
                println!("| {} | {} C | {:.1} | {:.1} MB | {} |", one.flavour.name, one.temp, one.seconds, one.bytes as f64 / 1e6, one.path.display());
            }
            println!("{} tables on {} workers in {:.0} s", built.len(), jobs::workers(), started.elapsed().as_secs_f64());
            Ok(())
        }
        Command::Tables { command: Some(Tables::Points), .. } => {
            for mode in ["nominal", "safe"] {
                let corner = corners::corner(&root, &format!("fresh_{mode}"))?;
                let points = kilodaydrift::tables::playback::draw_points(corner.vdd, kilodaydrift::tables::playback::SEED)?;
                let path = kilodaydrift::tables::playback::points_path(&root, mode);
                write_text(&path, &kilodaydrift::tables::playback::points_text(mode, corner.vdd, kilodaydrift::tables::playback::SEED, &points))?;
                println!("wrote {} points to {}", points.len(), path.display());
            }
            Ok(())
        }
        Command::Verify { command: Verify::Tables { flavours, corner } } => verify_tables(&root, &flavours.flavours, corner.as_deref()),
        Command::Solve { path, deck, model_load_only } => solve(&root, &path, deck.as_deref(), model_load_only),
        Command::Paths { command: Paths::Write } => {
            let folder = root.join(solver::PATHS);
            for (name, text) in solver::chain_files(&root)? {
                write_text(&folder.join(&name), &text)?;
            }
            println!("wrote the chains under {}", folder.display());
            Ok(())
        }
        Command::Verify { command: Verify::Solver { families, corner, paths } } => verify_solver(&root, &families, corner.as_deref(), paths.as_deref()),
        Command::Pending { command: Pending::Check } => {
            let keys = kilodaydrift::pending::check(&root)?;
            println!("signoff/pending: {} rows, each of a class that may stand there", keys.len());
            Ok(())
        }
    }
}

fn main() -> ExitCode {
    let arguments: Vec<String> = std::env::args().skip(1).collect();
    if let Err(problem) = single_dash(&arguments) {
        eprintln!("kilodaydrift: {problem}");
        return ExitCode::from(2);
    }
    let cli = Cli::parse();
    match main_inner(cli.command) {
        Ok(()) => ExitCode::SUCCESS,
        Err(problem) => {
            eprintln!("kilodaydrift: {problem}");
            ExitCode::FAILURE
        }
    }
}
