//! Placed rows for wells.taps, read from DEF or from our own row descriptions.

use std::path::Path;

use geometry::shape::{Nm, Orientation, Point};

/// One placed instance, with its lower-left corner in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Placement {
    pub instance: String,
    pub cell: String,
    pub at: Point,
    pub orientation: Orientation,
    pub line: usize,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Rows {
    pub file: String,
    pub placements: Vec<Placement>,
}

/// Reads a row file, DEF for `.def` and a row description for `.rows`.
pub fn read(path: &Path, grid: Nm) -> Result<Rows, String> {
    let file = path.display().to_string();
    let kind = path.extension().and_then(|ending| ending.to_str());
    if !matches!(kind, Some("def" | "rows")) {
        return Err(format!("rows file {file}: the kind is taken from the name, which must end in .def or .rows"));
    }
    let text = std::fs::read_to_string(path).map_err(|error| format!("rows file {file}: cannot read: {error}"))?;
    let placements = match kind {
        Some("def") => parse_def(&text, &file, grid)?,
        _ => parse_description(&text, &file, grid)?,
    };
    let mut names: Vec<(&str, usize)> = placements.iter().map(|placement| (placement.instance.as_str(), placement.line)).collect();
    names.sort_unstable();
    if let Some(pair) = names.windows(2).find(|pair| pair[0].0 == pair[1].0) {
        return Err(format!("{file} line {}: instance {} is placed again (first on line {})", pair[1].1, pair[1].0, pair[0].1));
    }
    Ok(Rows { file, placements })
}

pub fn orientation(word: &str) -> Option<Orientation> {
    match word {
        "N" => Some(Orientation::N),
        "FN" => Some(Orientation::FN),
        "S" => Some(Orientation::S),
        "FS" => Some(Orientation::FS),
        _ => None,
    }
}

/// The name of an orientation as rows, DEF and LEF give it.
pub fn word(orientation: Orientation) -> &'static str {
    match orientation {
        Orientation::N => "N",
        Orientation::FN => "FN",
        Orientation::S => "S",
        Orientation::FS => "FS",
    }
}

fn check_orientation(word: &str, file: &str, line: usize) -> Result<Orientation, String> {
    orientation(word).ok_or_else(|| format!("{file} line {line}: orientation {word} is not one of N, FN, S and FS that rows of the template use"))
}

fn check_grid(value: Nm, shown: &str, file: &str, line: usize, grid: Nm) -> Result<Nm, String> {
    if value.rem_euclid(grid) != 0 {
        return Err(format!("{file} line {line}: {shown} is off the {} um grid", geometry::shape::microns(grid)));
    }
    Ok(value)
}

/// A decimal number of microns as nm, or None where it is not a whole number of nanometres.
fn decimal_nm(text: &str) -> Result<Option<Nm>, ()> {
    let (negative, digits) = match text.strip_prefix('-') {
        Some(rest) => (true, rest),
        None => (false, text.strip_prefix('+').unwrap_or(text)),
    };
    let (whole, fraction) = digits.split_once('.').unwrap_or((digits, ""));
    if whole.is_empty() && fraction.is_empty() || !whole.chars().chain(fraction.chars()).all(|c| c.is_ascii_digit()) || whole.len() > 9 {
        return Err(());
    }
    let kept = fraction.get(..3).unwrap_or(fraction);
    if fraction.len() > 3 && fraction[3..].chars().any(|c| c != '0') {
        return Ok(None);
    }
    let mut value: Nm = if whole.is_empty() { 0 } else { whole.parse().map_err(|_| ())? };
    value *= 1000;
    value += kept.parse::<Nm>().unwrap_or(0) * 10_i64.pow(3 - kept.len() as u32);
    Ok(Some(if negative { -value } else { value }))
}

