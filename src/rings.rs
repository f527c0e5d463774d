use std::collections::{BTreeMap, VecDeque};
use std::path::Path;

use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct};

use crate::geometry::{format_um, Nm, Rect};
use crate::tech::Layer;

// every point of a ring lies within this square distance of a licon and of an mcon cut
pub const CONTACT_REACH: Nm = 500;

// a flattened cell past this count is refused rather than left to run on
pub const SHAPE_LIMIT: usize = 2_000_000;

pub const CHECKED: [Layer; 11] = [
    Layer::Nwell,
    Layer::Diff,
    Layer::Tap,
    Layer::Psdm,
    Layer::Nsdm,
    Layer::Licon,
    Layer::Li,
    Layer::Mcon,
    Layer::Met1,
    Layer::PolyRes,
    Layer::Capm,
];

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Shapes {
    pub rects: BTreeMap<Layer, Vec<Rect>>,
}

impl Shapes {
    pub fn add(&mut self, layer: Layer, rect: Rect) {
        if rect.width() > 0 && rect.height() > 0 {
            self.rects.entry(layer).or_default().push(rect);
        }
    }

    pub fn count(&self) -> usize {
        self.rects.values().map(Vec::len).sum()
    }

    pub fn on(&self, layer: Layer) -> &[Rect] {
        self.rects.get(&layer).map(Vec::as_slice).unwrap_or(&[])
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Report {
    pub cell: String,
    pub faults: Vec<String>,
    pub ptap_rings: usize,
    pub ntap_rings: usize,
    pub diffusions: usize,
    pub wells: usize,
    pub bodies: usize,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.faults.is_empty()
    }

    pub fn last_line(&self) -> String {
        if !self.passed() {
            let count = self.faults.len();
            let noun = if count == 1 { "fault" } else { "faults" };
            return format!("{}: fail ({count} {noun})", self.cell);
        }
        if self.diffusions + self.bodies == 0 && self.ptap_rings + self.ntap_rings == 0 {
            return format!(
                "{}: pass (no diffusion, no resistor or capacitor body and no tap, so nothing needs a ring)",
                self.cell
            );
        }
        let bodies = if self.bodies == 0 {
            String::new()
        } else {
            format!(
                ", {} resistor or capacitor {}",
                self.bodies,
                plural(self.bodies, "body", "bodies")
            )
        };
        format!(
            "{}: pass ({} p-tap {}, {} n-tap {}, {} device {}, {} n-{} with devices{bodies})",
            self.cell,
            self.ptap_rings,
            plural(self.ptap_rings, "ring", "rings"),
            self.ntap_rings,
            plural(self.ntap_rings, "ring", "rings"),
            self.diffusions,
            plural(self.diffusions, "diffusion", "diffusions"),
            self.wells,
            plural(self.wells, "well", "wells"),
        )
    }
}

fn plural<'a>(count: usize, one: &'a str, many: &'a str) -> &'a str {
    if count == 1 {
        one
    } else {
        many
    }
}

pub fn place(rect: &Rect) -> String {
    format!(
        "{},{}..{},{} um",
        format_um(rect.x0),
        format_um(rect.y0),
        format_um(rect.x1),
        format_um(rect.y1)
    )
}

pub fn check_file(path: &Path, cell: &str) -> Result<Report, String> {
    if !path.is_file() {
        return Err(format!("{}: no such GDS file", path.display()));
    }
    let library = GdsLibrary::load(path)
        .map_err(|error| format!("{}: cannot parse GDS: {error}", path.display()))?;
    let shapes =
        flatten(&library, cell).map_err(|message| format!("{}: {message}", path.display()))?;
    Ok(check(cell, &shapes))
}

// reading back

fn checked_layer(layer: i16, datatype: i16) -> Option<Layer> {
    CHECKED
        .iter()
        .copied()
        .find(|candidate| candidate.gds() == (layer, datatype))
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
struct Transform {
    matrix: [[Nm; 2]; 2],
    offset: (Nm, Nm),
}

impl Transform {
    const IDENTITY: Transform = Transform {
        matrix: [[1, 0], [0, 1]],
        offset: (0, 0),
    };

    fn apply(&self, (x, y): (Nm, Nm)) -> (Nm, Nm) {
        let [[a, b], [c, d]] = self.matrix;
        (a * x + b * y + self.offset.0, c * x + d * y + self.offset.1)
    }

    fn rect(&self, rect: &Rect) -> Rect {
        let (x0, y0) = self.apply((rect.x0, rect.y0));
        let (x1, y1) = self.apply((rect.x1, rect.y1));
        Rect::new(x0, y0, x1, y1)
    }

    // self applied after inner
    fn then(&self, inner: &Transform) -> Transform {
        let [[a, b], [c, d]] = self.matrix;
        let [[e, f], [g, h]] = inner.matrix;
        Transform {
            matrix: [
                [a * e + b * g, a * f + b * h],
                [c * e + d * g, c * f + d * h],
            ],
            offset: self.apply(inner.offset),
        }
    }
}

fn orientation(strans: Option<&GdsStrans>, name: &str) -> Result<[[Nm; 2]; 2], String> {
    let Some(strans) = strans else {
        return Ok([[1, 0], [0, 1]]);
    };
    if strans.abs_mag || strans.abs_angle {
        return Err(format!(
            "cannot check the reference to {name}: absolute magnification or angle"
        ));
    }
    if let Some(mag) = strans.mag {
        if (mag - 1.0).abs() > 1e-12 {
            return Err(format!(
                "cannot check the reference to {name}: magnification {mag}"
            ));
        }
    }
    let angle = strans.angle.unwrap_or(0.0);
    let quarters = (angle / 90.0).round();
    if !angle.is_finite() || (angle - quarters * 90.0).abs() > 1e-9 {
        return Err(format!(
            "cannot check the reference to {name}: rotation by {angle} degrees"
        ));
    }
    let rotation = match (quarters as i64).rem_euclid(4) {
        0 => [[1, 0], [0, 1]],
        1 => [[0, -1], [1, 0]],
        2 => [[-1, 0], [0, -1]],
        _ => [[0, 1], [-1, 0]],
    };
    if strans.reflected {
        let [[a, b], [c, d]] = rotation;
        Ok([[a, -b], [c, -d]])
    } else {
        Ok(rotation)
    }
}

struct Reader<'a> {
    cells: BTreeMap<&'a str, &'a GdsStruct>,
    scale: Nm,
    open: Vec<&'a str>,
}

pub fn flatten(library: &GdsLibrary, cell: &str) -> Result<Shapes, String> {
    let metres = library.units.db_unit();
    let per_nm = metres / 1e-9;
    let scale = per_nm.round();
    if !per_nm.is_finite() || scale < 1.0 || (per_nm - scale).abs() > 1e-6 * scale {
        return Err(format!(
            "cannot check a database unit of {metres} m, which is not a whole number of nm"
        ));
    }
    let mut cells = BTreeMap::new();
    for structure in &library.structs {
        if cells.insert(structure.name.as_str(), structure).is_some() {
            return Err(format!(
                "cannot check: two cells are named {}",
                structure.name
            ));
        }
    }
    if !cells.contains_key(cell) {
        return Err(format!("no cell named {cell}"));
    }
    let mut reader = Reader {
        cells,
        scale: scale as Nm,
        open: Vec::new(),
    };
    let mut shapes = Shapes::default();
    reader.expand(cell, &Transform::IDENTITY, &mut shapes)?;
    Ok(shapes)
}

impl<'a> Reader<'a> {
    fn within_limit(&self, shapes: &Shapes) -> Result<(), String> {
        if shapes.count() > SHAPE_LIMIT {
            return Err(format!(
                "cannot check more than {SHAPE_LIMIT} shapes on the checked layers"
            ));
        }
        Ok(())
    }

