//! The library description (cells/library.toml): which cells have logic,
//! their differential input pairs and output functions or latch, the analog
//! pins of the bias cell, and the characterisation grid.

use std::collections::BTreeMap;

use serde::Deserialize;

use crate::corner::Corner;
use crate::logic::{self, Expr};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    bias_cell: String,
    iref_ua: f64,
    slews_ns: Vec<f64>,
    loads_pf: Vec<f64>,
    cell: Vec<CellFile>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellFile {
    name: String,
    #[serde(default)]
    pairs: Vec<[String; 2]>,
    #[serde(default)]
    outputs: BTreeMap<String, String>,
    #[serde(default)]
    analog: BTreeMap<String, String>,
    latch: Option<LatchFile>,
    #[serde(default)]
    supplies: BTreeMap<String, SupplyFile>,
    #[serde(default)]
    cmos: BTreeMap<String, String>,
    settle_ns: Option<f64>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct SupplyFile {
    volts: f64,
    at_vdd: f64,
    per_vdd: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct LatchFile {
    enable: String,
    data: String,
    outputs: Vec<String>,
    max_capacitance_pf: f64,
}

/// An output and its function over the true pins of the input pairs.
#[derive(Debug, Clone, PartialEq)]
pub struct Output {
    pub pin: String,
    pub function: Expr,
}

impl Output {
    /// The input pair whose true pin the output follows, and whether it
    /// follows it or its complement, for an output of one pin.
    pub fn follows(&self) -> Option<(usize, bool)> {
        self.function.single()
    }
}

/// A latch that is open while its enable pair is high. The first output
/// is the stored state and the second its complement.
#[derive(Debug, Clone, PartialEq)]
pub struct Latch {
    /// indices into the cell's pairs
    pub enable: usize,
    pub data: usize,
    pub outputs: [String; 2],
    /// the index into the grid's loads of the largest load that each
    /// output may carry, its Liberty max_capacitance
    pub max_load: usize,
}

/// A supply of a cell besides VDD, whose value follows the corner's VDD:
/// volts + per_vdd (vdd - at_vdd).
#[derive(Debug, Clone, PartialEq)]
pub struct Supply {
    pub pin: String,
    pub volts: f64,
    pub at_vdd: f64,
    pub per_vdd: f64,
}

impl Supply {
    /// The supply's value at a corner, which must lie above VSS and below
    /// the corner's VDD.
    pub fn value(&self, corner: &Corner) -> Result<f64, String> {
        // to the nV, so that 1.08 V is written as such
        let v = ((self.volts + self.per_vdd * (corner.vdd - self.at_vdd)) * 1e9).round() / 1e9;
        if !(v > 0.0 && v < corner.vdd) {
            return Err(format!("{} is {v:.4} V at {}, not between 0 and its vdd of {} V", self.pin, corner.name, corner.vdd));
        }
        Ok(v)
    }
}

/// The pins that every row cell has and that no library entry names.
pub const ROW_PINS: [&str; 4] = ["VDD", "VSS", "VBN", "VBP"];

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    /// differential inputs, true pin first
    pub pairs: Vec<(String, String)>,
    /// the outputs of a cell without state
    pub outputs: Vec<Output>,
    /// pins with a direction and no logic, by name: "input", "output" or "inout"
    pub analog: BTreeMap<String, String>,
    pub latch: Option<Latch>,
    /// supplies besides VDD
    pub supplies: Vec<Supply>,
    /// outputs that swing from VSS to one of the supplies, by pin
    pub cmos: BTreeMap<String, String>,
    /// time in ns in which the cell settles after an input edge of the
    /// grid's quickest slew into its least load
    pub settle_ns: f64,
}

impl Cell {
    pub fn has_logic(&self) -> bool {
        !self.outputs.is_empty() || self.latch.is_some()
    }

    /// The output pins, those of a latch included.
    pub fn output_pins(&self) -> Vec<String> {
        match &self.latch {
            Some(latch) => latch.outputs.to_vec(),
            None => self.outputs.iter().map(|o| o.pin.clone()).collect(),
        }
    }

    /// The supply that a CMOS output swings to, None for an FSCL output.
    pub fn rail(&self, pin: &str) -> Option<&Supply> {
        let supply = self.cmos.get(pin)?;
        self.supplies.iter().find(|s| &s.pin == supply)
    }

    /// Checks the ports of the cell's netlist against its entry: every
    /// supply is a port, and every port is a pin that a deck drives or
    /// reads.
    pub fn check_ports(&self, ports: &[String]) -> Result<(), String> {
        for supply in &self.supplies {
            if !ports.contains(&supply.pin) {
                return Err(format!("{} has no port {}, its supply", self.name, supply.pin));
            }
        }
        let known = |port: &String| {
            ROW_PINS.contains(&port.as_str())
                || self.pairs.iter().any(|(p, n)| p == port || n == port)
                || self.output_pins().contains(port)
                || self.analog.contains_key(port)
                || self.supplies.iter().any(|s| &s.pin == port)
        };
        match ports.iter().find(|p| !known(p)) {
            Some(port) => Err(format!("{}: port {port} is no pin of its entry in the library", self.name)),
            None => Ok(()),
        }
    }
}

/// Checks the second supplies and CMOS outputs of a cell entry.
fn supplies(cell: &str, file: &CellFile, outputs: &[Output]) -> Result<(Vec<Supply>, BTreeMap<String, String>), String> {
    let mut list = Vec::new();
    if file.latch.is_some() && !file.supplies.is_empty() {
        return Err(format!("library: {cell}: a latch with a second supply is not characterised"));
    }
    for (pin, s) in &file.supplies {
        if ROW_PINS.contains(&pin.as_str()) {
            return Err(format!("library: {cell}: supply {pin} is a pin of every row cell"));
        }
        let latched = file.latch.as_ref().is_some_and(|l| l.outputs.contains(pin));
        let taken = file.pairs.iter().any(|[p, n]| p == pin || n == pin) || file.outputs.contains_key(pin) || file.analog.contains_key(pin) || latched;
        if taken {
            return Err(format!("library: {cell}: supply {pin} is also a signal or analog pin"));
        }
        for (key, value) in [("volts", s.volts), ("at_vdd", s.at_vdd)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(format!("library: {cell}: supply {pin} has {key} = {value}, not a positive voltage"));
            }
        }
        if !s.per_vdd.is_finite() {
            return Err(format!("library: {cell}: supply {pin} has per_vdd = {}, not a number", s.per_vdd));
        }
        list.push(Supply { pin: pin.clone(), volts: s.volts, at_vdd: s.at_vdd, per_vdd: s.per_vdd });
    }
    for (pin, supply) in &file.cmos {
        if !outputs.iter().any(|o| &o.pin == pin) {
            return Err(format!("library: {cell}: CMOS output {pin} is not one of its output functions"));
        }
        if !list.iter().any(|s| &s.pin == supply) {
            return Err(format!("library: {cell}: CMOS output {pin} swings to {supply}, which is not one of its supplies"));
        }
    }
    Ok((list, file.cmos.clone()))
}

