//! abutment.continuity: every ordered pair of cells abutted in N, FN, S and FS, with rails, nwell and the
//! implant band continuous across the join.

use crate::library::CellViews;
use crate::verdict::Verdict;
use crate::{Context, Judged};

pub fn joins(context: &Context, cells: &[CellViews]) -> Judged {
    let verdicts = cells.iter().map(|cell| Verdict::new(&context.library, &cell.entry.name, "abutment.continuity").not_run("not built yet")).collect();
    Judged { verdicts, notes: Vec::new() }
}
