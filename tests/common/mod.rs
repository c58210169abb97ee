#![allow(dead_code)]

use glade::geom::Rect;
use glade::layout::gds::{self, ReadCell};
use glade::pdk::Layer;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

pub fn glade(args: &[&str], cwd: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_glade"))
        .args(args)
        .current_dir(cwd)
        .output()
        .expect("glade runs")
}

pub fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// Every file and folder under `folder`, by relative path, with the bytes
/// of each file; folders map to None.
pub fn snapshot(folder: &Path) -> BTreeMap<PathBuf, Option<Vec<u8>>> {
    let mut entries = BTreeMap::new();
    let mut pending = vec![folder.to_path_buf()];
    while let Some(current) = pending.pop() {
        for entry in std::fs::read_dir(&current).unwrap() {
            let path = entry.unwrap().path();
            let relative = path.strip_prefix(folder).unwrap().to_path_buf();
            if path.is_dir() {
                entries.insert(relative, None);
                pending.push(path);
            } else {
                entries.insert(relative, Some(std::fs::read(&path).unwrap()));
            }
        }
    }
    entries
}

/// The top structure alone, with its own shapes, labels and references.
pub fn read_top(path: &Path, name: &str) -> ReadCell {
    let cells = gds::read(path).expect("gds reads back");
    cells
        .into_iter()
        .find(|c| c.name == name)
        .unwrap_or_else(|| panic!("no cell {name} in {}", path.display()))
}

/// The whole cell: the top structure flattened through every reference.
pub fn read_flat(path: &Path, name: &str) -> ReadCell {
    let cells = gds::read(path).expect("gds reads back");
    gds::flatten(&cells, name).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

pub fn rects(cell: &ReadCell, layer: Layer) -> Vec<Rect> {
    cell.shapes
        .iter()
        .filter(|(l, _)| *l == layer)
        .map(|(_, r)| *r)
        .collect()
}

/// True when the shapes close around the point: a flood fill of the
/// uncovered space from the point never reaches the bounding box.
pub fn encloses(shapes: &[Rect], point: (i64, i64)) -> bool {
    if shapes.is_empty() {
        return false;
    }
    let mut xs: Vec<i64> = shapes
        .iter()
        .flat_map(|r| [r.x0.value(), r.x1.value()])
        .collect();
    let mut ys: Vec<i64> = shapes
        .iter()
        .flat_map(|r| [r.y0.value(), r.y1.value()])
        .collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    let (columns, rows) = (xs.len() - 1, ys.len() - 1);
    let covered = |i: usize, j: usize| {
        let (cx, cy) = (xs[i] + xs[i + 1], ys[j] + ys[j + 1]);
        shapes.iter().any(|r| {
            2 * r.x0.value() < cx
                && cx < 2 * r.x1.value()
                && 2 * r.y0.value() < cy
                && cy < 2 * r.y1.value()
        })
    };
    let find = |values: &[i64], v: i64| values.windows(2).position(|w| w[0] <= v && v < w[1]);
    let (Some(start_i), Some(start_j)) = (find(&xs, point.0), find(&ys, point.1)) else {
        return false;
    };
    if covered(start_i, start_j) {
        return false;
    }
    let mut seen = vec![vec![false; rows]; columns];
    let mut stack = vec![(start_i, start_j)];
    seen[start_i][start_j] = true;
    while let Some((i, j)) = stack.pop() {
        if i == 0 || j == 0 || i == columns - 1 || j == rows - 1 {
            return false;
        }
        for (ni, nj) in [(i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)] {
            if !seen[ni][nj] && !covered(ni, nj) {
                seen[ni][nj] = true;
                stack.push((ni, nj));
            }
        }
    }
    true
}

pub fn touches(a: &Rect, b: &Rect) -> bool {
    a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1
}

/// Shapes of one layer joined into connected groups.
pub fn groups(shapes: &[Rect]) -> Vec<Vec<Rect>> {
    let mut groups: Vec<Vec<Rect>> = Vec::new();
    for shape in shapes {
        let (joined, apart): (Vec<Vec<Rect>>, Vec<Vec<Rect>>) = groups
            .into_iter()
            .partition(|g| g.iter().any(|r| touches(r, shape)));
        let mut merged: Vec<Rect> = joined.into_iter().flatten().collect();
        merged.push(*shape);
        groups = apart;
        groups.push(merged);
    }
    groups
}
