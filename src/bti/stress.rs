use crate::bti::{prefactor, pulse_shift, Kind, Params, Pulse, SHIFT_MAX_V};
use crate::mission::Mission;
use crate::{fail, greatest, Result};

/// Evaluation points inside each segment of the asked mode, besides its two ends.
const POINTS_PER_SEGMENT: usize = 64;

/// Which devices a static mode stresses: all of them for a library, which can't know the held
/// state, or those whose gate condition holds in one held input state.
#[derive(Clone, Copy, Debug)]
pub enum Held {
    Every,
    Gate(bool), // the device's stress condition holds in the held state
}

/// The largest shift of one device while the chip is in `mode` during the last pattern of the mission.
pub fn mode_shift(mission: &Mission, params: &Params, kind: Kind, mode: &str, held: Held) -> Result<f64> {
    let target = mission.mode(mode)?;
    let segments = mission.segments();
    let last = segments.last().map(|segment| segment.repetition).unwrap_or(0);
    let mechanism = kind.mechanism(params);

    let mut times = Vec::new();
    for segment in segments.iter().filter(|segment| segment.mode == target && segment.repetition == last) {
        times.push(segment.start);
        times.push(segment.end);
        let span = segment.end - segment.start;
        for index in 0..POINTS_PER_SEGMENT {
            let fraction = 10f64.powf(-6.0 * (1.0 - index as f64 / POINTS_PER_SEGMENT as f64));
            times.push(segment.start + span * fraction);
        }
    }
    if times.is_empty() {
        fail!("{}: mode '{mode}' never occurs in the last pattern", mission.path.display());
    }
    let latest = times.iter().cloned().fold(0.0, f64::max);

    let mut pulses = Vec::new();
    for (index, segment) in segments.iter().enumerate().filter(|(_, segment)| segment.start < latest) {
        let state = &mission.modes[segment.mode];
        if !state.is_static() {
            fail!(
                "{}: segment {index} ({} from {} s) is an AC mode, and the AC and duty sums are not built yet",
                mission.path.display(),
                state.name,
                segment.start
            );
        }
        let stressed = match held {
            Held::Every => true,
            Held::Gate(condition) => condition,
        };
        if stressed {
            pulses.push(Pulse { k: prefactor(mechanism, state.vdd, state.temp)?, start: segment.start, end: segment.end });
        }
    }

    let mut shifts = Vec::with_capacity(times.len());
    for time in times {
        shifts.push(pulse_shift(&pulses, mechanism.n, time)?);
    }
    let shift = greatest(shifts)?.unwrap_or(0.0);
    if shift > SHIFT_MAX_V {
        fail!(
            "{}: the {} shift in mode '{mode}' is {:.1} mV, above the {:.0} mV that every cell can still switch with",
            mission.path.display(),
            kind.mechanism_name(),
            shift * 1e3,
            SHIFT_MAX_V * 1e3
        );
    }
    Ok(shift)
}
