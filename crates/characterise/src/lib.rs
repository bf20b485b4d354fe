pub mod between;
pub mod cell;
pub mod corner;
pub mod datasheet;
pub mod function;
pub mod liberty;
pub mod library;
pub mod netlist;
pub mod spice;
pub mod truth;
pub mod verilog;
pub mod wave;

pub use cell::{characterise, Source};
pub use corner::Corner;
pub use library::{Grid, Library};
