use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::{Path, PathBuf};

use crate::corner::Corner;
use crate::function::{self, Expr};
use crate::history::History;
use crate::library::{self, Arc, Cell, Grid, Input, Table, SLEW_LOWER, SLEW_UPPER};
use crate::spice;
use crate::wave::{Edge, Waveform};

const POWER: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

/// Input ramps start here, after the operating point has settled.
const START_NS: f64 = 0.05;

/// What the characteriser needs of one cell.
#[derive(Debug, Clone)]
pub struct Source {
    pub name: String,
    pub netlist: PathBuf,
    pub function: Expr,
    pub area: f64,
}

#[derive(Debug, thiserror::Error)]
pub enum CellError {
    #[error("{cell}: {reason}")]
    Cell { cell: String, reason: String },
    #[error(transparent)]
    Spice(#[from] spice::SpiceError),
    #[error("{cell}, {run}: {source}")]
    Wave { cell: String, run: String, source: crate::wave::WaveError },
}

/// One transient of an arc: a side state, a grid point and the input's edge, from the operating point
/// or after the opposite edge of the same input.
#[derive(Debug, Clone)]
struct Run {
    arc: usize,
    state: usize,
    slew: usize,
    load: usize,
    edge: Edge,
    spacing: Option<f64>,
}

/// Time (ns) from the end of the opposite edge's ramp to the start of the measured one, never shorter than
/// the settle time of the characterisation runs at the point's load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Spacing {
    Settle,
    AtLeast(f64),
}

impl Spacing {
    pub fn at(self, load_pf: f64) -> f64 {
        match self {
            Spacing::Settle => settle_ns(load_pf),
            Spacing::AtLeast(spacing) => spacing.max(settle_ns(load_pf)),
        }
    }
}

/// Figures of one transient.
#[derive(Debug, Clone, Copy)]
struct Figures {
    delay: f64,
    transition: f64,
    energy: f64,
    capacitance: f64,
}

/// Full swing of the straight-ramp driver whose slew, between the library's thresholds, is `slew`.
pub fn ramp_time(slew: f64) -> f64 {
    slew / ((SLEW_UPPER - SLEW_LOWER) / 100.0)
}

/// Simulation time after the ramp, long enough for the largest load at the slow corner.
pub fn settle_ns(load_pf: f64) -> f64 {
    4.0 + 400.0 * load_pf
}

fn net(port: &str) -> String {
    port.to_ascii_lowercase()
}

fn pwl(levels: (f64, f64), start: f64, ramp: f64) -> String {
    format!("[ 0 {0} {1:.6e} {0} {2:.6e} {3} 1000 {3} ]", levels.0, start, start + ramp, levels.1)
}

/// The opposite edge at `first`, then the measured one at `second`, both ramps `ramp` long.
fn pwl_after(levels: (f64, f64), first: f64, second: f64, ramp: f64) -> String {
    let (from, to) = levels;
    format!("[ 0 {to} {first:.6e} {to} {:.6e} {from} {second:.6e} {from} {:.6e} {to} 1000 {to} ]", first + ramp, second + ramp)
}

/// Ports of a cell split by role, and the arcs of its function.
struct Pins {
    ports: Vec<String>,
    inputs: Vec<String>,
    output: String,
    arcs: Vec<function::Arc>,
}

fn pins(source: &Source) -> Result<Pins, CellError> {
    let cell_error = |reason: String| CellError::Cell { cell: source.name.clone(), reason };
    let ports = spice::subckt_ports(&source.netlist, &source.name)?;
    for pin in POWER {
        if !ports.iter().any(|port| port == pin) {
            return Err(cell_error(format!("the netlist has no port {pin}")));
        }
    }
    let variables = source.function.vars();
    let inputs: Vec<String> = ports.iter().filter(|port| variables.contains(*port)).cloned().collect();
    let outputs: Vec<String> = ports.iter().filter(|port| !POWER.contains(&port.as_str()) && !variables.contains(*port)).cloned().collect();
    if inputs.len() != variables.len() {
        return Err(cell_error(format!("the function reads {} inputs, but the netlist has ports {}", variables.len(), ports.join(" "))));
    }
    let [output] = outputs.as_slice() else {
        return Err(cell_error(format!("one output is characterised, and the netlist has {}", outputs.join(" "))));
    };
    let arcs = function::arcs(&source.function, &inputs, output).map_err(|error| cell_error(error.to_string()))?;
    Ok(Pins { ports, inputs, output: output.clone(), arcs })
}