/// Checks a latch entry against the cell's pairs: exactly the enable and
/// the data pair, named by their true pins, two new output names, and a
/// largest output load that is one of the grid's loads past its first.
fn latch(cell: &str, pairs: &[(String, String)], file: &LatchFile, functions: usize, loads_pf: &[f64]) -> Result<Latch, String> {
    if functions > 0 {
        return Err(format!("library: {cell}: a latch takes its outputs from latch.outputs and has no output functions"));
    }
    if pairs.len() != 2 {
        return Err(format!("library: {cell}: a latch has exactly two input pairs, the enable and the data, not {}", pairs.len()));
    }
    let find = |what: &str, pin: &str| {
        pairs
            .iter()
            .position(|(p, _)| p == pin)
            .ok_or_else(|| format!("library: {cell}: latch {what} {pin} is not the true pin of an input pair"))
    };
    let (enable, data) = (find("enable", &file.enable)?, find("data", &file.data)?);
    if enable == data {
        return Err(format!("library: {cell}: the latch's enable and data are the same pair"));
    }
    let [q, q_n] = file.outputs.as_slice() else {
        return Err(format!("library: {cell}: a latch names two outputs, the stored state and its complement, not {}", file.outputs.len()));
    };
    if q == q_n {
        return Err(format!("library: {cell}: the latch's two outputs are both named {q}"));
    }
    for out in [q, q_n] {
        if pairs.iter().any(|(p, n)| p == out || n == out) {
            return Err(format!("library: {cell}: latch output {out} is also an input"));
        }
    }
    let most = file.max_capacitance_pf;
    let max_load = loads_pf
        .iter()
        .position(|&l| (l - most).abs() <= 1e-9 * l)
        .filter(|&k| k > 0)
        .ok_or_else(|| format!("library: {cell}: the latch's max_capacitance_pf {most} is not one of the grid's loads past its first"))?;
    Ok(Latch { enable, data, outputs: [q.clone(), q_n.clone()], max_load })
}