    fn point(&self, point: &GdsPoint) -> (Nm, Nm) {
        (point.x as Nm * self.scale, point.y as Nm * self.scale)
    }

    fn points(&self, xy: &[GdsPoint]) -> Vec<(Nm, Nm)> {
        xy.iter().map(|point| self.point(point)).collect()
    }

    fn add_all(
        &self,
        layer: Layer,
        rects: Vec<Rect>,
        transform: &Transform,
        shapes: &mut Shapes,
    ) -> Result<(), String> {
        for rect in rects {
            shapes.add(layer, transform.rect(&rect));
        }
        self.within_limit(shapes)
    }

    fn expand(
        &mut self,
        name: &'a str,
        transform: &Transform,
        shapes: &mut Shapes,
    ) -> Result<(), String> {
        let Some(&structure) = self.cells.get(name) else {
            return Err(format!(
                "cannot check: a reference names the missing cell {name}"
            ));
        };
        if self.open.contains(&name) {
            return Err(format!(
                "cannot check: cell {name} refers to itself through its references"
            ));
        }
        self.open.push(name);
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(boundary) => {
                    if let Some(layer) = checked_layer(boundary.layer, boundary.datatype) {
                        let rects = decompose(&self.points(&boundary.xy)).map_err(|message| {
                            format!("cannot check a boundary on {layer:?} in {name}: {message}")
                        })?;
                        self.add_all(layer, rects, transform, shapes)?;
                    }
                }
                GdsElement::GdsPath(path) => {
                    if let Some(layer) = checked_layer(path.layer, path.datatype) {
                        let width = path.width.unwrap_or(0) as Nm * self.scale;
                        let rects =
                            path_rects(&self.points(&path.xy), width, path.path_type.unwrap_or(0))
                                .map_err(|message| {
                                    format!("cannot check a path on {layer:?} in {name}: {message}")
                                })?;
                        self.add_all(layer, rects, transform, shapes)?;
                    }
                }
                GdsElement::GdsBox(shape) => {
                    if let Some(layer) = checked_layer(shape.layer, shape.boxtype) {
                        return Err(format!("cannot check a box element on {layer:?} in {name}"));
                    }
                }
                GdsElement::GdsStructRef(reference) => {
                    let placed = Transform {
                        matrix: orientation(reference.strans.as_ref(), &reference.name)?,
                        offset: self.point(&reference.xy),
                    };
                    self.expand(&reference.name, &transform.then(&placed), shapes)?;
                }
                GdsElement::GdsArrayRef(array) => {
                    let matrix = orientation(array.strans.as_ref(), &array.name)?;
                    let columns = array.cols as Nm;
                    let rows = array.rows as Nm;
                    if columns < 1 || rows < 1 {
                        return Err(format!(
                            "cannot check the array of {} with {columns} columns and {rows} rows",
                            array.name
                        ));
                    }
                    let origin = self.point(&array.xy[0]);
                    let column_end = self.point(&array.xy[1]);
                    let row_end = self.point(&array.xy[2]);
                    let step = |end: (Nm, Nm), count: Nm| -> Result<(Nm, Nm), String> {
                        let (dx, dy) = (end.0 - origin.0, end.1 - origin.1);
                        if dx % count != 0 || dy % count != 0 {
                            return Err(format!(
                                "cannot check the array of {}: its pitch is not a whole nm",
                                array.name
                            ));
                        }
                        Ok((dx / count, dy / count))
                    };
                    let column_step = step(column_end, columns)?;
                    let row_step = step(row_end, rows)?;
                    for row in 0..rows {
                        for column in 0..columns {
                            let placed = Transform {
                                matrix,
                                offset: (
                                    origin.0 + column * column_step.0 + row * row_step.0,
                                    origin.1 + column * column_step.1 + row * row_step.1,
                                ),
                            };
                            self.expand(&array.name, &transform.then(&placed), shapes)?;
                        }
                    }
                }
                GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => {}
            }
        }
        self.open.pop();
        Ok(())
    }
}

