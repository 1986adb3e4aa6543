use std::path::{Path, PathBuf};

use super::sweep::TEMPLATES;
use super::{Bias, Flavour, Quantity, Table};
use crate::verify::Draw;
use crate::{fail, spice, write_text, Result};

pub const POINT_COUNT: usize = 200;
pub const SEED: u64 = 20261220;

/// The shifts whose slices ngspice plays back as table3D sources, and the shift off the axis at
/// which our own lookup is compared as well.
pub const SLICES_MV: [f64; 2] = [0.0, 60.0];
pub const OFF_AXIS_MV: f64 = 45.0;

/// The nand2 stack node with A high and B low, from an operating point of two nfet_01v8 in series at
/// 85 C: 1.4782 V at 1.80 V and 1.0292 V at 1.30 V.
pub fn stack_node(vdd: f64) -> Result<f64> {
    match vdd {
        vdd if (vdd - 1.80).abs() < 1e-9 => Ok(1.4782),
        vdd if (vdd - 1.30).abs() < 1e-9 => Ok(1.0292),
        _ => fail!("no stack bias is recorded for a {vdd} V supply"),
    }
}

pub fn points_path(root: &Path, mode: &str) -> PathBuf {
    root.join("tests/cases/tables").join(format!("playback_{mode}.csv"))
}

fn near_node(value: f64, nodes: &[f64]) -> bool {
    nodes.iter().any(|node| (value - node).abs() < 0.0005)
}

/// The fixed playback points of a mode, in the nfet's sense: the stack and transmission-gate biases,
/// then biases that a cell can reach, drawn as gate and channel-end voltages evenly between the rails
/// with the body on its rail and the higher end as drain. None lies within 0.5 mV of a node of the
/// vgs, vds or vbs axis.
pub fn draw_points(vdd: f64, seed: u64) -> Result<Vec<(String, [f64; 3])>> {
    let stack = stack_node(vdd)?;
    let round = |value: f64| (value * 1e4).round() / 1e4;
    let mut points = vec![
        ("stack_a_high".to_string(), [round(vdd - stack), round(vdd - stack), -stack]),
        ("stack_a_falling".to_string(), [-stack, round(vdd - stack), -stack]),
        ("gate_off_transmission".to_string(), [round(-vdd + 0.0137), 0.0137, round(-vdd + 0.0137)]),
    ];
    let axes = super::axes(&super::FLAVOURS[0]);
    let mut draw = Draw::new(seed);
    let mut tries = 0;
    while points.len() < POINT_COUNT {
        tries += 1;
        if tries > 100 * POINT_COUNT {
            fail!("no {POINT_COUNT} off-grid points were found in {tries} draws");
        }
        let gate = round(vdd * draw.next());
        let (one, other) = (round(vdd * draw.next()), round(vdd * draw.next()));
        let (drain, source) = (one.max(other), one.min(other));
        let bias = [round(gate - source), round(drain - source), -source];
        if near_node(bias[0], &axes[0]) || near_node(bias[1], &axes[1]) || near_node(bias[2], &axes[2]) {
            continue;
        }
        points.push((format!("drawn_{}", points.len()), bias));
    }
    Ok(points)
}

pub fn points_text(mode: &str, vdd: f64, seed: u64, points: &[(String, [f64; 3])]) -> String {
    let mut text = format!("# Playback points of the {mode} mode ({vdd:.2} V) in the nfet's sense, volts; a pfet takes each\n# voltage negated. Written by kilodaydrift tables points, seed {seed}.\nlabel,vgs,vds,vbs\n");
    for (label, [vgs, vds, vbs]) in points {
        text += &format!("{label},{vgs},{vds},{vbs}\n");
    }
    text
}

pub fn load_points(path: &Path) -> Result<Vec<(String, [f64; 3])>> {
    let text = crate::read_text(path)?;
    let mut rows = Vec::new();
    let mut lines = text.lines().enumerate().filter(|(_, line)| !line.trim().is_empty() && !line.starts_with('#'));
    match lines.next() {
        Some((_, "label,vgs,vds,vbs")) => {}
        _ => fail!("{}: the header must be 'label,vgs,vds,vbs'", path.display()),
    }
    for (number, line) in lines {
        let words: Vec<&str> = line.split(',').collect();
        let numbers: Vec<f64> = words.iter().skip(1).filter_map(|word| word.trim().parse::<f64>().ok()).filter(|value| value.is_finite()).collect();
        if words.len() != 4 || numbers.len() != 3 {
            fail!("{}:{}: '{line}' is not a label and three voltages", path.display(), number + 1);
        }
        rows.push((words[0].to_string(), [numbers[0], numbers[1], numbers[2]]));
    }
    if rows.is_empty() {
        fail!("{}: no points", path.display());
    }
    Ok(rows)
}

