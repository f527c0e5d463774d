use crate::description::{Site, Unit};

// the sites of every row, each letter a unit or the dummy, with every unit placed and the
// centroids of all units on one point; a fault comes with the line it is named at
pub fn walk(
    rows: &[(String, usize)],
    rows_line: usize,
    letters: &[char],
    dummy: bool,
) -> Result<Vec<Vec<Site>>, (usize, String)> {
    if rows.is_empty() {
        return Err((rows_line, "rows has no row under it".to_string()));
    }

    let width = rows[0].0.chars().count();
    let mut sites = Vec::new();
    for (row, line) in rows {
        if row.chars().count() != width {
            return Err((
                *line,
                format!(
                    "row '{row}' has {} sites where the first row has {width}",
                    row.chars().count()
                ),
            ));
        }
        let mut parsed = Vec::new();
        for letter in row.chars() {
            parsed.push(match letter {
                '.' => Site::Empty,
                'D' if dummy => Site::Dummy,
                _ => match letters.iter().position(|unit| *unit == letter) {
                    Some(index) => Site::Unit(index),
                    None => {
                        return Err((
                            *line,
                            format!(
                                "letter {letter} has no {} line",
                                if letter == 'D' { "dummy" } else { "unit" }
                            ),
                        ))
                    }
                },
            });
        }
        sites.push(parsed);
    }

    for (index, letter) in letters.iter().enumerate() {
        if !sites
            .iter()
            .flatten()
            .any(|site| *site == Site::Unit(index))
        {
            return Err((rows_line, format!("unit {letter} has no site in the rows")));
        }
    }
    if let Some((letter, dx, dy)) = worst_centroid_of(letters, &sites) {
        return Err((
            rows_line,
            format!(
                "unit {letter} has its centroid {dx:+.3} sites across and {dy:+.3} sites down from the common centroid"
            ),
        ));
    }
    Ok(sites)
}

// the unit farthest from the common centroid, with its offset in sites
pub fn worst_centroid(units: &[Unit], sites: &[Vec<Site>]) -> Option<(char, f64, f64)> {
    let letters: Vec<char> = units.iter().map(|unit| unit.letter).collect();
    worst_centroid_of(&letters, sites)
}

fn worst_centroid_of(letters: &[char], sites: &[Vec<Site>]) -> Option<(char, f64, f64)> {
    let mut sums = vec![(0i128, 0i128, 0i128); letters.len()];
    for (row, line) in sites.iter().enumerate() {
        for (column, site) in line.iter().enumerate() {
            if let Site::Unit(index) = site {
                sums[*index].0 += column as i128;
                sums[*index].1 += row as i128;
                sums[*index].2 += 1;
            }
        }
    }
    let total = sums
        .iter()
        .fold((0, 0, 0), |a, s| (a.0 + s.0, a.1 + s.1, a.2 + s.2));

    // offsets kept as integers over count times total count, so that equality is exact
    let mut worst: Option<(char, i128, i128, i128)> = None;
    for (letter, (x, y, count)) in letters.iter().zip(&sums) {
        if *count == 0 {
            continue;
        }
        let dx = x * total.2 - total.0 * count;
        let dy = y * total.2 - total.1 * count;
        if dx == 0 && dy == 0 {
            continue;
        }
        let scale = count * total.2;
        let farther = match worst {
            None => true,
            Some((_, best_dx, best_dy, best_scale)) => {
                (dx * dx + dy * dy) * best_scale * best_scale
                    > (best_dx * best_dx + best_dy * best_dy) * scale * scale
            }
        };
        if farther {
            worst = Some((*letter, dx, dy, scale));
        }
    }
    worst
        .map(|(letter, dx, dy, scale)| (letter, dx as f64 / scale as f64, dy as f64 / scale as f64))
}
