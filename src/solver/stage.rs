use nalgebra::{DMatrix, DVector};

use super::slice::Slice;
use crate::tables::{Bias, Quantity, Sample, Table};
use crate::{fail, Result};

/// Where a device terminal sits in a window: a rail, the stage's known input, one of the window's
/// unknown nodes, or the complement (vdd - v) of one, which stands for the output of a gate beyond
/// the window.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Net {
    Rail(f64),
    Input,
    Node(usize),
    Complement(usize),
}

/// Devices of one kind on the same nets, counted once with a multiplicity.
#[derive(Clone, Debug)]
pub struct Member {
    pub name: String,
    pub table: usize,
    pub dvt: f64,
    pub count: f64,
    pub nets: [Net; 4], // gate, drain, source, body
    pub gate_only: bool, // a load beyond the window, whose gate charge alone reaches its node
    pub slice: Option<usize>, // the window's slice of its table at its body bias and shift
}

/// A piecewise-linear waveform. Breakpoints are times where its slope jumps, which a step must land on.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Wave {
    pub times: Vec<f64>,
    pub volts: Vec<f64>,
    pub breakpoints: Vec<f64>,
}

impl Wave {
    pub fn at(&self, time: f64) -> f64 {
        let count = self.times.len();
        if count == 0 {
            return 0.0;
        }
        if time <= self.times[0] {
            return self.volts[0];
        }
        if time >= self.times[count - 1] {
            return self.volts[count - 1];
        }
        let above = self.times.partition_point(|point| *point <= time);
        let (t0, t1) = (self.times[above - 1], self.times[above]);
        let (v0, v1) = (self.volts[above - 1], self.volts[above]);
        if t1 <= t0 {
            return v1;
        }
        v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    }

    /// The largest departure from the level at `from` over (from, to], at the points inside and at `to`.
    pub fn most_change(&self, from: f64, to: f64) -> f64 {
        let start = self.at(from);
        let first = self.times.partition_point(|point| *point <= from);
        let last = self.times.partition_point(|point| *point <= to);
        let inside = self.volts[first..last].iter().map(|volts| (volts - start).abs()).fold(0.0, f64::max);
        inside.max((self.at(to) - start).abs())
    }

    pub fn push(&mut self, time: f64, volts: f64) {
        self.times.push(time);
        self.volts.push(volts);
    }
}

/// Counts that bound the work of one window. Every limit is a count, never a time.
#[derive(Clone, Copy, Debug)]
pub struct Limits {
    pub newton: usize,   // iterations of one step
    pub halvings: usize, // step halvings in a row after Newton fails, before the step is given up
    pub steps: usize,    // accepted steps of one window
}

pub const LIMITS: Limits = Limits { newton: 40, halvings: 40, steps: 400_000 };

const NODE_STEP_V: f64 = 0.020; // most change of any node in one step
const TRUNCATION: f64 = 1e-4; // of the swing, per step
const FIRST_STEP_S: f64 = 1e-13;
const MOST_STEP_S: f64 = 1e-9;
const NEWTON_DV: f64 = 1e-7; // V, the update at which a step has converged
const DC_CLAMP_V: f64 = 0.1;
const MOST_CUTS: usize = 200; // steps shortened in a row for the node change or the truncation error

/// One stage's window: its own devices, the next stage's devices as load, and the gate charge of
/// the stage after that on the load's output.
pub struct Window<'a> {
    pub name: String,
    pub tables: &'a [Table],
    pub slices: &'a [Slice<'a>],
    pub members: Vec<Member>,
    pub nodes: Vec<String>,
    pub grounded: Vec<f64>, // fixed capacitance from each node to ground, F
    pub guess: Vec<f64>,    // each node's level before the first edge, where the DC solve starts
    pub from_guess: bool,   // start from `guess` itself, as ngspice's uic does, with no DC solve
    pub vdd: f64,
}

struct State {
    charge: DVector<f64>,
    current: DVector<f64>,
    charge_jacobian: DMatrix<f64>,
    current_jacobian: DMatrix<f64>,
}

/// What one window's transient gives: each node's waveform and the work it took.
pub struct Solved {
    pub waves: Vec<Wave>,
    pub steps: usize,
    pub rejected: usize,
    pub most_newton: usize,
}

