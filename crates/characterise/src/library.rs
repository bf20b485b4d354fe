use std::fmt::Write;

use crate::corner::Corner;
use crate::liberty::{self, Group};

/// Index values of every delay, slew and energy table: input slew (ns) by output load (pF).
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

/// Values of one table, by slew then load.
#[derive(Debug, Clone, PartialEq)]
pub struct Table(pub Vec<Vec<f64>>);

impl Table {
    pub fn at(&self, slew: usize, load: usize) -> f64 {
        self.0[slew][load]
    }

    /// Entry by entry, the larger of two tables: the slowest side state of an arc.
    pub fn slowest(&self, other: &Table) -> Table {
        Table(self.0.iter().zip(&other.0).map(|(mine, theirs)| mine.iter().zip(theirs).map(|(a, b)| a.max(*b)).collect()).collect())
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub positive: bool,
    pub when: String,
    pub cell_rise: Table,
    pub cell_fall: Table,
    pub rise_transition: Table,
    pub fall_transition: Table,
    pub rise_power: Table,
    pub fall_power: Table,
}

impl Arc {
    /// The slowest of two side states, table by table.
    pub fn slowest(&self, other: &Arc) -> Arc {
        Arc {
            cell_rise: self.cell_rise.slowest(&other.cell_rise),
            cell_fall: self.cell_fall.slowest(&other.cell_fall),
            rise_transition: self.rise_transition.slowest(&other.rise_transition),
            fall_transition: self.fall_transition.slowest(&other.fall_transition),
            rise_power: self.rise_power.slowest(&other.rise_power),
            fall_power: self.fall_power.slowest(&other.fall_power),
            ..self.clone()
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Input {
    pub name: String,
    pub rise_capacitance: f64,
    pub fall_capacitance: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub inputs: Vec<Input>,
    pub output: String,
    pub function: String,
    /// Leakage power (nW) by the `when` of each input state
    pub leakage: Vec<(String, f64)>,
    pub arcs: Vec<Arc>,
}

impl Cell {
    pub fn mean_leakage(&self) -> f64 {
        self.leakage.iter().map(|(_, power)| power).sum::<f64>() / self.leakage.len().max(1) as f64
    }

    pub fn arc(&self, input: &str) -> Option<&Arc> {
        self.arcs.iter().find(|arc| arc.input == input)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub name: String,
    pub corner: Corner,
    pub grid: Grid,
    pub cells: Vec<Cell>,
}

/// Delay and slew thresholds (% of the supply) stated in every header and used in every measurement.
pub const INPUT_THRESHOLD: f64 = 50.0;
pub const OUTPUT_THRESHOLD: f64 = 50.0;
pub const SLEW_LOWER: f64 = 20.0;
pub const SLEW_UPPER: f64 = 80.0;

const POWER_PINS: [(&str, &str); 4] = [("VPWR", "primary_power"), ("VGND", "primary_ground"), ("VPB", "nwell"), ("VNB", "pwell")];

/// Six significant digits, written without an exponent.
pub fn number(value: f64) -> String {
    let decimals = if value == 0.0 { 0 } else { (5 - value.abs().log10().floor() as i32).clamp(0, 15) as usize };
    let text = format!("{value:.decimals$}");
    if !text.contains('.') {
        return text;
    }
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" || text.is_empty() { "0".to_string() } else { text.to_string() }
}

/// Words of `text` in lines of at most `width` characters, or one word where a word is longer.
fn wrap(text: &str, width: usize) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for word in text.split_whitespace() {
        match lines.last_mut() {
            Some(line) if line.len() + 1 + word.len() <= width => {
                line.push(' ');
                line.push_str(word);
            }
            _ => lines.push(word.to_string()),
        }
    }
    lines
}

fn list(values: &[f64]) -> String {
    values.iter().map(|value| number(*value)).collect::<Vec<_>>().join(", ")
}

fn process_factor(process: &str) -> f64 {
    match process {
        "ss" => 1.2,
        "ff" => 0.8,
        _ => 1.0,
    }
}

impl Library {
    /// Liberty text, with `first_line` as its opening comment.
    pub fn to_liberty(&self, first_line: &str) -> String {
        self.to_liberty_noted(first_line, &[])
    }

    /// Liberty text, with `first_line` as its opening comment and each note as a comment below it.
    pub fn to_liberty_noted(&self, first_line: &str, notes: &[&str]) -> String {
        let corner = &self.corner;
        let mut out = String::new();
        let _ = writeln!(out, "/* {first_line} */");
        for note in notes {
            let _ = writeln!(out, "/* {} */", wrap(note, 100).join("\n   "));
        }
        let _ = writeln!(out, "library ({}) {{", self.name);
        for line in [
            "delay_model : table_lookup;".to_string(),
            "technology (cmos);".to_string(),
            "time_unit : \"1ns\";".to_string(),
            "voltage_unit : \"1V\";".to_string(),
            "current_unit : \"1mA\";".to_string(),
            "pulling_resistance_unit : \"1kohm\";".to_string(),
            "leakage_power_unit : \"1nW\";".to_string(),
            "capacitive_load_unit (1, pf);".to_string(),
            format!("nom_process : {};", number(process_factor(&corner.process))),
            format!("nom_voltage : {};", number(corner.vdd)),
            format!("nom_temperature : {};", number(corner.temp)),
            format!("operating_conditions ({}) {{ process : {}; voltage : {}; temperature : {}; }}", corner.name, number(process_factor(&corner.process)), number(corner.vdd), number(corner.temp)),
            format!("default_operating_conditions : {};", corner.name),
            format!("input_threshold_pct_rise : {};", number(INPUT_THRESHOLD)),
            format!("input_threshold_pct_fall : {};", number(INPUT_THRESHOLD)),
            format!("output_threshold_pct_rise : {};", number(OUTPUT_THRESHOLD)),
            format!("output_threshold_pct_fall : {};", number(OUTPUT_THRESHOLD)),
            format!("slew_lower_threshold_pct_rise : {};", number(SLEW_LOWER)),
            format!("slew_lower_threshold_pct_fall : {};", number(SLEW_LOWER)),
            format!("slew_upper_threshold_pct_rise : {};", number(SLEW_UPPER)),
            format!("slew_upper_threshold_pct_fall : {};", number(SLEW_UPPER)),
            "slew_derate_from_library : 1;".to_string(),
            format!("default_max_transition : {};", number(*self.grid.slews.last().unwrap_or(&0.0))),
            "default_fanout_load : 1;".to_string(),
            "default_cell_leakage_power : 0;".to_string(),
            "default_leakage_power_density : 0;".to_string(),
            "default_input_pin_cap : 0;".to_string(),
            "default_output_pin_cap : 0;".to_string(),
            "default_inout_pin_cap : 0;".to_string(),
            "in_place_swap_mode : match_footprint;".to_string(),
        ] {
            let _ = writeln!(out, "  {line}");
        }
        for (pin, _) in POWER_PINS {
            let level = if pin == "VPWR" || pin == "VPB" { corner.vdd } else { 0.0 };
            let _ = writeln!(out, "  voltage_map ({pin}, {});", number(level));
        }

        // driver waveform and table templates
        let _ = writeln!(out, "  lu_table_template (ramp_template) {{");
        let _ = writeln!(out, "    variable_1 : input_net_transition;");
        let _ = writeln!(out, "    variable_2 : normalized_voltage;");
        let _ = writeln!(out, "  }}");
        let _ = writeln!(out, "  normalized_driver_waveform (ramp_template) {{");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(&self.grid.slews));
        let _ = writeln!(out, "    index_2 (\"0, 1\");");
        let share = (SLEW_UPPER - SLEW_LOWER) / 100.0;
        let rows: Vec<String> = self.grid.slews.iter().map(|slew| format!("\"0, {}\"", number(slew / share))).collect();
        let _ = writeln!(out, "    values ({});", rows.join(", \\\n      "));
        let _ = writeln!(out, "  }}");
        let _ = writeln!(out, "  lu_table_template (delay_template) {{");
        let _ = writeln!(out, "    variable_1 : input_net_transition;");
        let _ = writeln!(out, "    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(&self.grid.slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", list(&self.grid.loads));
        let _ = writeln!(out, "  }}");
        let _ = writeln!(out, "  power_lut_template (energy_template) {{");
        let _ = writeln!(out, "    variable_1 : input_transition_time;");
        let _ = writeln!(out, "    variable_2 : total_output_net_capacitance;");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(&self.grid.slews));
        let _ = writeln!(out, "    index_2 (\"{}\");", list(&self.grid.loads));
        let _ = writeln!(out, "  }}");

        for cell in &self.cells {
            self.write_cell(&mut out, cell);
        }
        let _ = writeln!(out, "}}");
        out
    }

    fn write_cell(&self, out: &mut String, cell: &Cell) {
        let _ = writeln!(out, "  cell ({}) {{", cell.name);
        let _ = writeln!(out, "    area : {};", number(cell.area));
        let _ = writeln!(out, "    cell_footprint : {};", cell.name.trim_start_matches("lr_sc__").split('_').next().unwrap_or(&cell.name));
        if !cell.leakage.is_empty() {
            let _ = writeln!(out, "    cell_leakage_power : {};", number(cell.mean_leakage()));
        }
        for (when, power) in &cell.leakage {
            let _ = writeln!(out, "    leakage_power () {{ when : \"{when}\"; value : {}; }}", number(*power));
        }
        for (pin, kind) in POWER_PINS {
            let _ = writeln!(out, "    pg_pin ({pin}) {{ pg_type : {kind}; voltage_name : {pin}; }}");
        }
        for input in &cell.inputs {
            let _ = writeln!(out, "    pin ({}) {{", input.name);
            let _ = writeln!(out, "      direction : input;");
            let _ = writeln!(out, "      related_power_pin : VPWR;");
            let _ = writeln!(out, "      related_ground_pin : VGND;");
            let _ = writeln!(out, "      capacitance : {};", number(0.5 * (input.rise_capacitance + input.fall_capacitance)));
            let _ = writeln!(out, "      rise_capacitance : {};", number(input.rise_capacitance));
            let _ = writeln!(out, "      fall_capacitance : {};", number(input.fall_capacitance));
            let _ = writeln!(out, "    }}");
        }
        if cell.arcs.is_empty() {
            let _ = writeln!(out, "  }}");
            return;
        }
        let _ = writeln!(out, "    pin ({}) {{", cell.output);
        let _ = writeln!(out, "      direction : output;");
        let _ = writeln!(out, "      function : \"{}\";", cell.function);
        let _ = writeln!(out, "      related_power_pin : VPWR;");
        let _ = writeln!(out, "      related_ground_pin : VGND;");
        let _ = writeln!(out, "      max_capacitance : {};", number(*self.grid.loads.last().unwrap_or(&0.0)));
        for arc in &cell.arcs {
            let _ = writeln!(out, "      internal_power () {{");
            let _ = writeln!(out, "        related_pin : \"{}\";", arc.input);
            if !arc.when.is_empty() {
                let _ = writeln!(out, "        when : \"{}\";", arc.when);
            }
            write_table(out, "rise_power", "energy_template", &arc.rise_power);
            write_table(out, "fall_power", "energy_template", &arc.fall_power);
            let _ = writeln!(out, "      }}");
        }
        for arc in &cell.arcs {
            let _ = writeln!(out, "      timing () {{");
            let _ = writeln!(out, "        related_pin : \"{}\";", arc.input);
            if !arc.when.is_empty() {
                let _ = writeln!(out, "        when : \"{}\";", arc.when);
                let _ = writeln!(out, "        sdf_cond : \"{}\";", sdf_condition(&arc.when));
            }
            let _ = writeln!(out, "        timing_sense : {};", if arc.positive { "positive_unate" } else { "negative_unate" });
            let _ = writeln!(out, "        timing_type : combinational;");
            write_table(out, "cell_rise", "delay_template", &arc.cell_rise);
            write_table(out, "rise_transition", "delay_template", &arc.rise_transition);
            write_table(out, "cell_fall", "delay_template", &arc.cell_fall);
            write_table(out, "fall_transition", "delay_template", &arc.fall_transition);
            let _ = writeln!(out, "      }}");
        }
        let _ = writeln!(out, "    }}");
        let _ = writeln!(out, "  }}");
    }

    /// Reads a library back from Liberty text written by `to_liberty`.
    pub fn from_liberty(text: &str) -> Result<Library, String> {
        let top = liberty::parse(text).map_err(|error| error.to_string())?;
        let name = top.args.first().cloned().ok_or("the library has no name")?;
        let simple = |group: &Group, key: &str| -> Result<String, String> {
            group.simple(key).map(str::to_string).ok_or_else(|| format!("{} {} has no {key}", group.kind, group.args.join(" ")))
        };
        let float = |group: &Group, key: &str| -> Result<f64, String> {
            let text = simple(group, key)?;
            text.parse::<f64>().map_err(|_| format!("{} {}: {key} '{text}' is no number", group.kind, group.args.join(" ")))
        };
        let conditions = top.children("operating_conditions").next().ok_or("the library has no operating_conditions")?;
        let process = top.simple("nom_process").ok_or("the library has no nom_process")?;
        let process = match process {
            "1.2" => "ss",
            "0.8" => "ff",
            _ => "tt",
        };
        let corner = Corner { name: conditions.args.first().cloned().unwrap_or_default(), process: process.to_string(), vdd: float(&top, "nom_voltage")?, temp: float(&top, "nom_temperature")? };
        let template = top.child("lu_table_template", "delay_template").ok_or("the library has no delay_template")?;
        let index = |key: &str| -> Result<Vec<f64>, String> {
            let rows = template.complex(key).ok_or_else(|| format!("delay_template has no {key}"))?;
            let rows = liberty::numbers(rows).map_err(|error| error.to_string())?;
            rows.into_iter().next().ok_or_else(|| format!("delay_template has an empty {key}"))
        };
        let grid = Grid { slews: index("index_1")?, loads: index("index_2")? };

        let mut cells = Vec::new();
        for group in top.children("cell") {
            let cell_name = group.args.first().cloned().ok_or("a cell has no name")?;
            let mut cell = Cell { name: cell_name.clone(), area: float(group, "area")?, inputs: Vec::new(), output: String::new(), function: String::new(), leakage: Vec::new(), arcs: Vec::new() };
            for leakage in group.children("leakage_power") {
                cell.leakage.push((simple(leakage, "when")?, float(leakage, "value")?));
            }
            for pin in group.children("pin") {
                let pin_name = pin.args.first().cloned().ok_or_else(|| format!("cell {cell_name} has a pin with no name"))?;
                match simple(pin, "direction")?.as_str() {
                    "input" => cell.inputs.push(Input { name: pin_name, rise_capacitance: float(pin, "rise_capacitance")?, fall_capacitance: float(pin, "fall_capacitance")? }),
                    "output" => {
                        cell.output = pin_name.clone();
                        cell.function = simple(pin, "function")?;
                        for timing in pin.children("timing") {
                            let input = simple(timing, "related_pin")?;
                            let when = timing.simple("when").unwrap_or("").to_string();
                            let power = pin
                                .children("internal_power")
                                .find(|power| power.simple("related_pin") == Some(input.as_str()) && power.simple("when").unwrap_or("") == when)
                                .ok_or_else(|| format!("cell {cell_name}: no internal_power for {input} when {when}"))?;
                            let table = |group: &Group, kind: &str| -> Result<Table, String> {
                                let values = group.children(kind).next().and_then(|table| table.complex("values")).ok_or_else(|| format!("cell {cell_name}, arc {input}: no {kind} values"))?;
                                let values = liberty::numbers(values).map_err(|error| format!("cell {cell_name}, arc {input}, {kind}: {error}"))?;
                                if values.len() != grid.slews.len() || values.iter().any(|row| row.len() != grid.loads.len()) {
                                    return Err(format!("cell {cell_name}, arc {input}, {kind}: the table is not {} by {}", grid.slews.len(), grid.loads.len()));
                                }
                                Ok(Table(values))
                            };
                            cell.arcs.push(Arc {
                                input: input.clone(),
                                output: pin_name.clone(),
                                positive: simple(timing, "timing_sense")? == "positive_unate",
                                when: when.clone(),
                                cell_rise: table(timing, "cell_rise")?,
                                cell_fall: table(timing, "cell_fall")?,
                                rise_transition: table(timing, "rise_transition")?,
                                fall_transition: table(timing, "fall_transition")?,
                                rise_power: table(power, "rise_power")?,
                                fall_power: table(power, "fall_power")?,
                            });
                        }
                    }
                    other => return Err(format!("cell {cell_name}, pin {pin_name}: direction {other} is not written here")),
                }
            }
            cells.push(cell);
        }
        Ok(Library { name, corner, grid, cells })
    }

    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|cell| cell.name == name)
    }
}

