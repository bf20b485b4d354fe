use crate::library::{Arc, Cell, Grid, Table};

/// Tables are read between grid points within this share or this time (ns), as `signoff` allows at them.
pub const SHARE: f64 = 0.05;
pub const FLOOR_NS: f64 = 0.002;

/// Geometric means of neighbouring index values: the points farthest from the grid on its log scale.
pub fn midpoints(grid: &Grid) -> Grid {
    let middle = |values: &[f64]| values.windows(2).map(|pair| (pair[0] * pair[1]).sqrt()).collect();
    Grid { slews: middle(&grid.slews), loads: middle(&grid.loads) }
}

fn bracket(index: &[f64], value: f64) -> Result<(usize, f64), String> {
    if index.len() < 2 || value < index[0] || value > index[index.len() - 1] {
        return Err(format!("{value} lies outside the index {index:?}"));
    }
    let upper = index.iter().position(|known| *known >= value).unwrap_or(index.len() - 1).max(1);
    let lower = upper - 1;
    Ok((lower, (value - index[lower]) / (index[upper] - index[lower])))
}

/// Bilinear interpolation of a table, as a timing tool reads it between grid points.
pub fn interpolate(grid: &Grid, table: &Table, slew: f64, load: f64) -> Result<f64, String> {
    let (row, across) = bracket(&grid.slews, slew)?;
    let (column, down) = bracket(&grid.loads, load)?;
    let at = |i: usize, j: usize| table.at(i, j);
    let near = at(row, column) + down * (at(row, column + 1) - at(row, column));
    let far = at(row + 1, column) + down * (at(row + 1, column + 1) - at(row + 1, column));
    Ok(near + across * (far - near))
}

/// One table entry read between grid points, against ngspice at that point.
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub cell: String,
    pub arc: String,
    pub table: &'static str,
    pub slew: f64,
    pub load: f64,
    pub table_ns: f64,
    pub ngspice_ns: f64,
}

impl Reading {
    pub fn error(&self) -> f64 {
        (self.table_ns - self.ngspice_ns) / self.ngspice_ns
    }

    pub fn holds(&self) -> bool {
        (self.table_ns - self.ngspice_ns).abs() <= (SHARE * self.ngspice_ns.abs()).max(FLOOR_NS)
    }
}

fn timing_tables(arc: &Arc) -> [(&'static str, &Table); 4] {
    [("cell_rise", &arc.cell_rise), ("cell_fall", &arc.cell_fall), ("rise_transition", &arc.rise_transition), ("fall_transition", &arc.fall_transition)]
}

/// Every delay and slew table of a cell read at the points of `between`, where `measured` was simulated.
pub fn compare(grid: &Grid, cell: &Cell, between: &Grid, measured: &Cell) -> Result<Vec<Reading>, String> {
    let mut readings = Vec::new();
    for arc in &cell.arcs {
        let other = measured.arc(&arc.input).ok_or(format!("{} has no arc from {} between the grid points", measured.name, arc.input))?;
        for ((name, table), (_, simulated)) in timing_tables(arc).into_iter().zip(timing_tables(other)) {
            for (i, slew) in between.slews.iter().enumerate() {
                for (j, load) in between.loads.iter().enumerate() {
                    readings.push(Reading {
                        cell: cell.name.clone(),
                        arc: format!("{}-{}", arc.input, arc.output),
                        table: name,
                        slew: *slew,
                        load: *load,
                        table_ns: interpolate(grid, table, *slew, *load)?,
                        ngspice_ns: simulated.at(i, j),
                    });
                }
            }
        }
    }
    Ok(readings)
}

/// The reading farthest outside its bound, or nearest to it when all hold.
pub fn worst(readings: &[Reading]) -> Option<&Reading> {
    let margin = |reading: &Reading| (reading.table_ns - reading.ngspice_ns).abs() / (SHARE * reading.ngspice_ns.abs()).max(FLOOR_NS);
    readings.iter().max_by(|a, b| margin(a).total_cmp(&margin(b)))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn grid() -> Grid {
        Grid { slews: vec![0.01, 0.04], loads: vec![0.001, 0.004] }
    }

    #[test]
    fn plane_is_read_exactly() {
        let table = Table(vec![vec![0.1, 0.4], vec![0.2, 0.5]]);
        let value = interpolate(&grid(), &table, 0.02, 0.002).unwrap();
        // a third of the way in slew and in load
        assert!((value - (0.1 + 0.1 / 3.0 + 0.3 / 3.0)).abs() < 1e-12, "{value}");
        assert!(interpolate(&grid(), &table, 0.05, 0.002).is_err());
        assert!(interpolate(&grid(), &table, 0.02, 0.0005).is_err());
    }

    #[test]
    fn midpoints_are_geometric() {
        let middle = midpoints(&grid());
        assert!((middle.slews[0] - 0.02).abs() < 1e-12 && (middle.loads[0] - 0.002).abs() < 1e-12);
    }

    fn reading(table_ns: f64, ngspice_ns: f64) -> Reading {
        Reading { cell: "c".into(), arc: "A-Y".into(), table: "cell_rise", slew: 0.02, load: 0.002, table_ns, ngspice_ns }
    }

    #[test]
    fn bound_is_five_percent_or_two_ps() {
        assert!(reading(1.0499, 1.0).holds());
        assert!(!reading(1.0501, 1.0).holds());
        assert!(reading(0.0119, 0.010).holds(), "1.9 ps off a 10 ps delay is within 2 ps");
        assert!(!reading(0.0121, 0.010).holds());
    }

    #[test]
    fn worst_is_found_in_either_order() {
        let small = reading(1.01, 1.0);
        let large = reading(1.08, 1.0);
        assert_eq!(worst(&[small.clone(), large.clone()]), Some(&large));
        assert_eq!(worst(&[large.clone(), small]), Some(&large));
        assert_eq!(worst(&[]), None);
    }
}