pub fn decompose(points: &[(Nm, Nm)]) -> Result<Vec<Rect>, String> {
    let mut outline = points.to_vec();
    if outline.len() < 3 {
        return Err(format!("{} points", outline.len()));
    }
    if outline.first() != outline.last() {
        outline.push(outline[0]);
    }
    let mut verticals = Vec::new();
    for pair in outline.windows(2) {
        let ((x0, y0), (x1, y1)) = (pair[0], pair[1]);
        if x0 != x1 && y0 != y1 {
            return Err(format!(
                "edge {},{} to {},{} um is not rectilinear",
                format_um(x0),
                format_um(y0),
                format_um(x1),
                format_um(y1)
            ));
        }
        if x0 == x1 && y0 != y1 {
            verticals.push((x0, y0.min(y1), y0.max(y1)));
        }
    }
    let mut levels: Vec<Nm> = outline.iter().map(|&(_, y)| y).collect();
    levels.sort_unstable();
    levels.dedup();

    // even-odd fill between the vertical edges of each band
    let mut rects = Vec::new();
    for band in levels.windows(2) {
        let (bottom, top) = (band[0], band[1]);
        let mut crossings: Vec<Nm> = verticals
            .iter()
            .filter(|&&(_, low, high)| low <= bottom && high >= top)
            .map(|&(x, _, _)| x)
            .collect();
        if !crossings.len().is_multiple_of(2) {
            return Err("outline does not close".to_string());
        }
        crossings.sort_unstable();
        for pair in crossings.chunks(2) {
            if pair[0] < pair[1] {
                rects.push(Rect::new(pair[0], bottom, pair[1], top));
            }
        }
    }
    Ok(rects)
}