impl Window<'_> {
    fn volts(&self, net: Net, input: f64, nodes: &[f64]) -> f64 {
        match net {
            Net::Rail(volts) => volts,
            Net::Input => input,
            Net::Node(index) => nodes[index],
            Net::Complement(index) => self.vdd - nodes[index],
        }
    }

    fn evaluate(&self, time: f64, input: f64, nodes: &[f64]) -> Result<State> {
        let size = self.nodes.len();
        let mut state = State {
            charge: DVector::from_iterator(size, (0..size).map(|node| self.grounded[node] * nodes[node])),
            current: DVector::zeros(size),
            charge_jacobian: DMatrix::from_diagonal(&DVector::from_column_slice(&self.grounded)),
            current_jacobian: DMatrix::zeros(size, size),
        };
        for member in &self.members {
            let [gate, drain, source, body] = member.nets.map(|net| self.volts(net, input, nodes));
            let bias = Bias { vgs: gate - source, vds: drain - source, vbs: body - source, dvt: member.dvt };
            let table = &self.tables[member.table];
            let within = |problem: crate::Error| crate::error(format!("stage {}: {} at {:.3} ps: {problem}", self.name, member.name, time * 1e12));

            // gate, drain, source and body, each with its charge and the current that flows into it
            let slice = member.slice.map(|index| &self.slices[index]);
            let quantities: [Option<(usize, Sample, Option<Sample>)>; 4] = if member.gate_only {
                let charge = match slice {
                    Some(slice) => slice.gate_charge(&bias),
                    None => table.read(Quantity::Qg, &bias).map(|(sample, _)| sample),
                };
                [Some((0, charge.map_err(within)?, None)), None, None, None]
            } else {
                let terminals = match slice {
                    Some(slice) => slice.terminals(&bias),
                    None => table.terminals(&bias),
                };
                let terminals = terminals.map_err(within)?;
                let negated = Sample { value: -terminals.id.value, gradient: terminals.id.gradient.map(|slope| -slope) };
                [Some((0, terminals.qg, None)), Some((1, terminals.qd, Some(terminals.id))), Some((2, terminals.qs, Some(negated))), Some((3, terminals.qb, None))]
            };
            for (terminal, charge, current) in quantities.into_iter().flatten() {
                let Net::Node(row) = member.nets[terminal] else { continue };
                state.charge[row] += member.count * charge.value;
                if let Some(current) = current {
                    state.current[row] += member.count * current.value;
                }

                // d/d(terminal volts) from d/d(vgs, vds, vbs): gate, drain, source, body
                let by_terminal = |sample: &Sample| {
                    let [g, d, b, _] = sample.gradient;
                    [g, d, -(g + d + b), b]
                };
                let charge_slopes = by_terminal(&charge);
                let current_slopes = current.as_ref().map(by_terminal);
                for (other, net) in member.nets.iter().enumerate() {
                    let (column, sign) = match net {
                        Net::Node(column) => (*column, 1.0),
                        Net::Complement(column) => (*column, -1.0),
                        _ => continue,
                    };
                    state.charge_jacobian[(row, column)] += member.count * sign * charge_slopes[other];
                    if let Some(slopes) = current_slopes {
                        state.current_jacobian[(row, column)] += member.count * sign * slopes[other];
                    }
                }
            }
        }
        Ok(state)
    }

    /// The operating point with the input at its level at time zero.
    fn operating_point(&self, input: f64, limits: &Limits) -> Result<Vec<f64>> {
        let mut nodes = self.guess.clone();
        let mut last = f64::INFINITY;
        for _ in 0..limits.newton * 4 {
            let state = self.evaluate(0.0, input, &nodes)?;
            let Some(update) = state.current_jacobian.clone().lu().solve(&(-&state.current)) else {
                fail!("stage {}: the operating point's matrix is singular at {}", self.name, self.describe(&nodes));
            };
            last = update.amax();
            let scale = if last > DC_CLAMP_V { DC_CLAMP_V / last } else { 1.0 };
            for (node, change) in nodes.iter_mut().zip(update.iter()) {
                *node += scale * change;
            }
            if last < NEWTON_DV * 1e-2 {
                return Ok(nodes);
            }
        }
        fail!("stage {}: the operating point did not converge in {} iterations; the last update was {last:.3e} V at {}", self.name, limits.newton * 4, self.describe(&nodes))
    }

    fn describe(&self, nodes: &[f64]) -> String {
        self.nodes.iter().zip(nodes).map(|(name, volts)| format!("{name} {volts:.4} V")).collect::<Vec<_>>().join(", ")
    }

    /// The window's transient from 0 to `stop` with the input following `input`, by the
    /// trapezoidal rule on the node charges.
    pub fn run(&self, input: &Wave, stop: f64, limits: &Limits) -> Result<Solved> {
        let size = self.nodes.len();
        let tolerance = TRUNCATION * self.vdd;
        let mut nodes = if self.from_guess { self.guess.clone() } else { self.operating_point(input.at(0.0), limits)? };
        let mut state = self.evaluate(0.0, input.at(0.0), &nodes)?;
        let mut waves: Vec<Wave> = (0..size).map(|node| Wave { times: vec![0.0], volts: vec![nodes[node]], breakpoints: Vec::new() }).collect();
        let mut history: Vec<(f64, Vec<f64>)> = vec![(0.0, nodes.clone())]; // accepted points since the last breakpoint
        let mut breakpoints: Vec<f64> = input.breakpoints.iter().copied().filter(|time| *time > 0.0 && *time < stop).collect();
        breakpoints.sort_by(f64::total_cmp);
        breakpoints.push(stop);
        let mut next_breakpoint = 0;
        let mut time = 0.0;
        let mut step = FIRST_STEP_S;
        let mut solved = Solved { waves: Vec::new(), steps: 0, rejected: 0, most_newton: 0 };

        while time < stop {
            while breakpoints[next_breakpoint] <= time * (1.0 + 1e-12) {
                next_breakpoint += 1;
            }
            let target = breakpoints[next_breakpoint];
            let (mut cuts, mut halvings) = (0, 0);
            let mut residual = f64::NAN;
            let (new_time, new_nodes, new_state, iterations, truncation, moved) = loop {
                if halvings > limits.halvings {
                    fail!("stage {}: Newton did not converge in {} iterations on a step from {:.4} ps, halved {} times; the last Newton update was {residual:.3e} V, at {}", self.name, limits.newton, time * 1e12, limits.halvings, self.describe(&nodes));
                }
                if cuts > MOST_CUTS {
                    fail!("stage {}: the step from {:.4} ps was shortened {MOST_CUTS} times in a row for the node change or the truncation error, at {}", self.name, time * 1e12, self.describe(&nodes));
                }
                let mut new_time = time + step.min(MOST_STEP_S);
                if new_time >= target * (1.0 - 1e-12) || target - new_time < 0.1 * step {
                    new_time = target;
                }
                let h = new_time - time;
                let level = input.at(new_time);

                // the input is a node too, and no node moves more than NODE_STEP_V in a step
                let input_moved = input.most_change(time, new_time);
                if input_moved > NODE_STEP_V {
                    step = h * (0.9 * NODE_STEP_V / input_moved).max(0.25);
                    cuts += 1;
                    solved.rejected += 1;
                    continue;
                }

                // start from the line through the last two points
                let mut trial: Vec<f64> = match history.len() {
                    0 | 1 => nodes.clone(),
                    count => {
                        let (t0, v0) = &history[count - 2];
                        let slope = h / (time - t0);
                        nodes.iter().zip(v0).map(|(now, before)| now + (now - before) * slope).collect()
                    }
                };
                let mut converged = None;
                let mut trial_state = None;
                for iteration in 1..=limits.newton {
                    let evaluated = self.evaluate(new_time, level, &trial)?;
                    let residual_vector = &evaluated.charge - &state.charge + (&evaluated.current + &state.current) * (0.5 * h);
                    let jacobian = &evaluated.charge_jacobian + &evaluated.current_jacobian * (0.5 * h);
                    trial_state = Some(evaluated);
                    let Some(update) = jacobian.lu().solve(&(-residual_vector)) else {
                        residual = f64::INFINITY;
                        break;
                    };
                    residual = update.amax();

                    // converged where the state was evaluated, so that state and nodes agree
                    if residual < NEWTON_DV {
                        converged = Some(iteration);
                        break;
                    }
                    let scale = if residual > 0.2 { 0.2 / residual } else { 1.0 };
                    for (node, change) in trial.iter_mut().zip(update.iter()) {
                        *node += scale * change;
                    }
                }
                let (Some(iterations), Some(trial_state)) = (converged, trial_state) else {
                    step *= 0.5;
                    halvings += 1;
                    solved.rejected += 1;
                    continue;
                };

                // no node moves more than NODE_STEP_V
                let moved = trial.iter().zip(&nodes).map(|(after, before)| (after - before).abs()).fold(0.0, f64::max);
                if moved > NODE_STEP_V {
                    step = h * (0.9 * NODE_STEP_V / moved).max(0.25);
                    cuts += 1;
                    solved.rejected += 1;
                    continue;
                }

                // local truncation error h^3 x''' / 12, with x''' from the third divided difference
                let truncation = if history.len() >= 3 {
                    let count = history.len();
                    let points = [&history[count - 3], &history[count - 2], &history[count - 1]];
                    (0..size)
                        .map(|node| {
                            let times = [points[0].0, points[1].0, points[2].0, new_time];
                            let values = [points[0].1[node], points[1].1[node], points[2].1[node], trial[node]];
                            0.5 * h.powi(3) * third_difference(times, values).abs()
                        })
                        .fold(0.0, f64::max)
                } else {
                    0.0
                };
                if truncation > tolerance {
                    step = h * (0.9 * (tolerance / truncation).cbrt()).max(0.25);
                    cuts += 1;
                    solved.rejected += 1;
                    continue;
                }
                break (new_time, trial, trial_state, iterations, truncation, moved.max(input_moved));
            };

            // the next step
            let h = new_time - time;
            let mut grow: f64 = 2.0;
            if truncation > 0.0 {
                grow = grow.min(0.9 * (tolerance / truncation).cbrt());
            }
            if moved > 0.0 {
                grow = grow.min(0.9 * NODE_STEP_V / moved);
            }
            step = h * grow.max(0.5);

            solved.steps += 1;
            solved.most_newton = solved.most_newton.max(iterations);
            if solved.steps > limits.steps {
                fail!("stage {}: more than {} steps before {:.3} ps, where the window ends at {:.3} ps", self.name, limits.steps, new_time * 1e12, stop * 1e12);
            }
            time = new_time;
            nodes = new_nodes;
            state = new_state;
            for (wave, volts) in waves.iter_mut().zip(&nodes) {
                wave.push(time, *volts);
            }
            if time >= target * (1.0 - 1e-12) && target < stop {
                history.clear();
                step = FIRST_STEP_S;
            }
            history.push((time, nodes.clone()));
            if history.len() > 3 {
                history.remove(0);
            }
        }
        solved.waves = waves;
        Ok(solved)
    }
}

