pub type Nm = i64;

// the kit's manufacturing grid
pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(x0: Nm, y0: Nm, x1: Nm, y1: Nm) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn shift(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v % GRID == 0)
    }
}

pub fn bounding(rects: impl IntoIterator<Item = Rect>) -> Option<Rect> {
    rects.into_iter().reduce(|a, b| a.union(&b))
}

pub fn snap_up(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID + if value.rem_euclid(GRID) == 0 { 0 } else { GRID }
}

pub fn snap_down(value: Nm) -> Nm {
    value.div_euclid(GRID) * GRID
}

pub fn parse_um(text: &str) -> Result<Nm, String> {
    let text = text.trim();
    let (whole, fraction) = match text.split_once('.') {
        Some((whole, fraction)) => (whole, fraction),
        None => (text, ""),
    };
    let digits_only = |s: &str| s.chars().all(|c| c.is_ascii_digit());
    if whole.is_empty() && fraction.is_empty() || !digits_only(whole) || !digits_only(fraction) {
        return Err(format!("'{text}' is not a length in um"));
    }
    if fraction.trim_end_matches('0').len() > 3 {
        return Err(format!("{text} um is finer than 1 nm"));
    }
    let out_of_range = || format!("'{text}' is out of range");
    let whole: Nm = if whole.is_empty() {
        0
    } else {
        whole.parse().map_err(|_| out_of_range())?
    };
    let mut fraction_nm: Nm = 0;
    for (place, digit) in fraction.chars().take(3).enumerate() {
        fraction_nm += (digit as Nm - '0' as Nm) * [100, 10, 1][place];
    }
    whole
        .checked_mul(1000)
        .and_then(|nm| nm.checked_add(fraction_nm))
        .ok_or_else(out_of_range)
}

pub fn format_um(value: Nm) -> String {
    let sign = if value < 0 { "-" } else { "" };
    let value = value.abs();
    let whole = value / 1000;
    let fraction = value % 1000;
    if fraction == 0 {
        format!("{sign}{whole}")
    } else {
        let text = format!("{fraction:03}");
        format!("{sign}{whole}.{}", text.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_read_exactly() {
        assert_eq!(parse_um("2.0"), Ok(2000));
        assert_eq!(parse_um("0.505"), Ok(505));
        assert_eq!(parse_um(".15"), Ok(150));
        assert_eq!(parse_um("1"), Ok(1000));
        assert!(parse_um("0.0001").is_err());
        assert!(parse_um("1e3").is_err());
        assert!(parse_um("").is_err());
        assert!(parse_um("-1").is_err());
        assert_eq!(parse_um("9223372036854775.807"), Ok(Nm::MAX));
        assert!(parse_um("9223372036854775.808").is_err());
        assert!(parse_um("9223372036854776").is_err());
        assert!(parse_um("99999999999999999999").is_err());
    }

    #[test]
    fn lengths_print_back() {
        assert_eq!(format_um(2000), "2");
        assert_eq!(format_um(505), "0.505");
        assert_eq!(format_um(150), "0.15");
        assert_eq!(format_um(-1250), "-1.25");
    }

    #[test]
    fn snapping_keeps_the_grid() {
        assert_eq!(snap_up(421), 425);
        assert_eq!(snap_up(420), 420);
        assert_eq!(snap_down(-421), -425);
    }
}
