use crate::library::CellViews;
use crate::verdict::Verdict;
use crate::Context;

/// views: every view the manifest names exists, holds the cell and uses only known layers.
pub fn present(context: &Context, cell: &CellViews) -> Verdict {
    let mut verdict = Verdict::new(&context.library, &cell.entry.name, "views");
    let mut needed = 4 + cell.liberty.len();
    let mut found = 0;

    match &cell.gds {
        Err(error) => verdict.fail(error.clone()),
        Ok(view) => {
            verdict.readers.insert("gds".into(), view.reader.clone());
            match view.cell() {
                Ok(_) => found += 1,
                Err(error) => verdict.fail(error),
            }
        }
    }

    match &cell.lef {
        Err(error) => verdict.fail(error.clone()),
        Ok(view) => {
            verdict.readers.insert("lef".into(), view.reader.clone());
            let used = view.cell.pins.iter().flat_map(|pin| pin.ports.iter().flat_map(|port| &port.layers)).chain(&view.cell.obstructions);
            let unknown = match &context.technology {
                Err(error) => Some(error.clone()),
                Ok(technology) => {
                    verdict.readers.insert("technology_lef".into(), technology.readers());
                    used.map(|shapes| &shapes.layer).find(|name| technology.layer(name).is_none()).map(|name| format!("LEF {}: layer {name} is not in the technology LEF", view.file))
                }
            };
            match unknown {
                Some(error) => verdict.fail(error),
                None => found += 1,
            }
        }
    }

    match &cell.mag {
        Err(error) => verdict.fail(error.clone()),
        Ok(file) => {
            verdict.readers.insert("mag".into(), "own".into());
            if file.view.tech == context.mag_tech {
                found += 1;
            } else {
                verdict.fail(format!(".mag file {}: tech '{}', the manifest's is '{}'", file.file, file.view.tech, context.mag_tech));
            }
        }
    }

    match &cell.cdl {
        Err(error) => verdict.fail(error.clone()),
        Ok(_) => found += 1,
    }

    for (_, liberty) in &cell.liberty {
        match liberty {
            Err(error) => verdict.fail(error.clone()),
            Ok(_) => found += 1,
        }
    }
    if !cell.entry.liberty {
        needed = 4;
    }
    verdict.measure("views_found", found as f64);
    verdict.bound("views_found_min", needed as f64);
    verdict
}
