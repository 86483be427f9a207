use slicegen::geom::Rect;
use slicegen::merge::fewest_rectangles;

fn rect(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
    Rect::new(x0, y0, x1, y1)
}

fn sorted(mut rects: Vec<Rect>) -> Vec<Rect> {
    rects.sort();
    rects
}

// shapes with known answers

#[test]
fn empty_input_gives_nothing() {
    assert!(fewest_rectangles(&[]).is_empty());
}

#[test]
fn overlapping_pieces_of_one_rectangle_give_one() {
    let pieces = [
        rect(0, 0, 700, 800),
        rect(500, 0, 1200, 300),
        rect(500, 200, 1200, 800),
        rect(300, 100, 900, 600),
        rect(1000, 0, 1200, 800),
    ];
    assert_eq!(fewest_rectangles(&pieces), vec![rect(0, 0, 1200, 800)]);
}

#[test]
fn l_shape_gives_two() {
    let pieces = [rect(0, 0, 160, 900), rect(0, 0, 600, 160), rect(100, 0, 400, 160)];
    assert_eq!(fewest_rectangles(&pieces), sorted(vec![rect(0, 0, 160, 900), rect(160, 0, 600, 160)]));
}

#[test]
fn t_shape_gives_two() {
    let pieces = [rect(0, 600, 900, 800), rect(350, 0, 550, 700)];
    assert_eq!(fewest_rectangles(&pieces), sorted(vec![rect(0, 600, 900, 800), rect(350, 0, 550, 600)]));
}

#[test]
fn cross_gives_three() {
    let pieces = [rect(0, 300, 900, 600), rect(300, 0, 600, 900)];
    assert_eq!(fewest_rectangles(&pieces).len(), 3);
}

#[test]
fn u_shape_gives_three() {
    let pieces = [rect(0, 0, 200, 1000), rect(0, 0, 900, 200), rect(700, 0, 900, 1000)];
    assert_eq!(fewest_rectangles(&pieces).len(), 3);
}

#[test]
fn frame_around_a_hole_gives_four() {
    let pieces = [rect(0, 0, 1000, 200), rect(0, 800, 1000, 1000), rect(0, 0, 200, 1000), rect(800, 0, 1000, 1000)];
    assert_eq!(fewest_rectangles(&pieces).len(), 4);
}

#[test]
fn h_shape_splits_at_the_crossbar() {
    let pieces = [rect(0, 0, 200, 1000), rect(800, 0, 1000, 1000), rect(100, 400, 900, 600)];
    let expected = sorted(vec![rect(0, 0, 200, 1000), rect(800, 0, 1000, 1000), rect(200, 400, 800, 600)]);
    assert_eq!(fewest_rectangles(&pieces), expected);
}

#[test]
fn facing_corners_share_one_chord() {
    // A vertical cut from each corner would leave three pieces.
    let pieces = [rect(0, 500, 700, 1000), rect(300, 0, 1000, 500)];
    assert_eq!(fewest_rectangles(&pieces), sorted(pieces.to_vec()));
}

#[test]
fn i_beam_splits_along_both_flanges() {
    // Vertical cuts alone would leave five pieces.
    let pieces = [rect(0, 0, 900, 300), rect(300, 0, 600, 900), rect(0, 600, 900, 900)];
    let expected = sorted(vec![rect(0, 0, 900, 300), rect(300, 300, 600, 600), rect(0, 600, 900, 900)]);
    assert_eq!(fewest_rectangles(&pieces), expected);
}

#[test]
fn rectangles_touching_at_a_corner_stay_two() {
    let pieces = [rect(0, 0, 400, 400), rect(400, 400, 800, 800)];
    assert_eq!(fewest_rectangles(&pieces), sorted(pieces.to_vec()));
}

#[test]
fn disjoint_pieces_stay_apart() {
    let pieces = [
        rect(0, 0, 100, 100),
        rect(300, 0, 400, 500),
        rect(0, 300, 200, 500),
        rect(600, 0, 900, 200),
        rect(600, 0, 700, 600),
    ];
    assert_eq!(fewest_rectangles(&pieces).len(), 5);
}

#[test]
fn duplicates_and_zero_area_inputs_are_ignored() {
    let pieces = [
        rect(0, 0, 500, 300),
        rect(0, 0, 500, 300),
        rect(500, 0, 500, 900),
        rect(0, 300, 900, 300),
        rect(0, 0, 500, 300),
        rect(2000, 2000, 2000, 2500),
    ];
    assert_eq!(fewest_rectangles(&pieces), vec![rect(0, 0, 500, 300)]);
    assert!(fewest_rectangles(&[rect(0, 0, 0, 100), rect(50, 50, 90, 50)]).is_empty());
}

// exhaustive small grids

