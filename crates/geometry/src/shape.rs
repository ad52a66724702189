/// Axis-aligned rectangle in integer nanometres.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub left: i64,
    pub bottom: i64,
    pub right: i64,
    pub top: i64,
}

impl Rect {
    pub fn new(left: i64, bottom: i64, right: i64, top: i64) -> Self {
        assert!(left < right && bottom < top, "empty rectangle {left} {bottom} {right} {top}");
        Rect { left, bottom, right, top }
    }

    pub fn centred(x: i64, y: i64, width: i64, height: i64) -> Self {
        Rect::new(x - width / 2, y - height / 2, x - width / 2 + width, y - height / 2 + height)
    }

    pub fn width(&self) -> i64 {
        self.right - self.left
    }

    pub fn height(&self) -> i64 {
        self.top - self.bottom
    }

    pub fn centre_x(&self) -> i64 {
        (self.left + self.right) / 2
    }

    pub fn centre_y(&self) -> i64 {
        (self.bottom + self.top) / 2
    }

    pub fn grow(&self, x: i64, y: i64) -> Rect {
        Rect::new(self.left - x, self.bottom - y, self.right + x, self.top + y)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.left.min(other.left),
            self.bottom.min(other.bottom),
            self.right.max(other.right),
            self.top.max(other.top),
        )
    }

    pub fn intersection(&self, other: &Rect) -> Option<Rect> {
        let left = self.left.max(other.left);
        let bottom = self.bottom.max(other.bottom);
        let right = self.right.min(other.right);
        let top = self.top.min(other.top);
        (left < right && bottom < top).then(|| Rect::new(left, bottom, right, top))
    }
}

/// Cuts of `size` at `spacing` that fit in `[low, high]`, centred, as their low edges.
pub fn cut_positions(low: i64, high: i64, size: i64, spacing: i64, grid: i64) -> Vec<i64> {
    let span = high - low;
    if span < size {
        return Vec::new();
    }
    let count = (span + spacing) / (size + spacing);
    let used = count * size + (count - 1) * spacing;
    let start = snap_down(low + (span - used) / 2, grid);
    (0..count).map(|index| start + index * (size + spacing)).collect()
}

pub fn snap_down(value: i64, grid: i64) -> i64 {
    value.div_euclid(grid) * grid
}

pub fn snap_up(value: i64, grid: i64) -> i64 {
    -(-value).div_euclid(grid) * grid
}
