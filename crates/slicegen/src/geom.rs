//! Rectangles and the four placements a device may take, in nanometres

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect { x0: xa.min(xb), y0: ya.min(yb), x1: xa.max(xb), y1: ya.max(yb) }
    }

    pub fn centred(x: i64, y: i64, half_width: i64, half_height: i64) -> Rect {
        Rect::new(x - half_width, y - half_height, x + half_width, y + half_height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    /// Shares area, not just an edge
    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn grown(&self, by: i64) -> Rect {
        Rect { x0: self.x0 - by, y0: self.y0 - by, x1: self.x1 + by, y1: self.y1 + by }
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect {
            x0: self.x0.min(other.x0),
            y0: self.y0.min(other.y0),
            x1: self.x1.max(other.x1),
            y1: self.y1.max(other.y1),
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Orient {
    R0,
    /// mirrored about the x axis (y becomes -y)
    MX,
    /// mirrored about the y axis (x becomes -x)
    MY,
    R180,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Placement {
    pub orient: Orient,
    pub x: i64,
    pub y: i64,
}

impl Placement {
    pub fn point(&self, x: i64, y: i64) -> (i64, i64) {
        let (px, py) = match self.orient {
            Orient::R0 => (x, y),
            Orient::MX => (x, -y),
            Orient::MY => (-x, y),
            Orient::R180 => (-x, -y),
        };
        (px + self.x, py + self.y)
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (xa, ya) = self.point(rect.x0, rect.y0);
        let (xb, yb) = self.point(rect.x1, rect.y1);
        Rect::new(xa, ya, xb, yb)
    }
}

/// Two rectangles that overlap or come nearer than `space`, corner to corner included
pub fn too_close(a: &Rect, b: &Rect, space: i64) -> bool {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    dx * dx + dy * dy < space * space
}
