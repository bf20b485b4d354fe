//! The kit's checks of a standard-cell library, with a JSON verdict for each cell and check and a text summary.

pub mod grid;
pub mod library;
pub mod mag_read;
pub mod manifest;
pub mod signoff;
pub mod verdict;
pub mod views;
pub mod wells;

use std::path::Path;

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
}

type Check = fn(&Context, &CellViews) -> Verdict;

/// Checks that run, in the order of the summary.
pub const CHECKS: &[(&str, Check)] = &[
    ("views", views::present),
    ("grid.vertices", grid::vertices),
    ("grid.width", grid::width),
    ("grid.pins", grid::pins),
    ("wells.edges", wells::edges),
];

/// Checks of the plan that are not written yet.
pub const NOT_BUILT: &[&str] = &["pins.access", "wells.taps", "abutment.continuity"];

/// Checks that `signoff run` makes for our own library: our name and its check's.
pub const FROM_SIGNOFF: &[(&str, &str)] = &[("lef.gds", "lef"), ("abutment.drc", "abutment")];

pub struct Outcome {
    pub verdicts: Vec<Verdict>,
    pub summary: String,
}

impl Outcome {
    pub fn failed(&self) -> usize {
        self.verdicts.iter().filter(|verdict| verdict.status == Status::Fail).count()
    }
}

pub fn context(manifest: &Manifest) -> Context {
    Context {
        library: manifest.name.clone(),
        template: Template::load(&manifest.template).map_err(|error| error.to_string()),
        technology: Technology::load(&manifest.technology_lef),
        mag_tech: manifest.views.mag_tech.clone(),
        mag_lambda_nm: manifest.views.mag_lambda_nm,
    }
}

/// Runs every check on every cell of the manifest.
pub fn run(manifest: &Manifest) -> Outcome {
    let context = context(manifest);
    let cells = library::load(manifest);
    let report = Report::load(manifest.signoff_report.as_deref());
    let views: Vec<String> = manifest
        .cells
        .iter()
        .flat_map(|cell| [&manifest.views.gds, &manifest.views.lef].map(|pattern| manifest::view_file(pattern, &cell.name).display().to_string()))
        .collect();
    let fresh = report.fresh(&views);
    let mut verdicts = Vec::new();
    for cell in &cells {
        for (_, check) in CHECKS {
            verdicts.push(check(&context, cell));
        }
        for name in NOT_BUILT {
            verdicts.push(Verdict::new(&context.library, &cell.entry.name, name).not_run("not built yet"));
        }
        for (name, signoff_check) in FROM_SIGNOFF {
            verdicts.push(signoff::taken(&context, &report, &fresh, &cell.entry.name, signoff_check, name));
        }
    }
    let summary = summary(manifest, &context, &report, &verdicts);
    Outcome { verdicts, summary }
}

fn counts<'a>(verdicts: &'a [Verdict], check: &'a str) -> impl Iterator<Item = &'a Verdict> + 'a {
    verdicts.iter().filter(move |verdict| verdict.check == check)
}

/// The text summary: counts of every check that ran, its failures, then every check that did not run and why.
pub fn summary(manifest: &Manifest, context: &Context, report: &Report, verdicts: &[Verdict]) -> String {
    let mut text = format!("lucidrows check of {} ({}), {} cells\n", manifest.name, manifest.path, manifest.cells.len());
    text += &format!("template: {}\n", manifest.template.display());
    match &context.technology {
        Ok(technology) => text += &format!("technology LEF: {}\n", technology.readers()),
        Err(error) => text += &format!("technology LEF: {error}\n"),
    }
    text += &format!("sign-off report: {}\n\n", report.describe());

    let names: Vec<&str> = CHECKS.iter().map(|(name, _)| *name).chain(FROM_SIGNOFF.iter().map(|(name, _)| *name)).chain(NOT_BUILT.iter().copied()).collect();
    text += &format!("{:<24}{:>6}{:>6}  {}\n", "check", "pass", "fail", "source");
    let mut idle = Vec::new();
    for name in &names {
        let all: Vec<&Verdict> = counts(verdicts, name).collect();
        let ran: Vec<&&Verdict> = all.iter().filter(|verdict| verdict.status != Status::NotRun).collect();
        if ran.is_empty() {
            idle.push(*name);
            continue;
        }
        let pass = ran.iter().filter(|verdict| verdict.status == Status::Pass).count();
        let source = if ran[0].source == "signoff" { "taken from signoff run" } else { "lucidrows" };
        text += &format!("{:<24}{:>6}{:>6}  {}\n", name, pass, ran.len() - pass, source);
    }

    let failures: Vec<&Verdict> = verdicts.iter().filter(|verdict| verdict.status == Status::Fail).collect();
    if !failures.is_empty() {
        text += "\nFailures\n";
        for verdict in &failures {
            text += &verdict.line();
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
    let not_run = verdicts.len() - pass - failures.len();
    text += &format!("\n{}: {} verdicts, {pass} pass, {} fail, {not_run} not run\n", manifest.name, verdicts.len(), failures.len());
    text
}

/// Writes verdicts.json and summary.txt into the folder.
pub fn write(outcome: &Outcome, folder: &Path) -> std::io::Result<()> {
    std::fs::create_dir_all(folder)?;
    let json = serde_json::to_string_pretty(&outcome.verdicts).map_err(std::io::Error::other)?;
    std::fs::write(folder.join("verdicts.json"), json + "\n")?;
    std::fs::write(folder.join("summary.txt"), &outcome.summary)
}
