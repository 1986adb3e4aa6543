use std::path::Path;
use std::time::Instant;

use crate::liberty::kit::KitHeader;
use crate::{fail, Result};

use super::stage::Limits;
use super::{deck, error_ratio, solve, timing, Chain, EdgeTiming, Tables};

/// The solver's bound on a stage delay, as error over max(5%, 2 ps).
pub const STAGE_LIMIT: f64 = 1.0;

/// One stage on one edge, solver against ngspice.
#[derive(Clone, Debug, PartialEq)]
pub struct Compared {
    pub chain: String,
    pub family: String,
    pub label: String,
    pub aged: bool, // any device of the path shifted
    pub supply: f64,
    pub input_rising: bool,
    pub stage: usize, // from 1
    pub output_rising: bool,
    pub solver_delay: f64,
    pub spice_delay: f64,
    pub solver_slew: f64,
    pub spice_slew: f64,
    pub ratio: f64,
}

impl Compared {
    pub const HEADER: &'static str = "chain,family,supply_v,input_edge,stage,output_edge,solver_ps,ngspice_ps,solver_slew_ps,ngspice_slew_ps,error_ratio";

    pub fn row(&self) -> String {
        let edge = |rising: bool| if rising { "rise" } else { "fall" };
        format!(
            "{},{},{:.2},{},{},{},{:.4},{:.4},{:.4},{:.4},{:.4}",
            self.chain,
            self.family,
            self.supply,
            edge(self.input_rising),
            self.stage,
            edge(self.output_rising),
            self.solver_delay * 1e12,
            self.spice_delay * 1e12,
            self.solver_slew * 1e12,
            self.spice_slew * 1e12,
            self.ratio
        )
    }

    pub fn name(&self) -> String {
        format!("{} stage {} ({} output, input {})", self.chain, self.stage, if self.output_rising { "rising" } else { "falling" }, if self.input_rising { "rising" } else { "falling" })
    }
}

/// Each stage of each edge, the solver's timing beside ngspice's.
pub fn compare(chain: &Chain, ours: &[EdgeTiming], theirs: &[EdgeTiming]) -> Result<Vec<Compared>> {
    if ours.len() != theirs.len() {
        fail!("{}: the solver timed {} edges and ngspice {}", chain.name, ours.len(), theirs.len());
    }
    let mut rows = Vec::new();
    for (solver, spice) in ours.iter().zip(theirs) {
        if solver.input_rising != spice.input_rising || solver.stages.len() != spice.stages.len() {
            fail!("{}: the solver's and ngspice's timings are not of the same edges and stages", chain.name);
        }
        for (index, (mine, reference)) in solver.stages.iter().zip(&spice.stages).enumerate() {
            if mine.output_rising != reference.output_rising {
                fail!("{}: stage {} has a {} output in the solver and a {} one in ngspice", chain.name, index + 1, mine.output_rising, reference.output_rising);
            }
            rows.push(Compared {
                chain: chain.name.clone(),
                family: chain.family.clone(),
                label: chain.label.clone(),
                aged: chain.stages.iter().any(|stage| stage.shifts.values().any(|shift| *shift > 0.0)),
                supply: chain.supply,
                input_rising: solver.input_rising,
                stage: index + 1,
                output_rising: mine.output_rising,
                solver_delay: mine.delay,
                spice_delay: reference.delay,
                solver_slew: mine.slew,
                spice_slew: reference.slew,
                ratio: error_ratio(mine.delay, reference.delay),
            });
        }
    }
    Ok(rows)
}

/// The stage with the largest error ratio; a NaN is an error, and an empty set has none.
pub fn worst(rows: &[Compared]) -> Result<Option<&Compared>> {
    let mut found: Option<&Compared> = None;
    for row in rows {
        if row.ratio.is_nan() {
            fail!("{} has no error ratio", row.name());
        }
        if found.map_or(true, |best| row.ratio > best.ratio) {
            found = Some(row);
        }
    }
    Ok(found)
}

/// The count of stages in each error band, the last band open above.
pub const BANDS: [f64; 6] = [0.1, 0.2, 0.4, 0.6, 0.8, 1.0];

pub fn bands(rows: &[Compared]) -> Vec<usize> {
    let mut counts = vec![0; BANDS.len() + 1];
    for row in rows {
        counts[BANDS.iter().position(|edge| row.ratio <= *edge).unwrap_or(BANDS.len())] += 1;
    }
    counts
}

