//! Grid maze router on Metal1 and Metal2
//!
//! Each net is routed as a wire of whole tracks, as many as its current needs on each layer, so a
//! path point covers a square block of grid cells. Cells of two different nets never touch, not
//! even at a corner, which keeps every pair of wires at least one empty track apart.

use std::cmp::Reverse;
use std::collections::{BTreeSet, BinaryHeap};

pub const METAL1: usize = 0;
pub const METAL2: usize = 1;
pub const LAYERS: usize = 2;
pub const OBSTACLE: u32 = u32::MAX;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Cell {
    pub layer: usize,
    pub column: usize,
    pub row: usize,
}

#[derive(Clone, Debug)]
pub struct Terminal {
    pub name: String,
    /// Grid cells wholly inside this terminal's own metal
    pub cells: Vec<Cell>,
    /// Reached by any routed cell on these points (a drop to the bias track); no metal there yet
    pub drops: Vec<Cell>,
    /// Width of the branch that joins this terminal, in tracks on each layer
    pub tracks: [usize; LAYERS],
    /// Vias at each change of layer on that branch
    pub vias: usize,
}

#[derive(Clone, Debug)]
pub struct NetSpec {
    pub id: u32,
    pub name: String,
    /// The first terminal is where routing starts; the others are joined in their order
    pub terminals: Vec<Terminal>,
}

#[derive(Clone, Debug, Default)]
pub struct Route {
    pub cells: BTreeSet<Cell>,
    /// Lower-layer cells that carry a Via1
    pub vias: BTreeSet<(usize, usize)>,
    /// Metal2 cells that drop to the bias track
    pub drops: BTreeSet<(usize, usize)>,
}

pub struct Router {
    pub columns: usize,
    pub rows: usize,
    routed: Vec<Option<u32>>,
    own: Vec<Option<u32>>,
    near: Vec<Vec<u32>>,
    /// Grid points where no Via1 of ours may stand
    no_via: Vec<bool>,
}

fn via_order(side: usize) -> Vec<(i64, i64)> {
    let low = -(((side as i64) - 1) / 2);
    let mut offsets: Vec<(i64, i64)> = (0..side as i64)
        .flat_map(|a| (0..side as i64).map(move |b| (low + a, low + b)))
        .collect();
    offsets.sort_by_key(|&(dx, dy)| (dx * dx + dy * dy, dy, dx));
    offsets
}

pub fn via_side(vias: usize) -> usize {
    let mut side = 1;
    while side * side < vias {
        side += 1;
    }
    side
}

impl Router {
    pub fn new(columns: usize, rows: usize) -> Router {
        let size = LAYERS * columns * rows;
        Router {
            columns,
            rows,
            routed: vec![None; size],
            own: vec![None; size],
            near: vec![Vec::new(); size],
            no_via: vec![false; columns * rows],
        }
    }

    fn index(&self, layer: usize, column: usize, row: usize) -> usize {
        (layer * self.rows + row) * self.columns + column
    }

    /// Marks a cell as wholly inside fixed metal of `net`
    pub fn set_own(&mut self, cell: Cell, net: u32) {
        let index = self.index(cell.layer, cell.column, cell.row);
        self.own[index] = Some(net);
    }

    /// Marks a cell as too close to fixed metal of `net` (OBSTACLE for metal of no net)
    pub fn set_near(&mut self, cell: Cell, net: u32) {
        let index = self.index(cell.layer, cell.column, cell.row);
        if !self.near[index].contains(&net) {
            self.near[index].push(net);
        }
    }

    /// Keeps every change of layer off a grid point, such as one beside a via inside a device
    pub fn forbid_via(&mut self, column: usize, row: usize) {
        self.no_via[row * self.columns + column] = true;
    }

    pub fn routed_net(&self, cell: Cell) -> Option<u32> {
        self.routed[self.index(cell.layer, cell.column, cell.row)]
    }

    pub fn own_net(&self, cell: Cell) -> Option<u32> {
        self.own[self.index(cell.layer, cell.column, cell.row)]
    }