/// Row description: `INSTANCE CELL X_UM Y_UM ORIENT` a line, `#` to the end of a line is a comment.
pub fn parse_description(text: &str, file: &str, grid: Nm) -> Result<Vec<Placement>, String> {
    let mut placements = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = index + 1;
        let words: Vec<&str> = raw.split('#').next().unwrap_or("").split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        let [instance, cell, x, y, turn] = words[..] else {
            return Err(format!("{file} line {line}: expected INSTANCE CELL X_UM Y_UM ORIENT, found {} words", words.len()));
        };
        let mut at = [0; 2];
        for (slot, word) in at.iter_mut().zip([x, y]) {
            *slot = match decimal_nm(word) {
                Err(()) => return Err(format!("{file} line {line}: '{word}' is not a number of microns")),
                Ok(None) => return Err(format!("{file} line {line}: {word} um is off the {} um grid", geometry::shape::microns(grid))),
                Ok(Some(value)) => check_grid(value, &format!("{word} um"), file, line, grid)?,
            };
        }
        let orientation = check_orientation(turn, file, line)?;
        placements.push(Placement { instance: instance.into(), cell: cell.into(), at: Point::new(at[0], at[1]), orientation, line });
    }
    Ok(placements)
}

/// Words of a DEF file with their lines; a quoted string is one word and `#` starts a comment.
fn def_words(text: &str) -> Vec<(String, usize)> {
    let mut words = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let mut rest = raw;
        loop {
            rest = rest.trim_start();
            if rest.is_empty() || rest.starts_with('#') {
                break;
            }
            let end = match rest.strip_prefix('"') {
                Some(inside) => inside.find('"').map_or(rest.len(), |close| close + 2),
                None => rest.find(char::is_whitespace).unwrap_or(rest.len()),
            };
            words.push((rest[..end].to_string(), index + 1));
            rest = &rest[end..];
        }
    }
    words
}

/// The COMPONENTS section of a DEF file. Every component must be PLACED or FIXED in N, FN, S or FS.
pub fn parse_def(text: &str, file: &str, grid: Nm) -> Result<Vec<Placement>, String> {
    let words = def_words(text);
    let at = |position: usize| words.get(position).map_or(words.last().map_or(1, |(_, line)| *line), |(_, line)| *line);
    let fail = |position: usize, message: String| format!("{file} line {}: {message}", at(position));
    let word = |position: usize| words.get(position).map(|(text, _)| text.as_str());

    let mut units: Option<Nm> = None;
    let mut position = 0;
    while position < words.len() {
        let start = position;
        match words[start].0.as_str() {
            "END" => {
                position += 2;
                continue;
            }
            "UNITS" => {
                if word(start + 1) != Some("DISTANCE") || word(start + 2) != Some("MICRONS") || word(start + 4) != Some(";") {
                    return Err(fail(start, "expected UNITS DISTANCE MICRONS N ;".into()));
                }
                let value = word(start + 3).and_then(|text| text.parse::<Nm>().ok()).filter(|value| *value > 0);
                units = Some(value.ok_or_else(|| fail(start + 3, format!("'{}' is not a whole number of database units per micron", word(start + 3).unwrap_or(""))))?);
                position = start + 5;
                continue;
            }
            "COMPONENTS" => {
                let units = units.ok_or_else(|| fail(start, "COMPONENTS comes before any UNITS DISTANCE MICRONS".into()))?;
                return components(&words, start, units, file, grid);
            }
            _ => {}
        }
        while position < words.len() && words[position].0 != ";" {
            position += 1;
        }
        position += 1;
    }
    Err(match units {
        None => format!("{file}: no UNITS DISTANCE MICRONS and no COMPONENTS section"),
        Some(_) => format!("{file}: no COMPONENTS section"),
    })
}

