//! Fewest rectangles that cover the union of a set of rectangles

use crate::geom::Rect;
use std::collections::VecDeque;

const FILLED: u8 = 1;
const HORIZONTAL_WALL: u8 = 2;
const VERTICAL_WALL: u8 = 4;
const VISITED: u8 = 8;

const EAST: (isize, isize) = (1, 0);
const WEST: (isize, isize) = (-1, 0);

/// The union of `rects` as the fewest non-overlapping rectangles, sorted.
///
/// Inputs may overlap, touch or repeat; zero-area ones are dropped. Every face
/// left after the cuts is a rectangle by construction, and the function panics
/// if one is not, since that can only be a fault in this module.
pub fn fewest_rectangles(rects: &[Rect]) -> Vec<Rect> {
    let solid: Vec<Rect> = rects.iter().copied().filter(|rect| rect.x0 < rect.x1 && rect.y0 < rect.y1).collect();
    if solid.is_empty() {
        return Vec::new();
    }

    let mut grid = Grid::new(&solid);
    let corners = grid.concave_corners();

    // good chords
    let mut horizontal = Vec::new();
    let mut vertical = Vec::new();
    for corner in &corners {
        let (gx, gy) = (corner.gx, corner.gy);
        let (end_x, _) = grid.walk((gx, gy), (corner.across, 0));
        if grid.is_concave(end_x, gy) {
            horizontal.push(Chord { line: gy, low: gx.min(end_x), high: gx.max(end_x) });
        }
        let (_, end_y) = grid.walk((gx, gy), (0, corner.upward));
        if grid.is_concave(gx, end_y) {
            vertical.push(Chord { line: gx, low: gy.min(end_y), high: gy.max(end_y) });
        }
    }
    for chords in [&mut horizontal, &mut vertical] {
        chords.sort();
        chords.dedup();
    }

    // largest set of disjoint chords
    let adjacency: Vec<Vec<usize>> = horizontal
        .iter()
        .map(|across| {
            (0..vertical.len())
                .filter(|&index| {
                    let upright = &vertical[index];
                    (across.low..=across.high).contains(&upright.line)
                        && (upright.low..=upright.high).contains(&across.line)
                })
                .collect()
        })
        .collect();
    let (keep_horizontal, keep_vertical) = independent_set(&adjacency, vertical.len());

    for (chord, keep) in horizontal.iter().zip(&keep_horizontal) {
        if *keep {
            for gx in chord.low..chord.high {
                grid.set(gx, chord.line, HORIZONTAL_WALL);
            }
        }
    }
    for (chord, keep) in vertical.iter().zip(&keep_vertical) {
        if *keep {
            for gy in chord.low..chord.high {
                grid.set(chord.line, gy, VERTICAL_WALL);
            }
        }
    }

    // remaining corners
    // A wall touching a corner can only leave it along an interior direction,
    // so testing those two directions covers chord ends and earlier cuts alike.
    for corner in &corners {
        let start = (corner.gx, corner.gy);
        let down_or_up = (0, corner.upward);
        if grid.wall(start, (corner.across, 0)) || grid.wall(start, down_or_up) {
            continue;
        }
        let mut point = start;
        loop {
            grid.set_wall(point, down_or_up);
            point = (point.0, point.1 + corner.upward);
            if grid.wall(point, EAST) || grid.wall(point, WEST) || grid.wall(point, down_or_up) {
                break;
            }
            if !grid.interior(point, down_or_up) {
                break;
            }
        }
    }

    let mut out = grid.faces();
    out.sort();
    out
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
struct Chord {
    line: isize,
    low: isize,
    high: isize,
}

struct Corner {
    gx: isize,
    gy: isize,
    across: isize,
    upward: isize,
}

/// Cell (i, j) and the wall segments leaving grid point (i, j) east and north
/// share one flag byte at index (i, j).
struct Grid {
    xs: Vec<i64>,
    ys: Vec<i64>,
    columns: isize,
    rows: isize,
    flags: Vec<u8>,
}

impl Grid {
    fn new(rects: &[Rect]) -> Grid {
        let mut xs: Vec<i64> = rects.iter().flat_map(|rect| [rect.x0, rect.x1]).collect();
        let mut ys: Vec<i64> = rects.iter().flat_map(|rect| [rect.y0, rect.y1]).collect();
        for values in [&mut xs, &mut ys] {
            values.sort_unstable();
            values.dedup();
        }
        let columns = xs.len() - 1;
        let rows = ys.len() - 1;
        let mut grid =
            Grid { columns: columns as isize, rows: rows as isize, flags: vec![0; (columns + 1) * (rows + 1)], xs, ys };

        // fill row by row
        let index = |values: &[i64], value: i64| values.binary_search(&value).expect("coordinate was collected");
        let spans: Vec<[usize; 4]> = rects
            .iter()
            .map(|rect| {
                [index(&grid.xs, rect.x0), index(&grid.xs, rect.x1), index(&grid.ys, rect.y0), index(&grid.ys, rect.y1)]
            })
            .collect();
        let mut starting: Vec<Vec<usize>> = vec![Vec::new(); rows];
        for (number, span) in spans.iter().enumerate() {
            starting[span[2]].push(number);
        }
        let mut active: Vec<usize> = Vec::new();
        let mut depth = vec![0i32; columns + 1];
        for (row, starts) in starting.iter().enumerate() {
            active.extend(starts);
            active.retain(|&number| spans[number][3] > row);
            depth.iter_mut().for_each(|value| *value = 0);
            for &number in &active {
                depth[spans[number][0]] += 1;
                depth[spans[number][1]] -= 1;
            }
            let mut running = 0;
            for (column, change) in depth[..columns].iter().enumerate() {
                running += change;
                if running > 0 {
                    grid.set(column as isize, row as isize, FILLED);
                }
            }
        }
        grid
    }

    fn index(&self, gx: isize, gy: isize) -> usize {
        (gy * (self.columns + 1) + gx) as usize
    }

    fn has(&self, gx: isize, gy: isize, flag: u8) -> bool {
        (0..=self.columns).contains(&gx) && (0..=self.rows).contains(&gy) && self.flags[self.index(gx, gy)] & flag != 0
    }

    fn set(&mut self, gx: isize, gy: isize, flag: u8) {
        let index = self.index(gx, gy);
        self.flags[index] |= flag;
    }

    fn filled(&self, column: isize, row: isize) -> bool {
        column < self.columns && row < self.rows && self.has(column, row, FILLED)
    }

    fn surrounding(&self, gx: isize, gy: isize) -> [bool; 4] {
        [self.filled(gx - 1, gy - 1), self.filled(gx, gy - 1), self.filled(gx - 1, gy), self.filled(gx, gy)]
    }

    fn is_concave(&self, gx: isize, gy: isize) -> bool {
        self.surrounding(gx, gy).iter().filter(|&&filled| filled).count() == 3
    }

    fn concave_corners(&self) -> Vec<Corner> {
        let mut corners = Vec::new();
        for gx in 0..=self.columns {
            for gy in 0..=self.rows {
                if !self.is_concave(gx, gy) {
                    continue;
                }
                let [_, south_east, north_west, north_east] = self.surrounding(gx, gy);
                let across = if south_east && north_east { 1 } else { -1 };
                let upward = if north_west && north_east { 1 } else { -1 };
                corners.push(Corner { gx, gy, across, upward });
            }
        }
        corners
    }

    /// Cell pair on either side of the segment leaving `point` along `direction`
    fn beside(point: (isize, isize), direction: (isize, isize)) -> [(isize, isize); 2] {
        let (gx, gy) = point;
        match direction {
            (dx, 0) => {
                let column = gx + dx.min(0);
                [(column, gy - 1), (column, gy)]
            }
            (_, dy) => {
                let row = gy + dy.min(0);
                [(gx - 1, row), (gx, row)]
            }
        }
    }

    fn interior(&self, point: (isize, isize), direction: (isize, isize)) -> bool {
        Grid::beside(point, direction).iter().all(|&(column, row)| self.filled(column, row))
    }

    fn segment(point: (isize, isize), direction: (isize, isize)) -> (isize, isize, u8) {
        match direction {
            (dx, 0) => (point.0 + dx.min(0), point.1, HORIZONTAL_WALL),
            (_, dy) => (point.0, point.1 + dy.min(0), VERTICAL_WALL),
        }
    }

    fn wall(&self, point: (isize, isize), direction: (isize, isize)) -> bool {
        let (gx, gy, flag) = Grid::segment(point, direction);
        self.has(gx, gy, flag)
    }

    fn set_wall(&mut self, point: (isize, isize), direction: (isize, isize)) {
        let (gx, gy, flag) = Grid::segment(point, direction);
        self.set(gx, gy, flag);
    }

    /// Last point reached over interior segments.
    ///
    /// Arriving at a concave corner means the next segment borders its missing
    /// cell, so the walk never runs through one.
    fn walk(&self, start: (isize, isize), direction: (isize, isize)) -> (isize, isize) {
        let mut point = start;
        while self.interior(point, direction) {
            point = (point.0 + direction.0, point.1 + direction.1);
        }
        point
    }

    fn faces(&mut self) -> Vec<Rect> {
        let mut out = Vec::new();
        let mut stack = Vec::new();
        for row in 0..self.rows {
            for column in 0..self.columns {
                if !self.filled(column, row) || self.has(column, row, VISITED) {
                    continue;
                }
                self.set(column, row, VISITED);
                stack.push((column, row));
                let (mut low, mut high, mut cells) = ((column, row), (column, row), 0isize);
                while let Some((i, j)) = stack.pop() {
                    cells += 1;
                    low = (low.0.min(i), low.1.min(j));
                    high = (high.0.max(i), high.1.max(j));
                    let neighbours = [
                        ((i + 1, j), self.has(i + 1, j, VERTICAL_WALL)),
                        ((i - 1, j), self.has(i, j, VERTICAL_WALL)),
                        ((i, j + 1), self.has(i, j + 1, HORIZONTAL_WALL)),
                        ((i, j - 1), self.has(i, j, HORIZONTAL_WALL)),
                    ];
                    for ((next_i, next_j), walled) in neighbours {
                        if !walled && self.filled(next_i, next_j) && !self.has(next_i, next_j, VISITED) {
                            self.set(next_i, next_j, VISITED);
                            stack.push((next_i, next_j));
                        }
                    }
                }
                let rect = Rect {
                    x0: self.xs[low.0 as usize],
                    y0: self.ys[low.1 as usize],
                    x1: self.xs[high.0 as usize + 1],
                    y1: self.ys[high.1 as usize + 1],
                };
                assert_eq!(
                    cells,
                    (high.0 - low.0 + 1) * (high.1 - low.1 + 1),
                    "merge face with bounding box {rect:?} is not a rectangle"
                );
                out.push(rect);
            }
        }
        out
    }
}

/// Maximum independent set of a bipartite graph, from a maximum matching by König's theorem
fn independent_set(adjacency: &[Vec<usize>], right_count: usize) -> (Vec<bool>, Vec<bool>) {
    let left_count = adjacency.len();
    let mut left_mate: Vec<Option<usize>> = vec![None; left_count];
    let mut right_mate: Vec<Option<usize>> = vec![None; right_count];

    // augmenting paths
    // Breadth-first search keeps the call stack flat however many chords a layer has.
    for root in 0..left_count {
        let mut parent: Vec<Option<usize>> = vec![None; right_count];
        let mut queue = VecDeque::from([root]);
        let mut free = None;
        'search: while let Some(left) = queue.pop_front() {
            for &right in &adjacency[left] {
                if parent[right].is_some() {
                    continue;
                }
                parent[right] = Some(left);
                match right_mate[right] {
                    None => {
                        free = Some(right);
                        break 'search;
                    }
                    Some(next) => queue.push_back(next),
                }
            }
        }
        let mut right = match free {
            Some(right) => right,
            None => continue,
        };
        loop {
            let left = parent[right].expect("path reaches back to its root");
            let previous = left_mate[left].replace(right);
            right_mate[right] = Some(left);
            match previous {
                Some(earlier) => right = earlier,
                None => break,
            }
        }
    }

    // alternating reach from free left vertices
    let mut left_reached = vec![false; left_count];
    let mut right_reached = vec![false; right_count];
    let mut queue: VecDeque<usize> = (0..left_count).filter(|&left| left_mate[left].is_none()).collect();
    for &left in &queue {
        left_reached[left] = true;
    }
    while let Some(left) = queue.pop_front() {
        for &right in &adjacency[left] {
            if right_reached[right] {
                continue;
            }
            right_reached[right] = true;
            let mate = right_mate[right].expect("matching is maximum");
            if !left_reached[mate] {
                left_reached[mate] = true;
                queue.push_back(mate);
            }
        }
    }

    let keep_right = right_reached.iter().map(|&reached| !reached).collect();
    (left_reached, keep_right)
}