    /// Map of one layer, top row first: net letters for routed cells, capitals for own metal,
    /// '#' for cells near metal of no net, '+' for cells near several nets
    pub fn picture(&self, layer: usize) -> String {
        let letter = |net: u32, base: u8| -> char { (base + (net % 26) as u8) as char };
        let mut text = String::new();
        for row in (0..self.rows).rev() {
            text.push_str(&format!("{row:3} "));
            for column in 0..self.columns {
                let index = self.index(layer, column, row);
                let mark = if let Some(net) = self.routed[index] {
                    letter(net, b'a')
                } else if let Some(net) = self.own[index] {
                    letter(net, b'A')
                } else if self.near[index].contains(&OBSTACLE) {
                    '#'
                } else if self.near[index].len() > 1 {
                    '+'
                } else if self.near[index].len() == 1 {
                    ':'
                } else {
                    '.'
                };
                text.push(mark);
            }
            text.push('\n');
        }
        text
    }

    fn inside(&self, column: i64, row: i64) -> bool {
        column >= 0 && row >= 0 && (column as usize) < self.columns && (row as usize) < self.rows
    }

    /// A cell that a wire of `net` may cover
    pub fn free_for(&self, net: u32, layer: usize, column: i64, row: i64) -> bool {
        if !self.inside(column, row) {
            return false;
        }
        let (column, row) = (column as usize, row as usize);
        let index = self.index(layer, column, row);
        if self.own[index] == Some(net) {
            return true;
        }
        // the outer columns stay empty so that abutted cells keep their spacing
        if column == 0 || column + 1 == self.columns {
            return false;
        }
        if self.own[index].is_some() || self.near[index].iter().any(|&other| other != net) {
            return false;
        }
        for dy in -1..=1i64 {
            for dx in -1..=1i64 {
                let (c, r) = (column as i64 + dx, row as i64 + dy);
                if self.inside(c, r) {
                    if let Some(other) = self.routed[self.index(layer, c as usize, r as usize)] {
                        if other != net {
                            return false;
                        }
                    }
                }
            }
        }
        true
    }

    fn block(tracks: usize, column: usize, row: usize) -> impl Iterator<Item = (i64, i64)> {
        let low = -(((tracks as i64) - 1) / 2);
        (0..tracks as i64).flat_map(move |a| (0..tracks as i64).map(move |b| (column as i64 + low + b, row as i64 + low + a)))
    }

    fn block_free(&self, net: u32, layer: usize, tracks: usize, column: usize, row: usize) -> bool {
        Router::block(tracks, column, row).all(|(c, r)| self.free_for(net, layer, c, r))
    }

    /// A drop to the bias track is a line of vias along the track, centred on the drop point
    fn drop_columns(vias: usize, column: usize) -> impl Iterator<Item = i64> {
        let low = -(((vias as i64) - 1) / 2);
        (0..vias as i64).map(move |offset| column as i64 + low + offset)
    }

    fn drop_fits(&self, net: u32, vias: usize, cell: Cell, is_drop: &[bool]) -> bool {
        is_drop[self.index(cell.layer, cell.column, cell.row)]
            && Router::drop_columns(vias, cell.column).all(|column| {
                self.inside(column, cell.row as i64)
                    && is_drop[self.index(cell.layer, column as usize, cell.row)]
                    && self.free_for(net, cell.layer, column, cell.row as i64)
            })
    }

    fn via_cells(&self, vias: usize, column: usize, row: usize) -> Option<Vec<(usize, usize)>> {
        let side = via_side(vias);
        let mut cells = Vec::new();
        for (dx, dy) in via_order(side).into_iter().take(vias) {
            let (c, r) = (column as i64 + dx, row as i64 + dy);
            if !self.inside(c, r) {
                return None;
            }
            cells.push((c as usize, r as usize));
        }
        Some(cells)
    }

    /// Routes one net, joining all of its terminals, and claims its cells
    pub fn route(&mut self, spec: &NetSpec) -> Result<Route, String> {
        let mut route = Route::default();
        if spec.terminals.len() < 2 {
            return Ok(route);
        }
        for terminal in &spec.terminals {
            if terminal.cells.is_empty() && terminal.drops.is_empty() {
                return Err(format!("net {}: terminal {} has no grid cell to connect to", spec.name, terminal.name));
            }
        }
        if spec.terminals[0].cells.is_empty() {
            return Err(format!("net {}: its first terminal {} has no metal to start from", spec.name, spec.terminals[0].name));
        }
        let mut joined: BTreeSet<Cell> = spec.terminals[0].cells.iter().copied().collect();
        for target in 1..spec.terminals.len() {
            let terminal = &spec.terminals[target];
            let tracks = terminal.tracks.map(|layer_tracks| layer_tracks.max(1));
            self.search(spec, target, &tracks, &joined, &mut route)?;
            joined.extend(terminal.cells.iter().copied());
            joined.extend(route.cells.iter().copied());
            // the next branch must see this one as its own net's metal
            for cell in &route.cells {
                let index = self.index(cell.layer, cell.column, cell.row);
                self.routed[index] = Some(spec.id);
            }
        }
        self.fix_lone_cells(spec, &mut route)?;
        Ok(route)
    }