fn components(words: &[(String, usize)], start: usize, units: Nm, file: &str, grid: Nm) -> Result<Vec<Placement>, String> {
    let line_of = |position: usize| words.get(position).map_or(words.last().map_or(1, |(_, line)| *line), |(_, line)| *line);
    let fail = |position: usize, message: String| format!("{file} line {}: {message}", line_of(position));
    let word = |position: usize| words.get(position).map(|(text, _)| text.as_str());

    let count: usize = match (word(start + 1).and_then(|text| text.parse().ok()), word(start + 2)) {
        (Some(count), Some(";")) => count,
        _ => return Err(fail(start, "expected COMPONENTS n ;".into())),
    };
    let mut placements = Vec::new();
    let mut position = start + 3;
    loop {
        match word(position) {
            None => return Err(fail(position, "the COMPONENTS section has no END COMPONENTS".into())),
            Some("END") => {
                if word(position + 1) != Some("COMPONENTS") {
                    return Err(fail(position, format!("END {} inside COMPONENTS", word(position + 1).unwrap_or(""))));
                }
                if placements.len() != count {
                    return Err(fail(position, format!("COMPONENTS {count} on line {} but {} components listed", line_of(start), placements.len())));
                }
                return Ok(placements);
            }
            Some("-") => {}
            Some(other) => return Err(fail(position, format!("a component starts with '-', found '{other}'"))),
        }

        let first = position;
        let mut end = first;
        while end < words.len() && words[end].0 != ";" {
            end += 1;
        }
        if end == words.len() {
            return Err(fail(first, "component without its closing ;".into()));
        }
        let statement: Vec<&str> = words[first..end].iter().map(|(text, _)| text.as_str()).collect();
        let (Some(instance), Some(cell)) = (statement.get(1), statement.get(2)) else {
            return Err(fail(first, "a component needs a name and a cell".into()));
        };
        if instance.starts_with('+') || cell.starts_with('+') {
            return Err(fail(first, "a component needs a name and a cell".into()));
        }

        let mut found: Option<(Point, Orientation)> = None;
        let mut part = 3;
        while part < statement.len() {
            if statement[part] != "+" {
                return Err(fail(first + part, format!("component {instance}: '{}' where a + part should start", statement[part])));
            }
            let keyword = statement.get(part + 1).copied().unwrap_or("");
            match keyword {
                "PLACED" | "FIXED" => {
                    let here = first + part + 1;
                    if found.is_some() {
                        return Err(fail(here, format!("component {instance} is placed twice")));
                    }
                    let parts = statement.get(part + 2..part + 7);
                    let Some(&["(", x, y, ")", turn]) = parts else {
                        return Err(fail(here, format!("component {instance}: expected {keyword} ( x y ) ORIENT")));
                    };
                    let mut point = [0; 2];
                    for (slot, text) in point.iter_mut().zip([x, y]) {
                        let value: i128 = text.parse().map_err(|_| fail(here, format!("component {instance}: '{text}' is not a whole number of database units")))?;
                        let scaled = value * 1000;
                        if scaled % units as i128 != 0 {
                            return Err(fail(here, format!("component {instance}: {text} at {units} units per micron is not a whole number of nanometres")));
                        }
                        *slot = check_grid((scaled / units as i128) as Nm, &format!("component {instance} at {text}"), file, line_of(here), grid)?;
                    }
                    let orientation = check_orientation(turn, file, line_of(first + part + 6))?;
                    found = Some((Point::new(point[0], point[1]), orientation));
                    part += 7;
                }
                "COVER" | "UNPLACED" => return Err(fail(first + part + 1, format!("component {instance} is {keyword}, and only PLACED or FIXED cells stand in rows"))),
                _ => {
                    part += 2;
                    while part < statement.len() && statement[part] != "+" {
                        part += 1;
                    }
                }
            }
        }
        let Some((at, orientation)) = found else {
            return Err(fail(first, format!("component {instance} is neither PLACED nor FIXED")));
        };
        placements.push(Placement { instance: instance.to_string(), cell: cell.to_string(), at, orientation, line: line_of(first) });
        position = end + 1;
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn decimals_read_exactly() {
        assert_eq!(decimal_nm("2.725"), Ok(Some(2725)));
        assert_eq!(decimal_nm("-0.19"), Ok(Some(-190)));
        assert_eq!(decimal_nm("15"), Ok(Some(15000)));
        assert_eq!(decimal_nm(".5"), Ok(Some(500)));
        assert_eq!(decimal_nm("0.00250"), Ok(None));
        assert_eq!(decimal_nm("1.0000"), Ok(Some(1000)));
        assert_eq!(decimal_nm("1e3"), Err(()));
        assert_eq!(decimal_nm("."), Err(()));
    }

    #[test]
    fn description_lines_and_comments() {
        let text = "# a row\nu_1 lr_sc__inv_1 0.46 0 N  # first\n\nu_2 lr_sc__tap_1 1.84 2.38 FS\n";
        let placements = parse_description(text, "x.rows", 5).unwrap();
        assert_eq!(placements.len(), 2);
        assert_eq!((placements[1].at, placements[1].orientation, placements[1].line), (Point::new(1840, 2380), Orientation::FS, 4));
        let error = parse_description("u_1 lr_sc__inv_1 0.46 0\n", "x.rows", 5).unwrap_err();
        assert_eq!(error, "x.rows line 1: expected INSTANCE CELL X_UM Y_UM ORIENT, found 4 words");
    }

    #[test]
    fn def_statements_may_span_lines() {
        let text = "UNITS DISTANCE MICRONS 2000 ;\nCOMPONENTS 2 ;\n - a lr_sc__inv_1\n   + SOURCE DIST\n   + FIXED ( 920 0 ) FS ;\n - b lr_sc__tap_1 + PLACED ( 0 4760 ) N + WEIGHT 3 ;\nEND COMPONENTS\n";
        let placements = parse_def(text, "x.def", 5).unwrap();
        assert_eq!((placements[0].at, placements[0].orientation, placements[0].line), (Point::new(460, 0), Orientation::FS, 3));
        assert_eq!(placements[1].at, Point::new(0, 2380));
    }

    #[test]
    fn def_faults_name_their_line() {
        let base = "UNITS DISTANCE MICRONS 1000 ;\nCOMPONENTS 1 ;\n - a lr_sc__inv_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n";
        let cases = [
            (base.replace("COMPONENTS 1", "COMPONENTS 2"), "x.def line 4: COMPONENTS 2 on line 2 but 1 components listed"),
            (base.replace("PLACED ( 0 0 ) N", "PLACED ( 0 0 ) E"), "x.def line 3: orientation E is not one of N, FN, S and FS that rows of the template use"),
            (base.replace("PLACED ( 0 0 ) N", "UNPLACED"), "x.def line 3: component a is UNPLACED, and only PLACED or FIXED cells stand in rows"),
            (base.replace("PLACED ( 0 0 ) N", "COVER ( 0 0 ) N"), "x.def line 3: component a is COVER, and only PLACED or FIXED cells stand in rows"),
            (base.replace("( 0 0 )", "( 0 1 )"), "x.def line 3: component a at 1 is off the 0.005 um grid"),
            (base.replace("( 0 0 )", "( 0 zero )"), "x.def line 3: component a: 'zero' is not a whole number of database units"),
            (base.replace("UNITS DISTANCE MICRONS 1000 ;\n", ""), "x.def line 1: COMPONENTS comes before any UNITS DISTANCE MICRONS"),
            (base.replace("END COMPONENTS\n", ""), "x.def line 3: the COMPONENTS section has no END COMPONENTS"),
            (base.replace("PLACED ( 0 0 ) N", "PLACED ( 0 0 ) N + FIXED ( 460 0 ) N"), "x.def line 3: component a is placed twice"),
        ];
        for (text, expected) in cases {
            assert_eq!(parse_def(&text, "x.def", 5).unwrap_err(), expected);
        }
    }
}
