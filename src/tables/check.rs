use std::collections::BTreeMap;
use std::path::Path;

use super::sweep::{instance_named, TEMPLATES};
use super::{Bias, Flavour, Quantity, Table};
use crate::{fail, read_text, spice, Result};

pub const CHARGE_POINTS: &str = "tests/cases/tables/charge_points.csv";
pub const CHARGE_LIMIT: f64 = 0.02;

/// How far the table at a shift on the vgs grid may stand from the fresh slice moved by that
/// shift, as a fraction of the quantity's largest magnitude. The wrapper's source is the only
/// difference between the two, so only the solver's tolerance parts them.
pub const SHIFT_IDENTITY_LIMIT: f64 = 1e-4;

/// Rows of numbers under a header line, with '#' comments; each row must give every column.
pub fn read_rows(path: &Path, columns: &[&str]) -> Result<Vec<Vec<f64>>> {
    let text = read_text(path)?;
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty() && !line.trim_start().starts_with('#'));
    let Some((number, header)) = lines.next() else {
        fail!("{}: no header line", path.display());
    };
    let names: Vec<&str> = header.split(',').map(str::trim).collect();
    if names != columns {
        fail!("{}:{}: the header is '{header}', and it must be '{}'", path.display(), number + 1, columns.join(","));
    }
    let mut rows = Vec::new();
    for (number, line) in lines {
        let words: Vec<&str> = line.split(',').map(str::trim).collect();
        if words.len() != columns.len() {
            fail!("{}:{}: '{line}' has {} fields where the header has {}", path.display(), number + 1, words.len(), columns.len());
        }
        let mut row = Vec::with_capacity(words.len());
        for (word, column) in words.iter().zip(columns) {
            match word.parse::<f64>() {
                Ok(value) if value.is_finite() => row.push(value),
                _ => fail!("{}:{}: {column} '{word}' is not a number", path.display(), number + 1),
            }
        }
        rows.push(row);
    }
    if rows.is_empty() {
        fail!("{}: no rows", path.display());
    }
    Ok(rows)
}

// SHIFT IDENTITY
pub struct Identity {
    pub worst: f64,
    pub at: String,
}

/// Compares each shift slice whose shift is a whole number of vgs steps with the fresh slice
/// moved by that many steps, for every quantity.
pub fn shift_identity(table: &Table) -> Result<Identity> {
    let [vgs, vds, vbs, dvt] = &table.axes;
    let step = vgs[1] - vgs[0];
    let mut worst = Identity { worst: 0.0, at: String::new() };
    let mut compared = 0;
    for quantity in Quantity::ALL {
        let mut scale: f64 = 0.0;
        for drain in 0..vds.len() {
            for body in 0..vbs.len() {
                for gate in 0..vgs.len() {
                    scale = scale.max(table.at(quantity, [gate, drain, body, 0]).abs());
                }
            }
        }
        if scale == 0.0 {
            fail!("{}: {} is zero over the whole fresh slice", table.describe(), quantity.name());
        }
        for (shift_index, shift) in dvt.iter().enumerate().skip(1) {
            let steps = shift / step;
            if (steps - steps.round()).abs() > 1e-6 {
                continue;
            }
            // an nfet's inner gate sits one shift below the driven gate, a pfet's above
            let offset = (steps.round() as i64) * if table.flavour.pfet { 1 } else { -1 };
            for drain in 0..vds.len() {
                for body in 0..vbs.len() {
                    for gate in 0..vgs.len() {
                        let Some(moved) = usize::try_from(gate as i64 + offset).ok().filter(|moved| *moved < vgs.len()) else { continue };
                        let shifted = table.at(quantity, [gate, drain, body, shift_index]);
                        let fresh = table.at(quantity, [moved, drain, body, 0]);
                        let error = (shifted - fresh).abs() / scale;
                        compared += 1;
                        if error > worst.worst || worst.at.is_empty() {
                            worst = Identity {
                                worst: error,
                                at: format!("{} at vgs {} V, vds {} V, vbs {} V, dvt {:.0} mV", quantity.name(), vgs[gate], vds[drain], vbs[body], shift * 1e3),
                            };
                        }
                    }
                }
            }
        }
    }
    if compared == 0 {
        fail!("{}: no shift on the table's axis is a whole number of vgs steps, so the shift identity compared nothing", table.describe());
    }
    Ok(worst)
}

// SHIFT DIRECTION
/// How far a 60 mV shift must lower the on-current (Vgs = Vds = 1.80 V, Vbs = 0): a shift of the
/// wrong sense raises it instead, which the shift identity alone cannot see.
pub const DIRECTION_LIMITS: (f64, f64) = (0.02, 0.20);
pub const DIRECTION_SHIFT: f64 = 0.060;
pub const DIRECTION_VDD: f64 = 1.80;

