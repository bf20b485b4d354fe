use std::fmt::Write;

use crate::library::{number, Cell, Grid};

/// The functional model with a specify block whose delays are the tables' entries at one grid point.
pub fn timed(model: &str, cell: &Cell, grid: &Grid, slew: usize, load: usize, first_line: &str) -> Result<String, String> {
    if slew >= grid.slews.len() || load >= grid.loads.len() {
        return Err(format!("grid point ({slew}, {load}) lies outside the {} by {} tables", grid.slews.len(), grid.loads.len()));
    }
    let Some(end) = model.rfind("endmodule") else {
        return Err(format!("the model of {} has no endmodule", cell.name));
    };
    if !model.contains(&format!("module {}", cell.name)) {
        return Err(format!("the model holds no module {}", cell.name));
    }
    if model.contains("specify") {
        return Err(format!("the model of {} has a specify block already", cell.name));
    }
    if cell.arcs.is_empty() {
        return Err(format!("{} has no arcs to time", cell.name));
    }

    // the model's own title line gives way to ours
    let body = model.split_once('\n').filter(|(first, _)| first.starts_with("//")).map_or(model, |(_, rest)| rest);
    let end = end - (model.len() - body.len());
    let mut out = String::new();
    let _ = writeln!(out, "// {first_line}");
    let _ = writeln!(
        out,
        "// Path delays (ns) are cell_rise and cell_fall at input slew {} ns and load {} pF.",
        number(grid.slews[slew]),
        number(grid.loads[load])
    );
    out.push_str(&body[..end]);
    let _ = writeln!(out, "  specify");
    for arc in &cell.arcs {
        let _ = writeln!(out, "    ({} => {}) = ({}, {});", arc.input, arc.output, number(arc.cell_rise.at(slew, load)), number(arc.cell_fall.at(slew, load)));
    }
    let _ = writeln!(out, "  endspecify\n");
    out.push_str(&body[end..]);
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::library::{Arc, Table};

    const MODEL: &str = "// lr_sc__inv_1: functional model\n`timescale 1ns / 1ps\nmodule lr_sc__inv_1 (output wire Y, input wire A);\n  assign Y = ~A;\nendmodule\n";

    fn inverter() -> (Cell, Grid) {
        let table = |base: f64| Table(vec![vec![base, base + 0.1], vec![base + 0.2, base + 0.3]]);
        let arc = Arc {
            input: "A".into(),
            output: "Y".into(),
            positive: false,
            when: String::new(),
            cell_rise: table(0.05),
            cell_fall: table(0.03),
            rise_transition: table(0.07),
            fall_transition: table(0.04),
            rise_power: table(0.002),
            fall_power: table(0.001),
        };
        let cell = Cell { name: "lr_sc__inv_1".into(), area: 3.2844, inputs: Vec::new(), output: "Y".into(), function: "!A".into(), leakage: Vec::new(), arcs: vec![arc] };
        (cell, Grid { slews: vec![0.01, 0.08], loads: vec![0.001, 0.004] })
    }

    #[test]
    fn specify_takes_rise_then_fall_at_the_named_point() {
        let (cell, grid) = inverter();
        let text = timed(MODEL, &cell, &grid, 1, 0, "Written by a test").unwrap();
        assert!(text.starts_with("// Written by a test\n"));
        assert!(text.contains("input slew 0.08 ns and load 0.001 pF"));
        assert!(text.contains("(A => Y) = (0.25, 0.23);"), "{text}");
        assert!(text.find("specify").unwrap() < text.find("endmodule").unwrap());
        assert!(!text.contains("functional model"));
    }

    #[test]
    fn point_off_the_grid_and_a_broken_model_fail() {
        let (cell, grid) = inverter();
        assert!(timed(MODEL, &cell, &grid, 2, 0, "x").is_err());
        assert!(timed(&MODEL.replace("endmodule", ""), &cell, &grid, 0, 0, "x").is_err());
        assert!(timed(&MODEL.replace("lr_sc__inv_1 (", "nokit_inv_1 ("), &cell, &grid, 0, 0, "x").is_err());
    }
}