/// The band names, from 0 to the first edge and on to "over" the last.
pub fn band_names() -> Vec<String> {
    let mut names = Vec::new();
    let mut lower = 0.0;
    for edge in BANDS {
        names.push(format!("{lower}-{edge}"));
        lower = edge;
    }
    names.push(format!("over {lower}"));
    names
}

/// The band counts and the worst ratio of each family, fresh and aged apart, as CSV lines.
pub fn band_rows(rows: &[Compared]) -> Result<Vec<String>> {
    let mut lines = vec![format!("family,state,stages,{},worst", band_names().join(","))];
    let mut families: Vec<&str> = rows.iter().map(|row| row.family.as_str()).collect();
    families.sort();
    families.dedup();
    for family in families {
        for (aged, state) in [(false, "fresh"), (true, "aged")] {
            let group: Vec<Compared> = rows.iter().filter(|row| row.family == family && row.aged == aged).cloned().collect();
            let Some(worst) = worst(&group)? else { continue };
            let counts: Vec<String> = bands(&group).iter().map(usize::to_string).collect();
            lines.push(format!("{family},{state},{},{},{:.3}", group.len(), counts.join(","), worst.ratio));
        }
    }
    Ok(lines)
}

/// One path's comparison, with the time each side took.
pub struct Outcome {
    pub rows: Vec<Compared>,
    pub solver_s: f64,
    pub spice_s: f64,
    pub steps: usize,
}

pub fn run(chain: &Chain, tables: &Tables, kit: &KitHeader, header: &str, wrappers: &str, limits: &Limits, folder: &Path) -> Result<Outcome> {
    let started = Instant::now();
    let solved = solve(chain, tables, kit, limits)?;
    let ours = timing(chain, &solved.waves, kit)?;
    let solver_s = started.elapsed().as_secs_f64();
    let started = Instant::now();
    let waves = deck::simulate(chain, header, wrappers, kit, folder)?;
    let spice_s = started.elapsed().as_secs_f64();
    let theirs = timing(chain, &waves, kit).map_err(|problem| crate::error(format!("ngspice: {problem}")))?;
    Ok(Outcome { rows: compare(chain, &ours, &theirs)?, solver_s, spice_s, steps: solved.steps })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(stage: usize, ratio: f64) -> Compared {
        Compared { chain: "chain".to_string(), family: "kdd_hvt".to_string(), label: String::new(), aged: false, supply: 1.8, input_rising: true, stage, output_rising: false, solver_delay: 0.0, spice_delay: 0.0, solver_slew: 0.0, spice_slew: 0.0, ratio }
    }

    #[test]
    fn worst_stage_in_either_order() {
        let rows = [row(1, 0.3), row(2, 0.7)];
        assert_eq!(worst(&rows).unwrap().unwrap().stage, 2);
        let rows = [row(2, 0.7), row(1, 0.3)];
        assert_eq!(worst(&rows).unwrap().unwrap().stage, 2);
        assert!(worst(&[row(1, 0.3), row(2, f64::NAN)]).is_err());
        assert!(worst(&[]).unwrap().is_none());
    }

    #[test]
    fn band_rows_keep_fresh_and_aged_apart() {
        let mut aged = row(3, 0.45);
        aged.aged = true;
        let lines = band_rows(&[row(1, 0.05), aged, row(2, 1.2)]).unwrap();
        assert_eq!(lines[0], "family,state,stages,0-0.1,0.1-0.2,0.2-0.4,0.4-0.6,0.6-0.8,0.8-1,over 1,worst");
        assert_eq!(lines[1..], ["kdd_hvt,fresh,2,1,0,0,0,0,0,1,1.200", "kdd_hvt,aged,1,0,0,0,1,0,0,0,0.450"]);
    }

    #[test]
    fn bands_count_each_stage_once_with_the_edge_in_the_lower_band() {
        let rows: Vec<Compared> = [0.05, 0.1, 0.15, 0.99, 1.0, 1.01].iter().enumerate().map(|(index, ratio)| row(index, *ratio)).collect();
        assert_eq!(bands(&rows), vec![2, 1, 0, 0, 0, 2, 1]);
    }
}