// one rectangle into a grid of corner counts, whose running sums give the cover of each grid cell
fn add_corners(counts: &mut [i32], xs: &[i64], ys: &[i64], rect: &Rect) {
    let columns = xs.len();
    let i0 = xs.binary_search(&rect.x0).unwrap();
    let i1 = xs.binary_search(&rect.x1).unwrap();
    let j0 = ys.binary_search(&rect.y0).unwrap();
    let j1 = ys.binary_search(&rect.y1).unwrap();
    counts[j0 * columns + i0] += 1;
    counts[j0 * columns + i1] -= 1;
    counts[j1 * columns + i0] -= 1;
    counts[j1 * columns + i1] += 1;
}
pub fn path_rects(points: &[(Nm, Nm)], width: Nm, path_type: i16) -> Result<Vec<Rect>, String> {
    if path_type != 0 && path_type != 2 {
        return Err(format!("path type {path_type}"));
    }
    if width <= 0 {
        return Err(format!("width {width} nm"));
    }
    if width % 2 != 0 {
        return Err(format!("odd width {width} nm"));
    }
    let half = width / 2;
    let mut corners = points.to_vec();
    corners.dedup();
    if corners.len() < 2 {
        return Err("fewer than two distinct points".to_string());
    }
    let directions: Vec<(Nm, Nm)> = corners
        .windows(2)
        .map(|pair| {
            (
                (pair[1].0 - pair[0].0).signum(),
                (pair[1].1 - pair[0].1).signum(),
            )
        })
        .collect();
    for (index, &(dx, dy)) in directions.iter().enumerate() {
        if dx != 0 && dy != 0 {
            return Err("a segment is not Manhattan".to_string());
        }
        if index > 0 {
            let (px, py) = directions[index - 1];
            if px * dx + py * dy < 0 {
                return Err("a segment turns back on the one before".to_string());
            }
        }
    }

    // flush ends still fill the outer corner of every bend
    let last = directions.len() - 1;
    let mut rects = Vec::new();
    for (index, &(dx, dy)) in directions.iter().enumerate() {
        let start_extension = if path_type == 2 || index > 0 { half } else { 0 };
        let end_extension = if path_type == 2 || index < last {
            half
        } else {
            0
        };
        let (x0, y0) = corners[index];
        let (x1, y1) = corners[index + 1];
        let start = (x0 - dx * start_extension, y0 - dy * start_extension);
        let end = (x1 + dx * end_extension, y1 + dy * end_extension);
        let rect = if dy == 0 {
            Rect::new(start.0, start.1 - half, end.0, end.1 + half)
        } else {
            Rect::new(start.0 - half, start.1, end.0 + half, end.1)
        };
        rects.push(rect);
    }
    Ok(rects)
}

// compressed grid of the region layers

const TAP: u8 = 1;
const PSDM: u8 = 2;
const NSDM: u8 = 4;
const NWELL: u8 = 8;
const DIFF: u8 = 16;
const BODY: u8 = 32;

struct Grid {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
    cells: Vec<u8>,
}

impl Grid {
    fn new(shapes: &Shapes) -> Grid {
        let layers = [
            (Layer::Tap, TAP),
            (Layer::Psdm, PSDM),
            (Layer::Nsdm, NSDM),
            (Layer::Nwell, NWELL),
            (Layer::Diff, DIFF),
            (Layer::PolyRes, BODY),
            (Layer::Capm, BODY),
        ];
        let mut xs = Vec::new();
        let mut ys = Vec::new();
        for (layer, _) in layers {
            for rect in shapes.on(layer) {
                xs.extend([rect.x0, rect.x1]);
                ys.extend([rect.y0, rect.y1]);
            }
        }

        // a frame of empty cells, so that every flood starts outside
        for values in [&mut xs, &mut ys] {
            let low = values.iter().copied().min().unwrap_or(0);
            let high = values.iter().copied().max().unwrap_or(0);
            values.extend([low - 1, high + 1]);
            values.sort_unstable();
            values.dedup();
        }
        let width = xs.len() - 1;
        let height = ys.len() - 1;
        let mut cells = vec![0u8; width * height];
        for (layer, bit) in layers {
            let mut counts = vec![0i32; (width + 1) * (height + 1)];
            for rect in shapes.on(layer) {
                add_corners(&mut counts, &xs, &ys, rect);
            }
            for j in 0..height {
                for i in 0..width {
                    let mut sum = counts[j * (width + 1) + i];
                    if i > 0 {
                        sum += counts[j * (width + 1) + i - 1];
                    }
                    if j > 0 {
                        sum += counts[(j - 1) * (width + 1) + i];
                    }
                    if i > 0 && j > 0 {
                        sum -= counts[(j - 1) * (width + 1) + i - 1];
                    }
                    counts[j * (width + 1) + i] = sum;
                    if sum > 0 {
                        cells[j * width + i] |= bit;
                    }
                }
            }
        }
        Grid { xs, ys, cells }
    }

    fn width(&self) -> usize {
        self.xs.len() - 1
    }

    fn height(&self) -> usize {
        self.ys.len() - 1
    }

    fn rect(&self, i: usize, j: usize) -> Rect {
        Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1])
    }

    // pieces of a cell class, joined only across shared edges
    fn pieces(&self, member: impl Fn(u8) -> bool) -> Vec<Piece> {
        let width = self.width();
        let height = self.height();
        let mut seen = vec![false; self.cells.len()];
        let mut pieces = Vec::new();
        for start in 0..self.cells.len() {
            if seen[start] || !member(self.cells[start]) {
                continue;
            }
            seen[start] = true;
            let mut cells = Vec::new();
            let mut queue = VecDeque::from([start]);
            while let Some(index) = queue.pop_front() {
                cells.push(index);
                let (i, j) = (index % width, index / width);
                let mut neighbours = Vec::with_capacity(4);
                if i > 0 {
                    neighbours.push(index - 1);
                }
                if i + 1 < width {
                    neighbours.push(index + 1);
                }
                if j > 0 {
                    neighbours.push(index - width);
                }
                if j + 1 < height {
                    neighbours.push(index + width);
                }
                for next in neighbours {
                    if !seen[next] && member(self.cells[next]) {
                        seen[next] = true;
                        queue.push_back(next);
                    }
                }
            }
            cells.sort_unstable();
            pieces.push(Piece::new(self, cells));
        }
        pieces
    }
}

