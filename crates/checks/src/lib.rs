//! The kit's checks of a standard-cell library, with a JSON verdict for each cell and check and a text summary.

pub mod access;
pub mod arrays;
pub mod continuity;
pub mod grid;
pub mod lef_gds;
pub mod library;
pub mod mag_read;
pub mod manifest;
pub mod pending;
pub mod rows;
pub mod signoff;
pub mod taps;
pub mod verdict;
pub mod views;
pub mod wells;

use std::path::{Path, PathBuf};

use geometry::Template;

pub use library::{CellViews, Technology};
pub use manifest::Manifest;
pub use signoff::Report;
pub use verdict::{Status, Verdict};

/// What every check of one library reads besides the cell's own views.
pub struct Context {
    pub library: String,
    pub template: Result<Template, String>,
    pub technology: Result<Technology, String>,
    pub mag_tech: String,
    pub mag_lambda_nm: i64,
    /// Placed rows for wells.taps: DEF files and row descriptions
    pub rows: Vec<PathBuf>,
}

type Check = fn(&Context, &CellViews) -> Verdict;

/// What a check of the whole library gives: one verdict for each cell, in the order of the cells, and lines
/// for the summary.
pub struct Judged {
    pub verdicts: Vec<Verdict>,
    pub notes: Vec<String>,
}

type LibraryCheck = fn(&Context, &[CellViews]) -> Judged;

/// Checks that run, in the order of the summary.
pub const CHECKS: &[(&str, Check)] = &[
    ("views", views::present),
    ("grid.vertices", grid::vertices),
    ("grid.width", grid::width),
    ("grid.pins", grid::pins),
    ("wells.edges", wells::edges),
    ("pins.access", access::access),
];

/// Checks that judge cells together, in placed rows or in pairs, after the checks of single cells.
pub const LIBRARY_CHECKS: &[(&str, LibraryCheck)] = &[("wells.taps", taps::reach), ("abutment.continuity", continuity::joins)];

/// Checks that `signoff run` makes for our own library: our name and its check's. For a library that sign-off
/// cannot judge, the kit makes them itself.
pub const FROM_SIGNOFF: &[(&str, &str)] = &[("lef.gds", "lef"), ("abutment.drc", "abutment")];

pub struct Outcome {
    pub verdicts: Vec<Verdict>,
    /// Faults of the run itself, such as a pending row that names a failure no longer there
    pub problems: Vec<String>,
    pub summary: String,
}

impl Outcome {
    /// Failures that no pending row holds open, and problems of the run.
    pub fn failed(&self) -> usize {
        self.verdicts.iter().filter(|verdict| verdict.status == Status::Fail && verdict.pending.is_none()).count() + self.problems.len()
    }
}

/// Names of the checks that lucidrows makes itself, in the order of the summary.
pub fn own_checks() -> Vec<&'static str> {
    CHECKS.iter().map(|(name, _)| *name).chain(LIBRARY_CHECKS.iter().map(|(name, _)| *name)).collect()
}

pub fn context(manifest: &Manifest) -> Context {
    Context {
        library: manifest.name.clone(),
        template: Template::load(&manifest.template).map_err(|error| error.to_string()),
        technology: Technology::load(&manifest.technology_lef),
        mag_tech: manifest.views.mag_tech.clone(),
        mag_lambda_nm: manifest.views.mag_lambda_nm,
        rows: manifest.rows.clone(),
    }
}

/// Runs every check on every cell of the manifest.
pub fn run(manifest: &Manifest) -> Outcome {
    let context = context(manifest);
    let (cells, unreadable) = library::load_with_faults(manifest);
    let report = Report::load(manifest.signoff_report.as_deref());
    let views: Vec<String> = manifest
        .cells
        .iter()
        .flat_map(|cell| [&manifest.views.gds, &manifest.views.lef].map(|pattern| manifest::view_file(pattern, &cell.name).display().to_string()))
        .collect();
    let fresh = report.fresh(&views);
    let mut notes = Vec::new();
    let mut together: Vec<std::vec::IntoIter<Verdict>> = Vec::new();
    for (name, check) in LIBRARY_CHECKS {
        let judged = check(&context, &cells);
        assert_eq!(judged.verdicts.len(), cells.len(), "{name} gave a verdict count other than the cell count");
        notes.extend(judged.notes.into_iter().map(|note| format!("{name}: {note}")));
        together.push(judged.verdicts.into_iter());
    }
    // inputs that could not be read at all are faults of the run as well as findings of every cell that needs them
    let mut problems: Vec<String> = unreadable.into_iter().map(|fault| format!("unreadable input: {fault}")).collect();
    for fault in [context.template.as_ref().err(), context.technology.as_ref().err()].into_iter().flatten() {
        problems.push(format!("unreadable input: {fault}"));
    }
    let own = matches!(report, Report::None);
    let mut drc = match (&manifest.arrays, own) {
        (Some(arrays), true) => {
            let (judged, found) = arrays::judge(&context, &cells, arrays, &manifest.views.gds);
            notes.extend(judged.notes.into_iter().map(|note| format!("abutment.drc: {note}")));
            problems.extend(found);
            Some(judged.verdicts.into_iter())
        }
        _ => None,
    };
    let mut verdicts = Vec::new();
    for cell in &cells {
        for (_, check) in CHECKS {
            verdicts.push(check(&context, cell));
        }
        for judged in together.iter_mut() {
            verdicts.push(judged.next().unwrap());
        }
        for (name, signoff_check) in FROM_SIGNOFF {
            let verdict = match (*name, own, drc.as_mut()) {
                ("lef.gds", true, _) => lef_gds::judge(&context, cell),
                ("abutment.drc", true, Some(judged)) => judged.next().unwrap(),
                ("abutment.drc", true, None) => Verdict::new(&context.library, &cell.entry.name, name).not_run("sign-off cannot judge this library, and its manifest names no [arrays] to hand to DRC"),
                _ => signoff::taken(&context, &report, &fresh, &cell.entry.name, signoff_check, name),
            };
            verdicts.push(verdict);
        }
    }
    if let Some(path) = &manifest.pending {
        match pending::load(path) {
            Ok(rows) => problems.extend(pending::hold_open(&mut verdicts, &rows, &own_checks(), &path.display().to_string())),
            Err(error) => problems.push(error),
        }
    }
    let summary = summary(manifest, &context, &report, &verdicts, &notes, &problems);
    Outcome { verdicts, problems, summary }
}

