//! Shapes of one finished cell, in nanometres, ready for the GDS and LEF writers.

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

/// A drawn shape on a kit layer given by its layer-table name, such as "Metal1.drawing".
#[derive(Clone, Debug)]
pub struct Shape {
    pub layer: String,
    pub rect: Rect,
    /// net of conducting shapes, empty for implants, wells and the boundary
    pub net: String,
}

#[derive(Clone, Debug)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub usage: Use,
    /// metal shapes of the pin, on "Metal1" (the LEF layer name)
    pub rects: Vec<Rect>,
    /// the point where the GDS text label is placed, on Metal1.text
    pub label: (i64, i64),
    /// gate area in um2 for inputs, diffusion area in um2 for outputs
    pub antenna_gate_um2: Option<f64>,
    pub antenna_diff_um2: Option<f64>,
}

#[derive(Clone, Debug)]
pub struct Drawn {
    pub name: String,
    /// cell size: width is a whole number of sites, height the row height
    pub width: i64,
    pub height: i64,
    pub site: String,
    pub shapes: Vec<Shape>,
    /// pins in the cell's pin order, rails included
    pub pins: Vec<Pin>,
}
