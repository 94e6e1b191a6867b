//! Reading of the inputs that every ipfold tool shares: the cell netlist,
//! the row template and the kit's rule values. Lengths are held in
//! nanometres as integers, because the kit's grid is 5 nm.

pub mod cdl;
pub mod rules;
pub mod template;

use std::fmt;

/// The kit that the project draws for. Any other name in a template or a
/// rule file is refused.
pub const KIT: &str = "ihp-sg13g2";

/// The kit's manufacturing grid in nm.
pub const GRID_NM: i64 = 5;

#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

pub fn err<T>(message: impl Into<String>) -> Result<T> {
    Err(Error(message.into()))
}

/// Converts a length in um to nm, refusing values off the kit's grid.
pub fn um_to_nm(what: &str, um: f64) -> Result<i64> {
    if !um.is_finite() {
        return err(format!("{what}: {um} is not a length"));
    }
    let nm = (um * 1000.0).round() as i64;
    if ((nm as f64) - um * 1000.0).abs() > 1e-6 {
        return err(format!("{what}: {um} um is not a whole number of nm"));
    }
    if nm % GRID_NM != 0 {
        return err(format!("{what}: {um} um is off the {GRID_NM} nm grid"));
    }
    Ok(nm)
}

pub fn read_file(path: &std::path::Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|e| Error(format!("{}: {e}", path.display())))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid() {
        assert_eq!(um_to_nm("x", 0.45).unwrap(), 450);
        assert_eq!(um_to_nm("x", 7.56).unwrap(), 7560);
        assert!(um_to_nm("x", 0.4501).is_err());
        assert!(um_to_nm("x", 0.452).is_err());
        assert!(um_to_nm("x", f64::NAN).is_err());
    }
}
