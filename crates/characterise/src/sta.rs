//! Readings of an OpenSTA report as block/report.tcl writes it: the units, the net of every pin, the
//! max slew and max capacitance tables, and the worst path with its input pins and nets.

use std::collections::BTreeMap;
use std::fmt;

use crate::wave::Edge;

#[derive(Debug, thiserror::Error)]
#[error("{source_name}, line {line}: {reason}")]
pub struct StaError {
    pub source_name: String,
    pub line: usize,
    pub reason: String,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Limit {
    Slew,
    Capacitance,
}

impl fmt::Display for Limit {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        formatter.write_str(match self {
            Limit::Slew => "max_transition",
            Limit::Capacitance => "max_capacitance",
        })
    }
}

/// One row of a max slew or max capacitance table (ns or pF).
#[derive(Debug, Clone, PartialEq)]
pub struct LimitRow {
    pub limit: Limit,
    pub pin: String,
    pub net: String,
    pub bound: f64,
    pub value: f64,
    pub line: usize,
}

impl LimitRow {
    pub fn broken(&self) -> bool {
        self.value > self.bound
    }
}

impl fmt::Display for LimitRow {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        let unit = match self.limit {
            Limit::Slew => "ns",
            Limit::Capacitance => "pF",
        };
        write!(formatter, "net {} (pin {}): {} {:.5} {unit} against {:.5} {unit}", self.net, self.pin, self.limit, self.value, self.bound)
    }
}

/// The port or pin that a path starts from.
#[derive(Debug, Clone, PartialEq)]
pub struct Start {
    pub port: String,
    pub net: String,
    pub edge: Edge,
    pub slew: f64,
    pub time: f64,
}

/// One cell of a path, from its input pin to the net its output drives.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cell: String,
    pub input: String,
    pub input_edge: Edge,
    pub output: String,
    pub output_edge: Edge,
    pub net: String,
    pub cap: f64,
    pub slew: f64,
    pub arrival: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    pub start: Start,
    pub stages: Vec<Stage>,
    pub endpoint: String,
    pub arrival: f64,
}

pub struct Report {
    source_name: String,
    lines: Vec<String>,
}

impl Report {
    pub fn new(text: &str, source_name: &str) -> Report {
        Report { source_name: source_name.to_string(), lines: text.lines().map(str::to_string).collect() }
    }

    fn error(&self, line: usize, reason: impl Into<String>) -> StaError {
        StaError { source_name: self.source_name.clone(), line, reason: reason.into() }
    }

    fn find(&self, from: usize, wanted: impl Fn(&str) -> bool) -> Option<usize> {
        (from..self.lines.len()).find(|&index| wanted(self.lines[index].trim()))
    }

    /// Times in ns and loads in pF, the only units read here.
    pub fn check_units(&self) -> Result<(), StaError> {
        for (name, unit) in [("time", "1ns"), ("capacitance", "1pF")] {
            let Some(index) = self.find(0, |line| line.split_whitespace().next() == Some(name)) else {
                return Err(self.error(self.lines.len(), format!("no `{name}` line of report_units")));
            };
            let fields: Vec<&str> = self.lines[index].split_whitespace().collect();
            if fields != [name, unit] {
                return Err(self.error(index + 1, format!("the {name} unit is `{}`; only {unit} is read", fields[1..].join(" "))));
            }
        }
        Ok(())
    }

    /// Net of every pin and port, from the `pin PIN NET` lines.
    pub fn nets(&self) -> Result<BTreeMap<String, String>, StaError> {
        let mut nets = BTreeMap::new();
        for (index, line) in self.lines.iter().enumerate() {
            let fields: Vec<&str> = line.split_whitespace().collect();
            if fields.first() != Some(&"pin") {
                continue;
            }
            let [_, pin, net] = fields[..] else {
                return Err(self.error(index + 1, format!("a pin line takes a pin and a net: `{}`", line.trim())));
            };
            if nets.insert(pin.to_string(), net.to_string()).is_some() {
                return Err(self.error(index + 1, format!("pin {pin} is listed twice")));
            }
        }
        if nets.is_empty() {
            return Err(self.error(self.lines.len(), "no `pin PIN NET` line"));
        }
        Ok(nets)
    }

