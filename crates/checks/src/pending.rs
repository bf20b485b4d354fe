//! The project's pending list, read so that a failure of our own checks that a row names word for word stays
//! open instead of failing the run, and a row that names a failure no longer there is reported.

use std::path::Path;

use crate::verdict::{Status, Verdict};

/// One row: its key and its reason.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub line: usize,
    pub key: String,
    pub reason: String,
}

/// Rows of a pending file: a key, white space, then the reason; blank lines and lines starting with # are passed over.
pub fn parse(text: &str, file: &str) -> Result<Vec<Row>, String> {
    let mut rows = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if trimmed.is_empty() || trimmed.starts_with('#') {
            continue;
        }
        let Some((key, reason)) = trimmed.split_once(char::is_whitespace) else {
            return Err(format!("pending file {file}: line {}: row '{trimmed}' has a key and no reason", index + 1));
        };
        rows.push(Row { line: index + 1, key: key.into(), reason: reason.trim().into() });
    }
    Ok(rows)
}

pub fn load(path: &Path) -> Result<Vec<Row>, String> {
    let file = path.display().to_string();
    let text = std::fs::read_to_string(path).map_err(|error| format!("pending file {file}: cannot read: {error}"))?;
    parse(&text, &file)
}

/// True when the reason holds the words as a whole clause, ending the reason or followed by ; or a full stop.
/// A failure that has shrunk is then no longer held by a row that still says more, such as a second pin.
pub fn holds(reason: &str, words: &str) -> bool {
    reason.match_indices(words).any(|(at, _)| matches!(reason[at + words.len()..].chars().next(), None | Some(';' | '.')))
}

/// Holds open each failure of our own checks whose words a row's reason holds, and returns a problem for each
/// row that names one of our checks and a cell with no such failure behind it.
pub fn hold_open(verdicts: &mut [Verdict], rows: &[Row], own_checks: &[&str], file: &str) -> Vec<String> {
    for verdict in verdicts.iter_mut().filter(|verdict| verdict.status == Status::Fail && own_checks.contains(&verdict.check.as_str())) {
        if let Some(row) = rows.iter().find(|row| holds(&row.reason, &verdict.pending_words())) {
            verdict.pending = Some(row.key.clone());
        }
    }
    let mut problems = Vec::new();
    for row in rows {
        let cells: Vec<&str> = verdicts.iter().map(|verdict| verdict.cell.as_str()).collect();
        for check in own_checks {
            for cell in &cells {
                let named = format!("{check} {cell}: ");
                if !row.reason.contains(&named) {
                    continue;
                }
                let held = verdicts.iter().any(|verdict| verdict.check == *check && verdict.cell == *cell && verdict.pending.as_deref() == Some(row.key.as_str()) && holds(&row.reason, &verdict.pending_words()));
                let problem = format!("pending file {file}: line {}: row {} names '{check} {cell}', which does not fail in those words now; drop or narrow the row", row.line, row.key);
                if !held && !problems.contains(&problem) {
                    problems.push(problem);
                }
            }
        }
    }
    problems
}

#[cfg(test)]
mod tests {
    use super::*;

    fn failed(cell: &str, reason: &str) -> Verdict {
        let mut verdict = Verdict::new("lr_sc", cell, "pins.access");
        verdict.fail(reason);
        verdict
    }

    #[test]
    fn rows_are_key_and_reason() {
        let rows = parse("# open items\n\nunbuilt:part:x   pins.access a: pin Y short\n", "p").unwrap();
        assert_eq!(rows, vec![Row { line: 3, key: "unbuilt:part:x".into(), reason: "pins.access a: pin Y short".into() }]);
        let error = parse("lonely_key\n", "signoff/pending").unwrap_err();
        assert!(error.contains("signoff/pending: line 1"), "{error}");
    }

    #[test]
    fn a_row_holds_open_only_the_failure_it_words() {
        let rows = parse("unbuilt:part:x  pins.access a: pin Y has 1 hit point, 1 short of 2; more\n", "p").unwrap();
        let mut verdicts = vec![failed("a", "pin Y has 1 hit point, 1 short of 2"), failed("b", "pin Y has 1 hit point, 1 short of 2")];
        assert!(hold_open(&mut verdicts, &rows, &["pins.access"], "p").is_empty());
        assert_eq!(verdicts[0].pending.as_deref(), Some("unbuilt:part:x"));
        assert!(verdicts[0].line().starts_with("OPEN pins.access a: "), "{}", verdicts[0].line());
        assert_eq!(verdicts[1].pending, None);
    }

    #[test]
    fn a_failure_grown_past_its_row_fails_and_the_row_is_reported() {
        let rows = parse("unbuilt:part:x  pins.access a: pin Y has 1 hit point, 1 short of 2\n", "p").unwrap();
        let mut verdicts = vec![failed("a", "pin Y has 0 hit points, 2 short of 2")];
        let problems = hold_open(&mut verdicts, &rows, &["pins.access"], "p");
        assert_eq!(verdicts[0].pending, None);
        assert_eq!(problems.len(), 1, "{problems:?}");
        assert!(problems[0].contains("row unbuilt:part:x names 'pins.access a'"), "{}", problems[0]);
    }

    #[test]
    fn a_failure_that_shrank_is_not_held_by_a_row_that_says_more() {
        let rows = parse("unbuilt:part:x  pins.access a: pin A has 1 hit point, 1 short of 2, and pin Y has 1 hit point, 1 short of 2; more\n", "p").unwrap();
        let mut verdicts = vec![failed("a", "pin A has 1 hit point, 1 short of 2")];
        assert_eq!(hold_open(&mut verdicts, &rows, &["pins.access"], "p").len(), 1);
        assert_eq!(verdicts[0].pending, None);
        assert!(holds("x a: b.", "x a: b") && holds("x a: b", "x a: b") && !holds("x a: bc", "x a: b"));
    }

    #[test]
    fn a_row_over_a_passing_verdict_is_reported() {
        let rows = parse("unbuilt:part:x  pins.access a: pin Y has 1 hit point, 1 short of 2\n", "p").unwrap();
        let mut verdicts = vec![Verdict::new("lr_sc", "a", "pins.access")];
        assert_eq!(hold_open(&mut verdicts, &rows, &["pins.access"], "p").len(), 1);
    }
}