struct Piece {
    cells: Vec<usize>,
    columns: (usize, usize),
    rows: (usize, usize),
    bounds: Rect,
}

impl Piece {
    fn new(grid: &Grid, cells: Vec<usize>) -> Piece {
        let width = grid.width();
        let columns = (
            cells.iter().map(|c| c % width).min().unwrap(),
            cells.iter().map(|c| c % width).max().unwrap(),
        );
        let rows = (
            cells.iter().map(|c| c / width).min().unwrap(),
            cells.iter().map(|c| c / width).max().unwrap(),
        );
        let bounds = Rect::new(
            grid.xs[columns.0],
            grid.ys[rows.0],
            grid.xs[columns.1 + 1],
            grid.ys[rows.1 + 1],
        );
        Piece {
            cells,
            columns,
            rows,
            bounds,
        }
    }

    // cells of each grid row merged along x
    fn runs(&self, grid: &Grid) -> Vec<Rect> {
        let width = grid.width();
        let mut runs: Vec<Rect> = Vec::new();
        let mut previous: Option<usize> = None;
        for &index in &self.cells {
            let (i, j) = (index % width, index / width);
            let rect = grid.rect(i, j);
            match (previous, runs.last_mut()) {
                (Some(before), Some(run)) if before + 1 == index && i > 0 => run.x1 = rect.x1,
                _ => runs.push(rect),
            }
            previous = Some(index);
        }
        runs
    }
}

// cells enclosed by a piece, found by flooding what lies outside it with 8-connectivity
struct Holes {
    columns: (usize, usize),
    rows: (usize, usize),
    inside: Vec<bool>,
    any: bool,
}

impl Holes {
    fn new(grid: &Grid, piece: &Piece) -> Holes {
        let width = grid.width();
        let columns = (piece.columns.0 - 1, piece.columns.1 + 1);
        let rows = (piece.rows.0 - 1, piece.rows.1 + 1);
        let box_width = columns.1 - columns.0 + 1;
        let box_height = rows.1 - rows.0 + 1;
        let mut blocked = vec![false; box_width * box_height];
        for &index in &piece.cells {
            let (i, j) = (index % width, index / width);
            blocked[(j - rows.0) * box_width + (i - columns.0)] = true;
        }
        let mut outside = vec![false; box_width * box_height];
        let mut queue = VecDeque::new();
        for j in 0..box_height {
            for i in 0..box_width {
                if i == 0 || j == 0 || i + 1 == box_width || j + 1 == box_height {
                    outside[j * box_width + i] = true;
                    queue.push_back((i, j));
                }
            }
        }
        while let Some((i, j)) = queue.pop_front() {
            for dj in -1i64..=1 {
                for di in -1i64..=1 {
                    let (ni, nj) = (i as i64 + di, j as i64 + dj);
                    if ni < 0 || nj < 0 || ni >= box_width as i64 || nj >= box_height as i64 {
                        continue;
                    }
                    let next = nj as usize * box_width + ni as usize;
                    if !outside[next] && !blocked[next] {
                        outside[next] = true;
                        queue.push_back((ni as usize, nj as usize));
                    }
                }
            }
        }
        let inside: Vec<bool> = (0..box_width * box_height)
            .map(|index| !outside[index] && !blocked[index])
            .collect();
        let any = inside.iter().any(|&cell| cell);
        Holes {
            columns,
            rows,
            inside,
            any,
        }
    }

    fn holds(&self, grid: &Grid, index: usize) -> bool {
        let width = grid.width();
        let (i, j) = (index % width, index / width);
        if i < self.columns.0 || i > self.columns.1 || j < self.rows.0 || j > self.rows.1 {
            return false;
        }
        let box_width = self.columns.1 - self.columns.0 + 1;
        self.inside[(j - self.rows.0) * box_width + (i - self.columns.0)]
    }

    fn holds_all(&self, grid: &Grid, piece: &Piece) -> bool {
        piece.cells.iter().all(|&index| self.holds(grid, index))
    }
}

