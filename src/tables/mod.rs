pub mod check;
pub mod hermite;
pub mod playback;
pub mod sweep;

use std::path::{Path, PathBuf};

use sha2::{Digest, Sha256};

use crate::{fail, Result};
use hermite::Dual;

/// One device flavour at the exact geometry of the cells that use it.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Flavour {
    pub name: &'static str,
    pub pfet: bool,
    pub w: f64,
    pub l: f64,
    pub ad: f64,
    pub r#as: f64,
    pub pd: f64,
    pub ps: f64,
}

impl Flavour {
    pub fn wrapper(&self) -> String {
        format!("kdd_{}", self.name)
    }

    pub fn model(&self) -> String {
        format!("sky130_fd_pr__{}", self.name)
    }

    /// +1 for an nfet, -1 for a pfet: the sign that takes a bias of the nfet's sense to this device's.
    pub fn sign(&self) -> f64 {
        if self.pfet {
            -1.0
        } else {
            1.0
        }
    }

    pub fn geometry(&self) -> String {
        format!("w={:.2} l={:.2} ad={:.4} as={:.4} pd={:.2} ps={:.2}", self.w, self.l, self.ad, self.r#as, self.pd, self.ps)
    }
}

pub const FLAVOURS: [Flavour; 5] = [
    Flavour { name: "nfet_01v8", pfet: false, w: 0.65, l: 0.15, ad: 0.1885, r#as: 0.1885, pd: 1.88, ps: 1.88 },
    Flavour { name: "nfet_01v8_lvt", pfet: false, w: 0.65, l: 0.15, ad: 0.1885, r#as: 0.1885, pd: 1.88, ps: 1.88 },
    Flavour { name: "pfet_01v8", pfet: true, w: 1.00, l: 0.15, ad: 0.29, r#as: 0.29, pd: 2.58, ps: 2.58 },
    Flavour { name: "pfet_01v8_hvt", pfet: true, w: 1.00, l: 0.15, ad: 0.29, r#as: 0.29, pd: 2.58, ps: 2.58 },
    Flavour { name: "pfet_01v8_lvt", pfet: true, w: 1.00, l: 0.35, ad: 0.29, r#as: 0.29, pd: 2.58, ps: 2.58 },
];

pub fn flavour(name: &str) -> Result<Flavour> {
    match FLAVOURS.iter().find(|flavour| flavour.name == name) {
        Some(flavour) => Ok(*flavour),
        None => fail!("'{name}' is not a device flavour; the flavours are {}", FLAVOURS.map(|flavour| flavour.name).join(", ")),
    }
}

// AXES (nfet sense; a pfet's vds and vbs axes are mirrored)
// A switching node overshoots its rail by up to about 0.2 V, so the axes reach 2.4 V and a forward
// body bias of 0.3 V. The body nodes at 1.8 and 1.3 V are the two supply rails. BSIM4 turns its
// frame round at vds = 0, where the intrinsic drain charge bends sharply, so the first vds step has
// three more nodes and no node lies below zero.
pub const STEP: f64 = 0.025;
pub const VGS_SPAN: (f64, f64) = (-2.4, 2.4);
pub const VDS_SPAN: (f64, f64) = (0.0, 2.4);
pub const VDS_FINE: [f64; 3] = [0.00625, 0.0125, 0.01875];
pub const VBS_NODES: [f64; 12] = [-2.4, -2.0, -1.8, -1.5, -1.3, -1.0, -0.6, -0.3, -0.15, 0.0, 0.15, 0.3];
pub const DVT_NODES: [f64; 5] = [0.0, 0.030, 0.060, 0.100, 0.150];

pub const AXIS_NAMES: [&str; 4] = ["vgs", "vds", "vbs", "dvt"];

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    Id,
    Qg,
    Qd,
    Qs,
    Qb,
}

impl Quantity {
    pub const ALL: [Quantity; 5] = [Quantity::Id, Quantity::Qg, Quantity::Qd, Quantity::Qs, Quantity::Qb];

    /// The quantity read in its place with drain and source exchanged, and the sign it takes.
    pub fn exchanged(self) -> (Quantity, f64) {
        match self {
            Quantity::Id => (Quantity::Id, -1.0),
            Quantity::Qd => (Quantity::Qs, 1.0),
            Quantity::Qs => (Quantity::Qd, 1.0),
            other => (other, 1.0),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Quantity::Id => "id",
            Quantity::Qg => "qg",
            Quantity::Qd => "qd",
            Quantity::Qs => "qs",
            Quantity::Qb => "qb",
        }
    }
}

/// Evenly spaced nodes from `first` to `last`, each rounded to the microvolt so that sums of the step
/// do not drift off the values that ngspice's sweep reaches.
pub fn even(first: f64, last: f64, step: f64) -> Vec<f64> {
    let count = ((last - first) / step).round() as usize + 1;
    (0..count).map(|index| ((first + index as f64 * step) * 1e6).round() / 1e6).collect()
}

/// The four axes of a flavour's table, ascending: vgs, vds, vbs, dvt.
pub fn axes(flavour: &Flavour) -> [Vec<f64>; 4] {
    let mirror = |nodes: Vec<f64>| -> Vec<f64> {
        let mut mirrored: Vec<f64> = nodes.iter().map(|value| if *value == 0.0 { 0.0 } else { -value }).collect();
        mirrored.reverse();
        mirrored
    };
    let mut vds = even(VDS_SPAN.0, VDS_SPAN.1, STEP);
    vds.extend(VDS_FINE);
    vds.sort_by(f64::total_cmp);
    let vbs = VBS_NODES.to_vec();
    let (vds, vbs) = if flavour.pfet { (mirror(vds), mirror(vbs)) } else { (vds, vbs) };
    [even(VGS_SPAN.0, VGS_SPAN.1, STEP), vds, vbs, DVT_NODES.to_vec()]
}

/// A charge against one voltage from a fine sweep of its capacitance, read by cubic Hermite
/// interpolation with the capacitance as the slope at each node, so that its derivative is the
/// capacitance itself at the nodes and continuous between them. A curve with no nodes is zero.
#[derive(Clone, Debug, PartialEq)]
pub struct Curve {
    pub first: f64,
    pub step: f64,
    pub charge: Vec<f64>,
    pub capacitance: Vec<f64>,
}

impl Curve {
    pub fn zero() -> Curve {
        Curve { first: 0.0, step: 1.0, charge: Vec::new(), capacitance: Vec::new() }
    }

    /// The running trapezoidal integral of `capacitance` over evenly spaced `volts`, zero at 0 V.
    pub fn integrate(volts: &[f64], capacitance: &[f64], name: &str) -> Result<Curve> {
        if volts.len() < 2 || volts.len() != capacitance.len() {
            fail!("the fine sweep of {name} has {} points and {} values", volts.len(), capacitance.len());
        }
        let step = volts[1] - volts[0];
        for (index, volt) in volts.iter().enumerate() {
            let expected = volts[0] + index as f64 * step;
            if !(step > 0.0) || (volt - expected).abs() > 1e-9 {
                fail!("the fine sweep of {name} is at {volt} V at point {index}, where {expected} V was swept");
            }
        }
        let mut charge = vec![0.0; volts.len()];
        for index in 1..volts.len() {
            charge[index] = charge[index - 1] + 0.5 * (capacitance[index] + capacitance[index - 1]) * step;
        }
        let Some(zero) = volts.iter().position(|volt| volt.abs() < 1e-9) else {
            fail!("the fine sweep of {name} does not pass 0 V");
        };
        let offset = charge[zero];
        charge.iter_mut().for_each(|value| *value -= offset);
        Ok(Curve { first: volts[0], step, charge, capacitance: capacitance.to_vec() })
    }

    pub fn last(&self) -> f64 {
        self.first + (self.charge.len().saturating_sub(1)) as f64 * self.step
    }

    /// Charge and capacitance at `volts`; past either end is an error.
    pub fn at(&self, volts: f64) -> Option<(f64, f64)> {
        if self.charge.is_empty() {
            return Some((0.0, 0.0));
        }
        let position = (volts - self.first) / self.step;
        let count = self.charge.len();
        if !(position >= -1e-9 && position <= (count - 1) as f64 + 1e-9) {
            return None;
        }
        let index = (position.floor().max(0.0) as usize).min(count - 2);
        let t = (position - index as f64).clamp(0.0, 1.0);
        let h = self.step;
        let (y0, y1, m0, m1) = (self.charge[index], self.charge[index + 1], self.capacitance[index], self.capacitance[index + 1]);
        let (t2, t3) = (t * t, t * t * t);
        let value = (2.0 * t3 - 3.0 * t2 + 1.0) * y0 + (t3 - 2.0 * t2 + t) * h * m0 + (-2.0 * t3 + 3.0 * t2) * y1 + (t3 - t2) * h * m1;
        let slope = ((6.0 * t2 - 6.0 * t) * y0 + (-6.0 * t2 + 6.0 * t) * y1) / h + (3.0 * t2 - 4.0 * t + 1.0) * m0 + (3.0 * t2 - 2.0 * t) * m1;
        Some((value, slope))
    }
}

/// The charges that BSIM4's own charges leave out, each a function of one voltage: gate overlap to
/// drain and source, gate to body (cgbo times vgb), and the two junctions.
#[derive(Clone, Debug, PartialEq)]
pub struct Parts {
    pub gate_drain: Curve,
    pub gate_source: Curve,
    pub cgbo: f64,
    pub body_drain: Curve,
    pub body_source: Curve,
}

impl Parts {
    pub fn none() -> Parts {
        Parts { gate_drain: Curve::zero(), gate_source: Curve::zero(), cgbo: 0.0, body_drain: Curve::zero(), body_source: Curve::zero() }
    }

    fn curves(&self) -> [(&'static str, &Curve); 4] {
        [("gate_drain", &self.gate_drain), ("gate_source", &self.gate_source), ("body_drain", &self.body_drain), ("body_source", &self.body_source)]
    }
}

/// A device's current and charges over its bias grid, at one temperature. Biases are physical: a
/// pfet's table has vds from -2.4 to 0 V. Id flows into the drain. The grid holds BSIM4's intrinsic
/// charges, and a lookup adds the overlap and junction parts from their curves, so that each charge
/// is the one on its terminal.
#[derive(Clone, Debug)]
pub struct Table {
    pub flavour: Flavour,
    pub temp: f64,
    pub models: String,
    pub models_sha256: String,
    pub provenance: String,
    pub axes: [Vec<f64>; 4],
    pub values: Vec<f64>,
    pub parts: Parts,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bias {
    pub vgs: f64,
    pub vds: f64,
    pub vbs: f64,
    pub dvt: f64,
}

impl Bias {
    /// The same bias with drain and source named the other way round.
    pub fn exchanged(&self) -> Bias {
        Bias { vgs: self.vgs - self.vds, vds: -self.vds, vbs: self.vbs - self.vds, dvt: self.dvt }
    }
}

impl std::fmt::Display for Bias {
    fn fmt(&self, formatter: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(formatter, "vgs {:.4} V, vds {:.4} V, vbs {:.4} V, dvt {:.1} mV", self.vgs, self.vds, self.vbs, self.dvt * 1e3)
    }
}

/// A quantity and its derivatives along vgs, vds, vbs and dvt.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Sample {
    pub value: f64,
    pub gradient: [f64; 4],
}

impl Sample {
    /// The sample with an overlap or junction part (value and gradient) added.
    pub fn with_part(self, (value, gradient): (f64, [f64; 4])) -> Sample {
        Sample { value: self.value + value, gradient: std::array::from_fn(|axis| self.gradient[axis] + gradient[axis]) }
    }

    /// A sample read at the exchanged bias, taken back to the original terminals with the sign of
    /// its exchanged quantity: d(exchanged)/d(original) from vgs' = vgs - vds, vds' = -vds and
    /// vbs' = vbs - vds.
    pub fn exchanged_back(self, sign: f64) -> Sample {
        let [g, d, b, t] = self.gradient;
        Sample { value: sign * self.value, gradient: [sign * g, sign * (-g - d - b), sign * b, sign * t] }
    }
}

/// Everything a node equation needs from one device at one bias, in its own terminals' sense.
#[derive(Clone, Copy, Debug)]
pub struct Terminals {
    pub id: Sample,
    pub qg: Sample,
    pub qd: Sample,
    pub qs: Sample,
    pub qb: Sample,
    pub exchanged: bool,
}

const MAGIC: &str = "kilodaydrift device table 1";

impl Table {
    pub fn points(&self) -> usize {
        self.axes.iter().map(Vec::len).product()
    }

    pub fn index(&self, quantity: Quantity, nodes: [usize; 4]) -> usize {
        let [vgs, vds, vbs, _] = &self.axes;
        quantity as usize * self.points() + ((nodes[3] * vbs.len() + nodes[2]) * vds.len() + nodes[1]) * vgs.len() + nodes[0]
    }

    pub fn at(&self, quantity: Quantity, nodes: [usize; 4]) -> f64 {
        self.values[self.index(quantity, nodes)]
    }

    pub fn describe(&self) -> String {
        format!("{} at {} C", self.flavour.name, self.temp)
    }

    /// A quantity at a bias inside the table, with its gradient. Outside any axis it is an error
    /// naming the device, the bias and the axis.
    pub fn lookup(&self, quantity: Quantity, bias: &Bias) -> Result<Sample> {
        let grid = self.grid(quantity, bias)?;
        self.with_parts(quantity, bias, grid)
    }

    /// A grid sample with the overlap and junction parts of its terminal added; Id has none.
    pub fn with_parts(&self, quantity: Quantity, bias: &Bias, grid: Sample) -> Result<Sample> {
        if quantity == Quantity::Id {
            return Ok(grid);
        }
        Ok(grid.with_part(self.parts_at(bias)?[quantity as usize - 1]))
    }

    /// The overlap and junction parts of Qg, Qd, Qs and Qb at a bias, each with its gradient along
    /// vgs, vds, vbs and dvt.
    pub fn parts_at(&self, bias: &Bias) -> Result<[(f64, [f64; 4]); 4]> {
        // each part at its own voltage, the gate taken inside the wrapper's shift source
        let sign = self.flavour.sign();
        let inner_gate = bias.vgs - sign * bias.dvt;
        let read = |name: &str, curve: &Curve, volts: f64| -> Result<(f64, f64)> {
            curve.at(volts).ok_or_else(|| crate::error(format!("{}: the {name} curve ends at {} and {} V, and {volts:.4} V is wanted at {bias}", self.describe(), curve.first, curve.last())))
        };
        let (gate_drain, c_gate_drain) = read("gate-drain overlap", &self.parts.gate_drain, inner_gate - bias.vds)?;
        let (gate_source, c_gate_source) = read("gate-source overlap", &self.parts.gate_source, inner_gate)?;
        let (body_drain, c_body_drain) = read("drain junction", &self.parts.body_drain, bias.vbs - bias.vds)?;
        let (body_source, c_body_source) = read("source junction", &self.parts.body_source, bias.vbs)?;
        let gate_body = self.parts.cgbo * (inner_gate - bias.vbs);

        // gradients along vgs, vds, vbs and dvt
        let of_gate_drain = [c_gate_drain, -c_gate_drain, 0.0, -sign * c_gate_drain];
        let of_gate_source = [c_gate_source, 0.0, 0.0, -sign * c_gate_source];
        let of_gate_body = [self.parts.cgbo, 0.0, -self.parts.cgbo, -sign * self.parts.cgbo];
        let of_body_drain = [0.0, -c_body_drain, c_body_drain, 0.0];
        let of_body_source = [0.0, 0.0, c_body_source, 0.0];
        let parts = [of_gate_drain, of_gate_source, of_gate_body, of_body_drain, of_body_source];
        let charge = |value: f64, weights: [f64; 5]| (value, std::array::from_fn(|axis| (0..5).map(|part| weights[part] * parts[part][axis]).sum::<f64>()));
        Ok([
            charge(gate_drain + gate_source + gate_body, [1.0, 1.0, 1.0, 0.0, 0.0]),
            charge(-gate_drain - body_drain, [-1.0, 0.0, 0.0, -1.0, 0.0]),
            charge(-gate_source - body_source, [0.0, -1.0, 0.0, 0.0, -1.0]),
            charge(-gate_body + body_drain + body_source, [0.0, 0.0, -1.0, 1.0, 1.0]),
        ])
    }

    /// A quantity of the grid alone: Id, or BSIM4's intrinsic charge.
    pub fn grid(&self, quantity: Quantity, bias: &Bias) -> Result<Sample> {
        let coordinates = [bias.vgs, bias.vds, bias.vbs, bias.dvt];
        let mut intervals = [0usize; 4];
        for axis in 0..4 {
            let nodes = &self.axes[axis];
            let value = coordinates[axis];
            match hermite::interval(nodes, value) {
                Some(index) => intervals[axis] = index,
                None => fail!(
                    "{}: {} = {value:.6} {} is {:.3e} {} the table's {} axis ({} to {}), at {bias}",
                    self.describe(),
                    AXIS_NAMES[axis],
                    if axis == 3 { "V of shift" } else { "V" },
                    if value < nodes[0] { nodes[0] - value } else { value - nodes[nodes.len() - 1] },
                    if value < nodes[0] { "V below" } else { "V above" },
                    AXIS_NAMES[axis],
                    nodes[0],
                    nodes[nodes.len() - 1]
                ),
            }
        }
        let stencils: [std::ops::Range<usize>; 4] = std::array::from_fn(|axis| hermite::stencil(self.axes[axis].len(), intervals[axis]));
        let variables: [Dual; 4] = std::array::from_fn(|axis| Dual::variable(coordinates[axis], axis));

        // along vgs, then vds, vbs and dvt in turn
        let mut line = Vec::with_capacity(4);
        let mut along_vds = Vec::with_capacity(64);
        for dvt in stencils[3].clone() {
            for vbs in stencils[2].clone() {
                for vds in stencils[1].clone() {
                    line.clear();
                    line.extend(stencils[0].clone().map(|vgs| Dual::constant(self.at(quantity, [vgs, vds, vbs, dvt]))));
                    along_vds.push(hermite::cubic(&self.axes[0], stencils[0].clone(), &line, intervals[0], variables[0]));
                }
            }
        }
        let reduce = |values: &[Dual], axis: usize| -> Vec<Dual> {
            let width = stencils[axis].len();
            values.chunks(width).map(|chunk| hermite::cubic(&self.axes[axis], stencils[axis].clone(), chunk, intervals[axis], variables[axis])).collect()
        };
        let along_vbs = reduce(&along_vds, 1);
        let along_dvt = reduce(&along_vbs, 2);
        let result = reduce(&along_dvt, 3)[0];
        Ok(Sample { value: result.value, gradient: result.slope })
    }

    /// One quantity at any bias whose exchanged form lies in the table, and whether it was
    /// exchanged: a drain below the source of an nfet (above it for a pfet) is read with drain and
    /// source exchanged, Id negated and Qd and Qs swapped.
    pub fn read(&self, quantity: Quantity, bias: &Bias) -> Result<(Sample, bool)> {
        if self.flavour.sign() * bias.vds >= 0.0 {
            return Ok((self.lookup(quantity, bias)?, false));
        }
        let swapped = bias.exchanged();
        let (looked_up, sign) = quantity.exchanged();
        let sample = self.lookup(looked_up, &swapped).map_err(|problem| crate::error(format!("{problem} (drain and source exchanged from {bias})")))?;
        Ok((sample.exchanged_back(sign), true))
    }

    /// Current and charges at any bias whose exchanged form lies in the table.
    pub fn terminals(&self, bias: &Bias) -> Result<Terminals> {
        let read = |quantity| self.read(quantity, bias).map(|(sample, _)| sample);
        Ok(Terminals { id: read(Quantity::Id)?, qg: read(Quantity::Qg)?, qd: read(Quantity::Qd)?, qs: read(Quantity::Qs)?, qb: read(Quantity::Qb)?, exchanged: self.flavour.sign() * bias.vds < 0.0 })
    }

    // FILE
    pub fn path(folder: &Path, flavour: &Flavour, temp: f64) -> PathBuf {
        folder.join(format!("{}__{}C.kdt", flavour.name, temp))
    }

    pub fn to_bytes(&self) -> Vec<u8> {
        let mut data = Vec::with_capacity(self.values.len() * 8);
        let mut push = |values: &[f64]| values.iter().for_each(|value| data.extend_from_slice(&value.to_le_bytes()));
        push(&self.values);
        for (_, curve) in self.parts.curves() {
            push(&curve.charge);
            push(&curve.capacitance);
        }
        let mut header = format!("{MAGIC}\nflavour {}\ngeometry {}\ntemp {}\nmodels {}\nmodels_sha256 {}\nprovenance {}\n", self.flavour.name, self.flavour.geometry(), self.temp, self.models, self.models_sha256, self.provenance);
        for (name, nodes) in AXIS_NAMES.iter().zip(&self.axes) {
            header += &format!("axis {name} {}\n", nodes.iter().map(|value| format!("{value:?}")).collect::<Vec<_>>().join(" "));
        }
        header += &format!("quantities {}\n", Quantity::ALL.map(Quantity::name).join(" "));
        for (name, curve) in self.parts.curves() {
            header += &format!("curve {name} {:?} {:?} {}\n", curve.first, curve.step, curve.charge.len());
        }
        header += &format!("cgbo {:?}\n", self.parts.cgbo);
        header += &format!("values {}\ndata_sha256 {:x}\nend\n", self.values.len(), Sha256::digest(&data));
        let mut bytes = header.into_bytes();
        bytes.extend(data);
        bytes
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        if let Some(parent) = path.parent() {
            std::fs::create_dir_all(parent).map_err(|problem| crate::error(format!("{}: {problem}", parent.display())))?;
        }
        std::fs::write(path, self.to_bytes()).map_err(|problem| crate::error(format!("{}: {problem}", path.display())))
    }

    pub fn load(path: &Path) -> Result<Table> {
        let bytes = std::fs::read(path).map_err(|problem| crate::error(format!("{}: {problem}", path.display())))?;
        Table::from_bytes(&bytes, &path.display().to_string())
    }

    pub fn from_bytes(bytes: &[u8], name: &str) -> Result<Table> {
        let Some(end) = bytes.windows(5).position(|window| window == b"\nend\n") else {
            fail!("{name}: no 'end' line closes the header, so this is not a device table or it is cut short");
        };
        let Ok(header) = std::str::from_utf8(&bytes[..end]) else {
            fail!("{name}: the header is not text");
        };
        let data = &bytes[end + 5..];
        let mut lines = header.lines().enumerate();
        match lines.next() {
            Some((_, MAGIC)) => {}
            _ => fail!("{name}: line 1 is not '{MAGIC}'"),
        }
        let mut fields = std::collections::BTreeMap::new();
        for (number, line) in lines {
            let Some((mut key, mut rest)) = line.split_once(' ') else {
                fail!("{name}:{}: '{line}' is not a key and a value", number + 1);
            };
            if key == "axis" || key == "curve" {
                let Some(axis_end) = rest.find(' ') else {
                    fail!("{name}:{}: '{line}' names an axis and gives no nodes", number + 1);
                };
                key = &line[..key.len() + 1 + axis_end];
                rest = &rest[axis_end + 1..];
            }
            if fields.insert(key.to_string(), (number + 1, rest.to_string())).is_some() {
                fail!("{name}:{}: '{key}' is given twice", number + 1);
            }
        }
        let field = |key: &str| -> Result<&(usize, String)> { fields.get(key).ok_or_else(|| crate::error(format!("{name}: the header has no '{key}' line"))) };
        let number = |key: &str| -> Result<f64> {
            let (line, text) = field(key)?;
            text.parse::<f64>().map_err(|_| crate::error(format!("{name}:{line}: {key} '{text}' is not a number")))
        };
        let flavour = flavour(&field("flavour")?.1).map_err(|problem| crate::error(format!("{name}: {problem}")))?;
        if field("geometry")?.1 != flavour.geometry() {
            fail!("{name}: geometry '{}' is not {}'s ({})", field("geometry")?.1, flavour.name, flavour.geometry());
        }
        let mut axes: [Vec<f64>; 4] = Default::default();
        for (axis, key) in AXIS_NAMES.iter().enumerate() {
            let (line, rest) = field(&format!("axis {key}"))?;
            let line = *line;
            let mut nodes = Vec::new();
            for word in rest.split_whitespace() {
                match word.parse::<f64>() {
                    Ok(value) if value.is_finite() => nodes.push(value),
                    _ => fail!("{name}:{line}: '{word}' on the {} axis is not a number", AXIS_NAMES[axis]),
                }
            }
            if nodes.len() < 2 || nodes.windows(2).any(|pair| pair[1] <= pair[0]) {
                fail!("{name}:{line}: the {} axis must hold two or more ascending nodes", AXIS_NAMES[axis]);
            }
            axes[axis] = nodes;
        }
        if field("quantities")?.1 != Quantity::ALL.map(Quantity::name).join(" ") {
            fail!("{name}: quantities '{}' are not {}", field("quantities")?.1, Quantity::ALL.map(Quantity::name).join(" "));
        }
        let count = number("values")? as usize;
        let expected = axes.iter().map(Vec::len).product::<usize>() * Quantity::ALL.len();
        if count != expected {
            fail!("{name}: 'values {count}' does not match the axes, which give {expected}");
        }
        let mut curve_shapes = Vec::new();
        for curve_name in ["gate_drain", "gate_source", "body_drain", "body_source"] {
            let (line, text) = field(&format!("curve {curve_name}"))?;
            let words: Vec<&str> = text.split_whitespace().collect();
            let numbers: Vec<f64> = words.iter().filter_map(|word| word.parse::<f64>().ok()).filter(|value| value.is_finite()).collect();
            if words.len() != 3 || numbers.len() != 3 || numbers[2].fract() != 0.0 || numbers[2] < 0.0 || numbers[2] == 1.0 || !(numbers[1] > 0.0) {
                fail!("{name}:{line}: curve {curve_name} '{text}' is not a first volt, a positive step and a count other than 1");
            }
            curve_shapes.push((numbers[0], numbers[1], numbers[2] as usize));
        }
        let curve_values: usize = curve_shapes.iter().map(|(_, _, points)| 2 * points).sum();
        if data.len() != (count + curve_values) * 8 {
            fail!("{name}: {} bytes of data where {} values need {}; the file is cut short or has more appended", data.len(), count + curve_values, (count + curve_values) * 8);
        }
        let digest = format!("{:x}", Sha256::digest(data));
        if field("data_sha256")?.1 != digest {
            fail!("{name}: the data's sha256 is {digest}, not the header's {}; the file is garbled", field("data_sha256")?.1);
        }
        let mut values: Vec<f64> = data.chunks_exact(8).map(|chunk| f64::from_le_bytes(chunk.try_into().unwrap())).collect();
        if let Some(position) = values.iter().position(|value| !value.is_finite()) {
            fail!("{name}: value {position} is not finite");
        }
        let mut tail = values.split_off(count).into_iter();
        let mut curves = curve_shapes.iter().map(|(first, step, points)| {
            let charge: Vec<f64> = tail.by_ref().take(*points).collect();
            let capacitance: Vec<f64> = tail.by_ref().take(*points).collect();
            Curve { first: *first, step: *step, charge, capacitance }
        });
        let (gate_drain, gate_source, body_drain, body_source) = (curves.next().unwrap(), curves.next().unwrap(), curves.next().unwrap(), curves.next().unwrap());
        let parts = Parts { gate_drain, gate_source, cgbo: number("cgbo")?, body_drain, body_source };
        Ok(Table {
            flavour,
            temp: number("temp")?,
            models: field("models")?.1.clone(),
            models_sha256: field("models_sha256")?.1.clone(),
            provenance: field("provenance")?.1.clone(),
            axes,
            values,
            parts,
        })
    }
}
