use crate::layer::Layer;
use crate::shape::{Nm, Point, Rect, Shape};

/// A text label that names the net of the shape under it.
#[derive(Clone, Debug, PartialEq, Eq, Hash)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub at: Point,
}

/// One flat cell: its boundary, drawn shapes and labels.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Cell {
    pub name: String,
    pub boundary: Rect,
    pub shapes: Vec<(Layer, Shape)>,
    pub labels: Vec<Label>,
}

impl Cell {
    pub fn new(name: impl Into<String>, width: Nm, height: Nm) -> Self {
        Cell { name: name.into(), boundary: Rect::new(0, 0, width, height), shapes: Vec::new(), labels: Vec::new() }
    }

    pub fn width(&self) -> Nm {
        self.boundary.width()
    }

    pub fn height(&self) -> Nm {
        self.boundary.height()
    }

    pub fn rect(&mut self, layer: Layer, rect: Rect) -> &mut Self {
        self.shapes.push((layer, Shape::Rect(rect)));
        self
    }

    pub fn shape(&mut self, layer: Layer, shape: Shape) -> &mut Self {
        self.shapes.push((layer, shape));
        self
    }

    pub fn label(&mut self, layer: Layer, text: impl Into<String>, at: Point) -> &mut Self {
        self.labels.push(Label { text: text.into(), layer, at });
        self
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Shape> + '_ {
        self.shapes.iter().filter(move |(on, _)| *on == layer).map(|(_, shape)| shape)
    }

    /// Every rectangle on a layer, with polygons split into slabs.
    pub fn rects_on(&self, layer: Layer) -> Vec<Rect> {
        self.on(layer).flat_map(Shape::rects).collect()
    }

    pub fn area_um2(&self) -> f64 {
        self.boundary.area() as f64 * 1e-6
    }
}
