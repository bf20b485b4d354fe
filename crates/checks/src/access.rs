//! pins.access: each signal pin holds the template's number of hit points.

use crate::library::CellViews;
use crate::verdict::Verdict;
use crate::Context;

pub fn access(context: &Context, cell: &CellViews) -> Verdict {
    Verdict::new(&context.library, &cell.entry.name, "pins.access").not_run("not built yet")
}
