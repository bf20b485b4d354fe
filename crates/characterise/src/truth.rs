//! Truth tables kept as reStructuredText simple tables, and their comparison with a simulated netlist.
//! Columns are named by port, and a bus bit by its port and bit number (A2 for A[2]).

use std::collections::BTreeMap;
use std::fmt;
use std::fs;
use std::path::Path;

use thiserror::Error;

use crate::netlist::{Netlist, NetlistError};

#[derive(Debug, Clone, PartialEq, Eq, Error)]
pub enum TruthError {
    #[error("{file}: cannot be read: {message}")]
    Unreadable { file: String, message: String },
    #[error("{file}: no section `{section}`")]
    NoSection { file: String, section: String },
    #[error("{file}, line {line}: section `{section}` holds no simple table")]
    NoTable {
        file: String,
        line: usize,
        section: String,
    },
    #[error("{file}, line {line}: {message}")]
    Garbled {
        file: String,
        line: usize,
        message: String,
    },
    #[error("{file}: no column `{column}` for {port_bit} of `{module}`")]
    MissingColumn {
        file: String,
        column: String,
        port_bit: String,
        module: String,
    },
    #[error("{file}, line {line}: column `{column}` is no port bit of `{module}`")]
    UnknownColumn {
        file: String,
        line: usize,
        column: String,
        module: String,
    },
    #[error("{file}, line {line}: column `{column}` is named twice")]
    DuplicateColumn {
        file: String,
        line: usize,
        column: String,
    },
    #[error("`{module}`: {first} and {second} would both be column `{column}`")]
    AmbiguousColumn {
        module: String,
        first: String,
        second: String,
        column: String,
    },
    #[error("{file}, line {line}: vector {vector} is given already at line {first}")]
    DuplicateVector {
        file: String,
        line: usize,
        vector: String,
        first: usize,
    },
    #[error("{file}: {count} of {total} vectors are left out, the first {vector}")]
    MissingVector {
        file: String,
        count: usize,
        total: usize,
        vector: String,
    },
    #[error(transparent)]
    Netlist(#[from] NetlistError),
}

type Result<T> = std::result::Result<T, TruthError>;

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Row {
    pub line: usize,
    pub values: Vec<bool>,
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Table {
    pub file: String,
    pub header_line: usize,
    pub columns: Vec<String>,
    pub rows: Vec<Row>,
}

/// A table row whose simulated outputs differ from the table.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Mismatch {
    pub line: usize,
    pub vector: String,
    /// Column, simulated value and table value of each differing output
    pub outputs: Vec<(String, bool, bool)>,
}

impl fmt::Display for Mismatch {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let list = |pick: fn(&(String, bool, bool)) -> bool| {
            self.outputs
                .iter()
                .map(|output| format!("{}={}", output.0, u8::from(pick(output))))
                .collect::<Vec<_>>()
                .join(" ")
        };
        write!(
            f,
            "line {}, {}: simulated {}, table {}",
            self.line,
            self.vector,
            list(|output| output.1),
            list(|output| output.2)
        )
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Comparison {
    pub checked: usize,
    pub mismatches: Vec<Mismatch>,
}

pub fn read(path: &Path, section: &str) -> Result<Table> {
    let file = path.display().to_string();
    let text = fs::read_to_string(path).map_err(|error| TruthError::Unreadable {
        file: file.clone(),
        message: error.to_string(),
    })?;
    parse(&text, &file, section)
}

/// The first simple table under the section titled `section`, with one header row of column names and 0 or 1 in every cell.
pub fn parse(text: &str, file: &str, section: &str) -> Result<Table> {
    let lines: Vec<Vec<char>> = text
        .lines()
        .map(|line| line.trim_end().chars().collect())
        .collect();
    let garbled = |index: usize, message: String| TruthError::Garbled {
        file: file.to_string(),
        line: index + 1,
        message,
    };

    // Section
    let titles: Vec<usize> = (0..lines.len())
        .filter(|&index| is_title(&lines, index))
        .collect();
    let Some(position) = titles
        .iter()
        .position(|&index| String::from_iter(&lines[index]).trim() == section)
    else {
        return Err(TruthError::NoSection {
            file: file.to_string(),
            section: section.to_string(),
        });
    };
    let title = titles[position];
    let end = titles.get(position + 1).copied().unwrap_or(lines.len());
    let Some(top) = (title + 2..end).find(|&index| is_border(&lines[index])) else {
        return Err(TruthError::NoTable {
            file: file.to_string(),
            line: title + 1,
            section: section.to_string(),
        });
    };

    // Columns from the top border
    let spans = column_spans(&lines[top]);
    let borders: Vec<usize> = (top + 1..end)
        .filter(|&index| is_border(&lines[index]))
        .take(2)
        .collect();
    if borders.len() < 2 {
        return Err(garbled(
            top,
            "the table has no header border or no bottom border".into(),
        ));
    }
    let (middle, bottom) = (borders[0], borders[1]);
    if column_spans(&lines[middle]) != spans || column_spans(&lines[bottom]) != spans {
        return Err(garbled(
            middle,
            "the borders of the table do not line up".into(),
        ));
    }
    if middle != top + 2 {
        return Err(garbled(
            top + 1,
            "the table must have exactly one header row".into(),
        ));
    }
    let columns =
        split_cells(&lines[top + 1], &spans).map_err(|message| garbled(top + 1, message))?;
    if let Some(column) = columns.iter().position(String::is_empty) {
        return Err(garbled(
            top + 1,
            format!("column {} has no name", column + 1),
        ));
    }

    // Rows, blank lines between them ignored
    let mut rows = Vec::new();
    for (index, line) in lines.iter().enumerate().take(bottom).skip(middle + 1) {
        if line.is_empty() {
            continue;
        }
        let cells = split_cells(line, &spans).map_err(|message| garbled(index, message))?;
        let mut values = Vec::with_capacity(cells.len());
        for (cell, column) in cells.iter().zip(&columns) {
            values.push(match cell.as_str() {
                "0" => false,
                "1" => true,
                "" => return Err(garbled(index, format!("column `{column}` is empty"))),
                other => {
                    return Err(garbled(
                        index,
                        format!("`{other}` in column `{column}` is neither 0 nor 1"),
                    ))
                }
            });
        }
        rows.push(Row {
            line: index + 1,
            values,
        });
    }
    if rows.is_empty() {
        return Err(garbled(middle, "the table has no rows".into()));
    }

    Ok(Table {
        file: file.to_string(),
        header_line: top + 2,
        columns,
        rows,
    })
}

// A title is a line of text underlined with one repeated punctuation character, at least as long as the text.
fn is_title(lines: &[Vec<char>], index: usize) -> bool {
    let (Some(text), Some(under)) = (lines.get(index), lines.get(index + 1)) else {
        return false;
    };
    let Some(&mark) = under.first() else {
        return false;
    };
    !text.is_empty()
        && !text[0].is_whitespace()
        && mark.is_ascii_punctuation()
        && under.iter().all(|&c| c == mark)
        && under.len() >= text.len()
        && !text.iter().all(|&c| c == mark)
}

fn is_border(line: &[char]) -> bool {
    line.contains(&'=') && line.iter().all(|&c| c == '=' || c == ' ')
}

fn column_spans(border: &[char]) -> Vec<(usize, usize)> {
    let mut spans = Vec::new();
    let mut start = None;
    for (index, &c) in border.iter().chain(std::iter::once(&' ')).enumerate() {
        match (c, start) {
            ('=', None) => start = Some(index),
            (' ', Some(first)) => {
                spans.push((first, index));
                start = None;
            }
            _ => {}
        }
    }
    spans
}

// The last column runs to the end of the line, as in docutils.
fn split_cells(
    line: &[char],
    spans: &[(usize, usize)],
) -> std::result::Result<Vec<String>, String> {
    let text = |from: usize, to: usize| -> String {
        line.get(from.min(line.len())..to.min(line.len()))
            .map(String::from_iter)
            .unwrap_or_default()
    };
    let mut cells = Vec::with_capacity(spans.len());
    let mut previous_end = 0;
    for (column, &(start, end)) in spans.iter().enumerate() {
        let gap = text(previous_end, start);
        if !gap.trim().is_empty() {
            return Err(format!("`{}` lies outside the columns", gap.trim()));
        }
        let end = if column + 1 == spans.len() {
            line.len().max(end)
        } else {
            end
        };
        cells.push(text(start, end).trim().to_string());
        previous_end = end;
    }
    Ok(cells)
}

/// Column name of a port bit: `EN` stays `EN`, `A[2]` becomes `A2`.
pub fn column_name(bit: &str) -> String {
    match bit.split_once('[') {
        Some((base, rest)) => match rest.strip_suffix(']') {
            Some(index) if index.chars().all(|c| c.is_ascii_digit()) => format!("{base}{index}"),
            _ => bit.to_string(),
        },
        None => bit.to_string(),
    }
}

/// Simulates `netlist` through every input vector and compares it with each row of `table`.
pub fn compare(netlist: &Netlist, table: &Table) -> Result<Comparison> {
    let file = &table.file;
    let module = &netlist.module;

    // Port bits by column
    let mut by_column: BTreeMap<String, (bool, usize, &str)> = BTreeMap::new();
    let ports = netlist
        .inputs
        .iter()
        .enumerate()
        .map(|(index, bit)| (true, index, bit.as_str()))
        .chain(
            netlist
                .outputs
                .iter()
                .enumerate()
                .map(|(index, bit)| (false, index, bit.as_str())),
        );
    for (input, index, bit) in ports {
        let column = column_name(bit);
        if let Some((_, _, first)) = by_column.insert(column.clone(), (input, index, bit)) {
            return Err(TruthError::AmbiguousColumn {
                module: module.clone(),
                first: first.to_string(),
                second: bit.to_string(),
                column,
            });
        }
    }

    // Every column a port bit, every port bit a column
    let mut input_columns = vec![usize::MAX; netlist.inputs.len()];
    let mut output_columns = vec![usize::MAX; netlist.outputs.len()];
    for (position, column) in table.columns.iter().enumerate() {
        if table.columns[..position].contains(column) {
            return Err(TruthError::DuplicateColumn {
                file: file.clone(),
                line: table.header_line,
                column: column.clone(),
            });
        }
        let Some(&(input, index, _)) = by_column.get(column) else {
            return Err(TruthError::UnknownColumn {
                file: file.clone(),
                line: table.header_line,
                column: column.clone(),
                module: module.clone(),
            });
        };
        if input {
            input_columns[index] = position;
        } else {
            output_columns[index] = position;
        }
    }
    let missing = |columns: &[usize], bits: &[String]| {
        columns
            .iter()
            .position(|&column| column == usize::MAX)
            .map(|index| TruthError::MissingColumn {
                file: file.clone(),
                column: column_name(&bits[index]),
                port_bit: bits[index].clone(),
                module: module.clone(),
            })
    };
    if let Some(error) = missing(&input_columns, &netlist.inputs)
        .or_else(|| missing(&output_columns, &netlist.outputs))
    {
        return Err(error);
    }

    // Each vector exactly once
    let describe = |values: &[bool]| -> String {
        input_columns
            .iter()
            .zip(values)
            .map(|(&column, &value)| format!("{}={}", table.columns[column], u8::from(value)))
            .collect::<Vec<_>>()
            .join(" ")
    };
    let vectors = netlist.simulate()?;
    let mut seen: Vec<Option<usize>> = vec![None; vectors.len()];
    let mut rows = Vec::with_capacity(table.rows.len());
    for row in &table.rows {
        let inputs: Vec<bool> = input_columns
            .iter()
            .map(|&column| row.values[column])
            .collect();
        let vector = inputs
            .iter()
            .fold(0usize, |count, &bit| count << 1 | usize::from(bit));
        if let Some(first) = seen[vector] {
            return Err(TruthError::DuplicateVector {
                file: file.clone(),
                line: row.line,
                vector: describe(&inputs),
                first,
            });
        }
        seen[vector] = Some(row.line);
        rows.push((row, vector));
    }
    let left_out: Vec<usize> = (0..vectors.len())
        .filter(|&vector| seen[vector].is_none())
        .collect();
    if let Some(&first) = left_out.first() {
        return Err(TruthError::MissingVector {
            file: file.clone(),
            count: left_out.len(),
            total: vectors.len(),
            vector: describe(&vectors[first].inputs),
        });
    }

    // Outputs
    let mut mismatches = Vec::new();
    for (row, vector) in rows {
        let simulated = &vectors[vector].outputs;
        let outputs: Vec<(String, bool, bool)> = output_columns
            .iter()
            .zip(simulated)
            .filter(|&(&column, &value)| row.values[column] != value)
            .map(|(&column, &value)| (table.columns[column].clone(), value, row.values[column]))
            .collect();
        if !outputs.is_empty() {
            mismatches.push(Mismatch {
                line: row.line,
                vector: describe(&vectors[vector].inputs),
                outputs,
            });
        }
    }
    Ok(Comparison {
        checked: vectors.len(),
        mismatches,
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    const DOCUMENT: &str = "Block\n=====\n\nA buffer.\n\nTruth table\n-----------\n\n\
                            ==  ==  =====\nEN  A1  Y\n==  ==  =====\n0   0   0\n0   1   0\n\n1   0   0\n1   1   1\n==  ==  =====\n\n\
                            Layout\n------\n";

    fn netlist() -> Netlist {
        let folder = tempfile::tempdir().unwrap();
        fs::create_dir(folder.path().join("and2")).unwrap();
        fs::write(
            folder.path().join("and2/and2.v"),
            "module and2 (output wire Y, input wire A, input wire B);\n  assign Y = A & B;\nendmodule\n",
        )
        .unwrap();
        let text = "module top (EN, A, Y);\n  input EN;\n  input [1:1] A;\n  output Y;\n  and2 u1 (.A(EN), .B(A[1]), .Y(Y));\nendmodule\n";
        Netlist::parse(text, "top.v", "top", folder.path()).unwrap()
    }

    fn check(document: &str) -> Result<Comparison> {
        compare(&netlist(), &parse(document, "block.rst", "Truth table")?)
    }

    fn edited(from: &str, to: &str) -> String {
        assert!(DOCUMENT.contains(from), "{from}");
        DOCUMENT.replacen(from, to, 1)
    }

    #[test]
    fn table_under_its_section() {
        let table = parse(DOCUMENT, "block.rst", "Truth table").unwrap();
        assert_eq!(table.columns, ["EN", "A1", "Y"]);
        assert_eq!(table.header_line, 10);
        assert_eq!(table.rows.len(), 4);
        assert_eq!(
            table.rows[2],
            Row {
                line: 15,
                values: vec![true, false, false]
            }
        );

        let comparison = check(DOCUMENT).unwrap();
        assert_eq!(comparison.checked, 4);
        assert!(comparison.mismatches.is_empty());
    }

    #[test]
    fn title_that_starts_with_a_one_letter_word() {
        let document = edited("Truth table\n-----------", "A decoder\n---------");
        let table = parse(&document, "block.rst", "A decoder").unwrap();
        assert_eq!((table.header_line, table.rows.len()), (10, 4));
    }

    #[test]
    fn flipped_bit_names_its_vector() {
        let comparison = check(&edited("1   1   1", "1   1   0")).unwrap();
        assert_eq!(comparison.mismatches.len(), 1);
        assert_eq!(
            comparison.mismatches[0].to_string(),
            "line 16, EN=1 A1=1: simulated Y=1, table Y=0"
        );
    }

    #[test]
    fn garbled_tables_fail() {
        let cases = [
            (
                edited("0   1   0", "0   1   x"),
                "block.rst, line 13: `x` in column `Y` is neither 0 nor 1",
            ),
            (
                edited("0   1   0", "0   1"),
                "block.rst, line 13: column `Y` is empty",
            ),
            (
                edited("0   1   0", "0  1    0"),
                "block.rst, line 13: `1` lies outside the columns",
            ),
            (
                edited("==  ==  =====\n\n", "\n"),
                "the table has no header border or no bottom border",
            ),
            (
                edited("EN  A1  Y\n", "EN  A1  Y\nEN  A1  Y\n"),
                "the table must have exactly one header row",
            ),
            (
                edited("Truth table\n", "Truth tables\n"),
                "block.rst: no section `Truth table`",
            ),
        ];
        for (document, expected) in cases {
            let error = parse(&document, "block.rst", "Truth table").unwrap_err();
            assert!(error.to_string().contains(expected), "{error}");
        }
        let error = parse(DOCUMENT, "block.rst", "Layout").unwrap_err();
        assert_eq!(
            error.to_string(),
            "block.rst, line 19: section `Layout` holds no simple table"
        );
    }

    #[test]
    fn columns_and_vectors_must_match_the_ports() {
        let cases = [
            (edited("EN  A1  Y", "EN  A0  Y"), "block.rst, line 10: column `A0` is no port bit of `top`"),
            (edited("EN  A1  Y", "EN  EN  Y"), "block.rst, line 10: column `EN` is named twice"),
            (
                "Truth table\n-----------\n\n==  =====\nEN  Y\n==  =====\n0   0\n1   0\n==  =====\n".to_string(),
                "block.rst: no column `A1` for A[1] of `top`",
            ),
            (edited("1   0   0", "1   1   1"), "block.rst, line 16: vector EN=1 A1=1 is given already at line 15"),
            (edited("1   0   0\n", ""), "block.rst: 1 of 4 vectors are left out, the first EN=1 A1=0"),
        ];
        for (document, expected) in cases {
            let message = match parse(&document, "block.rst", "Truth table") {
                Ok(table) => compare(&netlist(), &table).unwrap_err().to_string(),
                Err(error) => panic!("{error}"),
            };
            assert!(message.contains(expected), "{message}");
        }
    }

    #[test]
    fn bus_bits_take_their_port_name_and_number() {
        assert_eq!(column_name("Y[7]"), "Y7");
        assert_eq!(column_name("VALID"), "VALID");
        assert_eq!(column_name("odd[x]"), "odd[x]");
    }
}