/// Every run of one arc grid, from the operating point or after an opposite edge at each spacing.
fn grid_runs(pins: &Pins, grid: &Grid, spacings: &[Option<Spacing>]) -> Vec<Run> {
    let mut runs = Vec::new();
    for (arc_index, arc) in pins.arcs.iter().enumerate() {
        for state in 0..arc.states.len() {
            for slew in 0..grid.slews.len() {
                for load in 0..grid.loads.len() {
                    for edge in [Edge::Rise, Edge::Fall] {
                        for spacing in spacings {
                            runs.push(Run { arc: arc_index, state, slew, load, edge, spacing: spacing.map(|spacing| spacing.at(grid.loads[load])) });
                        }
                    }
                }
            }
        }
    }
    runs
}

/// Simulates the runs in one ngspice session and measures each.
fn simulate(source: &Source, corner: &Corner, grid: &Grid, models: &str, folder: &Path, pins: &Pins, runs: &[Run]) -> Result<Vec<Figures>, CellError> {
    let cell_error = |reason: String| CellError::Cell { cell: source.name.clone(), reason };
    let Pins { ports, inputs, output, arcs } = pins;
    let vdd = corner.vdd;
    let mut deck = spice::head(&format!("{} arcs at {}", source.name, corner.name), corner, models, &source.netlist);
    let _ = writeln!(deck, "xdut {} {}", ports.iter().map(|port| net(port)).collect::<Vec<_>>().join(" "), source.name);
    for pin in POWER {
        let level = if pin == "VPWR" || pin == "VPB" { vdd } else { 0.0 };
        let _ = writeln!(deck, "v{0} {0} 0 {level}", net(pin));
    }
    for input in inputs {
        let _ = writeln!(deck, "v{0} {0} 0 pwl(0 0 1000 0)", net(input));
    }
    let _ = writeln!(deck, "cload {} 0 1f", net(output));
    let _ = writeln!(deck, ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol={:.3e}", vdd * 1e-9);
    let _ = writeln!(deck, ".control\nset wr_singlescale");
    let mut saved: Vec<String> = inputs.iter().map(|input| format!("v({0}) i(v{0})", net(input))).collect();
    saved.push(format!("v({}) i(vvpwr) i(vvpb)", net(output)));
    let _ = writeln!(deck, "save {}", saved.join(" "));
    let mut starts = Vec::with_capacity(runs.len());
    for (index, run) in runs.iter().enumerate() {
        let arc = &arcs[run.arc];
        let state = &arc.states[run.state];
        let ramp = ramp_time(grid.slews[run.slew]);
        let load = grid.loads[run.load];
        let start = START_NS + run.spacing.map_or(0.0, |spacing| ramp + spacing);
        for input in inputs {
            let text = if *input == arc.input {
                let levels = if run.edge == Edge::Rise { (0.0, vdd) } else { (vdd, 0.0) };
                match run.spacing {
                    None => pwl(levels, start * 1e-9, ramp * 1e-9),
                    Some(_) => pwl_after(levels, START_NS * 1e-9, start * 1e-9, ramp * 1e-9),
                }
            } else {
                let level = if state[input] { vdd } else { 0.0 };
                pwl((level, level), START_NS * 1e-9, ramp * 1e-9)
            };
            let _ = writeln!(deck, "alter @v{}[pwl] = {text}", net(input));
        }

        // an earlier edge lengthens the run, not the time step, so both kinds of run see the same accuracy
        let window = (START_NS + ramp + settle_ns(load)) * 1e-9;
        let stop = (start + ramp + settle_ns(load)) * 1e-9;
        let _ = writeln!(deck, "alter cload = {:.6e}", load * 1e-12);
        let _ = writeln!(deck, "tran {:.6e} {:.6e} 0 {:.6e}", window / 200.0, stop, window / 20.0);
        let _ = writeln!(deck, "wrdata run_{index}.txt v({}) v({}) i(v{}) i(vvpwr) i(vvpb)", net(&arc.input), net(output), net(&arc.input));
        let _ = writeln!(deck, "destroy all");
        starts.push(start);
    }
    let _ = writeln!(deck, "quit\n.endc\n.end");
    spice::run(folder, "arcs", &deck)?;

    let names = ["input", "output", "input_current", "vpwr_current", "vpb_current"];
    let mut figures = Vec::with_capacity(runs.len());
    for (index, (run, start)) in runs.iter().zip(starts).enumerate() {
        let path = folder.join(format!("run_{index}.txt"));
        let after = run.spacing.map_or(String::new(), |spacing| format!(", {spacing} ns after the opposite edge"));
        let label = format!("run_{index} ({} {} slew {} ns, load {} pF{after})", arcs[run.arc].input, run.edge, grid.slews[run.slew], grid.loads[run.load]);
        let wave = Waveform::read(&path, &names).map_err(|source_error| CellError::Wave { cell: source.name.clone(), run: label.clone(), source: source_error })?;
        let out_edge = if arcs[run.arc].positive { run.edge } else { run.edge.other() };
        figures.push(measure(&wave, vdd, grid.loads[run.load] * 1e-12, start * 1e-9, run.edge, out_edge).map_err(|reason| cell_error(format!("{label}: {reason}")))?);
    }
    Ok(figures)
}

pub fn characterise(source: &Source, corner: &Corner, grid: &Grid, models: &Path, folder: &Path) -> Result<Cell, CellError> {
    let cell_error = |reason: String| CellError::Cell { cell: source.name.clone(), reason };
    let pins = pins(source)?;
    let runs = grid_runs(&pins, grid, &[None]);
    let models = spice::section(models, &corner.process)?;
    let figures = simulate(source, corner, grid, &models, folder, &pins, &runs)?;
    let Pins { ports, inputs, output, arcs } = &pins;
    let output = output.clone();

    // tables, the slowest side state of each arc
    let mut cell_arcs = Vec::new();
    let mut capacitances: BTreeMap<(String, bool), Vec<f64>> = BTreeMap::new();
    for (arc_index, arc) in arcs.iter().enumerate() {
        let side: Vec<String> = inputs.iter().filter(|input| **input != arc.input).cloned().collect();
        let when = if side.is_empty() { String::new() } else { function::when(&arc.states, &side).map_err(|error| cell_error(error.to_string()))? };
        let mut slowest: Option<Arc> = None;
        for state in 0..arc.states.len() {
            let mut tables: BTreeMap<(Edge, &'static str), Vec<Vec<f64>>> = BTreeMap::new();
            for (run, figure) in runs.iter().zip(&figures).filter(|(run, _)| run.arc == arc_index && run.state == state) {
                let out_edge = if arc.positive { run.edge } else { run.edge.other() };
                for (kind, value) in [("delay", figure.delay), ("transition", figure.transition), ("energy", figure.energy)] {
                    let table = tables.entry((out_edge, kind)).or_insert_with(|| vec![vec![f64::NAN; grid.loads.len()]; grid.slews.len()]);
                    table[run.slew][run.load] = value;
                }
                capacitances.entry((arc.input.clone(), run.edge == Edge::Rise)).or_default().push(figure.capacitance);
            }
            let mut take = |edge: Edge, kind: &'static str| Table(tables.remove(&(edge, kind)).expect("every run was measured"));
            let this = Arc {
                input: arc.input.clone(),
                output: output.clone(),
                positive: arc.positive,
                when: when.clone(),
                cell_rise: take(Edge::Rise, "delay"),
                cell_fall: take(Edge::Fall, "delay"),
                rise_transition: take(Edge::Rise, "transition"),
                fall_transition: take(Edge::Fall, "transition"),
                rise_power: take(Edge::Rise, "energy"),
                fall_power: take(Edge::Fall, "energy"),
            };
            slowest = Some(match slowest {
                None => this,
                Some(known) => known.slowest(&this),
            });
        }
        cell_arcs.push(slowest.expect("an arc has a side state"));
    }

    let median = |values: &mut Vec<f64>| {
        values.sort_by(|a, b| a.total_cmp(b));
        values[values.len() / 2]
    };
    let mut pins = Vec::new();
    for input in inputs {
        let mut rising = capacitances.remove(&(input.clone(), true)).unwrap_or_default();
        let mut falling = capacitances.remove(&(input.clone(), false)).unwrap_or_default();
        if rising.is_empty() || falling.is_empty() {
            return Err(cell_error(format!("input {input} switches in no run")));
        }
        pins.push(Input { name: input.clone(), rise_capacitance: median(&mut rising), fall_capacitance: median(&mut falling) });
    }

    let leakage = leakage(source, corner, &models, folder, ports, inputs, &output)?;
    Ok(Cell { name: source.name.clone(), area: source.area, inputs: pins, output: output.clone(), function: source.function.to_liberty(), leakage, arcs: cell_arcs })
}

/// Every arc and side state of a cell at every grid point, from the operating point and after the
/// opposite edge at each spacing.
pub fn after_opposite_edges(source: &Source, corner: &Corner, grid: &Grid, models: &Path, folder: &Path, spacings: &[Spacing]) -> Result<Vec<History>, CellError> {
    let cell_error = |reason: String| CellError::Cell { cell: source.name.clone(), reason };
    let pins = pins(source)?;
    let mut kinds = vec![None];
    kinds.extend(spacings.iter().map(|spacing| Some(*spacing)));
    let runs = grid_runs(&pins, grid, &kinds);
    let models = spice::section(models, &corner.process)?;
    let figures = simulate(source, corner, grid, &models, folder, &pins, &runs)?;

    let mut rows = Vec::new();
    let mut settled: Option<Figures> = None;
    for (run, figure) in runs.iter().zip(&figures) {
        let Some(spacing) = run.spacing else {
            settled = Some(*figure);
            continue;
        };
        let from_rest = settled.expect("the settled run of a point comes before its spaced runs");
        let arc = &pins.arcs[run.arc];
        let side: Vec<String> = pins.inputs.iter().filter(|input| **input != arc.input).cloned().collect();
        let when = if side.is_empty() { String::new() } else { function::when(&arc.states[run.state..=run.state], &side).map_err(|error| cell_error(error.to_string()))? };
        rows.push(History {
            cell: source.name.clone(),
            input: arc.input.clone(),
            when,
            output_edge: if arc.positive { run.edge } else { run.edge.other() },
            slew: grid.slews[run.slew],
            load: grid.loads[run.load],
            spacing,
            settled_delay: from_rest.delay,
            after_delay: figure.delay,
            settled_transition: from_rest.transition,
            after_transition: figure.transition,
        });
    }
    Ok(rows)
}

/// Delay, output slew, internal energy and input charge of one transient whose measured ramp starts at
/// `start` (s), in ns, pJ and pF.
fn measure(wave: &Waveform, vdd: f64, load: f64, start: f64, in_edge: Edge, out_edge: Edge) -> Result<Figures, String> {
    let (low, high) = (SLEW_LOWER / 100.0 * vdd, SLEW_UPPER / 100.0 * vdd);
    let initial = wave.value_at("output", start);
    let expected_initial = if out_edge == Edge::Rise { 0.0 } else { vdd };
    if (initial - expected_initial).abs() > 0.1 * vdd {
        return Err(format!("the output starts at {initial:.3} V instead of {expected_initial} V"));
    }
    let expected_final = vdd - expected_initial;
    if (wave.last("output") - expected_final).abs() > 0.02 * vdd {
        return Err(format!("the output ends at {:.3} V, short of {expected_final} V", wave.last("output")));
    }
    let mid_in = wave.crossing("input", library::INPUT_THRESHOLD / 100.0 * vdd, in_edge, start).map_err(|error| error.to_string())?;
    let mid_out = wave.crossing("output", library::OUTPUT_THRESHOLD / 100.0 * vdd, out_edge, start).map_err(|error| error.to_string())?;
    let (first, second) = if out_edge == Edge::Rise { (low, high) } else { (high, low) };
    let first = wave.crossing("output", first, out_edge, start).map_err(|error| error.to_string())?;
    let second = wave.crossing("output", second, out_edge, first).map_err(|error| error.to_string())?;

    // supplies deliver current out of their positive node, so their current reads negative
    let end = wave.end();
    let supplied = -vdd * (wave.integral("vpwr_current", start, end) + wave.integral("vpb_current", start, end));
    let resting = -vdd * (wave.last("vpwr_current") + wave.last("vpb_current")) * (end - start);
    let charged = if out_edge == Edge::Rise { load * vdd * vdd } else { 0.0 };
    let charge = wave.integral("input_current", start, end).abs();
    Ok(Figures { delay: (mid_out - mid_in) * 1e9, transition: (second - first) * 1e9, energy: (supplied - resting - charged) * 1e12, capacitance: charge / vdd * 1e12 })
}

/// Supply power at rest, in nW, for every input state, from all sources as `signoff` counts it.
fn leakage(source: &Source, corner: &Corner, models: &str, folder: &Path, ports: &[String], inputs: &[String], output: &str) -> Result<Vec<(String, f64)>, CellError> {
    let vdd = corner.vdd;
    let mut deck = spice::head(&format!("{} leakage at {}", source.name, corner.name), corner, models, &source.netlist);
    let mut states = Vec::new();
    for index in 0..1usize << inputs.len() {
        let state: BTreeMap<String, bool> = inputs.iter().enumerate().map(|(bit, input)| (input.clone(), index >> (inputs.len() - 1 - bit) & 1 == 1)).collect();
        let level = |port: &str| -> f64 {
            match port {
                "VPWR" | "VPB" => vdd,
                "VGND" | "VNB" => 0.0,
                _ if state[port] => vdd,
                _ => 0.0,
            }
        };
        let nets: Vec<String> = ports.iter().map(|port| format!("{}_{index}", net(port))).collect();
        let _ = writeln!(deck, "x{index} {} {}", nets.join(" "), source.name);
        let mut power = Vec::new();
        for port in ports.iter().filter(|port| *port != output) {
            let _ = writeln!(deck, "v{0}_{index} {0}_{index} 0 {1}", net(port), level(port));
            power.push(format!("-({}) * i(v{}_{index})", level(port), net(port)));
        }
        let high = source.function.eval(&state).map_err(|error| CellError::Cell { cell: source.name.clone(), reason: error.to_string() })?;
        let _ = writeln!(deck, ".nodeset v({}_{index})={}", net(output), if high { vdd } else { 0.0 });
        let when = inputs.iter().map(|input| if state[input] { input.clone() } else { format!("!{input}") }).collect::<Vec<_>>().join("&");
        states.push((when, power.join(" ")));
    }
    let _ = writeln!(deck, ".option klu abstol=1e-9 vntol=1e-5 itl1=1000\n.control\nop");
    for (index, (_, power)) in states.iter().enumerate() {
        let _ = writeln!(deck, "let leak_{index} = {power}\nprint leak_{index}");
    }
    let _ = writeln!(deck, "quit\n.endc\n.end");
    let output_text = spice::run(folder, "leakage", &deck)?;
    let names: Vec<String> = (0..states.len()).map(|index| format!("leak_{index}")).collect();
    let found = spice::measurements(&output_text, &names, &folder.join("leakage.log"))?;
    Ok(states.into_iter().enumerate().map(|(index, (when, _))| (when, found[&format!("leak_{index}")] * 1e9)).collect())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    #[test]
    fn spacing_is_never_below_the_settle_time() {
        // 4 ns plus 400 ns/pF: 5.6 ns at 4 fF and 29.6 ns at 64 fF
        assert!((Spacing::Settle.at(0.004) - 5.6).abs() < 1e-9);
        assert!((Spacing::AtLeast(10.0).at(0.004) - 10.0).abs() < 1e-9);
        assert!((Spacing::AtLeast(10.0).at(0.064) - 29.6).abs() < 1e-9);
    }

    #[test]
    fn ramp_spans_the_slew_over_the_thresholds() {
        // 20 to 80 % of the swing in 0.06 ns is the whole swing in 0.1 ns
        assert!((ramp_time(0.06) - 0.1).abs() < 1e-12);
    }

    fn wave(output: &[f64]) -> Waveform {
        let time: Vec<f64> = (0..6).map(|step| step as f64 * 0.05e-9 + 0.05e-9).collect();
        let text: String = time
            .iter()
            .zip(output)
            .enumerate()
            .map(|(step, (at, out))| format!("{at:e} {} {out} 0 0 0\n", if step == 0 { 0.0 } else { 1.8 }))
            .collect();
        Waveform::parse(&text, Path::new("run_0.txt"), &["input", "output", "input_current", "vpwr_current", "vpb_current"]).unwrap()
    }

    #[test]
    fn falling_output_gives_delay_and_slew() {
        // input crosses 0.9 V at 0.075 ns, output at 0.175 ns; 1.44 V at 0.13 ns and 0.36 V at 0.22 ns
        let figures = measure(&wave(&[1.8, 1.8, 1.2, 0.6, 0.0, 0.0]), 1.8, 1e-15, START_NS * 1e-9, Edge::Rise, Edge::Fall).unwrap();
        assert!((figures.delay - 0.1).abs() < 1e-9, "{figures:?}");
        assert!((figures.transition - 0.09).abs() < 1e-9, "{figures:?}");
    }

    #[test]
    fn output_at_the_wrong_rail_fails() {
        let error = measure(&wave(&[0.0, 0.0, 0.0, 0.0, 0.0, 0.0]), 1.8, 1e-15, START_NS * 1e-9, Edge::Rise, Edge::Fall).unwrap_err();
        assert!(error.contains("starts at"), "{error}");
        let error = measure(&wave(&[1.8, 1.8, 1.2, 0.6, 0.3, 0.3]), 1.8, 1e-15, START_NS * 1e-9, Edge::Rise, Edge::Fall).unwrap_err();
        assert!(error.contains("ends at"), "{error}");
    }

    #[test]
    fn rail_bounds_just_inside_and_just_past() {
        // the output may start 10% and end 2% of the supply off its rails
        assert!(measure(&wave(&[1.63, 1.8, 1.2, 0.6, 0.035, 0.035]), 1.8, 1e-15, START_NS * 1e-9, Edge::Rise, Edge::Fall).is_ok());
        assert!(measure(&wave(&[1.61, 1.8, 1.2, 0.6, 0.0, 0.0]), 1.8, 1e-15, START_NS * 1e-9, Edge::Rise, Edge::Fall).unwrap_err().contains("starts at"));
        assert!(measure(&wave(&[1.8, 1.8, 1.2, 0.6, 0.037, 0.037]), 1.8, 1e-15, START_NS * 1e-9, Edge::Rise, Edge::Fall).unwrap_err().contains("ends at"));
    }
}

/// Area (um2) of a macro from its LEF SIZE statement.
pub fn lef_area(text: &str, cell: &str) -> Result<f64, String> {
    let mut inside = false;
    for line in text.lines() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        match fields.as_slice() {
            ["MACRO", name, ..] => inside = *name == cell,
            ["END", name, ..] if *name == cell => inside = false,
            ["SIZE", width, "BY", height, ..] if inside => {
                let parse = |text: &str| text.trim_end_matches(';').parse::<f64>().map_err(|_| format!("macro {cell}: SIZE '{}' is garbled", line.trim()));
                return Ok(parse(width)? * parse(height)?);
            }
            _ => {}
        }
    }
    Err(format!("no SIZE of macro {cell}"))
}

#[cfg(test)]
mod lef_tests {
    use super::lef_area;

    #[test]
    fn area_from_size() {
        let text = "MACRO other\n  SIZE 9 BY 9 ;\nEND other\nMACRO lr_sc__inv_1\n  CLASS CORE ;\n  SIZE 1.38 BY 2.38 ;\nEND lr_sc__inv_1\n";
        assert!((lef_area(text, "lr_sc__inv_1").unwrap() - 3.2844).abs() < 1e-9);
        assert!(lef_area(text, "nokit_inv_1").is_err());
        assert!(lef_area(&text.replace("1.38 BY", "1.3x BY"), "lr_sc__inv_1").is_err());
    }
}