/// One slice of a table as a table3D file: x is vgs, y vds and z vbs, all physical and ascending.
pub fn table3d_text(table: &Table, shift_index: usize) -> String {
    let [vgs, vds, vbs, dvt] = &table.axes;
    let join = |values: &[f64]| values.iter().map(|value| format!("{value:e}")).collect::<Vec<_>>().join(" ");
    let mut text = format!("* {} drain current at dvt {} mV, {} C, from kilodaydrift's device table; x vgs, y vds, z vbs\n", table.flavour.name, dvt[shift_index] * 1e3, table.temp);
    text += &format!("{}\n{}\n{}\n{}\n{}\n{}\n", vgs.len(), vds.len(), vbs.len(), join(vgs), join(vds), join(vbs));
    for body in 0..vbs.len() {
        for drain in 0..vds.len() {
            let row: Vec<f64> = (0..vgs.len()).map(|gate| table.at(Quantity::Id, [gate, drain, body, shift_index])).collect();
            text += &join(&row);
            text += "\n";
        }
    }
    text
}

/// The playback deck: a device at each shift of SLICES_MV and at OFF_AXIS_MV, each with its own
/// drain source, and a table3D source of each slice driven by the same gate, drain and body
/// voltages into a 0 V source of its own. One DC sweep of an index steps every bias through the
/// on-current point and then the playback points, because a table3D source reads its file again at
/// each new analysis.
pub fn deck(root: &Path, flavour: &Flavour, header: &str, vdd: f64, slice_files: &[PathBuf], points: &[[f64; 3]]) -> String {
    let sign = flavour.sign();
    let shifts: Vec<f64> = SLICES_MV.iter().chain([OFF_AXIS_MV].iter()).map(|mv| mv * 1e-3).collect();
    let biases: Vec<[f64; 3]> = std::iter::once([vdd, vdd, 0.0]).chain(points.iter().copied()).map(|bias| bias.map(|volts| sign * volts)).collect();
    let curve = |axis: usize| -> String {
        let pairs: Vec<String> = biases.iter().enumerate().map(|(index, bias)| format!("{index},{}", bias[axis])).collect();
        format!("pwl(v(index),{})", pairs.join(","))
    };
    let mut text = format!("* table playback of {} at {vdd} V\n{header}", flavour.name);
    text += &format!(".include \"{}\"\n", root.join(TEMPLATES).display());
    text += "vindex index 0 dc 0\n";
    text += &format!("bgate g 0 v={}\nbbody b 0 v={}\nbdrain dd 0 v={}\n", curve(0), curve(2), curve(1));
    for (index, shift) in shifts.iter().enumerate() {
        text += &format!("vd{index} dd d{index} dc 0\nx{index} d{index} g 0 b {} {} dvt={shift}\n", flavour.wrapper(), flavour.geometry());
    }
    for (index, file) in slice_files.iter().enumerate() {
        text += &format!("vt{index} t{index} 0 dc 0\na{index} %vd(g 0) %vd(d0 0) %vd(b 0) %id(t{index} 0) slice{index}\n");
        text += &format!(".model slice{index} table3d (order=3 file=\"{}\")\n", file.display());
    }
    text += &format!(".options {}\n.control\nset filetype=binary\n", spice::OPTIONS);
    let mut saved = vec!["v(g)".to_string(), "v(d0)".to_string(), "v(b)".to_string()];
    saved.extend((0..shifts.len()).map(|index| format!("i(vd{index})")));
    saved.extend((0..slice_files.len()).map(|index| format!("i(vt{index})")));
    text += &format!("save {}\ndc vindex 0 {} 1\nwrite playback.raw\n.endc\n.end\n", saved.join(" "), biases.len() - 1);
    text
}

#[derive(Clone, Debug)]
pub struct Miss {
    pub label: String,
    pub bias: Bias,
    pub percent: f64,
}

pub struct Playback {
    pub table3d: Miss,
    pub lookup: Miss,
    /// our lookup's error over the device's own current, where that exceeds RELATIVE_FLOOR of the
    /// on-current
    pub relative: Miss,
    pub on_currents: Vec<f64>,
    pub rows: Vec<String>,
}

/// Sub-threshold currents are judged on their own size down to this share of the on-current, so
/// that a lookup 1% of on-current out near threshold is seen.
pub const RELATIVE_FLOOR: f64 = 1e-3;

fn worse(current: &mut Option<Miss>, candidate: Miss) {
    if current.as_ref().is_none_or(|held| candidate.percent > held.percent) {
        *current = Some(candidate);
    }
}

