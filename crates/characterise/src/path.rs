//! The worst path of an STA report as an ngspice deck of extracted cells, wired as the Liberty times each
//! arc, and its delays set beside OpenSTA's.

use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::PathBuf;

use crate::library::{Cell, Library};
use crate::sta::Path;
use crate::wave::Edge;

/// Largest difference of the path delay from OpenSTA's, as a share of it.
pub const PATH_TOLERANCE: f64 = 0.05;

/// Liberty thresholds of our libraries: delays from 50% to 50%, slews from 20% to 80%.
const SLEW_SHARE: f64 = 0.6;

/// Time of the input's ramp start (ns).
const EDGE_NS: f64 = 1.0;

pub struct Deck {
    pub text: String,
    pub measures: Vec<String>,
    /// Side inputs of each stage as they are tied, such as `A1=1 B=0`
    pub sides: Vec<String>,
}

fn node(index: usize) -> String {
    format!("n{index}")
}

fn input_capacitance(cell: &Cell, pin: &str, edge: Edge) -> Result<f64, String> {
    let input = cell.inputs.iter().find(|input| input.name == pin).ok_or_else(|| format!("{} has no input {pin} in the Liberty", cell.name))?;
    Ok(match edge {
        Edge::Rise => input.rise_capacitance,
        Edge::Fall => input.fall_capacitance,
    })
}

/// Side inputs of an arc, from the first term of its `when`, in which the Liberty tables were measured.
/// A `when` of several terms is a table of the slowest state at each point, and the deck takes the first.
fn side_state(cell: &Cell, input: &str) -> Result<BTreeMap<String, bool>, String> {
    let arc = cell.arcs.iter().find(|arc| arc.input == input).ok_or_else(|| format!("{} has no arc from {input} in the Liberty", cell.name))?;
    let mut state = BTreeMap::new();
    let term = arc.when.split('|').next().unwrap_or("").trim();
    if !term.is_empty() {
        for literal in term.split('&').map(str::trim) {
            let (name, value) = match literal.strip_prefix('!') {
                Some(name) => (name, false),
                None => (literal, true),
            };
            if name == input || !cell.inputs.iter().any(|pin| pin.name == name) {
                return Err(format!("{} arc {input}: `{literal}` of `when : {}` is no side input", cell.name, arc.when));
            }
            state.insert(name.to_string(), value);
        }
    }
    if let Some(missing) = cell.inputs.iter().find(|pin| pin.name != input && !state.contains_key(&pin.name)) {
        return Err(format!("{} arc {input}: `when : {}` leaves {} open", cell.name, arc.when, missing.name));
    }
    Ok(state)
}

