//! The margins of a latch's Liberty constraints over the figures of a
//! bench that measures them at a load of its own: the post command of
//! signoff's dlat_fo4 bench (signoff/benches/dlat_fo4_constraints.sp).
//! Each margin is the Liberty's figure less the measured one, in ns, so a
//! negative margin is a constraint that the cell does not keep at the
//! bench's load.

use std::collections::BTreeMap;

use crate::liberty::greatest;
use crate::lookup::{Constraints, Liberty};

/// The bench's figures in ns: the setup of the data's rising and falling
/// edges, and the least enable pulse that stores a 1 and a 0.
pub const FIGURES: [&str; 4] = ["setup_rise_ns", "setup_fall_ns", "pulse_rise_ns", "pulse_fall_ns"];

/// Reads the bench's figures from its output: each of `FIGURES` printed
/// once as "name = number". A line that starts with "error", a figure
/// printed twice, garbled or missing fails.
pub fn read_run(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut figures = BTreeMap::new();
    for (index, line) in text.lines().enumerate() {
        let line = line.trim();
        if line.to_ascii_lowercase().starts_with("error") {
            return Err(format!("line {}: {line}", index + 1));
        }
        let Some((name, value)) = line.split_once(" = ") else {
            continue;
        };
        if !FIGURES.contains(&name.trim()) {
            continue;
        }
        let number: f64 = value
            .trim()
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| format!("line {}: {} = {value:?} is not a number", index + 1, name.trim()))?;
        if figures.insert(name.trim().to_string(), number).is_some() {
            return Err(format!("line {}: {} is printed twice", index + 1, name.trim()));
        }
    }
    for name in FIGURES {
        if !figures.contains_key(name) {
            return Err(format!("the bench printed no {name}"));
        }
    }
    Ok(figures)
}

