use std::cell::RefCell;

use crate::tables::hermite::{self, Dual};
use crate::tables::{Bias, Quantity, Sample, Table, Terminals};
use crate::{fail, Result};

/// A device table at one body bias and one shift, read as a function of vgs and vds alone. A device
/// whose source and body sit on the same rail keeps both fixed for a whole transient, so the table
/// is read at the nodes of vgs and vds once, when first needed, by the same cubics along vbs and
/// dvt as its own lookup, and between them by a bicubic Hermite patch from the node values and the
/// monotone slopes at the nodes along each axis (no twist). Along every grid line the patch is the
/// table's own monotone cubic. A drain past the source is read with drain and source exchanged, as
/// the table does, on a second sheet whose body bias follows the exchanged drain.
pub struct Slice<'a> {
    pub table: &'a Table,
    pub vbs: f64,
    pub dvt: f64,
    direct: RefCell<Sheet>,
    exchanged: RefCell<Sheet>,
}

const QUANTITIES: usize = 5;

/// Node values and slopes over the vgs and vds nodes, NaN until read.
struct Sheet {
    tied: bool, // the body bias is vbs + vds, as it is with drain and source exchanged
    values: Vec<f64>,
    along_vgs: Vec<f64>,
    along_vds: Vec<f64>,
}

impl Sheet {
    fn new(count: usize, tied: bool) -> Sheet {
        Sheet { tied, values: vec![f64::NAN; count], along_vgs: vec![f64::NAN; count], along_vds: vec![f64::NAN; count] }
    }
}

