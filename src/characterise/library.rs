use crate::cells::Cell;
use crate::corners::Corner;
use crate::liberty::{InputPin, LibCell, Table, TimingArc};
use crate::{fail, Result};

use super::{table_of, Figure, ModeResult, Point};

fn median(mut values: Vec<f64>) -> Result<f64> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        fail!("a median of no values or of a non-finite value was asked for");
    }
    values.sort_by(|a, b| a.partial_cmp(b).unwrap());
    let middle = values.len() / 2;
    Ok(if values.len() % 2 == 1 { values[middle] } else { (values[middle - 1] + values[middle]) / 2.0 })
}

/// The Liberty view of one cell or held variant at one corner, from the grid points of its family
/// cell's shared axes.
pub fn lib_cell(cell: &Cell, corner: &Corner, mode: &ModeResult) -> Result<LibCell> {
    let key = (corner.name.clone(), cell.name.clone());
    let Some(points) = mode.measured.get(&key) else {
        fail!("{} was not characterised at {}", cell.name, corner.name);
    };
    let Some(axes) = mode.axes.get(&cell.base) else {
        fail!("{} has no axes in mode {}", cell.base, corner.mode);
    };
    let arcs = cell.arcs();
    let energy = |arc: usize, rising: bool| -> Result<Table> {
        let mut table = table_of(axes, arc, if rising { Figure::CellRise } else { Figure::CellFall }, points)?;
        for (i, slew) in axes.slews.iter().enumerate() {
            for (j, load) in axes.loads.iter().enumerate() {
                let found = &points[&Point { arc, slew: *slew, load: *load }];
                table.values[i][j] = if rising { found.rise.energy } else { found.fall.energy };
            }
        }
        Ok(table)
    };

    let mut timing = Vec::new();
    for (index, arc) in arcs.iter().enumerate() {
        timing.push(TimingArc {
            related_pin: cell.inputs[arc.input].clone(),
            when: if arc.side.is_empty() { None } else { Some(cell.when(&arc.side)) },
            negative: arc.negative,
            cell_rise: table_of(axes, index, Figure::CellRise, points)?,
            cell_fall: table_of(axes, index, Figure::CellFall, points)?,
            rise_transition: table_of(axes, index, Figure::RiseTransition, points)?,
            fall_transition: table_of(axes, index, Figure::FallTransition, points)?,
            rise_power: energy(index, true)?,
            fall_power: energy(index, false)?,
        });
    }

    let mut inputs = Vec::new();
    for (pin, name) in cell.inputs.iter().enumerate() {
        let on_grid = |point: &&Point| arcs[point.arc].input == pin && axes.slews.contains(&point.slew) && axes.loads.contains(&point.load);
        let rising: Vec<f64> = points.iter().filter(|(point, _)| on_grid(point)).map(|(_, found)| found.input_rising_charge / corner.vdd).collect();
        let falling: Vec<f64> = points.iter().filter(|(point, _)| on_grid(point)).map(|(_, found)| found.input_falling_charge / corner.vdd).collect();
        inputs.push(InputPin { name: name.clone(), rise_capacitance: median(rising)?, fall_capacitance: median(falling)? });
    }

    let leakage = mode.leakage[&key]
        .iter()
        .zip(cell.states())
        .map(|(watts, state)| (cell.when(&state.iter().cloned().enumerate().collect::<Vec<_>>()), *watts))
        .collect();
    let Some(domain) = mode.domains.get(&cell.base) else {
        fail!("{} has no declared domain in mode {}", cell.base, corner.mode);
    };
    Ok(LibCell {
        name: cell.name.clone(),
        note: cell.held_words().map(|levels| format!("{} held at {levels} in the static modes of mission {}", cell.base, corner.mission.as_deref().unwrap_or_default())),
        area: cell.area,
        leakage,
        inputs,
        output: cell.output.clone(),
        function: cell.function.clone(),
        arcs: timing,
        max_transition: domain.max_transition.value as f64 * 1e-15,
        min_capacitance: domain.min_capacitance.value as f64 * 1e-18,
        max_capacitance: domain.max_capacitance.value as f64 * 1e-18,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn median_of_even_and_odd_sets() {
        assert_eq!(median(vec![3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(vec![4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
        assert!(median(vec![]).is_err());
        assert!(median(vec![1.0, f64::NAN]).is_err());
    }
}