    /// Every row of the max slew and max capacitance tables of report_check_types, each with its net.
    pub fn limits(&self, most: usize) -> Result<Vec<LimitRow>, StaError> {
        let nets = self.nets()?;
        let mut rows = Vec::new();
        for (title, limit, column) in [("max slew", Limit::Slew, "Slew"), ("max capacitance", Limit::Capacitance, "Cap")] {
            let Some(heading) = self.find(0, |line| line == title) else {
                return Err(self.error(self.lines.len(), format!("no `{title}` table")));
            };
            let header = self.find(heading + 1, |line| !line.is_empty()).ok_or_else(|| self.error(heading + 1, format!("the `{title}` table has no header")))?;
            let columns: Vec<&str> = self.lines[header].split_whitespace().collect();
            if columns != ["Pin", "Limit", column, "Slack"] {
                return Err(self.error(header + 1, format!("the `{title}` header is `{}`, not Pin Limit {column} Slack", self.lines[header].trim())));
            }
            if !self.lines.get(header + 1).is_some_and(|line| !line.trim().is_empty() && line.trim().chars().all(|c| c == '-')) {
                return Err(self.error(header + 2, format!("the `{title}` header is not ruled")));
            }

            // rows run to the first line that is neither a row nor blank
            let first = rows.len();
            let mut index = header + 2;
            while index < self.lines.len() {
                let line = self.lines[index].trim();
                index += 1;
                if line.is_empty() {
                    continue;
                }
                let fields: Vec<&str> = line.split_whitespace().collect();
                if fields.len() != 5 || !matches!(fields[4], "(MET)" | "(VIOLATED)") {
                    break;
                }
                let number = |text: &str| -> Result<f64, StaError> {
                    text.parse::<f64>().ok().filter(|value| value.is_finite()).ok_or_else(|| self.error(index, format!("`{text}` in the `{title}` table is no number")))
                };
                let pin = fields[0].to_string();
                let net = nets.get(&pin).cloned().ok_or_else(|| self.error(index, format!("pin {pin} has no `pin` line with its net")))?;
                rows.push(LimitRow { limit, pin, net, bound: number(fields[1])?, value: number(fields[2])?, line: index });
                number(fields[3])?;
            }
            let count = rows.len() - first;
            if count == 0 {
                return Err(self.error(heading + 1, format!("the `{title}` table has no row")));
            }
            if count >= most {
                return Err(self.error(heading + 1, format!("the `{title}` table holds {count} rows, the most it was asked for, so it may be cut short")));
            }
        }
        Ok(rows)
    }

