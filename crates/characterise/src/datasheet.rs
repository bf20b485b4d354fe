use std::fmt::Write;

use crate::library::{number, Arc, Cell, Library};

/// A library and the path that the tables name as its source.
pub struct Source<'a> {
    pub path: &'a str,
    pub library: &'a Library,
}

fn column(grid: &[f64], value: f64, what: &str) -> Result<usize, String> {
    grid.iter().position(|known| (known - value).abs() <= 1e-12 * value.abs().max(1.0)).ok_or_else(|| format!("{what} {value} is not on the grid"))
}

fn rst_table(out: &mut String, header: &[String], rows: &[Vec<String>]) {
    let widths: Vec<usize> = (0..header.len()).map(|index| rows.iter().map(|row| row[index].len()).chain([header[index].len()]).max().unwrap_or(1)).collect();
    let rule = widths.iter().map(|width| "=".repeat(*width)).collect::<Vec<_>>().join("  ");
    let line = |cells: &[String]| cells.iter().zip(&widths).map(|(cell, width)| format!("{cell:<width$}")).collect::<Vec<_>>().join("  ").trim_end().to_string();
    let _ = writeln!(out, "{rule}\n{}\n{rule}", line(header));
    for row in rows {
        let _ = writeln!(out, "{}", line(row));
    }
    let _ = writeln!(out, "{rule}\n");
}

fn figure(value: f64) -> String {
    if value >= 100.0 {
        format!("{value:.0}")
    } else if value >= 10.0 {
        format!("{value:.1}")
    } else {
        format!("{value:.2}")
    }
}

fn find<'a>(cell: &'a Cell, input: &str) -> Result<&'a Arc, String> {
    cell.arc(input).ok_or(format!("{} has no arc from {input}", cell.name))
}

/// Figure rows of one cell, one column for each library, at one grid point.
fn rows(cells: &[&Cell], point: (usize, usize)) -> Result<Vec<Vec<String>>, String> {
    let first = cells[0];
    let mut rows = Vec::new();
    let mut row = |name: String, value: &dyn Fn(&Cell) -> Result<f64, String>| -> Result<(), String> {
        let mut line = vec![name];
        for cell in cells {
            line.push(figure(value(cell)?));
        }
        rows.push(line);
        Ok(())
    };
    row("Area (um2)".to_string(), &|cell| Ok(cell.area))?;
    for input in &first.inputs {
        let name = input.name.clone();
        row(format!("{name} capacitance, rise and fall mean (fF)"), &|cell| {
            let pin = cell.inputs.iter().find(|pin| pin.name == name).ok_or(format!("{} has no input {name}", cell.name))?;
            Ok(500.0 * (pin.rise_capacitance + pin.fall_capacitance))
        })?;
    }
    row("Leakage, mean of input states (pW)".to_string(), &|cell| Ok(cell.mean_leakage() * 1e3))?;
    for arc in &first.arcs {
        let input = arc.input.as_str();
        let (slew, load) = point;
        row(format!("{input} to {0} delay, {0} rising (ps)", arc.output), &|cell| Ok(find(cell, input)?.cell_rise.at(slew, load) * 1e3))?;
        row(format!("{input} to {0} delay, {0} falling (ps)", arc.output), &|cell| Ok(find(cell, input)?.cell_fall.at(slew, load) * 1e3))?;
        row(format!("{} rise plus fall energy from {input} (fJ)", arc.output), &|cell| {
            let found = find(cell, input)?;
            Ok((found.rise_power.at(slew, load) + found.fall_power.at(slew, load)) * 1e3)
        })?;
    }
    Ok(rows)
}