#[derive(Debug, Clone, PartialEq)]
pub struct Library {
    pub bias_cell: String,
    pub iref_ua: f64,
    pub slews_ns: Vec<f64>,
    pub loads_pf: Vec<f64>,
    pub cells: Vec<Cell>,
}

/// Settling time of a cell that states none, in ns.
pub const SETTLE_NS: f64 = 8.0;

/// Input pairs of one cell, so that a state fits in a word and the arc
/// deck stays short.
pub const MOST_PAIRS: usize = 4;

/// At least two positive values in ascending order.
pub fn ascending(what: &str, values: &[f64]) -> Result<(), String> {
    if values.len() < 2 {
        return Err(format!("{what} needs at least two points"));
    }
    if values.iter().any(|v| !v.is_finite() || *v <= 0.0) {
        return Err(format!("{what} must be positive numbers"));
    }
    if values.windows(2).any(|w| w[1] <= w[0]) {
        return Err(format!("{what} must ascend"));
    }
    Ok(())
}

impl Library {
    pub fn parse(text: &str) -> Result<Library, String> {
        let file: File = toml::from_str(text).map_err(|e| format!("library: {e}"))?;
        ascending("slews_ns", &file.slews_ns)?;
        ascending("loads_pf", &file.loads_pf)?;
        if !file.iref_ua.is_finite() || file.iref_ua <= 0.0 {
            return Err("library: iref_ua must be a positive current".into());
        }
        let mut cells = Vec::new();
        for c in file.cell {
            if cells.iter().any(|other: &Cell| other.name == c.name) {
                return Err(format!("library: cell {} is listed twice", c.name));
            }
            let pairs: Vec<(String, String)> = c.pairs.iter().map(|[a, b]| (a.clone(), b.clone())).collect();
            let true_pins: Vec<String> = pairs.iter().map(|(p, _)| p.clone()).collect();
            let mut outputs = Vec::new();
            for (pin, text) in &c.outputs {
                let function = logic::parse(text, &true_pins).map_err(|e| format!("library: {}: {pin} = {text:?}: {e}", c.name))?;
                outputs.push(Output { pin: pin.clone(), function });
            }
            if pairs.len() > MOST_PAIRS {
                return Err(format!("library: {} has more than {MOST_PAIRS} input pairs", c.name));
            }
            if !pairs.is_empty() && outputs.is_empty() && c.latch.is_none() {
                return Err(format!("library: {} has input pairs but no outputs", c.name));
            }
            for (pin, direction) in &c.analog {
                if direction != "input" && direction != "output" && direction != "inout" {
                    return Err(format!("library: {}: {pin} is {direction:?}, not input, output or inout", c.name));
                }
            }
            let latch = c.latch.as_ref().map(|l| latch(&c.name, &pairs, l, outputs.len(), &file.loads_pf)).transpose()?;
            let (supplies, cmos) = supplies(&c.name, &c, &outputs)?;
            let settle_ns = c.settle_ns.unwrap_or(SETTLE_NS);
            if !(settle_ns.is_finite() && settle_ns >= SETTLE_NS) {
                return Err(format!("library: {}: settle_ns = {settle_ns}, not a time of at least {SETTLE_NS} ns", c.name));
            }
            cells.push(Cell { name: c.name, pairs, outputs, analog: c.analog, latch, supplies, cmos, settle_ns });
        }
        if !cells.iter().any(|c| c.name == file.bias_cell) {
            return Err(format!("library: the bias cell {} is not listed", file.bias_cell));
        }
        Ok(Library {
            bias_cell: file.bias_cell,
            iref_ua: file.iref_ua,
            slews_ns: file.slews_ns,
            loads_pf: file.loads_pf,
            cells,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn project() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/library.toml")).unwrap()
    }

    #[test]
    fn reads_the_project_library() {
        let lib = Library::parse(&project()).unwrap();
        let buf = lib.cells.iter().find(|c| c.name == "fscl_buf_1").unwrap();
        assert_eq!(buf.pairs, vec![("A".to_string(), "A_N".to_string())]);
        assert_eq!(buf.outputs.len(), 2);
        assert!(buf.outputs.iter().any(|o| o.pin == "Y_N" && o.follows() == Some((0, false))));
        assert_eq!(lib.slews_ns.len(), 5);
        assert!(!lib.cells.iter().find(|c| c.name == "fscl_fill_1").unwrap().has_logic());
    }

    #[test]
    fn bad_libraries_fail() {
        let text = project();
        for (from, to, says) in [
            ("Y_N = \"!A\"", "Y_N = \"!B\"", "Y_N = \"!B\": B is not the true pin"),
            ("Y_N = \"!A\"", "Y_N = \"!(A\"", "closing parenthesis"),
            ("slews_ns = [0.1, 0.3", "slews_ns = [0.3, 0.1", "ascend"),
            ("loads_pf = [0.001,", "loads_pf = [-0.001,", "positive"),
            ("bias_cell = \"fscl_bias_1\"", "bias_cell = \"nokit_bias\"", "not listed"),
            ("IREF = \"input\"", "IREF = \"sideways\"", "not input, output or inout"),
            ("iref_ua = 15.0", "iref_ua = 0.0", "positive current"),
            ("name = \"fscl_fill_8\"", "name = \"fscl_fill_4\"", "twice"),
            ("[[cell]]\nname = \"fscl_buf_1\"", "[[cell]]\nname = \"fscl_buf_1\"\nspeed = 1", "unknown field"),
        ] {
            let changed = text.replace(from, to);
            assert_ne!(changed, text, "{from}");
            let e = Library::parse(&changed).unwrap_err();
            assert!(e.contains(says), "{to}: {e}");
        }
        assert!(Library::parse("bias_cell = ").is_err());
    }

    #[test]
    fn reads_the_latch() {
        let lib = Library::parse(&project()).unwrap();
        let dlat = lib.cells.iter().find(|c| c.name == "fscl_dlat_1").unwrap();
        let latch = dlat.latch.as_ref().unwrap();
        assert_eq!((dlat.pairs[latch.enable].0.as_str(), dlat.pairs[latch.data].0.as_str()), ("G", "D"));
        assert_eq!(lib.loads_pf[latch.max_load], 0.05);
        assert_eq!(dlat.output_pins(), vec!["Q".to_string(), "Q_N".to_string()]);
        assert!(dlat.has_logic() && dlat.outputs.is_empty());
        // the pairs in the other order name the same pins
        let swapped = project().replace(r#"pairs = [["D", "D_N"], ["G", "G_N"]]"#, r#"pairs = [["G", "G_N"], ["D", "D_N"]]"#);
        let lib = Library::parse(&swapped).unwrap();
        let latch = lib.cells.iter().find(|c| c.name == "fscl_dlat_1").unwrap().latch.clone().unwrap();
        assert_eq!((latch.enable, latch.data), (0, 1));
    }

    #[test]
    fn garbled_latches_fail() {
        let text = project();
        let entry = r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.05 }"#;
        assert!(text.contains(entry));
        for (to, says) in [
            (r#"latch = { enable = "E", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.05 }"#, "latch enable E is not the true pin"),
            (r#"latch = { enable = "G_N", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.05 }"#, "latch enable G_N is not the true pin"),
            (r#"latch = { enable = "G", data = "X", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.05 }"#, "latch data X is not the true pin"),
            (r#"latch = { enable = "G", data = "G", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.05 }"#, "the same pair"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q"], max_capacitance_pf = 0.05 }"#, "both named Q"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "D_N"], max_capacitance_pf = 0.05 }"#, "latch output D_N is also an input"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q"], max_capacitance_pf = 0.05 }"#, "two outputs, the stored state and its complement, not 1"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N", "R"], max_capacitance_pf = 0.05 }"#, "not 3"),
            (r#"latch = { enable = "G", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.05 }"#, "missing field `data`"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.05, clock = "G" }"#, "unknown field `clock`"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N"] }"#, "missing field `max_capacitance_pf`"),
            // the grid's first load, a load between the grid's, just past its last, and no number
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.001 }"#, "not one of the grid's loads past its first"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.03 }"#, "not one of the grid's loads past its first"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.0501 }"#, "not one of the grid's loads past its first"),
            (r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = "50f" }"#, "invalid type"),
            (r#"latch = "G""#, "invalid type"),
            (&format!("{entry}\noutputs = {{ Q = \"D\" }}"), "has no output functions"),
        ] {
            let changed = text.replace(entry, to);
            let e = Library::parse(&changed).unwrap_err();
            assert!(e.contains(says), "{to}: {e}");
        }
        for (from, to, says) in [
            (r#"pairs = [["D", "D_N"], ["G", "G_N"]]"#, r#"pairs = [["D", "D_N"], ["G", "G_N"], ["R", "R_N"]]"#, "exactly two input pairs"),
            (r#"pairs = [["D", "D_N"], ["G", "G_N"]]"#, r#"pairs = [["G", "G_N"]]"#, "exactly two input pairs, the enable and the data, not 1"),
        ] {
            let changed = text.replace(from, to);
            assert_ne!(changed, text);
            let e = Library::parse(&changed).unwrap_err();
            assert!(e.contains(says), "{to}: {e}");
        }
    }

    fn corner(name: &str, vdd: f64) -> Corner {
        Corner { name: name.into(), vdd, ..Corner::example() }
    }

    #[test]
    fn reads_the_converter() {
        let lib = Library::parse(&project()).unwrap();
        let f2c = lib.cells.iter().find(|c| c.name == "fscl_f2c_1").unwrap();
        assert_eq!(f2c.pairs, vec![("A".to_string(), "A_N".to_string())]);
        assert_eq!(f2c.outputs.len(), 1);
        assert_eq!(f2c.outputs[0].follows(), Some((0, true)));
        assert_eq!(f2c.supplies.len(), 1);
        let vddl = f2c.rail("Y").unwrap();
        assert_eq!(vddl.pin, "VDDL");
        assert!(f2c.rail("A").is_none());
        assert_eq!(vddl.value(&corner("typ", 3.3)).unwrap(), 1.2);
        assert_eq!(vddl.value(&corner("slow", 3.0)).unwrap(), 1.08);
        assert_eq!(vddl.value(&corner("fast", 3.6)).unwrap(), 1.32);
        assert_eq!(f2c.settle_ns, 20.0);
        // a cell that states no settling time takes the default
        let buf = lib.cells.iter().find(|c| c.name == "fscl_buf_1").unwrap();
        assert_eq!(buf.settle_ns, SETTLE_NS);
        assert!(buf.supplies.is_empty() && buf.rail("Y").is_none());
    }

    #[test]
    fn a_supply_lies_between_vss_and_vdd_at_every_corner() {
        let supply = |volts: f64| Supply { pin: "VDDL".into(), volts, at_vdd: 3.3, per_vdd: 0.0 };
        let typ = corner("typ", 3.3);
        assert_eq!(supply(0.001).value(&typ).unwrap(), 0.001);
        assert!(supply(-0.001).value(&typ).unwrap_err().contains("VDDL is -0.0010 V at typ, not between 0 and its vdd of 3.3 V"));
        assert!(supply(0.0).value(&typ).is_err());
        assert!(supply(3.299).value(&typ).is_ok());
        assert!(supply(3.3).value(&typ).is_err());
        assert!(supply(3.301).value(&typ).is_err());
        // 1.2 + 4 (vdd - 3.3) leaves the range just past 3.0 V
        let steep = Supply { per_vdd: 4.0, ..supply(1.2) };
        assert!(steep.value(&corner("low", 3.001)).is_ok());
        assert!(steep.value(&corner("low", 2.999)).is_err());
    }

    #[test]
    fn garbled_converters_fail() {
        let text = project();
        let entry = r#"supplies = { VDDL = { volts = 1.2, at_vdd = 3.3, per_vdd = 0.4 } }"#;
        let cmos = r#"cmos = { Y = "VDDL" }"#;
        assert!(text.contains(entry) && text.contains(cmos));
        for (from, to, says) in [
            (entry, r#"supplies = { VDD = { volts = 1.2, at_vdd = 3.3, per_vdd = 0.4 } }"#, "supply VDD is a pin of every row cell"),
            (entry, r#"supplies = { VBN = { volts = 1.2, at_vdd = 3.3, per_vdd = 0.4 } }"#, "supply VBN is a pin of every row cell"),
            (entry, r#"supplies = { A_N = { volts = 1.2, at_vdd = 3.3, per_vdd = 0.4 } }"#, "supply A_N is also a signal or analog pin"),
            (entry, r#"supplies = { Y = { volts = 1.2, at_vdd = 3.3, per_vdd = 0.4 } }"#, "supply Y is also a signal or analog pin"),
            (entry, r#"supplies = { VDDL = { volts = 0.0, at_vdd = 3.3, per_vdd = 0.4 } }"#, "volts = 0, not a positive voltage"),
            (entry, r#"supplies = { VDDL = { volts = -1.2, at_vdd = 3.3, per_vdd = 0.4 } }"#, "volts = -1.2, not a positive voltage"),
            (entry, r#"supplies = { VDDL = { volts = 1.2, at_vdd = 0.0, per_vdd = 0.4 } }"#, "at_vdd = 0, not a positive voltage"),
            (entry, r#"supplies = { VDDL = { volts = 1.2, at_vdd = 3.3, per_vdd = nan } }"#, "per_vdd = NaN, not a number"),
            (entry, r#"supplies = { VDDL = { volts = 1.2, at_vdd = 3.3 } }"#, "missing field `per_vdd`"),
            (entry, r#"supplies = { VDDL = { volts = 1.2, at_vdd = 3.3, per_vdd = 0.4, ripple = 0.01 } }"#, "unknown field `ripple`"),
            (entry, r#"supplies = { VDDL = 1.2 }"#, "invalid type"),
            (cmos, r#"cmos = { A = "VDDL" }"#, "CMOS output A is not one of its output functions"),
            (cmos, r#"cmos = { Y = "VDDX" }"#, "CMOS output Y swings to VDDX, which is not one of its supplies"),
            (cmos, r#"cmos = { Y = "VDD" }"#, "swings to VDD, which is not one of its supplies"),
            ("settle_ns = 20.0", "settle_ns = 7.99", "settle_ns = 7.99, not a time of at least 8 ns"),
            ("settle_ns = 20.0", "settle_ns = inf", "not a time"),
            ("settle_ns = 20.0", "settle_ns = \"long\"", "invalid type"),
        ] {
            let changed = text.replace(from, to);
            assert_ne!(changed, text, "{to}");
            let e = Library::parse(&changed).unwrap_err();
            assert!(e.contains(says), "{to}: {e}");
        }
        // the least settling time is allowed
        assert!(Library::parse(&text.replace("settle_ns = 20.0", "settle_ns = 8.0")).is_ok());
        // a latch with a second supply
        let latch = r#"latch = { enable = "G", data = "D", outputs = ["Q", "Q_N"], max_capacitance_pf = 0.05 }"#;
        assert!(text.contains(latch));
        let changed = text.replace(latch, &format!("{latch}\nsupplies = {{ VDDL = {{ volts = 1.2, at_vdd = 3.3, per_vdd = 0.4 }} }}"));
        assert!(Library::parse(&changed).unwrap_err().contains("fscl_dlat_1: a latch with a second supply is not characterised"));
    }

    #[test]
    fn the_netlist_ports_must_be_the_entry_pins() {
        let lib = Library::parse(&project()).unwrap();
        let cell = |name: &str| lib.cells.iter().find(|c| c.name == name).unwrap();
        let words = |text: &str| text.split_whitespace().map(String::from).collect::<Vec<_>>();
        let (f2c, buf) = (cell("fscl_f2c_1"), cell("fscl_buf_1"));
        assert!(f2c.check_ports(&words("A A_N VDDL Y VBN VBP VDD VSS")).is_ok());
        assert!(f2c.check_ports(&words("A A_N Y VBN VBP VDD VSS")).unwrap_err().contains("fscl_f2c_1 has no port VDDL, its supply"));
        assert!(f2c.check_ports(&words("A A_N VDDL Y Y_N VBN VBP VDD VSS")).unwrap_err().contains("port Y_N is no pin"));
        assert!(buf.check_ports(&words("A A_N Y Y_N VBN VBP VDD VSS")).is_ok());
        assert!(buf.check_ports(&words("A A_N VDDL Y Y_N VBN VBP VDD VSS")).unwrap_err().contains("fscl_buf_1: port VDDL is no pin"));
        assert!(cell("fscl_dlat_1").check_ports(&words("D D_N G G_N Q Q_N VBN VBP VDD VSS")).is_ok());
        assert!(cell("fscl_bias_1").check_ports(&words("IREF VBN VBP VDD VSS")).is_ok());
        assert!(cell("fscl_fill_1").check_ports(&words("VBN VBP VDD VSS")).is_ok());
    }
}