    /// The first path of report_checks with the fields slew, cap, fanout, input_pin and net.
    pub fn path(&self) -> Result<Path, StaError> {
        let start_line = self.find(0, |line| line.starts_with("Startpoint:")).ok_or_else(|| self.error(self.lines.len(), "no path (no `Startpoint:` line)"))?;
        let header = self.find(start_line, |line| line.starts_with("Fanout")).ok_or_else(|| self.error(start_line + 1, "the path has no column header"))?;
        let columns: Vec<&str> = self.lines[header].split_whitespace().collect();
        if columns != ["Fanout", "Cap", "Slew", "Delay", "Time", "Description"] {
            return Err(self.error(header + 1, format!("the path's columns are `{}`, not Fanout Cap Slew Delay Time Description", self.lines[header].trim())));
        }
        let endpoint_line = self.find(start_line, |line| line.starts_with("Endpoint:")).ok_or_else(|| self.error(start_line + 1, "the path has no `Endpoint:` line"))?;
        let endpoint = self.lines[endpoint_line].split_whitespace().nth(1).unwrap_or("").to_string();

        let mut start: Option<Start> = None;
        let mut stages: Vec<Stage> = Vec::new();
        let mut net: Option<String> = None;
        let mut input: Option<(String, String, Edge)> = None;
        let mut index = header + 2;
        loop {
            let Some(raw) = self.lines.get(index) else {
                return Err(self.error(index, "the path ends before its `data arrival time` line"));
            };
            index += 1;
            let fields: Vec<&str> = raw.split_whitespace().collect();
            if fields.is_empty() {
                return Err(self.error(index, "the path ends before its `data arrival time` line"));
            }
            let numbers = fields.iter().take_while(|field| field.parse::<f64>().is_ok()).count();
            let values: Vec<f64> = fields[..numbers].iter().map(|field| field.parse().expect("counted")).collect();
            let rest = &fields[numbers..];
            let garbled = || self.error(index, format!("unread path line `{}`", raw.trim()));

            // clock and delay lines ahead of the start, and the arrival that closes the path
            if rest.first() == Some(&"clock") && start.is_none() {
                continue;
            }
            if rest == ["data", "arrival", "time"] && numbers == 1 {
                let Some(start) = start else { return Err(self.error(index, "the path has no start")) };
                if stages.is_empty() {
                    return Err(self.error(index, "the path has no cell"));
                }
                if input.is_some() || net.is_some() {
                    return Err(self.error(index, "the path does not end at a port"));
                }
                return Ok(Path { start, stages, endpoint, arrival: values[0] });
            }
            if numbers == 0 && rest.len() == 2 && rest[1] == "(net)" {
                net = Some(rest[0].to_string());
                continue;
            }
            let edge = match rest.first() {
                Some(&"^") => Edge::Rise,
                Some(&"v") => Edge::Fall,
                _ => return Err(garbled()),
            };
            let rest = &rest[1..];
            if rest == ["input", "external", "delay"] {
                continue;
            }
            let [pin, kind] = rest else { return Err(garbled()) };
            let Some(kind) = kind.strip_prefix('(').and_then(|kind| kind.strip_suffix(')')) else { return Err(garbled()) };

            match (kind, numbers, start.is_some()) {
                ("in", 5, false) => {
                    start = Some(Start { port: pin.to_string(), net: String::new(), edge, slew: values[2], time: values[4] });
                }
                ("out", 3, true) => {
                    if *pin != endpoint {
                        return Err(self.error(index, format!("the path ends at {pin}, not at its endpoint {endpoint}")));
                    }
                    let Some(last) = stages.last() else { return Err(self.error(index, "the path has no cell")) };
                    if net.take().as_deref() != Some(last.net.as_str()) || last.output_edge != edge {
                        return Err(self.error(index, format!("port {pin} is not on the net of {}", last.instance)));
                    }
                }
                (cell, 3, true) => {
                    let (instance, input_pin) = pin.rsplit_once('/').ok_or_else(garbled)?;
                    let driven = net.take().ok_or_else(|| self.error(index, format!("pin {pin} follows no net line")))?;
                    let Some(start) = start.as_mut() else { return Err(garbled()) };
                    let previous = match stages.last() {
                        Some(stage) => (stage.net.clone(), stage.output_edge),
                        None => {
                            start.net.clone_from(&driven);
                            (driven.clone(), start.edge)
                        }
                    };
                    if previous != (driven.clone(), edge) {
                        return Err(self.error(index, format!("pin {pin} is on net {driven} {edge}, not on the path's last net {} {}", previous.0, previous.1)));
                    }
                    input = Some((instance.to_string(), format!("{cell}/{input_pin}"), edge));
                }
                (cell, 5, true) => {
                    let (instance, output_pin) = pin.rsplit_once('/').ok_or_else(garbled)?;
                    let Some((input_instance, cell_input, input_edge)) = input.take() else {
                        return Err(self.error(index, format!("pin {pin} drives with no input pin ahead of it")));
                    };
                    let (input_cell, input_pin) = cell_input.rsplit_once('/').expect("joined above");
                    if input_instance != instance || input_cell != cell {
                        return Err(self.error(index, format!("pin {pin} follows an input of {input_instance}")));
                    }
                    stages.push(Stage {
                        instance: instance.to_string(),
                        cell: cell.to_string(),
                        input: input_pin.to_string(),
                        input_edge,
                        output: output_pin.to_string(),
                        output_edge: edge,
                        net: String::new(),
                        cap: values[1],
                        slew: values[2],
                        arrival: values[4],
                    });
                    let Some(next) = self.lines.get(index) else { return Err(garbled()) };
                    let next: Vec<&str> = next.split_whitespace().collect();
                    let [name, "(net)"] = next[..] else {
                        return Err(self.error(index + 1, format!("pin {pin} is not followed by its net")));
                    };
                    stages.last_mut().expect("pushed").net = name.to_string();
                }
                _ => return Err(garbled()),
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIMITS: &str = "\
 time 1ns
 capacitance 1pF
pin u_a/Y n1
pin u_b/Y n2
pin u_b/A n1
max slew

Pin                                       Limit       Slew      Slack
---------------------------------------------------------------------
u_a/Y                                   1.28000    1.09515    0.18485 (MET)
u_b/Y                                   1.28000    1.06509    0.21491 (MET)

max capacitance

Pin                                       Limit        Cap      Slack
---------------------------------------------------------------------
u_a/Y                                   0.06400    0.02382    0.04018 (MET)

u_b/Y                                   0.06400    0.00515    0.05885 (MET)

";

    fn limits(text: &str) -> Result<Vec<LimitRow>, StaError> {
        Report::new(text, "report.txt").limits(1000)
    }

    #[test]
    fn every_row_is_read_with_its_net() {
        let rows = limits(LIMITS).unwrap();
        assert_eq!(rows.len(), 4);
        assert_eq!((rows[1].limit, rows[1].pin.as_str(), rows[1].net.as_str(), rows[1].bound, rows[1].value), (Limit::Slew, "u_b/Y", "n2", 1.28, 1.06509));
        assert_eq!((rows[3].limit, rows[3].net.as_str(), rows[3].value), (Limit::Capacitance, "n2", 0.00515));
        assert!(rows.iter().all(|row| !row.broken()));
    }

    #[test]
    fn a_slew_at_the_limit_holds_and_one_just_past_it_breaks() {
        let at = limits(&LIMITS.replace("1.09515    0.18485 (MET)", "1.28000    0.00000 (MET)")).unwrap();
        assert!(!at[0].broken());
        let past = limits(&LIMITS.replace("1.09515    0.18485 (MET)", "1.28001   -0.00001 (VIOLATED)")).unwrap();
        assert!(past[0].broken());
        assert_eq!(past[0].to_string(), "net n1 (pin u_a/Y): max_transition 1.28001 ns against 1.28000 ns");
    }

    #[test]
    fn a_load_just_past_the_limit_breaks() {
        let past = limits(&LIMITS.replace("0.00515    0.05885 (MET)", "0.06401   -0.00001 (VIOLATED)")).unwrap();
        let broken: Vec<&LimitRow> = past.iter().filter(|row| row.broken()).collect();
        assert_eq!(broken.len(), 1);
        assert_eq!(broken[0].to_string(), "net n2 (pin u_b/Y): max_capacitance 0.06401 pF against 0.06400 pF");
    }

    #[test]
    fn garbled_or_missing_tables_fail() {
        let error = limits(&LIMITS.replace("1.06509", "1.0x509")).unwrap_err().to_string();
        assert!(error.starts_with("report.txt, line 11:") && error.contains("`1.0x509`"), "{error}");
        let error = limits(&LIMITS.replace("max capacitance", "max load")).unwrap_err().to_string();
        assert!(error.contains("no `max capacitance` table"), "{error}");
        let error = limits(&LIMITS.replace("pin u_b/Y n2\n", "")).unwrap_err().to_string();
        assert!(error.contains("pin u_b/Y has no `pin` line"), "{error}");
        let error = limits(&LIMITS.replace("u_b/Y                                   1.28000    1.06509    0.21491 (MET)\n", "")
            .replace("u_a/Y                                   1.28000    1.09515    0.18485 (MET)\n", ""))
            .unwrap_err()
            .to_string();
        assert!(error.contains("the `max slew` table has no row"), "{error}");
        assert!(limits("").unwrap_err().to_string().contains("no `pin PIN NET` line"));
        let error = Report::new(LIMITS, "report.txt").limits(2).unwrap_err().to_string();
        assert!(error.contains("may be cut short"), "{error}");
    }

    #[test]
    fn units_other_than_ns_and_pf_fail() {
        assert!(Report::new(LIMITS, "r").check_units().is_ok());
        let error = Report::new(&LIMITS.replace("time 1ns", "time 1ps"), "r").check_units().unwrap_err().to_string();
        assert!(error.contains("the time unit is `1ps`"), "{error}");
        assert!(Report::new("", "r").check_units().is_err());
    }

    const PATH: &str = "\
Startpoint: A[1] (input port clocked by virtual)
Endpoint: Y[3] (output port clocked by virtual)
Path Group: virtual
Path Type: max

Fanout        Cap       Slew      Delay       Time   Description
-----------------------------------------------------------------------------------------
                     0.00000    0.00000    0.00000   clock virtual (rise edge)
                                0.00000    0.00000   clock network delay (ideal)
                                0.00000    0.00000 ^ input external delay
     1    0.00550    0.08000    0.00000    0.00000 ^ A[1] (in)
                                                     A[1] (net)
                     0.08020    0.00010    0.00010 ^ u_an_1/A (lr_sc__stinv_1)
     1    0.00247    0.07427    0.13671    0.13681 v u_an_1/Y (lr_sc__stinv_1)
                                                     an[1] (net)
                     0.07427    0.00005    0.13686 v u_y_3/A2 (lr_sc__staoi21_1)
     1    0.00515    1.02848    1.45262    1.59000 ^ u_y_3/Y (lr_sc__staoi21_1)
                                                     Y[3] (net)
                     1.02848    0.00005    1.59005 ^ Y[3] (out)
                                           1.59005   data arrival time
";

    #[test]
    fn a_path_is_read_stage_by_stage() {
        let path = Report::new(PATH, "r").path().unwrap();
        assert_eq!(path.start, Start { port: "A[1]".into(), net: "A[1]".into(), edge: Edge::Rise, slew: 0.08, time: 0.0 });
        assert_eq!(path.stages.len(), 2);
        let last = &path.stages[1];
        assert_eq!((last.instance.as_str(), last.cell.as_str(), last.input.as_str(), last.output.as_str(), last.net.as_str()), ("u_y_3", "lr_sc__staoi21_1", "A2", "Y", "Y[3]"));
        assert_eq!((last.input_edge, last.output_edge, last.cap, last.slew, last.arrival), (Edge::Fall, Edge::Rise, 0.00515, 1.02848, 1.59));
        assert_eq!((path.endpoint.as_str(), path.arrival), ("Y[3]", 1.59005));
    }

    #[test]
    fn a_broken_path_fails_with_its_line() {
        let error = Report::new(&PATH.replace("v u_y_3/A2", "^ u_y_3/A2"), "r").path().unwrap_err().to_string();
        assert!(error.starts_with("r, line 16:") && error.contains("not on the path's last net an[1] fall"), "{error}");
        let error = Report::new(&PATH.replace("                                                     an[1] (net)\n", ""), "r").path().unwrap_err().to_string();
        assert!(error.contains("is not followed by its net"), "{error}");
        let error = Report::new(&PATH.replace("   data arrival time", ""), "r").path().unwrap_err().to_string();
        assert!(error.contains("unread path line"), "{error}");
        let error = Report::new(&PATH.replace("0.13671", "0.1367I"), "r").path().unwrap_err().to_string();
        assert!(error.contains("unread path line"), "{error}");
        assert!(Report::new("", "r").path().unwrap_err().to_string().contains("no path"));
    }
}