/// Fewest rectangles for every cell mask of a `columns` by `rows` grid, found by trying every
/// rectangle whose lower left cell is the first cell still left
fn exhaustive_minimum(columns: usize, rows: usize) -> Vec<u32> {
    let count = 1usize << (columns * rows);
    let mut best = vec![0u32; count];
    for mask in 1..count {
        let first = mask.trailing_zeros() as usize;
        let (column, row) = (first % columns, first / columns);
        let mut fewest = u32::MAX;
        for top in row..rows {
            for right in column..columns {
                let block: usize =
                    (row..=top).flat_map(|j| (column..=right).map(move |i| 1usize << (j * columns + i))).sum();
                if mask & block == block {
                    fewest = fewest.min(1 + best[mask & !block]);
                }
            }
        }
        best[mask] = fewest;
    }
    best
}

#[test]
fn matches_exhaustive_minimum_on_small_grids() {
    for (columns, rows) in [(4, 4), (5, 3)] {
        let best = exhaustive_minimum(columns, rows);
        for (mask, &expected) in best.iter().enumerate() {
            let cells: Vec<Rect> = (0..columns * rows)
                .filter(|bit| mask >> bit & 1 == 1)
                .map(|bit| {
                    let (i, j) = ((bit % columns) as i64, (bit / columns) as i64);
                    rect(i * 200, j * 200, i * 200 + 200, j * 200 + 200)
                })
                .collect();
            let out = fewest_rectangles(&cells);
            assert_eq!(out.len() as u32, expected, "mask {mask:#b} on {columns} by {rows}");
            let area: i64 = out.iter().map(|piece| piece.width() * piece.height()).sum();
            assert_eq!(area, cells.len() as i64 * 200 * 200, "mask {mask:#b} on {columns} by {rows}");
        }
    }
}

// random sets

struct Xorshift(u64);

impl Xorshift {
    fn below(&mut self, bound: u64) -> u64 {
        self.0 ^= self.0 << 13;
        self.0 ^= self.0 >> 7;
        self.0 ^= self.0 << 17;
        self.0 % bound
    }
}

const STEP: i64 = 10;
const ORIGIN: i64 = -40;
const SPAN: i64 = 12 * STEP;

/// Coverage count of every 1 nm cell from `ORIGIN` to `ORIGIN + SPAN` on both axes
fn raster(rects: &[Rect]) -> Vec<Vec<u32>> {
    let mut counts = vec![vec![0u32; SPAN as usize]; SPAN as usize];
    for piece in rects {
        for y in piece.y0..piece.y1 {
            for x in piece.x0..piece.x1 {
                counts[(y - ORIGIN) as usize][(x - ORIGIN) as usize] += 1;
            }
        }
    }
    counts
}

/// Pieces of a slab decomposition: runs along each row, with identical neighbouring rows sharing their runs
fn slab_count(covered: &[Vec<bool>]) -> usize {
    let runs = |row: &Vec<bool>| -> Vec<(usize, usize)> {
        let mut found = Vec::new();
        let mut start = None;
        for (x, &inside) in row.iter().chain([&false]).enumerate() {
            match (inside, start) {
                (true, None) => start = Some(x),
                (false, Some(from)) => {
                    found.push((from, x));
                    start = None;
                }
                _ => {}
            }
        }
        found
    };
    let mut count = 0;
    let mut previous: Vec<(usize, usize)> = Vec::new();
    for row in covered {
        let current = runs(row);
        if current != previous {
            count += current.len();
        }
        previous = current;
    }
    count
}

#[test]
fn random_sets_keep_their_union_with_no_overlap() {
    let mut random = Xorshift(0x9e37_79b9_7f4a_7c15);
    for case in 0..400 {
        let pieces: Vec<Rect> = (0..1 + random.below(14))
            .map(|_| {
                let x0 = random.below(12) as i64;
                let y0 = random.below(12) as i64;
                let x1 = (x0 + 1 + random.below(5) as i64).min(12);
                let y1 = (y0 + 1 + random.below(5) as i64).min(12);
                rect(ORIGIN + x0 * STEP, ORIGIN + y0 * STEP, ORIGIN + x1 * STEP, ORIGIN + y1 * STEP)
            })
            .collect();
        let out = fewest_rectangles(&pieces);

        // no overlap
        for (index, first) in out.iter().enumerate() {
            for second in &out[index + 1..] {
                assert!(!first.overlaps(second), "case {case}: {first:?} overlaps {second:?}");
            }
        }

        // same union
        let wanted: Vec<Vec<bool>> =
            raster(&pieces).iter().map(|row| row.iter().map(|&count| count > 0).collect()).collect();
        let got = raster(&out);
        for (wanted_row, got_row) in wanted.iter().zip(&got) {
            for (&inside, &count) in wanted_row.iter().zip(got_row) {
                assert_eq!(count, u32::from(inside), "case {case}: coverage differs from the input union");
            }
        }

        // no worse than slabs
        assert!(
            out.len() <= slab_count(&wanted),
            "case {case}: {} pieces, slabs give {}",
            out.len(),
            slab_count(&wanted)
        );

        // sorted and order free
        assert!(out.windows(2).all(|pair| pair[0] < pair[1]), "case {case}: output not sorted");
        let reversed: Vec<Rect> = pieces.iter().rev().copied().collect();
        assert_eq!(fewest_rectangles(&reversed), out, "case {case}: reversed input changes the output");
        assert_eq!(fewest_rectangles(&pieces), out, "case {case}: second run changes the output");
    }
}