/// The lines that the post command prints, each "name = number" in ns:
/// the Liberty's setups and least pulse width of `cell` at `slew_s` on
/// both the data and the enable, the measured least pulse (the greater of
/// the two stored levels), and each margin.
pub fn margins(lib: &Liberty, cell: &str, data: &str, enable: &str, slew_s: f64, figures: &BTreeMap<String, f64>) -> Result<Vec<(String, f64)>, String> {
    let constraints = Constraints::read(lib, cell, data, enable, [slew_s; 2], [slew_s; 2])?;
    if !constraints.outside.is_empty() {
        return Err(format!("{cell}: the slew {slew_s:e} s lies past the tables of {}", constraints.outside.join(", ")));
    }
    let get = |name: &str| figures.get(name).copied().ok_or_else(|| format!("no {name}"));
    let pulse = greatest(&[get("pulse_rise_ns")?, get("pulse_fall_ns")?]).ok_or("no pulse width")?;
    let mut out = Vec::new();
    for (k, edge) in ["rise", "fall"].iter().enumerate() {
        let table = constraints.setup[k] * 1e9;
        out.push((format!("liberty_setup_{edge}_ns"), table));
        out.push((format!("setup_{edge}_margin_ns"), table - get(&format!("setup_{edge}_ns"))?));
    }
    let width = constraints.width * 1e9;
    out.push(("pulse_ns".into(), pulse));
    out.push(("liberty_pulse_ns".into(), width));
    out.push(("pulse_margin_ns".into(), width - pulse));
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A latch whose setup tables differ by edge and by slew and whose
    /// least pulse width differs by slew, on a 0.3 and 0.7 ns grid.
    const LIB: &str = r#"library (l) {
  time_unit : "1ns";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  lu_table_template (c2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.3, 0.7");
    index_2 ("0.3, 0.7");
  }
  lu_table_template (w1) {
    variable_1 : related_pin_transition;
    index_1 ("0.3, 0.7");
  }
  cell (dl) {
    area : 1;
    pin (D) {
      direction : input;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (c2) { values ("0.9, 0.8", "0.7, 0.25"); }
        fall_constraint (c2) { values ("0.9, 0.8", "0.7, 0.125"); }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (c2) { values ("0.5, 0.5", "0.5, 0.5"); }
        fall_constraint (c2) { values ("0.5, 0.5", "0.5, 0.5"); }
      }
    }
    pin (G) {
      direction : input;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (w1) { values ("2.0, 1.5"); }
      }
    }
  }
}
"#;

    fn run(setup: [f64; 2], pulse: [f64; 2]) -> String {
        format!(
            "No. of Data Rows : 741\nsetup_rise_ns = {}\nsetup_fall_ns = {}\npulse_rise_ns = {}\npulse_fall_ns = {}\nsimulated_ns = 398.047\n",
            setup[0], setup[1], pulse[0], pulse[1]
        )
    }

    fn lines(text: &str) -> BTreeMap<String, f64> {
        let lib = Liberty::read(LIB).unwrap();
        margins(&lib, "dl", "D", "G", 0.7e-9, &read_run(text).unwrap()).unwrap().into_iter().collect()
    }

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    #[test]
    fn each_margin_is_the_table_at_the_slews_less_the_measured_figure() {
        let m = lines(&run([0.109375, 0.234375], [1.41406, 1.39844]));
        assert!(near(m["liberty_setup_rise_ns"], 0.25) && near(m["liberty_setup_fall_ns"], 0.125));
        assert!(near(m["setup_rise_margin_ns"], 0.140625) && near(m["setup_fall_margin_ns"], -0.109375));
        assert!(near(m["liberty_pulse_ns"], 1.5) && near(m["pulse_ns"], 1.41406) && near(m["pulse_margin_ns"], 0.08594));
        // just past each table value, by one bisection step of 7.8 ps
        let m = lines(&run([0.25 + 0.0078125, 0.125 + 0.0078125], [1.5078125, 0.2]));
        for name in ["setup_rise_margin_ns", "setup_fall_margin_ns", "pulse_margin_ns"] {
            assert!(near(m[name], -0.0078125), "{name}: {}", m[name]);
        }
    }

    #[test]
    fn the_measured_pulse_is_the_greater_of_both_levels_in_either_order() {
        for pulse in [[1.6, 1.2], [1.2, 1.6]] {
            let m = lines(&run([0.0, 0.0], pulse));
            assert!(near(m["pulse_ns"], 1.6) && near(m["pulse_margin_ns"], -0.1));
        }
    }

    #[test]
    fn a_missing_garbled_twice_printed_or_failed_figure_fails() {
        let good = run([0.1, 0.2], [1.4, 1.3]);
        assert!(read_run(&good).is_ok());
        let cases = [
            (good.replace("setup_fall_ns = 0.2\n", ""), "no setup_fall_ns"),
            (good.replace("pulse_rise_ns = 1.4", "pulse_rise_ns = 1.4x"), "is not a number"),
            (good.replace("pulse_rise_ns = 1.4", "pulse_rise_ns = nan"), "is not a number"),
            (good.clone() + "setup_rise_ns = 0.1\n", "printed twice"),
            (good.replace("No. of", "error: search 1: the cell never failed in its interval\nNo. of"), "never failed"),
            (String::new(), "no setup_rise_ns"),
        ];
        for (text, message) in cases {
            let e = read_run(&text).unwrap_err();
            assert!(e.contains(message), "{e}");
        }
    }

    #[test]
    fn a_slew_off_the_tables_or_a_cell_without_constraints_fails() {
        let lib = Liberty::read(LIB).unwrap();
        let figures = read_run(&run([0.1, 0.2], [1.4, 1.3])).unwrap();
        assert!(margins(&lib, "dl", "D", "G", 0.7e-9, &figures).is_ok());
        // past the last slew by more than the tables may be read, and just past it
        assert!(margins(&lib, "dl", "D", "G", 1.0e-9, &figures).is_err());
        assert!(margins(&lib, "dl", "D", "G", 0.71e-9, &figures).unwrap_err().contains("past the tables"));
        assert!(margins(&lib, "missing_cell", "D", "G", 0.7e-9, &figures).is_err());
        assert!(margins(&lib, "dl", "D_N", "G", 0.7e-9, &figures).is_err());
        let garbled = LIB.replace("\"2.0, 1.5\"", "\"2.0, x\"");
        assert!(margins(&Liberty::read(&garbled).unwrap(), "dl", "D", "G", 0.7e-9, &figures).is_err());
    }
}