    /// Metal2 needs 0.144 um2, so a lone Metal2 cell (0.10 um2) grows by one neighbour
    fn fix_lone_cells(&mut self, spec: &NetSpec, route: &mut Route) -> Result<(), String> {
        let lone: Vec<Cell> = route
            .cells
            .iter()
            .copied()
            .filter(|cell| cell.layer == METAL2)
            .filter(|cell| {
                [(1i64, 0i64), (-1, 0), (0, 1), (0, -1)].iter().all(|&(dx, dy)| {
                    let (c, r) = (cell.column as i64 + dx, cell.row as i64 + dy);
                    if !self.inside(c, r) {
                        return true;
                    }
                    let index = self.index(METAL2, c as usize, r as usize);
                    self.routed[index] != Some(spec.id) && self.own[index] != Some(spec.id)
                })
            })
            .collect();
        for cell in lone {
            let grown = [(1i64, 0i64), (-1, 0), (0, 1), (0, -1)].iter().find_map(|&(dx, dy)| {
                let (c, r) = (cell.column as i64 + dx, cell.row as i64 + dy);
                self.free_for(spec.id, METAL2, c, r).then_some(Cell { layer: METAL2, column: c as usize, row: r as usize })
            });
            let Some(extra) = grown else {
                return Err(format!(
                    "net {}: a Metal2 landing at column {} row {} has no room to reach the least Metal2 area",
                    spec.name, cell.column, cell.row
                ));
            };
            let index = self.index(METAL2, extra.column, extra.row);
            self.routed[index] = Some(spec.id);
            route.cells.insert(extra);
        }
        Ok(())
    }

