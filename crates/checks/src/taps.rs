//! wells.taps: in placed rows, every point of every cell's diffusion within the template's tap reach of a tap of
//! the same well.

use crate::library::CellViews;
use crate::verdict::Verdict;
use crate::{Context, Judged};

pub fn reach(context: &Context, cells: &[CellViews]) -> Judged {
    let verdicts = cells.iter().map(|cell| Verdict::new(&context.library, &cell.entry.name, "wells.taps").not_run("not built yet")).collect();
    Judged { verdicts, notes: Vec::new() }
}