fn counts<'a>(verdicts: &'a [Verdict], check: &'a str) -> impl Iterator<Item = &'a Verdict> + 'a {
    verdicts.iter().filter(move |verdict| verdict.check == check)
}

/// The text summary: counts of every check that ran, its failures, then every check that did not run and why.
pub fn summary(manifest: &Manifest, context: &Context, report: &Report, verdicts: &[Verdict], notes: &[String], problems: &[String]) -> String {
    let mut text = format!("lucidrows check of {} ({}), {} cells\n", manifest.name, manifest.path, manifest.cells.len());
    text += &format!("template: {}\n", manifest.template.display());
    match &context.technology {
        Ok(technology) => text += &format!("technology LEF: {}\n", technology.readers()),
        Err(error) => text += &format!("technology LEF: {error}\n"),
    }
    text += &format!("sign-off report: {}\n\n", report.describe());

    let names: Vec<&str> = own_checks().into_iter().chain(FROM_SIGNOFF.iter().map(|(name, _)| *name)).collect();
    text += &format!("{:<24}{:>6}{:>6}{:>6}  {}\n", "check", "pass", "fail", "open", "source");
    let mut idle = Vec::new();
    for name in &names {
        let all: Vec<&Verdict> = counts(verdicts, name).collect();
        let ran: Vec<&&Verdict> = all.iter().filter(|verdict| verdict.status != Status::NotRun).collect();
        if ran.is_empty() {
            idle.push(*name);
            continue;
        }
        let pass = ran.iter().filter(|verdict| verdict.status == Status::Pass).count();
        let open = ran.iter().filter(|verdict| verdict.pending.is_some()).count();
        let source = if ran[0].source == "signoff" { "taken from signoff run" } else { "lucidrows" };
        text += &format!("{:<24}{:>6}{:>6}{:>6}  {}\n", name, pass, ran.len() - pass - open, open, source);
    }

    if !notes.is_empty() {
        text += "\nNotes\n";
        for note in notes {
            text += note;
            text += "\n";
        }
    }

    let failures: Vec<&Verdict> = verdicts.iter().filter(|verdict| verdict.status == Status::Fail).collect();
    if !failures.is_empty() {
        text += "\nFailures (OPEN where a pending row holds the failure in its words)\n";
        for verdict in &failures {
            text += &verdict.line();
            text += "\n";
        }
    }
    if !problems.is_empty() {
        text += "\nProblems of the run\n";
        for problem in problems {
            text += problem;
            text += "\n";
        }
    }

    let partly: Vec<&Verdict> = verdicts.iter().filter(|verdict| verdict.status == Status::NotRun && !idle.contains(&verdict.check.as_str())).collect();
    if !idle.is_empty() || !partly.is_empty() {
        text += "\nChecks that did not run\n";
        for name in &idle {
            let mut reasons: Vec<&str> = counts(verdicts, name).filter_map(|verdict| verdict.reason.as_deref()).collect();
            reasons.sort_unstable();
            reasons.dedup();
            text += &format!("{:<24}{}\n", name, reasons.join("; "));
        }
        for verdict in partly {
            text += &format!("{:<24}{}: {}\n", verdict.check, verdict.cell, verdict.reason.as_deref().unwrap_or(""));
        }
    }

    let pass = verdicts.iter().filter(|verdict| verdict.status == Status::Pass).count();
    let open = failures.iter().filter(|verdict| verdict.pending.is_some()).count();
    let not_run = verdicts.len() - pass - failures.len();
    text += &format!("\n{}: {} verdicts, {pass} pass, {} fail, {open} open, {not_run} not run\n", manifest.name, verdicts.len(), failures.len() - open);
    text
}

/// Writes verdicts.json and summary.txt into the folder.
pub fn write(outcome: &Outcome, folder: &Path) -> std::io::Result<()> {
    std::fs::create_dir_all(folder)?;
    let json = serde_json::to_string_pretty(&outcome.verdicts).map_err(std::io::Error::other)?;
    std::fs::write(folder.join("verdicts.json"), json + "\n")?;
    std::fs::write(folder.join("summary.txt"), &outcome.summary)
}
