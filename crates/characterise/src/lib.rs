pub mod between;
pub mod cell;
pub mod corner;
pub mod datasheet;
pub mod function;
pub mod history;
pub mod liberty;
pub mod library;
pub mod netlist;
pub mod spice;
pub mod truth;
pub mod verilog;
pub mod wave;

pub use cell::{after_opposite_edges, characterise, Source, Spacing};
pub use history::History;
pub use corner::Corner;
pub use library::{Grid, Library};