/// The third divided difference of four points, which is x''' / 6 of a smooth x.
pub fn third_difference(times: [f64; 4], values: [f64; 4]) -> f64 {
    let first: Vec<f64> = (0..3).map(|i| (values[i + 1] - values[i]) / (times[i + 1] - times[i])).collect();
    let second: Vec<f64> = (0..2).map(|i| (first[i + 1] - first[i]) / (times[i + 2] - times[i])).collect();
    (second[1] - second[0]) / (times[3] - times[0])
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tables::{self, Parts, Quantity, Table};

    // A table on small axes whose current is `current(vgs, vds)` and whose charges are zero.
    fn table(vds_last: f64, current: impl Fn(f64, f64) -> f64) -> Table {
        let flavour = tables::flavour("nfet_01v8").unwrap();
        let axes = [tables::even(-2.4, 2.4, 0.1), tables::even(0.0, vds_last, 0.05), vec![-0.3, 0.0, 0.3], vec![0.0, 0.15]];
        let points: usize = axes.iter().map(Vec::len).product();
        let mut table = Table { flavour, temp: 85.0, models: String::new(), models_sha256: String::new(), provenance: String::new(), axes, values: vec![0.0; points * 5], parts: Parts::none() };
        for dvt in 0..2 {
            for vbs in 0..3 {
                for vds in 0..table.axes[1].len() {
                    for vgs in 0..table.axes[0].len() {
                        let index = table.index(Quantity::Id, [vgs, vds, vbs, dvt]);
                        table.values[index] = current(table.axes[0][vgs], table.axes[1][vds]);
                    }
                }
            }
        }
        table
    }

    fn window<'a>(tables: &'a [Table], capacitance: f64, start: f64) -> Window<'a> {
        let member = Member { name: "xsink".to_string(), table: 0, dvt: 0.0, count: 1.0, nets: [Net::Input, Net::Node(0), Net::Rail(0.0), Net::Rail(0.0)], gate_only: false, slice: None };
        Window { name: "sink".to_string(), tables, slices: &[], members: vec![member], nodes: vec!["out".to_string()], grounded: vec![capacitance], guess: vec![start], from_guess: true, vdd: 1.8 }
    }

    fn flat(volts: f64) -> Wave {
        Wave { times: vec![0.0, 1e-9], volts: vec![volts, volts], breakpoints: Vec::new() }
    }

    #[test]
    fn constant_current_discharges_a_capacitor_as_the_closed_form() {
        // 10 uA out of 10 fF for 600 ps takes 0.6 V off the node
        let tables = [table(2.0, |_, _| 10e-6)];
        let solved = window(&tables, 10e-15, 1.5).run(&flat(1.8), 600e-12, &LIMITS).unwrap();
        let wave = &solved.waves[0];
        assert!((wave.at(600e-12) - 0.9).abs() < 1e-9, "{}", wave.at(600e-12));
        assert!((wave.at(250e-12) - 1.25).abs() < 1e-9, "{}", wave.at(250e-12));
        assert!(solved.steps >= 30, "a 0.6 V fall in 20 mV steps takes 30 steps or more, and took {}", solved.steps);
    }

    #[test]
    fn a_step_just_past_the_newton_limit_fails_naming_the_stage() {
        // a square-law sink needs several iterations
        let tables = [table(2.0, |_, vds| 40e-6 * vds * vds)];
        let run = |newton: usize| window(&tables, 5e-15, 1.6).run(&flat(1.8), 300e-12, &Limits { newton, halvings: 0, ..LIMITS });
        let needed = run(LIMITS.newton).unwrap().most_newton;
        assert!(needed >= 2);
        assert!(run(needed).is_ok());
        let problem = run(needed - 1).err().unwrap().0;
        assert!(problem.contains("stage sink") && problem.contains("did not converge") && problem.contains("Newton update"), "{problem}");
    }

    #[test]
    fn a_node_past_the_table_edge_is_an_error_naming_the_bias() {
        // a source of 10 uA into the node charges it past the table's last vds of 1.0 V
        let tables = [table(1.0, |_, _| -10e-6)];
        let problem = window(&tables, 10e-15, 0.9).run(&flat(1.8), 300e-12, &LIMITS).err().unwrap().0;
        assert!(problem.contains("stage sink") && problem.contains("xsink") && problem.contains("vds") && problem.contains("above the table's vds axis"), "{problem}");
    }

    #[test]
    fn waves_interpolate_between_points_and_hold_past_the_ends() {
        let wave = Wave { times: vec![0.0, 1.0, 3.0, 4.0], volts: vec![0.0, 1.0, 2.0, 1.5], breakpoints: Vec::new() };
        assert_eq!(wave.at(0.25), 0.25);
        assert_eq!(wave.at(2.0), 1.5);
        assert_eq!(wave.at(3.5), 1.75); // last interval
        assert_eq!((wave.at(-1.0), wave.at(9.0)), (0.0, 1.5));
        assert_eq!(wave.most_change(0.5, 3.5), 1.5); // the point at 3.0 inside the span
    }

    #[test]
    fn third_difference_of_a_cubic_is_its_leading_coefficient() {
        let cubic = |t: f64| 2.0 * t * t * t - t * t + 3.0;
        let times = [0.0, 0.3, 1.1, 1.5];
        assert!((third_difference(times, times.map(cubic)) - 2.0).abs() < 1e-12);
    }
}
