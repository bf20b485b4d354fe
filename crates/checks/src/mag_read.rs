/// The coordinates of a Magic .mag file, in its internal units.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MagView {
    pub tech: String,
    /// `magscale numerator denominator`: one internal unit is lambda * numerator / denominator
    pub scale: (i64, i64),
    pub vertices: Vec<MagVertex>,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct MagVertex {
    pub line: usize,
    /// The layer section, or the record that holds the point
    pub layer: String,
    pub x: i64,
    pub y: i64,
}

fn integers(words: &[&str], line: usize) -> Result<Vec<i64>, String> {
    words.iter().map(|word| word.parse::<i64>().map_err(|_| format!("line {line}: '{word}' is not an integer"))).collect()
}

fn corners(layer: &str, values: &[i64], line: usize) -> Vec<MagVertex> {
    values.chunks(2).map(|pair| MagVertex { line, layer: layer.into(), x: pair[0], y: pair[1] }).collect()
}

/// Reads every coordinate of a .mag file; an unknown record is an error with its line.
pub fn parse(text: &str) -> Result<MagView, String> {
    let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim()));
    match lines.next() {
        Some((_, "magic")) => {}
        _ => return Err("line 1: not a Magic file (no 'magic' line)".into()),
    }
    let mut view = MagView { tech: String::new(), scale: (1, 1), vertices: Vec::new() };
    let mut section = String::new();
    let mut ended = false;

    for (number, line) in lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.is_empty() {
            continue;
        }
        if ended {
            return Err(format!("line {number}: '{line}' after << end >>"));
        }
        match words[0] {
            "<<" => {
                if words.len() != 3 || words[2] != ">>" {
                    return Err(format!("line {number}: '{line}' is not a section header"));
                }
                section = words[1].to_string();
                ended = section == "end";
            }
            "tech" if words.len() == 2 => view.tech = words[1].into(),
            "magscale" if words.len() == 3 => {
                let scale = integers(&words[1..], number)?;
                if scale[0] <= 0 || scale[1] <= 0 {
                    return Err(format!("line {number}: magscale {} {} is not positive", scale[0], scale[1]));
                }
                view.scale = (scale[0], scale[1]);
            }
            "timestamp" if words.len() == 2 => {
                integers(&words[1..], number)?;
            }
            "rect" | "box" if words.len() == 5 => {
                let values = integers(&words[1..], number)?;
                view.vertices.extend(corners(&section, &values, number));
            }
            "rlabel" | "flabel" => {
                let start = if words.get(2) == Some(&"s") { 3 } else { 2 };
                let values = words.get(start..start + 4).ok_or_else(|| format!("line {number}: label '{line}' has no box"))?;
                view.vertices.extend(corners(words[1], &integers(values, number)?, number));
            }
            "port" if words.len() >= 2 => {
                integers(&words[1..2], number)?;
            }
            "use" if words.len() >= 2 => {}
            "transform" if words.len() == 7 => {
                let values = integers(&words[1..], number)?;
                view.vertices.push(MagVertex { line: number, layer: "transform".into(), x: values[2], y: values[5] });
            }
            "string" if section == "properties" && words.len() >= 2 => {
                let key = words[1];
                if key == "FIXED_BBOX" || key.starts_with("MASKHINTS_") {
                    let values = integers(&words[2..], number)?;
                    if values.is_empty() || values.len() % 4 != 0 {
                        return Err(format!("line {number}: {key} holds {} numbers, not boxes of 4", values.len()));
                    }
                    view.vertices.extend(corners(key, &values, number));
                }
            }
            _ => return Err(format!("line {number}: '{line}' is not a record this reader knows")),
        }
    }
    if !ended {
        return Err("file ends without << end >>".into());
    }
    Ok(view)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< nwell >>\nrect -38 206 314 514\n<< labels >>\nrlabel locali s 29 153 65 255 0 A\nport 1 nsew signal input\n<< properties >>\nstring FIXED_BBOX 0 0 276 476\nstring GDS_FILE x.gds\n<< end >>\n";

    #[test]
    fn reads_every_coordinate() {
        let view = parse(SMALL).unwrap();
        assert_eq!(view.scale, (1, 2));
        assert_eq!(view.tech, "sky130A");
        let points: Vec<(i64, i64)> = view.vertices.iter().map(|vertex| (vertex.x, vertex.y)).collect();
        assert_eq!(points, vec![(-38, 206), (314, 514), (29, 153), (65, 255), (0, 0), (276, 476)]);
        assert_eq!(view.vertices[2].layer, "locali");
        assert_eq!(view.vertices[4].line, 11);
    }

    #[test]
    fn blank_lines_are_passed_over() {
        let view = parse(&SMALL.replacen("magic\n", "magic\n\n", 1).replacen("<< end >>", "\n   \n<< end >>", 1)).unwrap();
        assert_eq!(view.vertices.len(), 6);
        assert_eq!(view.vertices[0].line, 7);
    }

    #[test]
    fn garbled_or_cut_files_fail_with_a_line() {
        assert!(parse("").unwrap_err().contains("not a Magic file"));
        let error = parse(&SMALL.replace("rect -38 206 314 514", "rect -38 206 31x 514")).unwrap_err();
        assert!(error.contains("line 6: '31x' is not an integer"), "{error}");
        let error = parse(&SMALL.replace("<< end >>\n", "")).unwrap_err();
        assert!(error.contains("without << end >>"), "{error}");
        let error = parse(&SMALL.replace("timestamp 0", "wire 3 0 0")).unwrap_err();
        assert!(error.contains("line 4: 'wire 3 0 0' is not a record"), "{error}");
        let error = parse(&SMALL.replace("FIXED_BBOX 0 0 276 476", "FIXED_BBOX 0 0 276")).unwrap_err();
        assert!(error.contains("holds 3 numbers"), "{error}");
    }
}