/// Writes the deck: models of the library's corner, the extracted cells, a ramp on the start port and
/// one instance per stage. Each net carries a capacitor that brings its load up to the report's Cap, less
/// the Liberty capacitance of the next stage's input for the net's edge. Wire resistance is left out.
pub fn deck(path: &Path, library: &Library, ports: &BTreeMap<String, Vec<String>>, netlists: &[PathBuf], models: &str, title: &str) -> Result<Deck, String> {
    let corner = &library.corner;
    let mut text = format!("* {title}\n{models}.temp {}\n.option seed=1\n", corner.temp);
    for netlist in netlists {
        let _ = writeln!(text, ".include \"{}\"", std::path::absolute(netlist).unwrap_or_else(|_| netlist.clone()).display());
    }
    let _ = writeln!(text, "\n.param supply={}\nv_vpwr vpwr 0 {{supply}}\nv_vgnd vgnd 0 0", corner.vdd);

    // start port, a linear ramp of the report's slew
    let ramp = path.start.slew / SLEW_SHARE;
    let (from, to) = match path.start.edge {
        Edge::Rise => ("0", "{supply}"),
        Edge::Fall => ("{supply}", "0"),
    };
    let _ = writeln!(text, "\n* {} {}, {} ns from 20 to 80 %", path.start.port, path.start.edge, path.start.slew);
    let _ = writeln!(text, "v_start {} 0 pwl(0 {from} {EDGE_NS}n {from} {}n {to})", node(0), EDGE_NS + ramp);

    // stages and loads
    let mut sides = Vec::new();
    let mut measures = Vec::new();
    let mut meas = String::new();
    for (index, stage) in path.stages.iter().enumerate() {
        let cell = library.cell(&stage.cell).ok_or_else(|| format!("{} is not in the Liberty", stage.cell))?;
        let arc = cell.arcs.iter().find(|arc| arc.input == stage.input && arc.output == stage.output).ok_or_else(|| format!("{} has no arc {} to {}", cell.name, stage.input, stage.output))?;
        let follows = if arc.positive { stage.input_edge } else { stage.input_edge.other() };
        if follows != stage.output_edge {
            return Err(format!("{}: {} {} then {} {} goes against the Liberty's {} arc", stage.instance, stage.input, stage.input_edge, stage.output, stage.output_edge, if arc.positive { "positive" } else { "negative" }));
        }
        let state = side_state(cell, &stage.input)?;
        sides.push(state.iter().map(|(name, value)| format!("{name}={}", u8::from(*value))).collect::<Vec<_>>().join(" "));

        let subckt = ports.get(&stage.cell).ok_or_else(|| format!("no subcircuit ports of {}", stage.cell))?;
        let mut wires = Vec::new();
        for port in subckt {
            let wire = if *port == stage.input {
                node(index)
            } else if *port == stage.output {
                node(index + 1)
            } else if let Some(value) = state.get(port) {
                (if *value { "vpwr" } else { "vgnd" }).to_string()
            } else {
                match port.as_str() {
                    "VPWR" | "VPB" => "vpwr".to_string(),
                    "VGND" | "VNB" => "vgnd".to_string(),
                    _ => return Err(format!("port {port} of {} is neither a Liberty pin nor a supply", stage.cell)),
                }
            };
            wires.push(wire);
        }
        let _ = writeln!(text, "\n* {} {}, {} {} to {} {}", stage.instance, stage.cell, stage.input, stage.input_edge, stage.net, stage.output_edge);
        let _ = writeln!(text, "x_{} {} {}", stage.instance, wires.join(" "), stage.cell);

        let next_pin = match path.stages.get(index + 1) {
            Some(next) => {
                let next_cell = library.cell(&next.cell).ok_or_else(|| format!("{} is not in the Liberty", next.cell))?;
                input_capacitance(next_cell, &next.input, stage.output_edge)?
            }
            None => 0.0,
        };
        let load = stage.cap - next_pin;
        if load < 0.0 {
            return Err(format!("net {}: its Cap of {} pF is below the {next_pin} pF of the next input", stage.net, stage.cap));
        }
        let _ = writeln!(text, "c_{index} {} 0 {load:.6}p", node(index + 1));

        let (input_word, output_word) = (stage.input_edge, stage.output_edge);
        let (low, high) = match stage.output_edge {
            Edge::Rise => ("0.2", "0.8"),
            Edge::Fall => ("0.8", "0.2"),
        };
        let _ = writeln!(meas, ".meas tran delay_{index} trig v({}) val={{supply / 2}} {input_word}=1 targ v({}) val={{supply / 2}} {output_word}=1", node(index), node(index + 1));
        let _ = writeln!(meas, ".meas tran slew_{index} trig v({0}) val={{{low} * supply}} {output_word}=1 targ v({0}) val={{{high} * supply}} {output_word}=1", node(index + 1));
        measures.push(format!("delay_{index}"));
        measures.push(format!("slew_{index}"));
    }
    let last = path.stages.len();
    let end_word = path.stages.last().ok_or("the path has no stage")?.output_edge;
    let _ = writeln!(meas, ".meas tran delay_path trig v({}) val={{supply / 2}} {}=1 targ v({}) val={{supply / 2}} {end_word}=1", node(0), path.start.edge, node(last));
    measures.push("delay_path".to_string());

    let stop = EDGE_NS + ramp + 3.0 * path.arrival + 2.0;
    let _ = writeln!(text, "\n.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-9\n.tran 1p {stop:.3}n 0 5p\n\n{meas}\n.end");
    Ok(Deck { text, measures, sides })
}

/// One stage's delay and output slew from OpenSTA and from ngspice (ns).
#[derive(Debug, Clone, PartialEq)]
pub struct StageFigures {
    pub instance: String,
    pub cell: String,
    pub arc: String,
    pub sta_delay: f64,
    pub spice_delay: f64,
    pub sta_slew: f64,
    pub spice_slew: f64,
}

impl StageFigures {
    pub fn difference(&self) -> f64 {
        self.spice_delay - self.sta_delay
    }
}

pub struct Comparison {
    pub stages: Vec<StageFigures>,
    pub sta_path: f64,
    pub spice_path: f64,
}

