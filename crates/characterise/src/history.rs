use std::fmt::Write;

use crate::between::{FLOOR_NS, SHARE};
use crate::wave::Edge;

/// Delay and output slew of one arc, side state and grid point, from the operating point and after the
/// opposite edge of the same input.
#[derive(Debug, Clone, PartialEq)]
pub struct History {
    pub cell: String,
    pub input: String,
    pub when: String,
    pub output_edge: Edge,
    pub slew: f64,
    pub load: f64,
    pub spacing: f64,
    pub settled_delay: f64,
    pub after_delay: f64,
    pub settled_transition: f64,
    pub after_transition: f64,
}

impl History {
    /// How much longer the delay is after the opposite edge, as a share of the delay from the operating point.
    pub fn excess(&self) -> f64 {
        (self.after_delay - self.settled_delay) / self.settled_delay
    }

    /// The delay after the opposite edge is longer than the table by more than the tables are held to.
    pub fn beyond(&self) -> bool {
        self.after_delay - self.settled_delay > (SHARE * self.settled_delay).max(FLOOR_NS)
    }
}

/// The row whose delay grows most after the opposite edge; the first of equals.
pub fn worst<'a>(rows: impl IntoIterator<Item = &'a History>) -> Option<&'a History> {
    rows.into_iter().fold(None, |known: Option<&History>, row| match known {
        Some(known) if known.excess() >= row.excess() => Some(known),
        _ => Some(row),
    })
}

pub const CSV_HEADER: &str = "cell,input,when,output_edge,slew_ns,load_pf,spacing_ns,settled_delay_ns,after_delay_ns,excess_pct,settled_transition_ns,after_transition_ns,beyond";

pub fn csv_line(row: &History) -> String {
    let mut line = String::new();
    let _ = write!(
        line,
        "{},{},{},{},{:.6},{:.6},{:.4},{:.6},{:.6},{:.3},{:.6},{:.6},{}",
        row.cell,
        row.input,
        row.when,
        row.output_edge,
        row.slew,
        row.load,
        row.spacing,
        row.settled_delay,
        row.after_delay,
        100.0 * row.excess(),
        row.settled_transition,
        row.after_transition,
        row.beyond()
    );
    line
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(settled: f64, after: f64) -> History {
        History {
            cell: "lr_sc__staoi21_1".into(),
            input: "A1".into(),
            when: "A2&!B".into(),
            output_edge: Edge::Rise,
            slew: 0.08,
            load: 0.004,
            spacing: 5.6,
            settled_delay: settled,
            after_delay: after,
            settled_transition: 1.0,
            after_transition: 1.0,
        }
    }

    #[test]
    fn excess_is_a_share_of_the_settled_delay() {
        // 1.464 ns after the opposite edge against 1.391 ns from rest is 5.25% longer
        assert!((row(1.391, 1.464).excess() - 0.05248).abs() < 1e-4);
        assert!(row(0.111, 0.101).excess() < 0.0);
    }

    #[test]
    fn worst_is_the_largest_excess_in_either_order() {
        let (small, large) = (row(1.0, 1.02), row(0.1, 0.108));
        assert_eq!(worst([&small, &large]), Some(&large));
        assert_eq!(worst([&large, &small]), Some(&large));
        assert_eq!(worst([]), None);
    }

    #[test]
    fn beyond_just_past_five_percent_and_two_picoseconds() {
        // 5% of 1 ns is 50 ps, and below 40 ps the 2 ps floor governs
        assert!(!row(1.0, 1.0499).beyond());
        assert!(row(1.0, 1.0501).beyond());
        assert!(!row(0.02, 0.0219).beyond());
        assert!(row(0.02, 0.0221).beyond());
    }

    #[test]
    fn csv_line_has_a_field_for_each_heading() {
        let line = csv_line(&row(1.391, 1.464));
        assert_eq!(line.split(',').count(), CSV_HEADER.split(',').count());
        assert!(line.starts_with("lr_sc__staoi21_1,A1,") && line.contains(",5.248,"), "{line}");
    }
}
