//! Layout geometry of the lucidrows kit: kit layers, integer-nanometre shapes and regions, cells, and the GDS, LEF and Magic writers.

pub mod cell;
pub mod gds;
pub mod layer;
pub mod lef;
pub mod mag;
pub mod region;
pub mod shape;
pub mod template;

pub use cell::{Cell, Label};
pub use layer::Layer;
pub use region::Region;
pub use shape::{Nm, Point, Polygon, Rect, Shape, Transform};
pub use template::Template;