/// The fractional drop of the on-current from the fresh slice to the 60 mV slice, read at nodes.
pub fn shift_direction(table: &Table) -> Result<f64> {
    let sign = table.flavour.sign();
    let node = |axis: usize, value: f64| -> Result<usize> {
        table.axes[axis].iter().position(|node| (node - value).abs() < 1e-9).ok_or_else(|| crate::error(format!("{}: {value} is not a node of the {} axis", table.describe(), super::AXIS_NAMES[axis])))
    };
    let (gate, drain, body) = (node(0, sign * DIRECTION_VDD)?, node(1, sign * DIRECTION_VDD)?, node(2, 0.0)?);
    let fresh = table.at(Quantity::Id, [gate, drain, body, node(3, 0.0)?]).abs();
    let shifted = table.at(Quantity::Id, [gate, drain, body, node(3, DIRECTION_SHIFT)?]).abs();
    if !(fresh > 0.0) {
        fail!("{}: the on-current is zero", table.describe());
    }
    let drop = (fresh - shifted) / fresh;
    if drop < DIRECTION_LIMITS.0 || drop > DIRECTION_LIMITS.1 {
        fail!(
            "{}: a {:.0} mV shift moves the on-current from {:.2} uA to {:.2} uA, a drop of {:.2}%, outside {:.0}% to {:.0}%; the shift has the wrong sense or did not reach the device",
            table.describe(),
            DIRECTION_SHIFT * 1e3,
            fresh * 1e6,
            shifted * 1e6,
            100.0 * drop,
            100.0 * DIRECTION_LIMITS.0,
            100.0 * DIRECTION_LIMITS.1
        );
    }
    Ok(drop)
}

// CHARGE CHECK
/// Each charge's derivative that the check compares: (charge, terminal whose voltage moves).
pub const ENTRIES: [(Quantity, char); 12] = [
    (Quantity::Qg, 'g'),
    (Quantity::Qg, 'd'),
    (Quantity::Qg, 'b'),
    (Quantity::Qd, 'g'),
    (Quantity::Qd, 'd'),
    (Quantity::Qd, 'b'),
    (Quantity::Qs, 'g'),
    (Quantity::Qs, 'd'),
    (Quantity::Qs, 'b'),
    (Quantity::Qb, 'g'),
    (Quantity::Qb, 'd'),
    (Quantity::Qb, 'b'),
];

/// The instance values read at each point: the overlap and junction capacitances, which the
/// instance's charges leave out.
pub const READ: [&str; 5] = ["cgdo", "cgso", "cgbo", "capbd", "capbs"];

/// The terminal capacitances that a transient integrates, intrinsic with overlap and junction, in
/// the order of ENTRIES, and each charge's own (gg, dd, ss, bb). `intrinsic` holds the intrinsic
/// derivatives in the order of ENTRIES followed by css, and `read` the overlap and junction
/// capacitances.
pub fn terminal_matrix(intrinsic: &[f64; 13], read: &BTreeMap<&str, f64>) -> Result<([f64; 12], [f64; 4])> {
    let value = |name: &str| -> Result<f64> { read.get(name).copied().ok_or_else(|| crate::error(format!("the instance value {name} was not read"))) };
    let (cgdo, cgso, cgbo, capbd, capbs) = (value("cgdo")?, value("cgso")?, value("cgbo")?, value("capbd")?, value("capbs")?);
    let added = [cgdo + cgso + cgbo, -cgdo, -cgbo, -cgdo, cgdo + capbd, -capbd, -cgso, 0.0, -capbs, -cgbo, -capbd, cgbo + capbd + capbs];
    let entries: [f64; 12] = std::array::from_fn(|index| intrinsic[index] + added[index]);
    let own = [entries[0], entries[4], intrinsic[12] + cgso + capbs, entries[11]];
    Ok((entries, own))
}

/// The terminal capacitances of ngspice's small-signal run, in the order of ENTRIES, and each
/// charge's own. `measured[driven][terminal]` is the capacitance into the gate, drain or body with
/// the gate, drain or body driven. The source's row follows from charge conservation, and its own
/// capacitance from the invariance of every charge to a common shift of all four terminals.
pub fn small_signal_matrix(measured: &[[f64; 3]; 3]) -> ([f64; 12], [f64; 4]) {
    let into = |row: usize, driven: usize| measured[driven][row];
    let source = |driven: usize| -(into(0, driven) + into(1, driven) + into(2, driven));
    let entries = [
        into(0, 0), into(0, 1), into(0, 2),
        into(1, 0), into(1, 1), into(1, 2),
        source(0), source(1), source(2),
        into(2, 0), into(2, 1), into(2, 2),
    ];
    let own_source = -(source(0) + source(1) + source(2));
    (entries, [into(0, 0), into(1, 1), own_source, into(2, 2)])
}

