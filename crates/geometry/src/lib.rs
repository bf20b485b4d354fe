//! Layout geometry of the lucidrows kit: kit layers, integer-nanometre shapes and regions, cells, the GDS and LEF readers, and the GDS, LEF and Magic writers.

pub mod cell;
pub mod gds;
pub mod gds_read;
pub mod layer;
pub mod lef;
pub mod lef_read;
pub mod mag;
mod quiet;
pub mod region;
pub mod shape;
pub mod template;

pub use cell::{Cell, Label};
pub use layer::Layer;
pub use region::Region;
pub use shape::{Nm, Point, Polygon, Rect, Shape, Transform};
pub use template::Template;