impl<'a> Slice<'a> {
    pub fn new(table: &'a Table, vbs: f64, dvt: f64) -> Slice<'a> {
        let count = table.axes[0].len() * table.axes[1].len() * QUANTITIES;
        Slice { table, vbs, dvt, direct: RefCell::new(Sheet::new(count, false)), exchanged: RefCell::new(Sheet::new(count, true)) }
    }

    fn offset(&self, vgs: usize, vds: usize) -> usize {
        (vds * self.table.axes[0].len() + vgs) * QUANTITIES
    }

    /// The grid quantities at a node, by cubics along vbs and then dvt, which is what the table's
    /// own lookup reduces to at a node of vgs and vds.
    fn values(&self, sheet: &RefCell<Sheet>, vgs: usize, vds: usize) -> Result<[f64; QUANTITIES]> {
        let offset = self.offset(vgs, vds);
        let tied = {
            let sheet = sheet.borrow();
            if !sheet.values[offset].is_nan() {
                return Ok(std::array::from_fn(|quantity| sheet.values[offset + quantity]));
            }
            sheet.tied
        };
        let body = if tied { self.vbs + self.table.axes[1][vds] } else { self.vbs };
        let bias = Bias { vgs: self.table.axes[0][vgs], vds: self.table.axes[1][vds], vbs: body, dvt: self.dvt };
        let [_, _, bodies, shifts] = &self.table.axes;
        let (Some(body_interval), Some(shift_interval)) = (hermite::interval(bodies, body), hermite::interval(shifts, self.dvt)) else {
            // the table's own error names the axis
            self.table.grid(Quantity::Id, &bias)?;
            fail!("{}: {bias} lies outside the table", self.table.describe());
        };
        let (body_stencil, shift_stencil) = (hermite::stencil(bodies.len(), body_interval), hermite::stencil(shifts.len(), shift_interval));
        let body_node = bodies.iter().position(|node| *node == body); // where the cubic along vbs is the node value itself
        let mut read = [0.0; QUANTITIES];
        for (slot, quantity) in read.iter_mut().zip(Quantity::ALL) {
            let mut along_shift = [Dual::constant(0.0); 4];
            for (position, shift) in shift_stencil.clone().enumerate() {
                along_shift[position] = match body_node {
                    Some(node) => Dual::constant(self.table.at(quantity, [vgs, vds, node, shift])),
                    None => {
                        let mut along_body = [Dual::constant(0.0); 4];
                        for (at, node) in body_stencil.clone().enumerate() {
                            along_body[at] = Dual::constant(self.table.at(quantity, [vgs, vds, node, shift]));
                        }
                        hermite::cubic(bodies, body_stencil.clone(), &along_body[..body_stencil.len()], body_interval, Dual::constant(body))
                    }
                };
            }
            *slot = hermite::cubic(shifts, shift_stencil.clone(), &along_shift[..shift_stencil.len()], shift_interval, Dual::constant(self.dvt)).value;
        }
        sheet.borrow_mut().values[offset..offset + QUANTITIES].copy_from_slice(&read);
        Ok(read)
    }

    /// The monotone cubic's slope at a node along vgs (axis 0) or vds (axis 1), as hermite gives it.
    fn slope(&self, sheet: &RefCell<Sheet>, axis: usize, vgs: usize, vds: usize, quantity: usize) -> Result<f64> {
        let nodes = &self.table.axes[axis];
        let node = if axis == 0 { vgs } else { vds };
        let index = node.min(nodes.len() - 2);
        let stencil = hermite::stencil(nodes.len(), index);
        let mut values = [Dual::constant(0.0); 4];
        for (position, other) in stencil.clone().enumerate() {
            let (at_vgs, at_vds) = if axis == 0 { (other, vds) } else { (vgs, other) };
            values[position] = Dual::constant(self.values(sheet, at_vgs, at_vds)?[quantity]);
        }
        let count = stencil.len();
        let (first, second) = hermite::slopes(nodes, stencil, &values[..count], index);
        Ok(if node == index { first.value } else { second.value })
    }

    fn slopes(&self, sheet: &RefCell<Sheet>, vgs: usize, vds: usize) -> Result<([f64; QUANTITIES], [f64; QUANTITIES])> {
        let offset = self.offset(vgs, vds);
        {
            let sheet = sheet.borrow();
            if !sheet.along_vgs[offset].is_nan() {
                return Ok((std::array::from_fn(|quantity| sheet.along_vgs[offset + quantity]), std::array::from_fn(|quantity| sheet.along_vds[offset + quantity])));
            }
        }
        let mut along_vgs = [0.0; QUANTITIES];
        let mut along_vds = [0.0; QUANTITIES];
        for quantity in 0..QUANTITIES {
            along_vgs[quantity] = self.slope(sheet, 0, vgs, vds, quantity)?;
            along_vds[quantity] = self.slope(sheet, 1, vgs, vds, quantity)?;
        }
        let mut sheet = sheet.borrow_mut();
        sheet.along_vgs[offset..offset + QUANTITIES].copy_from_slice(&along_vgs);
        sheet.along_vds[offset..offset + QUANTITIES].copy_from_slice(&along_vds);
        Ok((along_vgs, along_vds))
    }

    /// Every grid quantity of a sheet at (vgs, vds), with its gradient along vgs and vds. On the
    /// exchanged sheet the vds gradient takes in the body bias that follows vds; the vbs gradient
    /// is zero there and not given (NaN) on the direct one, and the dvt gradient is not given.
    fn patch(&self, sheet: &RefCell<Sheet>, vgs: f64, vds: f64) -> Result<[Sample; QUANTITIES]> {
        let tied = sheet.borrow().tied;
        let body = if tied { self.vbs + vds } else { self.vbs };
        let bias = Bias { vgs, vds, vbs: body, dvt: self.dvt };
        let [vgs_axis, vds_axis, _, _] = &self.table.axes;
        let (Some(column), Some(row)) = (hermite::interval(vgs_axis, vgs), hermite::interval(vds_axis, vds)) else {
            self.table.grid(Quantity::Id, &bias)?;
            fail!("{}: {bias} lies outside the table", self.table.describe());
        };
        let (hx, hy) = (vgs_axis[column + 1] - vgs_axis[column], vds_axis[row + 1] - vds_axis[row]);
        let (t, u) = ((vgs - vgs_axis[column]) / hx, (vds - vds_axis[row]) / hy);
        let basis = |t: f64| {
            let (t2, t3) = (t * t, t * t * t);
            ([2.0 * t3 - 3.0 * t2 + 1.0, -2.0 * t3 + 3.0 * t2], [t3 - 2.0 * t2 + t, t3 - t2], [6.0 * t2 - 6.0 * t, -6.0 * t2 + 6.0 * t], [3.0 * t2 - 4.0 * t + 1.0, 3.0 * t2 - 2.0 * t])
        };
        let (value_x, slope_x, dvalue_x, dslope_x) = basis(t);
        let (value_y, slope_y, dvalue_y, dslope_y) = basis(u);
        let body_slope = if tied { 0.0 } else { f64::NAN };
        let mut samples = [Sample { value: 0.0, gradient: [0.0, 0.0, body_slope, f64::NAN] }; QUANTITIES];
        for a in 0..2 {
            for b in 0..2 {
                let values = self.values(sheet, column + a, row + b)?;
                let (along_vgs, along_vds) = self.slopes(sheet, column + a, row + b)?;
                for quantity in 0..QUANTITIES {
                    let (f, fx, fy) = (values[quantity], hx * along_vgs[quantity], hy * along_vds[quantity]);
                    let sample = &mut samples[quantity];
                    sample.value += f * value_x[a] * value_y[b] + fx * slope_x[a] * value_y[b] + fy * value_x[a] * slope_y[b];
                    sample.gradient[0] += (f * dvalue_x[a] * value_y[b] + fx * dslope_x[a] * value_y[b] + fy * dvalue_x[a] * slope_y[b]) / hx;
                    sample.gradient[1] += (f * value_x[a] * dvalue_y[b] + fx * slope_x[a] * dvalue_y[b] + fy * value_x[a] * dslope_y[b]) / hy;
                }
            }
        }
        Ok(samples)
    }

    /// Every quantity at a bias of this slice's body bias and shift, in the device's own terminals'
    /// sense, as `Table::terminals` gives it; the gradients along vbs and dvt are not given.
    pub fn terminals(&self, bias: &Bias) -> Result<Terminals> {
        if bias.vbs != self.vbs || bias.dvt != self.dvt {
            fail!("{}: a slice at vbs {} V and dvt {} V was read at {bias}", self.table.describe(), self.vbs, self.dvt);
        }
        if self.table.flavour.sign() * bias.vds >= 0.0 {
            let [id, qg, qd, qs, qb] = self.patch(&self.direct, bias.vgs, bias.vds)?;
            let [gate, drain, source, body] = self.table.parts_at(bias)?;
            return Ok(Terminals { id, qg: qg.with_part(gate), qd: qd.with_part(drain), qs: qs.with_part(source), qb: qb.with_part(body), exchanged: false });
        }

        // drain and source exchanged: Id negated, Qd and Qs swapped, the gradient taken back to this frame
        let swapped = bias.exchanged();
        // the patch's slopes reach two nodes past the bias, whose body bias may lie past the table's
        // axis where the bias itself does not; the table reads such a bias itself
        let Ok(grid) = self.patch(&self.exchanged, swapped.vgs, swapped.vds) else {
            return self.table.terminals(bias);
        };
        let parts = self.table.parts_at(&swapped)?;
        let read = |quantity: Quantity| -> Sample {
            let (looked_up, sign) = quantity.exchanged();
            let mut sample = grid[looked_up as usize];
            if looked_up != Quantity::Id {
                sample = sample.with_part(parts[looked_up as usize - 1]);
            }

            // the body gradient of the exchanged sheet holds the parts' share alone, so neither it nor dvt's is given
            let mut back = sample.exchanged_back(sign);
            back.gradient[2] = f64::NAN;
            back.gradient[3] = f64::NAN;
            back
        };
        Ok(Terminals { id: read(Quantity::Id), qg: read(Quantity::Qg), qd: read(Quantity::Qd), qs: read(Quantity::Qs), qb: read(Quantity::Qb), exchanged: true })
    }

    /// The gate charge alone.
    pub fn gate_charge(&self, bias: &Bias) -> Result<Sample> {
        if self.table.flavour.sign() * bias.vds >= 0.0 && bias.vbs == self.vbs && bias.dvt == self.dvt {
            return self.table.with_parts(Quantity::Qg, bias, self.patch(&self.direct, bias.vgs, bias.vds)?[Quantity::Qg as usize]);
        }
        Ok(self.terminals(bias)?.qg)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tables::{self, Parts};

    // smooth in every axis, with a cross term, so that no two corners of a cell are alike
    fn quantity(quantity: usize, vgs: f64, vds: f64, vbs: f64, dvt: f64) -> f64 {
        let scale = 1e-4 * (quantity as f64 + 1.0);
        scale * (1.0 + 0.3 * vgs + 0.2 * vds + 0.1 * vgs * vds + 0.05 * vbs + 0.4 * dvt + 0.02 * vgs * vgs)
    }

    fn table() -> Table {
        let flavour = tables::flavour("nfet_01v8").unwrap();
        let axes = [tables::even(-0.5, 1.0, 0.1), tables::even(0.0, 1.0, 0.1), vec![-0.3, 0.0, 0.15, 0.3], vec![0.0, 0.03, 0.06, 0.1]];
        let points: usize = axes.iter().map(Vec::len).product();
        let mut table = Table { flavour, temp: 85.0, models: String::new(), models_sha256: String::new(), provenance: String::new(), axes, values: vec![0.0; points * QUANTITIES], parts: Parts::none() };
        for (index, kind) in Quantity::ALL.into_iter().enumerate() {
            for dvt in 0..4 {
                for vbs in 0..4 {
                    for vds in 0..table.axes[1].len() {
                        for vgs in 0..table.axes[0].len() {
                            let at = table.index(kind, [vgs, vds, vbs, dvt]);
                            table.values[at] = quantity(index, table.axes[0][vgs], table.axes[1][vds], table.axes[2][vbs], table.axes[3][dvt]);
                        }
                    }
                }
            }
        }
        table
    }

    fn close(slice: &Terminals, table: &Terminals, tolerance: f64) -> bool {
        let pairs = [(slice.id, table.id), (slice.qg, table.qg), (slice.qd, table.qd), (slice.qs, table.qs), (slice.qb, table.qb)];
        pairs.iter().all(|(ours, theirs)| (ours.value - theirs.value).abs() < tolerance && (0..2).all(|axis| (ours.gradient[axis] - theirs.gradient[axis]).abs() < 100.0 * tolerance))
    }

    #[test]
    fn slice_is_the_tables_lookup_at_nodes_and_near_it_between_them() {
        let table = table();
        let slice = Slice::new(&table, 0.0, 0.045);
        let at = |vgs: f64, vds: f64| Bias { vgs, vds, vbs: 0.0, dvt: 0.045 };

        // on the nodes of vgs and vds the slice gives the table's own values
        let node = at(0.3, 0.4);
        let (ours, theirs) = (slice.terminals(&node).unwrap(), table.terminals(&node).unwrap());
        assert!(close(&ours, &theirs, 1e-15), "{ours:?} {theirs:?}");

        // off the grid in both axes, in the last interval of each, and with drain and source exchanged
        for bias in [at(0.33, 0.47), at(0.97, 0.46), at(0.21, 0.96), at(0.99, 0.99), at(0.55, -0.12)] {
            let (ours, theirs) = (slice.terminals(&bias).unwrap(), table.terminals(&bias).unwrap());
            assert_eq!(ours.exchanged, bias.vds < 0.0);
            assert!(close(&ours, &theirs, 2e-8), "{bias}: {ours:?} {theirs:?}");
            let exact = quantity(0, bias.vgs, bias.vds, 0.0, 0.045);
            if !ours.exchanged {
                assert!((ours.id.value - exact).abs() < 2e-8, "{bias}: {} against {exact}", ours.id.value);
            }
        }
        assert!((slice.gate_charge(&at(0.33, 0.47)).unwrap().value - table.terminals(&at(0.33, 0.47)).unwrap().qg.value).abs() < 2e-8);
    }

    #[test]
    fn slice_refuses_a_bias_off_the_table_or_off_its_own_body_bias() {
        let table = table();
        let slice = Slice::new(&table, 0.0, 0.045);
        let problem = slice.terminals(&Bias { vgs: 0.3, vds: 1.2, vbs: 0.0, dvt: 0.045 }).unwrap_err().0;
        assert!(problem.contains("vds") && problem.contains("above the table's vds axis"), "{problem}");
        let problem = slice.terminals(&Bias { vgs: 0.3, vds: -0.4, vbs: 0.0, dvt: 0.045 }).unwrap_err().0;
        assert!(problem.contains("vbs") && problem.contains("exchanged"), "{problem}");
        let near_the_edge = Bias { vgs: 0.3, vds: -0.27, vbs: 0.0, dvt: 0.045 };
        assert!(close(&slice.terminals(&near_the_edge).unwrap(), &table.terminals(&near_the_edge).unwrap(), 1e-15));
        assert!(slice.terminals(&Bias { vgs: 0.3, vds: 0.4, vbs: -0.3, dvt: 0.045 }).is_err());
    }
}