/// The intrinsic derivatives of the instance's own charges, by central differences of `step` volts
/// on the gate, drain and body; `charges[terminal][side]` holds qg, qd, qs, qb with that terminal
/// moved down (side 0) and up (side 1), each already in the device's own sense.
pub fn differenced(charges: &[[[f64; 4]; 2]; 3], step: f64) -> [f64; 13] {
    let slope = |charge: usize, terminal: usize| (charges[terminal][1][charge] - charges[terminal][0][charge]) / (2.0 * step);
    let mut values = [0.0; 13];
    for charge in 0..4 {
        for terminal in 0..3 {
            values[charge * 3 + terminal] = slope(charge, terminal);
        }
    }
    // css: moving every terminal together moves no charge, so the source's column is minus the sum of the others
    values[12] = -(values[6] + values[7] + values[8]);
    values
}

pub fn capacitance_name(entry: (Quantity, char)) -> String {
    format!("c{}{}", &entry.0.name()[1..], entry.1)
}

/// A table's derivative of one charge by one terminal's voltage, from its gradient along vgs, vds,
/// vbs: a source's voltage moves all three together.
pub fn derivative(gradient: [f64; 4], terminal: char) -> f64 {
    match terminal {
        'g' => gradient[0],
        'd' => gradient[1],
        'b' => gradient[2],
        _ => -(gradient[0] + gradient[1] + gradient[2]),
    }
}

pub struct Compared {
    pub bias: Bias,
    pub name: String,
    pub table: f64,
    pub reference: f64,
    pub error: f64, // over the charge's own capacitance
}

/// Compares each derivative of each charge at each point with a reference matrix, as a fraction of
/// that charge's own capacitance, so that a cross term near zero is judged on the scale of the node
/// it loads.
pub fn compare(table: &Table, points: &[Bias], references: &[([f64; 12], [f64; 4])]) -> Result<Vec<Compared>> {
    if points.len() != references.len() {
        fail!("{} points and {} reference matrices", points.len(), references.len());
    }
    let mut compared = Vec::new();
    for (bias, (entries, own)) in points.iter().zip(references) {
        let charges = [Quantity::Qg, Quantity::Qd, Quantity::Qs, Quantity::Qb];
        let samples = charges.map(|charge| table.lookup(charge, bias));
        for (index, entry) in ENTRIES.iter().enumerate() {
            // ENTRIES runs charge by charge, three terminals each
            let charge = index / 3;
            debug_assert_eq!(entry.0, charges[charge]);
            let sample = samples[charge].clone()?;
            let mine = derivative(sample.gradient, entry.1);
            let row = own[charge];
            if !(row > 0.0) {
                fail!("{}: the own capacitance of {} is {row:e} at {bias}", table.describe(), entry.0.name());
            }
            compared.push(Compared { bias: *bias, name: capacitance_name(*entry), table: mine, reference: entries[index], error: (mine - entries[index]).abs() / row });
        }
    }
    Ok(compared)
}

/// The step of the central differences, in volts: small against the 25 mV grid, large against the
/// solver's tolerance.
pub const DIFFERENCE_STEP: f64 = 0.002;

const TERMINALS: [&str; 3] = ["g", "d", "b"];

/// The frequency of the small-signal run, low enough that every capacitance reads as it does in a
/// transient and high enough that the currents stand clear of the solver's tolerance.
pub const AC_HZ: f64 = 1e6;
const CHARGES: [&str; 4] = ["qg", "qd", "qs", "qb"];

