//! Figures read back from a written Liberty file, for the checks that
//! compare them with hand values.

/// The `cell_leakage_power` of `cell`, in the file's unit.
pub fn leakage(text: &str, cell: &str) -> Result<f64, String> {
    let start = format!("cell ({cell})");
    let at = text.find(&start).ok_or_else(|| format!("no cell {cell}"))?;
    let rest = &text[at + start.len()..];
    let end = rest.find("\n  cell (").unwrap_or(rest.len());
    let body = &rest[..end];
    let line = body
        .lines()
        .find(|l| l.trim_start().starts_with("cell_leakage_power"))
        .ok_or_else(|| format!("{cell} has no cell_leakage_power"))?;
    let value = line
        .split(':')
        .nth(1)
        .map(|v| v.trim().trim_end_matches(';').trim())
        .ok_or_else(|| format!("garbled line {line:?}"))?;
    value.parse().map_err(|_| format!("{cell}: leakage {value:?} is not a number"))
}

/// The library's nominal voltage.
pub fn nominal_voltage(text: &str) -> Result<f64, String> {
    let line = text
        .lines()
        .find(|l| l.trim_start().starts_with("nom_voltage"))
        .ok_or("no nom_voltage")?;
    let value = line.split(':').nth(1).map(|v| v.trim().trim_end_matches(';').trim()).unwrap_or("");
    value.parse().map_err(|_| format!("nom_voltage {value:?} is not a number"))
}

/// Whether `value` lies within `share` of `hand`.
pub fn within(value: f64, hand: f64, share: f64) -> bool {
    (value - hand).abs() <= share * hand.abs()
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIB: &str = "library (x) {\n  nom_voltage : 3.3;\n  cell (fscl_buf_1) {\n    area : 97.9;\n    cell_leakage_power : 171158.000;\n  }\n  cell (fscl_bias_1) {\n    cell_leakage_power : 155687.000;\n  }\n}\n";

    #[test]
    fn reads_each_cell_apart() {
        assert_eq!(leakage(LIB, "fscl_buf_1").unwrap(), 171158.0);
        assert_eq!(leakage(LIB, "fscl_bias_1").unwrap(), 155687.0);
        assert_eq!(nominal_voltage(LIB).unwrap(), 3.3);
    }

    #[test]
    fn missing_and_garbled_figures_fail() {
        assert!(leakage(LIB, "fscl_fill_1").is_err());
        assert!(leakage(&LIB.replace("171158.000", "lots"), "fscl_buf_1").is_err());
        assert!(leakage(&LIB.replace("    cell_leakage_power : 171158.000;\n", ""), "fscl_buf_1").is_err());
        assert!(nominal_voltage(&LIB.replace("3.3", "high")).is_err());
    }

    #[test]
    fn just_inside_and_past_ten_percent() {
        assert!(within(181.4, 165.0, 0.10));
        assert!(!within(181.6, 165.0, 0.10));
        assert!(within(148.6, 165.0, 0.10));
        assert!(!within(148.4, 165.0, 0.10));
    }
}