fn write_table(out: &mut String, kind: &str, template: &str, table: &Table) {
    let _ = writeln!(out, "        {kind} ({template}) {{");
    let rows: Vec<String> = table.0.iter().map(|row| format!("\"{}\"", list(row))).collect();
    let _ = writeln!(out, "          values ({});", rows.join(", \\\n            "));
    let _ = writeln!(out, "        }}");
}

/// The `when` of an arc in SDF's condition syntax.
fn sdf_condition(when: &str) -> String {
    when.split('|')
        .map(|product| {
            product
                .trim()
                .split('&')
                .map(|literal| match literal.trim().strip_prefix('!') {
                    Some(name) => format!("{name} == 1'b0"),
                    None => format!("{} == 1'b1", literal.trim()),
                })
                .collect::<Vec<_>>()
                .join(" && ")
        })
        .map(|product| if when.contains('|') { format!("({product})") } else { product })
        .collect::<Vec<_>>()
        .join(" || ")
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(base: f64) -> Table {
        let exact = |value: f64| number(value).parse::<f64>().unwrap();
        Table(vec![vec![exact(base), exact(base + 0.01)], vec![exact(base + 0.02), exact(base + 0.03)]])
    }

    fn sample() -> Library {
        let arc = Arc {
            input: "A".to_string(),
            output: "Y".to_string(),
            positive: false,
            when: "!B".to_string(),
            cell_rise: table(0.041),
            cell_fall: table(0.023),
            rise_transition: table(0.061),
            fall_transition: table(0.032),
            rise_power: table(0.0021),
            fall_power: table(0.0013),
        };
        Library {
            name: "lr_sc__tt_025C_1v80".to_string(),
            corner: Corner { name: "tt_025C_1v80".to_string(), process: "tt".to_string(), vdd: 1.8, temp: 25.0 },
            grid: Grid { slews: vec![0.01, 0.1], loads: vec![0.0005, 0.004] },
            cells: vec![Cell {
                name: "lr_sc__nor2_1".to_string(),
                area: 4.3792,
                inputs: vec![Input { name: "A".to_string(), rise_capacitance: 0.0021, fall_capacitance: 0.0022 }, Input { name: "B".to_string(), rise_capacitance: 0.002, fall_capacitance: 0.002 }],
                output: "Y".to_string(),
                function: "!(A|B)".to_string(),
                leakage: vec![("!A&!B".to_string(), 0.0057), ("A&B".to_string(), 0.0036)],
                arcs: vec![arc],
            }],
        }
    }

    #[test]
    fn table_written_and_read_back() {
        let library = sample();
        let text = library.to_liberty("Written by a test");
        let back = Library::from_liberty(&text).unwrap();
        assert_eq!(back, library);
        assert_eq!(back.cells[0].arcs[0].cell_rise.at(1, 0), 0.061);
    }

    #[test]
    fn slowest_takes_each_larger_entry_in_either_order() {
        let first = Table(vec![vec![0.05, 0.20]]);
        let second = Table(vec![vec![0.07, 0.10]]);
        assert_eq!(first.slowest(&second), Table(vec![vec![0.07, 0.20]]));
        assert_eq!(second.slowest(&first), Table(vec![vec![0.07, 0.20]]));
    }

    #[test]
    fn short_table_fails_on_reading() {
        let text = sample().to_liberty("Written by a test").replacen("\"0.041, 0.051\", \\\n            \"0.061, 0.071\"", "\"0.041, 0.051\"", 1);
        let error = Library::from_liberty(&text).unwrap_err();
        assert!(error.contains("cell_rise") && error.contains("not 2 by 2"), "{error}");
    }

    #[test]
    fn header_states_every_threshold_once() {
        let text = sample().to_liberty("Written by a test");
        for (attribute, value) in [("input_threshold_pct", 50), ("output_threshold_pct", 50), ("slew_lower_threshold_pct", 20), ("slew_upper_threshold_pct", 80)] {
            for edge in ["rise", "fall"] {
                let name = format!("{attribute}_{edge}");
                let lines: Vec<&str> = text.lines().filter(|line| line.trim_start().starts_with(&format!("{name} "))).collect();
                assert_eq!(lines, [format!("  {name} : {value};")], "{name}");
            }
        }
    }

    #[test]
    fn driver_ramp_spans_the_full_swing() {
        let mut library = sample();
        library.grid.slews = vec![0.01, 0.08];
        let text = library.to_liberty("Written by a test");
        // 20-80% is 0.6 of the swing: 0.01 / 0.6 = 0.0166667 ns and 0.08 / 0.6 = 0.133333 ns
        assert!(text.contains("    values (\"0, 0.0166667\", \\\n      \"0, 0.133333\");\n"), "{text}");
    }

    #[test]
    fn notes_follow_the_first_line_and_read_back() {
        let library = sample();
        let text = library.to_liberty_noted("Written by a test", &["First note.", "Second note."]);
        assert!(text.starts_with("/* Written by a test */\n/* First note. */\n/* Second note. */\nlibrary ("), "{text}");
        assert_eq!(Library::from_liberty(&text).unwrap(), library);

        // a long note breaks between words, inside one comment
        let long = "word ".repeat(30);
        let text = library.to_liberty_noted("Written by a test", &[long.trim()]);
        let comment: Vec<&str> = text.lines().skip(1).take_while(|line| !line.starts_with("library")).collect();
        assert_eq!(comment.len(), 2, "{text}");
        assert!(comment[0].starts_with("/* word") && comment[1].starts_with("   word") && comment[1].ends_with("word */"), "{text}");
        assert!(comment.iter().all(|line| line.len() <= 106), "{text}");
    }

    #[test]
    fn sdf_conditions() {
        assert_eq!(sdf_condition("A2&!B"), "A2 == 1'b1 && B == 1'b0");
        assert_eq!(sdf_condition("!A1&!A2 | A1&!A2"), "(A1 == 1'b0 && A2 == 1'b0) || (A1 == 1'b1 && A2 == 1'b0)");
    }
}