    fn search(
        &self,
        spec: &NetSpec,
        target: usize,
        tracks: &[usize; LAYERS],
        joined: &BTreeSet<Cell>,
        route: &mut Route,
    ) -> Result<(), String> {
        let net = spec.id;
        let vias = spec.terminals[target].vias;
        let states = LAYERS * self.columns * self.rows;
        let mut cost = vec![u64::MAX; states];
        let mut previous: Vec<Option<usize>> = vec![None; states];
        // entered by a via straight onto a target's metal, so it draws no block of its own
        let mut bare = vec![false; states];
        let mut heap = BinaryHeap::new();

        let mut is_target = vec![false; states];
        let mut is_drop = vec![false; states];
        for cell in &spec.terminals[target].cells {
            is_target[self.index(cell.layer, cell.column, cell.row)] = true;
        }
        for cell in &spec.terminals[target].drops {
            is_drop[self.index(cell.layer, cell.column, cell.row)] = true;
        }
        let is_source: BTreeSet<usize> = joined.iter().map(|c| self.index(c.layer, c.column, c.row)).collect();

        for &index in &is_source {
            cost[index] = 0;
            heap.push(Reverse((0u64, index)));
        }

        let decode = |index: usize| -> Cell {
            let column = index % self.columns;
            let row = (index / self.columns) % self.rows;
            let layer = index / (self.columns * self.rows);
            Cell { layer, column, row }
        };

        let mut arrival: Option<usize> = None;
        while let Some(Reverse((here_cost, here))) = heap.pop() {
            if here_cost > cost[here] {
                continue;
            }
            let cell = decode(here);
            let on_source = is_source.contains(&here);

            // a bare state is only ever entered onto the target's metal
            if bare[here] {
                arrival = Some(here);
                break;
            }

            // arrival: the block touches a target's metal, or lands on a drop point
            if !on_source {
                let hit = self.drop_fits(net, vias, cell, &is_drop)
                    || Router::block(tracks[cell.layer], cell.column, cell.row)
                        .any(|(c, r)| self.inside(c, r) && is_target[self.index(cell.layer, c as usize, r as usize)]);
                if hit {
                    arrival = Some(here);
                    break;
                }
            }

            // planar moves
            for (dx, dy) in [(1i64, 0i64), (-1, 0), (0, 1), (0, -1)] {
                let (c, r) = (cell.column as i64 + dx, cell.row as i64 + dy);
                if !self.inside(c, r) {
                    continue;
                }
                let next = self.index(cell.layer, c as usize, r as usize);
                let valid = is_source.contains(&next)
                    || self.block_free(net, cell.layer, tracks[cell.layer], c as usize, r as usize);
                if !valid {
                    continue;
                }
                let preferred = (cell.layer == METAL1) == (dy == 0);
                let step = if preferred { 10 } else { 15 } * tracks[cell.layer] as u64;
                let total = here_cost + step;
                if total < cost[next] {
                    cost[next] = total;
                    previous[next] = Some(here);
                    bare[next] = false;
                    heap.push(Reverse((total, next)));
                }
            }

            // change of layer
            let other = 1 - cell.layer;
            let next = self.index(other, cell.column, cell.row);
            let Some(via_cells) = self.via_cells(vias, cell.column, cell.row) else {
                continue;
            };
            if via_cells.iter().any(|&(c, r)| self.no_via[r * self.columns + c]) {
                continue;
            }
            let lower_ok = |layer: usize, at_source: bool| -> bool {
                if at_source {
                    via_cells.iter().all(|&(c, r)| {
                        let index = self.index(layer, c, r);
                        is_source.contains(&index) || self.own[index] == Some(net)
                    })
                } else {
                    true
                }
            };
            if !lower_ok(cell.layer, on_source) {
                continue;
            }
            // a change of layer widens both wires to the via array where it stands
            let landing = |layer: usize| tracks[layer].max(via_side(vias));
            if !on_source && !self.block_free(net, cell.layer, landing(cell.layer), cell.column, cell.row) {
                continue;
            }
            if is_source.contains(&next) {
                continue;
            }
            let target_metal = via_cells.iter().all(|&(c, r)| is_target[self.index(other, c, r)]);
            if !target_metal && !self.block_free(net, other, landing(other), cell.column, cell.row) {
                continue;
            }
            let total = here_cost + 40;
            if total < cost[next] {
                cost[next] = total;
                previous[next] = Some(here);
                bare[next] = target_metal;
                heap.push(Reverse((total, next)));
            }
        }

        let Some(end) = arrival else {
            return Err(format!("net {}: no path to {}", spec.name, spec.terminals[target].name));
        };

        // walk back, drawing each state's block and each change of layer
        let mut at = end;
        loop {
            let cell = decode(at);
            if !is_source.contains(&at) && !bare[at] {
                for (c, r) in Router::block(tracks[cell.layer], cell.column, cell.row) {
                    let index = self.index(cell.layer, c as usize, r as usize);
                    if self.own[index] != Some(net) {
                        route.cells.insert(Cell { layer: cell.layer, column: c as usize, row: r as usize });
                    }
                }
            }
            if is_drop[at] && at == end {
                for column in Router::drop_columns(vias, cell.column) {
                    let column = column as usize;
                    route.drops.insert((column, cell.row));
                    if self.own[self.index(cell.layer, column, cell.row)] != Some(net) {
                        route.cells.insert(Cell { layer: cell.layer, column, row: cell.row });
                    }
                }
            }
            let Some(before) = previous[at] else { break };
            let prior = decode(before);
            if prior.layer != cell.layer {
                for cell_with_via in self.via_cells(vias, cell.column, cell.row).unwrap_or_default() {
                    route.vias.insert(cell_with_via);
                }
                let side = via_side(vias);
                for (state, layer) in [(at, cell.layer), (before, prior.layer)] {
                    if is_source.contains(&state) || bare[state] {
                        continue;
                    }
                    for (c, r) in Router::block(tracks[layer].max(side), cell.column, cell.row) {
                        let index = self.index(layer, c as usize, r as usize);
                        if self.own[index] != Some(net) {
                            route.cells.insert(Cell { layer, column: c as usize, row: r as usize });
                        }
                    }
                }
            }
            at = before;
        }
        Ok(())
    }
}