/// reStructuredText tables of every cell of the first library, at each library's corner, and of each
/// reference cell beside the cell of ours that it is compared with.
pub fn tables(libraries: &[Source], references: &[Source], pairs: &[(&str, &str)], slew: f64, load: f64, first_line: &str) -> Result<String, String> {
    let Some(main) = libraries.first() else {
        return Err("no library to tabulate".to_string());
    };
    let grid = &main.library.grid;
    for source in libraries.iter().chain(references) {
        if source.library.grid != *grid {
            return Err(format!("{} has another index grid than {}", source.path, main.path));
        }
    }
    let point = (column(&grid.slews, slew, "slew")?, column(&grid.loads, load, "load")?);

    let mut out = String::new();
    let _ = writeln!(out, ".. {first_line}\n");
    let _ = writeln!(
        out,
        "Delays and energies are read at an input slew of {} ps and a load of {} fF, a grid point of every table. Each column is read from the Liberty file of its corner, listed at the end.\n",
        number(slew * 1e3),
        number(load * 1e3)
    );
    for cell in &main.library.cells {
        let _ = writeln!(out, "{}\n{}\n", cell.name, "-".repeat(cell.name.len()));
        let inputs: Vec<&str> = cell.inputs.iter().map(|input| input.name.as_str()).collect();
        let _ = writeln!(out, "Inputs {}, output {} = {}.\n", inputs.join(", "), cell.output, cell.function);
        let mut cells = Vec::new();
        for source in libraries {
            cells.push(source.library.cell(&cell.name).ok_or(format!("{} has no cell {}", source.path, cell.name))?);
        }
        let mut header = vec!["Figure".to_string()];
        header.extend(libraries.iter().map(|source| source.library.corner.name.clone()));
        rst_table(&mut out, &header, &rows(&cells, point)?);
    }

    for (ours, theirs) in pairs {
        let _ = writeln!(out, "{ours} beside {theirs}\n{}\n", "-".repeat(ours.len() + theirs.len() + 8));
        let mut header = vec!["Figure".to_string()];
        let mut cells = Vec::new();
        for (index, source) in libraries.iter().enumerate() {
            let reference = references.get(index).ok_or(format!("no reference library at {}", source.library.corner.name))?;
            if reference.library.corner.name != source.library.corner.name {
                return Err(format!("{} and {} are at different corners", source.path, reference.path));
            }
            cells.push(source.library.cell(ours).ok_or(format!("{} has no cell {ours}", source.path))?);
            cells.push(reference.library.cell(theirs).ok_or(format!("{} has no cell {theirs}", reference.path))?);
            header.push(format!("{ours}, {}", source.library.corner.name));
            header.push(format!("{theirs}, {}", source.library.corner.name));
        }
        rst_table(&mut out, &header, &rows(&cells, point)?);
    }

    let sources: Vec<String> = libraries.iter().chain(references).map(|source| format!("``{}``", source.path)).collect();
    let _ = writeln!(out, "Sources: {}.", sources.join(", "));
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::corner::Corner;
    use crate::library::{Grid, Input, Table};

    fn library(corner: &str, cell: &str, rise: f64) -> Library {
        let table = |value: f64| Table(vec![vec![value, value], vec![value, value]]);
        let arc = Arc {
            input: "A".into(),
            output: "Y".into(),
            positive: false,
            when: String::new(),
            cell_rise: table(rise),
            cell_fall: table(0.05),
            rise_transition: table(0.2),
            fall_transition: table(0.1),
            rise_power: table(0.003),
            fall_power: table(0.001),
        };
        Library {
            name: format!("x__{corner}"),
            corner: Corner { name: corner.into(), process: "tt".into(), vdd: 1.8, temp: 25.0 },
            grid: Grid { slews: vec![0.01, 0.08], loads: vec![0.001, 0.004] },
            cells: vec![Cell { name: cell.into(), area: 3.2844, inputs: vec![Input { name: "A".into(), rise_capacitance: 0.002, fall_capacitance: 0.0024 }], output: "Y".into(), function: "!A".into(), leakage: vec![("A".into(), 0.004), ("!A".into(), 0.006)], arcs: vec![arc] }],
        }
    }

    #[test]
    fn figures_are_in_the_units_they_name() {
        let ours = library("tt_025C_1v80", "lr_sc__inv_1", 0.151);
        let text = tables(&[Source { path: "lib/a.lib", library: &ours }], &[], &[], 0.08, 0.004, "Written by a test").unwrap();
        assert!(text.contains("A capacitance, rise and fall mean (fF)  2.20"), "{text}");
        assert!(text.contains("Leakage, mean of input states (pW)      5.00"), "{text}");
        assert!(text.contains("A to Y delay, Y rising (ps)             151"), "{text}");
        assert!(text.contains("A to Y delay, Y falling (ps)            50.0"), "{text}");
        assert!(text.contains("Y rise plus fall energy from A (fJ)     4.00"), "{text}");
    }

    #[test]
    fn point_is_stated_in_ps_and_ff() {
        let ours = library("tt_025C_1v80", "lr_sc__inv_1", 0.151);
        let text = tables(&[Source { path: "lib/a.lib", library: &ours }], &[], &[], 0.08, 0.004, "Written by a test").unwrap();
        assert!(text.contains("at an input slew of 80 ps and a load of 4 fF,"), "{text}");
    }

    #[test]
    fn point_off_the_grid_and_a_missing_reference_fail() {
        let ours = library("tt_025C_1v80", "lr_sc__inv_1", 0.151);
        let sources = [Source { path: "lib/a.lib", library: &ours }];
        assert!(tables(&sources, &[], &[], 0.05, 0.004, "x").unwrap_err().contains("slew 0.05"));
        assert!(tables(&sources, &[], &[("lr_sc__inv_1", "sky130_fd_sc_hd__inv_1")], 0.08, 0.004, "x").is_err());
        let theirs = library("tt_025C_1v80", "sky130_fd_sc_hd__inv_1", 0.083);
        let text = tables(&sources, &[Source { path: "lib/b.lib", library: &theirs }], &[("lr_sc__inv_1", "sky130_fd_sc_hd__inv_1")], 0.08, 0.004, "x").unwrap();
        assert!(text.contains("83.0"), "{text}");
    }
}
