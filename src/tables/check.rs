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

/// The instance values read at each point: BSIM4's intrinsic capacitances (each the derivative of a
/// terminal's charge by a terminal's voltage), the overlap capacitances and the junction
/// capacitances.
pub const READ: [&str; 18] = ["cgg", "cgd", "cgb", "cdg", "cdd", "cdb", "csg", "csd", "csb", "cbg", "cbd", "cbb", "css", "cgdo", "cgso", "cgbo", "capbd", "capbs"];

/// The intrinsic derivatives that each reference gives, in the order of ENTRIES, followed by css.
pub const INTRINSIC: [&str; 13] = ["cgg", "cgd", "cgb", "cdg", "cdd", "cdb", "csg", "csd", "csb", "cbg", "cbd", "cbb", "css"];

/// The terminal capacitances that a transient integrates, intrinsic with overlap and junction, in
/// the order of ENTRIES, and each charge's own (gg, dd, ss, bb). `intrinsic` holds INTRINSIC's
/// values, and `read` the overlap and junction capacitances.
pub fn terminal_matrix(intrinsic: &[f64; 13], read: &BTreeMap<&str, f64>) -> Result<([f64; 12], [f64; 4])> {
    let value = |name: &str| -> Result<f64> { read.get(name).copied().ok_or_else(|| crate::error(format!("the instance value {name} was not read"))) };
    let (cgdo, cgso, cgbo, capbd, capbs) = (value("cgdo")?, value("cgso")?, value("cgbo")?, value("capbd")?, value("capbs")?);
    let added = [cgdo + cgso + cgbo, -cgdo, -cgbo, -cgdo, cgdo + capbd, -capbd, -cgso, 0.0, -capbs, -cgbo, -capbd, cgbo + capbd + capbs];
    let entries: [f64; 12] = std::array::from_fn(|index| intrinsic[index] + added[index]);
    let own = [entries[0], entries[4], intrinsic[12] + cgso + capbs, entries[11]];
    Ok((entries, own))
}

/// BSIM4's reported intrinsic capacitances, from the instance values read at a point.
pub fn reported(read: &BTreeMap<&str, f64>) -> Result<[f64; 13]> {
    let mut values = [0.0; 13];
    for (slot, name) in values.iter_mut().zip(INTRINSIC) {
        *slot = read.get(name).copied().ok_or_else(|| crate::error(format!("the instance value {name} was not read")))?;
    }
    Ok(values)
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
    // css: a source's move is minus the sum of the others' (charge conservation in each column)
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
        for (index, entry) in ENTRIES.iter().enumerate() {
            let sample = table.lookup(entry.0, bias)?;
            let mine = derivative(sample.gradient, entry.1);
            let row = own[Quantity::ALL.iter().position(|quantity| *quantity == entry.0).unwrap() - 1];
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
const CHARGES: [&str; 4] = ["qg", "qd", "qs", "qb"];

/// The charge check's deck: one instance per shift among the points, sharing the bias sources. At each
/// point an operating point prints every instance value as p<point>_<name>, and six more, with the
/// gate, drain and body each moved down and up by DIFFERENCE_STEP, print the four charges as
/// p<point>_<terminal><0 or 1>_<charge>.
pub fn charge_deck(root: &Path, flavour: &Flavour, header: &str, points: &[Bias]) -> String {
    let mut shifts: Vec<f64> = Vec::new();
    for point in points {
        if !shifts.contains(&point.dvt) {
            shifts.push(point.dvt);
        }
    }
    let mut text = format!("* charge check of {}\n{header}", flavour.name);
    text += &format!(".include \"{}\"\n", root.join(TEMPLATES).display());
    text += "vg g 0 dc 0\nvd d 0 dc 0\nvb b 0 dc 0\n";
    for (index, shift) in shifts.iter().enumerate() {
        text += &format!("x{} d g 0 b {} {} dvt={shift}\n", index + 1, flavour.wrapper(), flavour.geometry());
    }
    text += &format!(".options {}\n.control\n", spice::OPTIONS);
    for (number, point) in points.iter().enumerate() {
        let device = instance_named(flavour, &format!("x{}", shifts.iter().position(|shift| *shift == point.dvt).unwrap() + 1));
        let at = [point.vgs, point.vds, point.vbs];
        text += &format!("alter vg dc={}\nalter vd dc={}\nalter vb dc={}\nop\n", at[0], at[1], at[2]);
        let names: Vec<String> = READ.iter().map(|name| format!("p{number}_{name}")).collect();
        for (name, read) in names.iter().zip(READ) {
            text += &format!("let {name} = {device}[{read}]\n");
        }
        text += &format!("print {}\n", names.join(" "));
        for (terminal, source) in TERMINALS.iter().enumerate() {
            for side in 0..2 {
                let moved = at[terminal] + if side == 0 { -DIFFERENCE_STEP } else { DIFFERENCE_STEP };
                text += &format!("alter v{source} dc={moved}\nop\n");
                let names: Vec<String> = CHARGES.iter().map(|charge| format!("p{number}_{source}{side}_{charge}")).collect();
                for (name, charge) in names.iter().zip(CHARGES) {
                    text += &format!("let {name} = {device}[{charge}]\n");
                }
                text += &format!("print {}\n", names.join(" "));
            }
            text += &format!("alter v{source} dc={}\n", at[terminal]);
        }
    }
    text += ".endc\n.end\n";
    text
}

pub struct ChargeCheck {
    /// against the derivatives of the instance's own charges, which a transient integrates
    pub charges: Vec<Compared>,
    /// against BSIM4's reported capacitances
    pub capacitances: Vec<Compared>,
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
    let mut from_capacitances = Vec::new();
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
        from_capacitances.push(terminal_matrix(&reported(&read)?, &read)?);
    }
    Ok(ChargeCheck { charges: compare(table, &points, &from_charges)?, capacitances: compare(table, &points, &from_capacitances)? })
}