// first stretch of the target that no cover reaches, lowest row first
pub fn first_uncovered(target: &Rect, covers: &[Rect]) -> Option<Rect> {
    let clipped: Vec<Rect> = covers
        .iter()
        .filter(|cover| {
            cover.x0 < target.x1
                && cover.x1 > target.x0
                && cover.y0 < target.y1
                && cover.y1 > target.y0
        })
        .map(|cover| {
            Rect::new(
                cover.x0.max(target.x0),
                cover.y0.max(target.y0),
                cover.x1.min(target.x1),
                cover.y1.min(target.y1),
            )
        })
        .collect();
    let mut xs = vec![target.x0, target.x1];
    let mut ys = vec![target.y0, target.y1];
    for rect in &clipped {
        xs.extend([rect.x0, rect.x1]);
        ys.extend([rect.y0, rect.y1]);
    }
    xs.sort_unstable();
    xs.dedup();
    ys.sort_unstable();
    ys.dedup();
    let width = xs.len() - 1;
    let height = ys.len() - 1;
    let mut counts = vec![0i32; (width + 1) * (height + 1)];
    for rect in &clipped {
        add_corners(&mut counts, &xs, &ys, rect);
    }
    let mut covered = vec![false; width * height];
    let mut row = vec![0i32; width];
    for j in 0..height {
        let mut running = 0;
        for (i, column) in row.iter_mut().enumerate() {
            running += counts[j * (width + 1) + i];
            *column += running;
            covered[j * width + i] = *column > 0;
        }
    }

    // the first open cell, widened along its row, then upward while the whole stretch stays open
    let first = covered.iter().position(|&cell| !cell)?;
    let (start, bottom) = (first % width, first / width);
    let end = (start..width)
        .find(|&i| covered[bottom * width + i])
        .unwrap_or(width);
    let top = (bottom..height)
        .find(|&j| (start..end).any(|i| covered[j * width + i]))
        .unwrap_or(height);
    Some(Rect::new(xs[start], ys[bottom], xs[end], ys[top]))
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && a.x1 > b.x0 && a.y0 < b.y1 && a.y1 > b.y0
}

fn coverage_faults(
    kind: &str,
    piece: &Piece,
    grid: &Grid,
    shapes: &Shapes,
    faults: &mut Vec<String>,
) {
    let runs = piece.runs(grid);
    let grown = |cuts: Vec<&Rect>| -> Vec<Rect> {
        cuts.into_iter()
            .map(|cut| cut.grow(CONTACT_REACH))
            .collect()
    };
    // a cut counts only where it lands on the piece, so that cuts on a strip beside it do not
    let on_piece = |layer: Layer| -> Vec<Rect> {
        grown(
            shapes
                .on(layer)
                .iter()
                .filter(|cut| runs.iter().any(|run| overlaps(cut, run)))
                .collect(),
        )
    };
    let licons = on_piece(Layer::Licon);
    let mcons = on_piece(Layer::Mcon);
    let reach = format_um(CONTACT_REACH);
    let checks: [(&[Rect], String); 4] = [
        (shapes.on(Layer::Li), "has no li over".to_string()),
        (shapes.on(Layer::Met1), "has no met1 over".to_string()),
        (&licons, format!("has no licon within {reach} um of")),
        (&mcons, format!("has no mcon within {reach} um of")),
    ];
    for (covers, words) in checks {
        if let Some(gap) = runs.iter().find_map(|run| first_uncovered(run, covers)) {
            faults.push(format!(
                "{kind} ring at {} {words} {}",
                place(&piece.bounds),
                place(&gap)
            ));
        }
    }
}

