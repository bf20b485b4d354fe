//! Layout geometry of the lucidrows kit: kit layers, integer-nanometre shapes, cells, and the GDS and LEF writers and readers.

pub mod cell;
pub mod gds;
pub mod gds_read;
pub mod layer;
pub mod lef;
pub mod lef_read;
pub mod shape;
pub mod template;

pub use cell::{Cell, Label};
pub use layer::Layer;
pub use shape::{Nm, Point, Polygon, Rect, Shape, Transform};
pub use template::Template;