impl Comparison {
    /// OpenSTA's stage delay runs from the arrival at the previous output (or the start port) to this
    /// output, so it holds the wire delay into the stage, and the path ends at the endpoint's arrival.
    pub fn new(path: &Path, figures: &BTreeMap<String, f64>) -> Result<Comparison, String> {
        let figure = |name: String| figures.get(&name).map(|value| value * 1e9).ok_or_else(|| format!("no figure {name} from ngspice"));
        let mut stages = Vec::new();
        let mut previous = path.start.time;
        for (index, stage) in path.stages.iter().enumerate() {
            stages.push(StageFigures {
                instance: stage.instance.clone(),
                cell: stage.cell.clone(),
                arc: format!("{} {}, {} {}", stage.input, stage.input_edge, stage.output, stage.output_edge),
                sta_delay: stage.arrival - previous,
                spice_delay: figure(format!("delay_{index}"))?,
                sta_slew: stage.slew,
                spice_slew: figure(format!("slew_{index}"))?,
            });
            previous = stage.arrival;
        }
        let sta_path = path.arrival - path.start.time;
        if !(sta_path > 0.0) {
            return Err(format!("the path's arrival of {sta_path} ns is no delay"));
        }
        Ok(Comparison { stages, sta_path, spice_path: figure("delay_path".to_string())? })
    }

    pub fn path_difference(&self) -> f64 {
        self.spice_path / self.sta_path - 1.0
    }

    /// The stage whose delay differs most from OpenSTA's, in ns; the first of equals.
    pub fn worst(&self) -> Option<&StageFigures> {
        self.stages.iter().fold(None, |worst: Option<&StageFigures>, stage| match worst {
            Some(known) if known.difference().abs() >= stage.difference().abs() => Some(known),
            _ => Some(stage),
        })
    }

    pub fn holds(&self) -> bool {
        self.path_difference().abs() <= PATH_TOLERANCE
    }

