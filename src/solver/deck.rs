use std::path::Path;

use crate::liberty::kit::KitHeader;
use crate::spice::{self, raw::Raw};
use crate::{fail, Result};

use super::stage::Wave;
use super::Chain;

/// ngspice's largest step on a path. Halving it moved no stage delay of the kdd_hvt chains by more
/// than 0.01 ps at either supply (solver run).
pub const SPICE_STEP_S: f64 = 1e-12;

fn number(value: f64) -> String {
    format!("{value:.6e}")
}

/// The path netlist that ngspice runs: every stage a subcircuit of its cell's template with that
/// stage's shifts, side copies of each next stage with their outputs open, and the final load.
/// `analysis` false leaves the transient out, which times the model load alone.
pub fn netlist(chain: &Chain, header: &str, wrappers: &str, kit: &KitHeader, analysis: bool) -> Result<String> {
    let mut text = format!("* {} ({}): solver path netlist written by kilodaydrift\n", chain.name, chain.label);
    text += header;
    text += &format!(".options {}\n", spice::OPTIONS);
    text += wrappers;
    text += "\n";
    for (index, stage) in chain.stages.iter().enumerate() {
        text += &stage.cell.subckt(&stage_name(chain, index), &stage.shifts)?;
    }

    // SOURCES
    text += &format!("vpwr vpwr 0 {}\n", number(chain.supply));
    let input = chain.stimulus(kit);
    let points: Vec<String> = input.times.iter().zip(&input.volts).map(|(time, volts)| format!("{} {}", number(*time), number(*volts))).collect();
    text += &format!("vin n0 0 pwl({})\n", points.join(" "));

    // STAGES
    for (index, stage) in chain.stages.iter().enumerate() {
        text += &format!("x{} n{index} 0 0 vpwr vpwr n{} {}\n", index + 1, index + 1, stage_name(chain, index));
        if index + 1 < chain.stages.len() {
            for side in 1..stage.fanout {
                text += &format!("x{}_side{side} n{} 0 0 vpwr vpwr n{}_side{side} {}\n", index + 2, index + 1, index + 2, stage_name(chain, index + 1));
            }
        }
    }
    text += &format!("cload n{} 0 {}\n", chain.stages.len(), number(chain.final_load));

    if analysis {
        let saved: Vec<String> = (0..=chain.stages.len()).map(|node| format!("v(n{node})")).collect();
        text += ".control\nset filetype=binary\n";
        text += &format!("tran {step} {} 0 {step}\n", number(chain.stop()), step = number(SPICE_STEP_S));
        text += &format!("write path.raw {}\n", saved.join(" "));
        text += ".endc\n";
    }
    text += ".end\n";
    Ok(text)
}

pub fn stage_name(chain: &Chain, index: usize) -> String {
    format!("{}__stage{}", chain.stages[index].cell.name, index + 1)
}

/// The path in ngspice: the input and every stage output.
pub fn simulate(chain: &Chain, header: &str, wrappers: &str, kit: &KitHeader, folder: &Path) -> Result<Vec<Wave>> {
    let deck = netlist(chain, header, wrappers, kit, true)?;
    let _ = std::fs::remove_file(folder.join("path.raw"));
    spice::run(folder, &deck)?;
    let raw = Raw::load(&folder.join("path.raw"))?;
    let times = raw.column("time")?;
    let mut waves = Vec::new();
    for node in 0..=chain.stages.len() {
        let volts = raw.column(&format!("v(n{node})"))?;
        if volts.iter().any(|value| !value.is_finite()) {
            fail!("{}: v(n{node}) holds a value that is not finite", folder.join("path.raw").display());
        }
        waves.push(Wave { times: times.clone(), volts, breakpoints: Vec::new() });
    }

    // the waveforms are read; deck and log stay
    std::fs::remove_file(folder.join("path.raw")).map_err(|problem| crate::error(format!("{}: {problem}", folder.join("path.raw").display())))?;
    Ok(waves)
}