/// Plays one table back at a mode's points against the transistor, in `folder`.
pub fn run(root: &Path, table: &Table, header: &str, vdd: f64, points: &[(String, [f64; 3])], folder: &Path) -> Result<Playback> {
    let flavour = &table.flavour;
    let sign = flavour.sign();
    let mut slice_files = Vec::new();
    for mv in SLICES_MV {
        let Some(index) = table.axes[3].iter().position(|shift| (shift * 1e3 - mv).abs() < 1e-9) else {
            fail!("{}: the shift axis has no {mv} mV slice to play back", table.describe());
        };
        let path = folder.join(format!("slice_{mv}mV.tbl"));
        write_text(&path, &table3d_text(table, index))?;
        slice_files.push(path);
    }
    let biases: Vec<[f64; 3]> = points.iter().map(|(_, bias)| *bias).collect();
    spice::run(folder, &deck(root, flavour, header, vdd, &slice_files, &biases))?;
    let raw = crate::spice::raw::Raw::load(&folder.join("playback.raw"))?;
    if raw.points != biases.len() + 1 {
        fail!("{}: the playback sweep holds {} points where {} were stepped", folder.display(), raw.points, biases.len() + 1);
    }
    let applied = [raw.column("v(g)")?, raw.column("v(d0)")?, raw.column("v(b)")?];
    for (number, bias) in std::iter::once([vdd, vdd, 0.0]).chain(biases.iter().copied()).enumerate() {
        for axis in 0..3 {
            if (applied[axis][number] - sign * bias[axis]).abs() > 1e-9 {
                fail!("{}: point {number} was simulated at {} V where {} V was wanted", folder.display(), applied[axis][number], sign * bias[axis]);
            }
        }
    }
    let shifts_mv: Vec<f64> = SLICES_MV.iter().copied().chain([OFF_AXIS_MV]).collect();
    let devices: Vec<Vec<f64>> = (0..shifts_mv.len()).map(|index| raw.column(&format!("i(vd{index})"))).collect::<Result<_>>()?;
    // a table3D current source sends its output current out of its first node
    let played: Vec<Vec<f64>> = (0..SLICES_MV.len()).map(|index| raw.column(&format!("i(vt{index})")).map(|column| column.iter().map(|current| -current).collect())).collect::<Result<_>>()?;
    let on_currents: Vec<f64> = devices.iter().map(|column| column[0].abs()).collect();
    if on_currents.iter().any(|current| !(*current > 0.0)) {
        fail!("{}: an on-current at {vdd} V is zero", table.describe());
    }
    let (mut worst_table3d, mut worst_lookup, mut worst_relative) = (None, None, None);
    let mut rows = vec!["label,vgs,vds,vbs,dvt_mv,exchanged,device_a,table3d_a,lookup_a,table3d_pct,lookup_pct".to_string()];
    for (offset, (label, [vgs, vds, vbs])) in points.iter().enumerate() {
        let number = offset + 1;
        for (index, mv) in shifts_mv.iter().enumerate() {
            let bias = Bias { vgs: sign * vgs, vds: sign * vds, vbs: sign * vbs, dvt: mv * 1e-3 };
            let device = devices[index][number];

            // the same bias read forward and with drain and source named the other way round
            let reversed = Bias { vgs: bias.vgs - bias.vds, vds: -bias.vds, vbs: bias.vbs - bias.vds, dvt: bias.dvt };
            for (exchanged, at, expected) in [(false, bias, device), (true, reversed, -device)] {
                let (read, was_exchanged) = table.read(Quantity::Id, &at)?;
                if was_exchanged != (exchanged && bias.vds != 0.0) {
                    fail!("{}: the bias {at} was read {} exchange", table.describe(), if was_exchanged { "with an" } else { "without an" });
                }
                let lookup = read.value;
                let percent = 100.0 * (lookup - expected).abs() / on_currents[index];
                let tag = if exchanged { format!("{label} reversed") } else { label.clone() };
                worse(&mut worst_lookup, Miss { label: tag.clone(), bias: at, percent });
                if expected.abs() > RELATIVE_FLOOR * on_currents[index] {
                    let relative = 100.0 * (lookup - expected).abs() / expected.abs();
                    worse(&mut worst_relative, Miss { label: tag, bias: at, percent: relative });
                }
                let mut played_text = ",".to_string();
                if index < SLICES_MV.len() && !exchanged {
                    let played = played[index][number];
                    let played_pct = 100.0 * (played - device).abs() / on_currents[index];
                    worse(&mut worst_table3d, Miss { label: label.clone(), bias, percent: played_pct });
                    played_text = format!("{played:.6e},{played_pct:.4}");
                }
                let (played_current, played_pct) = played_text.split_once(',').unwrap();
                rows.push(format!("{label},{},{},{},{mv},{exchanged},{expected:.6e},{played_current},{lookup:.6e},{played_pct},{percent:.4}", at.vgs, at.vds, at.vbs));
            }
        }
    }
    match (worst_table3d, worst_lookup, worst_relative) {
        (Some(table3d), Some(lookup), Some(relative)) => Ok(Playback { table3d, lookup, relative, on_currents, rows }),
        _ => fail!("{}: playback compared no point", table.describe()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn miss(label: &str, percent: f64) -> Miss {
        Miss { label: label.into(), bias: Bias { vgs: 0.0, vds: 0.0, vbs: 0.0, dvt: 0.0 }, percent }
    }

    #[test]
    fn the_worse_miss_is_kept_from_unequal_values_in_both_orders() {
        for order in [[0.2, 0.7], [0.7, 0.2]] {
            let mut held = None;
            worse(&mut held, miss("first", order[0]));
            worse(&mut held, miss("second", order[1]));
            assert_eq!(held.unwrap().percent, 0.7);
        }
    }
}