    pub fn table(&self, sides: &[String]) -> String {
        let mut out = format!("{:<12} {:<18} {:<16} {:<12} {:>9} {:>9} {:>8} {:>9} {:>9}\n", "stage", "cell", "arc", "side", "sta_ns", "spice_ns", "diff_%", "sta_slew", "spice_slew");
        for (stage, side) in self.stages.iter().zip(sides.iter().map(String::as_str).chain(std::iter::repeat(""))) {
            let side = if side.is_empty() { "-" } else { side };
            let _ = writeln!(
                out,
                "{:<12} {:<18} {:<16} {:<12} {:>9.4} {:>9.4} {:>+8.1} {:>9.4} {:>9.4}",
                stage.instance,
                stage.cell,
                stage.arc,
                side,
                stage.sta_delay,
                stage.spice_delay,
                100.0 * (stage.spice_delay / stage.sta_delay - 1.0),
                stage.sta_slew,
                stage.spice_slew
            );
        }
        let _ = writeln!(out, "path: OpenSTA {:.4} ns, ngspice {:.4} ns, {:+.1} % (limit {:.0} %)", self.sta_path, self.spice_path, 100.0 * self.path_difference(), 100.0 * PATH_TOLERANCE);
        out
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sta::{Report, Stage, Start};

    const LIBERTY: &str = include_str!("../../../lib/lr_sc__tt_025C_1v80.lib");

    fn stage(instance: &str, cell: &str, input: &str, input_edge: Edge, net: &str, cap: f64, arrival: f64) -> Stage {
        Stage { instance: instance.into(), cell: cell.into(), input: input.into(), input_edge, output: "Y".into(), output_edge: input_edge.other(), net: net.into(), cap, slew: 0.1, arrival }
    }

    fn two_stages() -> Path {
        Path {
            start: Start { port: "A".into(), net: "A".into(), edge: Edge::Rise, slew: 0.08, time: 0.0 },
            stages: vec![
                stage("u_1", "lr_sc__inv_1", "A", Edge::Rise, "m", 0.01, 0.3),
                stage("u_2", "lr_sc__staoi21_1", "A2", Edge::Fall, "Y", 0.005, 1.5),
            ],
            endpoint: "Y".into(),
            arrival: 1.5,
        }
    }

    fn ports() -> BTreeMap<String, Vec<String>> {
        let list = |text: &str| text.split(' ').map(str::to_string).collect::<Vec<_>>();
        BTreeMap::from([("lr_sc__inv_1".to_string(), list("A VGND VNB VPB VPWR Y")), ("lr_sc__staoi21_1".to_string(), list("A1 A2 B VGND VNB VPB VPWR Y"))])
    }

    #[test]
    fn stages_are_wired_as_the_liberty_times_them() {
        let library = Library::from_liberty(LIBERTY).unwrap();
        let deck = deck(&two_stages(), &library, &ports(), &[], "* models\n", "test").unwrap();
        assert!(deck.text.contains("x_u_1 n0 vgnd vgnd vpwr vpwr n1 lr_sc__inv_1\n"), "{}", deck.text);
        // A2 arc with A1 high and B low
        assert!(deck.text.contains("x_u_2 vpwr n1 vgnd vgnd vgnd vpwr vpwr n2 lr_sc__staoi21_1\n"), "{}", deck.text);
        assert_eq!(deck.sides, ["", "A1=1 B=0"]);
        // 0.01 pF less A2's fall capacitance, and the whole Cap of the last net
        let a2_fall = library.cell("lr_sc__staoi21_1").unwrap().inputs.iter().find(|pin| pin.name == "A2").unwrap().fall_capacitance;
        assert!(deck.text.contains(&format!("c_0 n1 0 {:.6}p", 0.01 - a2_fall)));
        assert!(deck.text.contains("c_1 n2 0 0.005000p"));
        assert!(deck.text.contains("v_start n0 0 pwl(0 0 1n 0 1.1333333333333333n {supply})"));
        assert!(deck.text.contains(".meas tran delay_1 trig v(n1) val={supply / 2} fall=1 targ v(n2) val={supply / 2} rise=1"));
        assert!(deck.text.contains(".meas tran delay_path trig v(n0) val={supply / 2} rise=1 targ v(n2) val={supply / 2} rise=1"));
        assert_eq!(deck.measures.len(), 5);
    }

    #[test]
    fn a_stage_against_its_arc_or_short_of_a_pin_fails() {
        let library = Library::from_liberty(LIBERTY).unwrap();
        let mut path = two_stages();
        path.stages[1].output_edge = Edge::Fall;
        let error = deck(&path, &library, &ports(), &[], "", "t").err().unwrap();
        assert!(error.contains("goes against the Liberty's negative arc"), "{error}");
        let mut path = two_stages();
        path.stages[0].cap = 0.001;
        let error = deck(&path, &library, &ports(), &[], "", "t").err().unwrap();
        assert!(error.contains("net m: its Cap of 0.001 pF is below"), "{error}");
        let mut odd = ports();
        odd.get_mut("lr_sc__inv_1").unwrap().push("EXTRA".into());
        let error = deck(&two_stages(), &library, &odd, &[], "", "t").err().unwrap();
        assert!(error.contains("port EXTRA of lr_sc__inv_1"), "{error}");
    }

    fn figures(first: f64, second: f64, total: f64) -> BTreeMap<String, f64> {
        BTreeMap::from([
            ("delay_0".to_string(), first * 1e-9),
            ("slew_0".to_string(), 0.1e-9),
            ("delay_1".to_string(), second * 1e-9),
            ("slew_1".to_string(), 0.1e-9),
            ("delay_path".to_string(), total * 1e-9),
        ])
    }

    #[test]
    fn the_stage_that_differs_most_is_named_in_either_order() {
        // OpenSTA: 0.3 and 1.2 ns
        let comparison = Comparison::new(&two_stages(), &figures(0.36, 1.17, 1.53)).unwrap();
        assert_eq!(comparison.worst().unwrap().instance, "u_1");
        let comparison = Comparison::new(&two_stages(), &figures(0.29, 1.30, 1.59)).unwrap();
        assert_eq!(comparison.worst().unwrap().instance, "u_2");
        assert!((comparison.worst().unwrap().difference() - 0.1).abs() < 1e-9);
    }

    #[test]
    fn a_path_just_past_five_percent_fails() {
        // OpenSTA: 1.5 ns, so 5% is 0.075 ns either way
        assert!(Comparison::new(&two_stages(), &figures(0.3, 1.27499, 1.57499)).unwrap().holds());
        assert!(Comparison::new(&two_stages(), &figures(0.3, 1.12501, 1.42501)).unwrap().holds());
        assert!(!Comparison::new(&two_stages(), &figures(0.3, 1.27501, 1.57501)).unwrap().holds());
        assert!(!Comparison::new(&two_stages(), &figures(0.3, 1.12499, 1.42499)).unwrap().holds());
        let mut missing = figures(0.3, 1.2, 1.5);
        missing.remove("slew_1");
        assert!(Comparison::new(&two_stages(), &missing).err().unwrap().contains("no figure slew_1"));
    }

    #[test]
    fn the_report_of_a_run_reads_into_a_deck() {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../tests/cases/block_report.txt")).unwrap();
        let path = Report::new(&text, "block_report.txt").path().unwrap();
        let library = Library::from_liberty(LIBERTY).unwrap();
        let deck = deck(&path, &library, &ports_with_stinv(), &[], "", "t").unwrap();
        assert_eq!(path.stages.len(), 6);
        assert_eq!(deck.sides[3], "A2=1 B=0");
        assert_eq!(deck.sides[5], "A1=1 B=0");
    }

    fn ports_with_stinv() -> BTreeMap<String, Vec<String>> {
        let mut ports = ports();
        ports.insert("lr_sc__stinv_1".into(), "A VGND VNB VPB VPWR Y".split(' ').map(str::to_string).collect());
        ports
    }
}