/// The charge check's deck: one instance per shift among the points, each on its own sources. At each
/// point an operating point prints every instance value as p<point>_<name>, and six more, with the
/// gate, drain and body each moved down and up by DIFFERENCE_STEP, print the four charges as
/// p<point>_<terminal><0 or 1>_<charge>. Then an AC run with each of the three sources driven in turn
/// prints the small-signal capacitances into the gate, drain and body as p<point>_ac<driven>_<terminal>.
pub fn charge_deck(root: &Path, flavour: &Flavour, header: &str, points: &[Bias]) -> String {
    let mut shifts: Vec<f64> = Vec::new();
    for point in points {
        if !shifts.contains(&point.dvt) {
            shifts.push(point.dvt);
        }
    }
    let mut text = format!("* charge check of {}\n{header}", flavour.name);
    text += &format!(".include \"{}\"\n", root.join(TEMPLATES).display());

    // each instance on sources of its own, so that a small-signal current is that instance's alone
    for (index, shift) in shifts.iter().enumerate() {
        let instance = index + 1;
        for terminal in TERMINALS {
            text += &format!("v{terminal}{instance} {terminal}{instance} 0 dc 0 ac 0\n");
        }
        text += &format!("x{instance} d{instance} g{instance} 0 b{instance} {} {} dvt={shift}\n", flavour.wrapper(), flavour.geometry());
    }
    text += &format!(".options {}\n.control\nlet omega = 2*pi*{AC_HZ}\n", spice::OPTIONS);
    for (number, point) in points.iter().enumerate() {
        let instance = shifts.iter().position(|shift| *shift == point.dvt).unwrap() + 1;
        let device = instance_named(flavour, &format!("x{instance}"));
        let at = [point.vgs, point.vds, point.vbs];
        for (terminal, value) in TERMINALS.iter().zip(at) {
            text += &format!("alter v{terminal}{instance} dc={value}\n");
        }
        text += "op\n";
        let names: Vec<String> = READ.iter().map(|name| format!("p{number}_{name}")).collect();
        for (name, read) in names.iter().zip(READ) {
            text += &format!("let {name} = {device}[{read}]\n");
        }
        text += &format!("print {}\n", names.join(" "));
        for (terminal, source) in TERMINALS.iter().enumerate() {
            for side in 0..2 {
                let moved = at[terminal] + if side == 0 { -DIFFERENCE_STEP } else { DIFFERENCE_STEP };
                text += &format!("alter v{source}{instance} dc={moved}\nop\n");
                let names: Vec<String> = CHARGES.iter().map(|charge| format!("p{number}_{source}{side}_{charge}")).collect();
                for (name, charge) in names.iter().zip(CHARGES) {
                    text += &format!("let {name} = {device}[{charge}]\n");
                }
                text += &format!("print {}\n", names.join(" "));
            }
            text += &format!("alter v{source}{instance} dc={}\n", at[terminal]);
        }
        for source in TERMINALS {
            text += &format!("alter v{source}{instance} acmag=1\nac lin 1 {AC_HZ} {AC_HZ}\n");
            let names: Vec<String> = TERMINALS.iter().map(|row| format!("p{number}_ac{source}_{row}")).collect();
            for (name, row) in names.iter().zip(TERMINALS) {
                text += &format!("let {name} = imag(-i(v{row}{instance}))/omega\n");
            }
            text += &format!("print {}\nalter v{source}{instance} acmag=0\n", names.join(" "));
        }
    }
    text += ".endc\n.end\n";
    text
}

pub struct ChargeCheck {
    /// against the derivatives of the instance's own charges, with overlap and junction
    pub charges: Vec<Compared>,
    /// against ngspice's small-signal capacitances, which its transients follow
    pub small_signal: Vec<Compared>,
}

/// The largest error of a comparison, refusing an empty one.
pub fn worst(compared: &[Compared]) -> Result<&Compared> {
    let Some(largest) = crate::greatest(compared.iter().map(|one| one.error))? else {
        fail!("the charge check compared nothing");
    };
    Ok(compared.iter().find(|one| one.error == largest).unwrap())
}

/// Runs the charge check of one table at the fixed points, in `folder`.
pub fn charge_check(root: &Path, table: &Table, header: &str, folder: &Path) -> Result<ChargeCheck> {
    let rows = read_rows(&root.join(CHARGE_POINTS), &["vgs", "vds", "vbs", "dvt"])?;
    let sign = table.flavour.sign();
    let points: Vec<Bias> = rows.iter().map(|row| Bias { vgs: sign * row[0], vds: sign * row[1], vbs: sign * row[2], dvt: row[3] }).collect();
    let outcome = spice::run(folder, &charge_deck(root, &table.flavour, header, &points))?;
    let mut from_charges = Vec::new();
    let mut from_small_signal = Vec::new();
    for number in 0..points.len() {
        let mut read = BTreeMap::new();
        for name in READ {
            read.insert(name, spice::take(&outcome, &format!("p{number}_{name}"), folder)?);
        }
        let mut moved = [[[0.0; 4]; 2]; 3];
        for (terminal, source) in TERMINALS.iter().enumerate() {
            for side in 0..2 {
                for (charge, name) in CHARGES.iter().enumerate() {
                    // BSIM4 gives a pfet's intrinsic charges in the nfet's sense
                    moved[terminal][side][charge] = sign * spice::take(&outcome, &format!("p{number}_{source}{side}_{name}"), folder)?;
                }
            }
        }
        from_charges.push(terminal_matrix(&differenced(&moved, DIFFERENCE_STEP), &read)?);
        let mut measured = [[0.0; 3]; 3];
        for (driven, source) in TERMINALS.iter().enumerate() {
            for (terminal, row) in TERMINALS.iter().enumerate() {
                measured[driven][terminal] = spice::take(&outcome, &format!("p{number}_ac{source}_{row}"), folder)?;
            }
        }
        from_small_signal.push(small_signal_matrix(&measured));
    }
    Ok(ChargeCheck { charges: compare(table, &points, &from_charges)?, small_signal: compare(table, &points, &from_small_signal)? })
}