pub fn check(cell: &str, shapes: &Shapes) -> Report {
    let grid = Grid::new(shapes);
    let mut faults = Vec::new();

    // tap classes
    let is_ptap = |bits: u8| bits & TAP != 0 && bits & PSDM != 0 && bits & NWELL == 0;
    let is_ntap = |bits: u8| bits & TAP != 0 && bits & NSDM != 0 && bits & NWELL != 0;
    for piece in grid.pieces(|bits| bits & TAP != 0 && !is_ptap(bits) && !is_ntap(bits)) {
        faults.push(format!(
            "tap at {} is neither p-tap (psdm outside n-well) nor n-tap (nsdm in n-well)",
            place(&piece.bounds)
        ));
    }

    // rings
    let mut rings: Vec<(&str, Piece, Holes)> = Vec::new();
    for (kind, class) in [
        ("p-tap", &is_ptap as &dyn Fn(u8) -> bool),
        ("n-tap", &is_ntap),
    ] {
        for piece in grid.pieces(class) {
            let holes = Holes::new(&grid, &piece);
            if !holes.any {
                faults.push(format!(
                    "{kind} at {} is not a closed loop",
                    place(&piece.bounds)
                ));
            }
            coverage_faults(kind, &piece, &grid, shapes, &mut faults);
            rings.push((kind, piece, holes));
        }
    }
    let closed = |wanted: &str| -> Vec<&(&str, Piece, Holes)> {
        rings
            .iter()
            .filter(|(kind, _, holes)| *kind == wanted && holes.any)
            .collect()
    };
    let ptap_rings = closed("p-tap");
    let ntap_rings = closed("n-tap");

    // devices, and a poly resistor body or a mim capacitor, which sits on the substrate that a
    // p-tap ring contacts
    let diffusions = grid.pieces(|bits| bits & DIFF != 0);
    let bodies = grid.pieces(|bits| bits & BODY != 0);
    for (pieces, one, many) in [
        (&diffusions, "device diffusion", "device diffusions"),
        (
            &bodies,
            "resistor or capacitor body",
            "resistor or capacitor bodies",
        ),
    ] {
        if !pieces.is_empty() && ptap_rings.is_empty() {
            faults.push(format!(
                "{cell} holds {} {} and no ring",
                pieces.len(),
                plural(pieces.len(), one, many)
            ));
            continue;
        }
        for piece in pieces {
            if !ptap_rings
                .iter()
                .any(|(_, _, holes)| holes.holds_all(&grid, piece))
            {
                let what = one.trim_start_matches("device ");
                faults.push(format!(
                    "{what} at {} lies outside every closed p-tap ring",
                    place(&piece.bounds)
                ));
            }
        }
    }

    // wells
    let wells = grid.pieces(|bits| bits & NWELL != 0);
    let mut well_of = vec![usize::MAX; grid.cells.len()];
    for (number, well) in wells.iter().enumerate() {
        for &index in &well.cells {
            well_of[index] = number;
        }
    }
    let mut wells_with_devices = 0;
    for (number, well) in wells.iter().enumerate() {
        let held: Vec<&Piece> = diffusions
            .iter()
            .filter(|diffusion| {
                diffusion
                    .cells
                    .iter()
                    .any(|&index| well_of[index] == number)
            })
            .collect();
        if held.is_empty() {
            continue;
        }
        wells_with_devices += 1;
        for diffusion in held {
            let enclosed = ntap_rings.iter().any(|(_, ring, holes)| {
                well_of[ring.cells[0]] == number && holes.holds_all(&grid, diffusion)
            });
            if !enclosed {
                faults.push(format!(
                    "n-well at {} holds a device at {} outside a closed n-tap ring",
                    place(&well.bounds),
                    place(&diffusion.bounds)
                ));
            }
        }
    }

    Report {
        cell: cell.to_string(),
        faults,
        ptap_rings: ptap_rings.len(),
        ntap_rings: ntap_rings.len(),
        diffusions: diffusions.len(),
        wells: wells_with_devices,
        bodies: bodies.len(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn ring(shapes: &mut Shapes, outer: Rect, width: Nm) {
        let sides = [
            Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + width),
            Rect::new(outer.x0, outer.y1 - width, outer.x1, outer.y1),
            Rect::new(outer.x0, outer.y0, outer.x0 + width, outer.y1),
            Rect::new(outer.x1 - width, outer.y0, outer.x1, outer.y1),
        ];
        for side in sides {
            shapes.add(Layer::Tap, side);
            shapes.add(Layer::Psdm, side.grow(125));
            shapes.add(Layer::Li, side);
            shapes.add(Layer::Met1, side);
            let mut x = side.x0 + 120;
            while x + 290 <= side.x1 {
                let mut y = side.y0 + 120;
                while y + 290 <= side.y1 {
                    shapes.add(Layer::Licon, Rect::new(x, y, x + 170, y + 170));
                    shapes.add(Layer::Mcon, Rect::new(x, y, x + 170, y + 170));
                    y += 340;
                }
                x += 340;
            }
        }
    }

    #[test]
    fn a_rectangle_decomposes_to_itself() {
        let rects = decompose(&[(0, 0), (10, 0), (10, 5), (0, 5), (0, 0)]).unwrap();
        assert_eq!(rects, [Rect::new(0, 0, 10, 5)]);
    }

    #[test]
    fn an_l_shape_keeps_its_area_in_either_winding() {
        let outline = [(0, 0), (20, 0), (20, 10), (10, 10), (10, 30), (0, 30)];
        let mut reversed = outline.to_vec();
        reversed.reverse();
        for points in [outline.to_vec(), reversed] {
            let rects = decompose(&points).unwrap();
            let area: Nm = rects.iter().map(|r| r.width() * r.height()).sum();
            assert_eq!(area, 20 * 10 + 10 * 20, "{rects:?}");
        }
    }

    #[test]
    fn a_slanted_edge_is_refused() {
        let error = decompose(&[(0, 0), (10, 0), (5, 5), (0, 0)]).unwrap_err();
        assert!(error.contains("not rectilinear"), "{error}");
        assert!(decompose(&[(0, 0), (10, 0)]).is_err());
    }

    #[test]
    fn a_flush_path_fills_its_bend() {
        let rects = path_rects(&[(0, 0), (100, 0), (100, 100)], 20, 0).unwrap();
        assert_eq!(
            rects,
            [Rect::new(0, -10, 110, 10), Rect::new(90, -10, 110, 100)]
        );
        let extended = path_rects(&[(0, 0), (100, 0)], 20, 2).unwrap();
        assert_eq!(extended, [Rect::new(-10, -10, 110, 10)]);
        assert!(path_rects(&[(0, 0), (100, 0)], 20, 1).is_err());
        assert!(path_rects(&[(0, 0), (100, 0)], 0, 0).is_err());
        assert!(path_rects(&[(0, 0), (100, 0)], 25, 0).is_err());
        assert!(path_rects(&[(0, 0), (100, 100)], 20, 0).is_err());
        assert!(path_rects(&[(0, 0), (100, 0), (50, 0)], 20, 0).is_err());
    }

    fn oriented(reflected: bool, angle: f64) -> Transform {
        let strans = GdsStrans {
            reflected,
            angle: Some(angle),
            ..Default::default()
        };
        Transform {
            matrix: orientation(Some(&strans), "cell").unwrap(),
            offset: (0, 0),
        }
    }

    #[test]
    fn rotation_and_reflection_compose_in_order() {
        let turn = oriented(false, 90.0);
        assert_eq!(turn.apply((1, 0)), (0, 1));
        let mirror_then_turn = oriented(true, 90.0);
        assert_eq!(mirror_then_turn.apply((0, 1)), (1, 0));
        assert_eq!(mirror_then_turn.apply((1, 0)), (0, 1));
        let shift = Transform {
            matrix: [[1, 0], [0, 1]],
            offset: (5, 7),
        };
        assert_eq!(shift.then(&turn).apply((1, 0)), (5, 8));
        assert_eq!(turn.then(&shift).apply((1, 0)), (-7, 6));
        for angle in [45.0, 90.5] {
            let strans = GdsStrans {
                angle: Some(angle),
                ..Default::default()
            };
            assert!(orientation(Some(&strans), "cell").is_err());
        }
        let doubled = GdsStrans {
            mag: Some(2.0),
            ..Default::default()
        };
        assert!(orientation(Some(&doubled), "cell").is_err());
    }

    #[test]
    fn uncovered_stretch_is_the_lowest_then_leftmost() {
        let target = Rect::new(0, 0, 100, 20);
        assert_eq!(first_uncovered(&target, &[target]), None);
        let covers = [Rect::new(0, 0, 40, 20), Rect::new(60, 0, 100, 20)];
        assert_eq!(
            first_uncovered(&target, &covers),
            Some(Rect::new(40, 0, 60, 20))
        );
        let upper = [Rect::new(0, 0, 100, 10), Rect::new(0, 10, 30, 20)];
        assert_eq!(
            first_uncovered(&target, &upper),
            Some(Rect::new(30, 10, 100, 20))
        );
        let reversed = [covers[1], covers[0]];
        assert_eq!(
            first_uncovered(&target, &reversed),
            Some(Rect::new(40, 0, 60, 20))
        );
        let abutting = [Rect::new(0, 0, 50, 20), Rect::new(50, 0, 100, 20)];
        assert_eq!(first_uncovered(&target, &abutting), None);
        assert_eq!(first_uncovered(&target, &[]), Some(target));
    }

    #[test]
    fn a_closed_ring_holds_its_device() {
        let mut shapes = Shapes::default();
        ring(&mut shapes, Rect::new(0, 0, 6000, 5000), 410);
        shapes.add(Layer::Diff, Rect::new(2000, 2000, 4000, 3000));
        let report = check("cell", &shapes);
        assert!(report.passed(), "{:?}", report.faults);
        assert_eq!((report.ptap_rings, report.diffusions), (1, 1));
    }

    #[test]
    fn a_device_on_the_ring_is_outside_it() {
        let mut shapes = Shapes::default();
        ring(&mut shapes, Rect::new(0, 0, 6000, 5000), 410);
        shapes.add(Layer::Diff, Rect::new(300, 2000, 1000, 3000));
        let report = check("cell", &shapes);
        assert_eq!(report.faults.len(), 1, "{:?}", report.faults);
        assert!(report.faults[0].contains("outside every closed p-tap ring"));
    }

    #[test]
    fn implants_decide_the_tap_class() {
        let mut shapes = Shapes::default();
        shapes.add(Layer::Tap, Rect::new(0, 0, 100, 100));
        let report = check("cell", &shapes);
        assert!(
            report.faults[0].contains("neither p-tap"),
            "{:?}",
            report.faults
        );

        let mut shapes = Shapes::default();
        shapes.add(Layer::Tap, Rect::new(0, 0, 100, 100));
        shapes.add(Layer::Psdm, Rect::new(0, 0, 100, 100));
        shapes.add(Layer::Nwell, Rect::new(0, 0, 100, 100));
        let report = check("cell", &shapes);
        assert!(
            report.faults[0].contains("neither p-tap"),
            "{:?}",
            report.faults
        );
    }

    #[test]
    fn an_empty_cell_passes_and_says_why() {
        let report = check("cell", &Shapes::default());
        assert!(report.passed());
        assert!(report.last_line().contains("nothing needs a ring"));
    }

    #[test]
    fn the_last_line_counts_faults() {
        let mut shapes = Shapes::default();
        shapes.add(Layer::Diff, Rect::new(0, 0, 100, 100));
        shapes.add(Layer::Diff, Rect::new(200, 0, 300, 100));
        let report = check("cell", &shapes);
        assert_eq!(
            report.faults,
            ["cell holds 2 device diffusions and no ring"]
        );
        assert_eq!(report.last_line(), "cell: fail (1 fault)");
    }
}
