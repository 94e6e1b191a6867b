//! Figures of the datasheet: signoff's values that it repeats, the figures
//! of each square-wave run, the toggle sweep, and the list of figures that
//! the tests read back.

use std::collections::BTreeMap;

/// One row of signoff's spec/values.csv.
#[derive(Debug, Clone, PartialEq)]
pub struct Value {
    pub row: String,
    pub corner: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
}

/// Reads signoff's spec/values.csv.
pub fn values(text: &str) -> Result<Vec<Value>, String> {
    let mut lines = text.lines();
    match lines.next() {
        Some("row,where,value,unit,netlist") => {}
        other => return Err(format!("values: the header is {other:?}, not row,where,value,unit,netlist")),
    }
    let mut out = Vec::new();
    for (index, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        let [row, corner, value, unit, netlist] = fields.as_slice() else {
            return Err(format!("values: line {} has {} fields: {line:?}", index + 2, fields.len()));
        };
        let value: f64 = value
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| format!("values: line {}: {value:?} is not a number", index + 2))?;
        out.push(Value { row: row.to_string(), corner: corner.to_string(), value, unit: unit.to_string(), netlist: netlist.to_string() });
    }
    Ok(out)
}

/// The single value of a row at a corner, simulated on the extracted
/// netlists.
pub fn value(values: &[Value], row: &str, corner: &str) -> Result<f64, String> {
    let found: Vec<&Value> = values.iter().filter(|v| v.row == row && v.corner == corner).collect();
    match found.as_slice() {
        [v] if v.netlist == "layout" => Ok(v.value),
        [v] => Err(format!("values: {row} at {corner} comes from the {} netlist, not the extracted one", v.netlist)),
        [] => Err(format!("values: no {row} at {corner}")),
        _ => Err(format!("values: {} values of {row} at {corner}", found.len())),
    }
}

/// Every value of a row at a corner, one for each input state that the
/// bench gives it, simulated on the extracted netlists.
pub fn all_values(values: &[Value], row: &str, corner: &str) -> Result<Vec<f64>, String> {
    let found: Vec<&Value> = values.iter().filter(|v| v.row == row && v.corner == corner).collect();
    if found.is_empty() {
        return Err(format!("values: no {row} at {corner}"));
    }
    if let Some(v) = found.iter().find(|v| v.netlist != "layout") {
        return Err(format!("values: {row} at {corner} comes from the {} netlist, not the extracted one", v.netlist));
    }
    Ok(found.iter().map(|v| v.value).collect())
}

/// The least of the values; None when there are none.
pub fn least(values: &[f64]) -> Option<f64> {
    values.iter().copied().fold(None, |best, v| Some(best.map_or(v, |b: f64| b.min(v))))
}

/// The greatest of the values; None when there are none.
pub fn greatest(values: &[f64]) -> Option<f64> {
    values.iter().copied().fold(None, |best, v| Some(best.map_or(v, |b: f64| b.max(v))))
}

fn get(results: &BTreeMap<String, f64>, name: &str) -> Result<f64, String> {
    results.get(name).copied().ok_or_else(|| format!("no figure {name}"))
}

/// The peak-to-peak of a signal in each period read of the burst whose
/// figures carry `prefix`.
fn spans(results: &BTreeMap<String, f64>, prefix: &str, signal: &str) -> Result<Vec<f64>, String> {
    let mut out = Vec::new();
    for k in 0..crate::benches::PERIODS {
        out.push(get(results, &format!("{prefix}{signal}_max{k}"))? - get(results, &format!("{prefix}{signal}_min{k}"))?);
    }
    Ok(out)
}

/// Figures of one burst of an FSCL square-wave run: each output's swing
/// and the differential swing in the worst period, the supply current's
/// peak-to-peak in the worst period, and its mean.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Square {
    pub swing: f64,
    pub swing_n: f64,
    /// how far the differential output reaches past zero on its shorter side
    pub diff: f64,
    pub ripple: f64,
    pub mean: f64,
}

impl Square {
    /// The figures of the burst whose names carry `prefix`.
    pub fn read(results: &BTreeMap<String, f64>, prefix: &str) -> Result<Square, String> {
        let mut sides = Vec::new();
        for k in 0..crate::benches::PERIODS {
            let high = get(results, &format!("{prefix}diff_max{k}"))?;
            let low = get(results, &format!("{prefix}diff_min{k}"))?;
            sides.push(high.min(-low));
        }
        let none = || "no periods read".to_string();
        Ok(Square {
            swing: least(&spans(results, prefix, "out")?).ok_or_else(none)?,
            swing_n: least(&spans(results, prefix, "out_n")?).ok_or_else(none)?,
            diff: least(&sides).ok_or_else(none)?,
            ripple: greatest(&spans(results, prefix, "supply")?).ok_or_else(none)?,
            mean: get(results, &format!("{prefix}mean_supply"))?,
        })
    }

    /// The least of the three swings, which the stated swing must not
    /// exceed.
    pub fn worst(&self) -> f64 {
        self.swing.min(self.swing_n).min(self.diff)
    }
}

/// Figures of a kit cell's square-wave run, with the delays of its output
/// rising and falling in the first period read.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct KitSquare {
    pub swing: f64,
    pub ripple: f64,
    pub mean: f64,
    pub rise: f64,
    pub fall: f64,
}

/// A kit chain toggles when its output swings at least this share of the
/// supply in every period.
pub const KIT_SWING_SHARE: f64 = 0.9;

impl KitSquare {
    /// The figures of a run whose square wave has a period of `period` s.
    /// A delay must lie within half a period, or it was taken from another
    /// edge than the one that caused it.
    pub fn read(results: &BTreeMap<String, f64>, vdd: f64, period: f64) -> Result<KitSquare, String> {
        let none = || "no periods read".to_string();
        let prefix = crate::benches::Burst::prefix(0);
        let swing = least(&spans(results, &prefix, "out")?).ok_or_else(none)?;
        if swing < KIT_SWING_SHARE * vdd {
            return Err(format!("the output swings {swing:.3} V, less than {KIT_SWING_SHARE} of {vdd} V, so the chain does not toggle"));
        }
        let mut delays = [0.0; 2];
        for (k, dir) in ["rise", "fall"].iter().enumerate() {
            let d = get(results, &format!("delay_{dir}"))?;
            if !(d > 0.0 && d < period / 2.0) {
                return Err(format!("the {dir} delay of {d:e} s does not lie within half the period of {period:e} s"));
            }
            delays[k] = d;
        }
        Ok(KitSquare {
            swing,
            ripple: greatest(&spans(results, &prefix, "supply")?).ok_or_else(none)?,
            mean: get(results, &format!("{prefix}mean_supply"))?,
            rise: delays[0],
            fall: delays[1],
        })
    }
}

/// Charge over swing of an input pin in the chain on its rising and on
/// its falling edge, in F. `rises_first` says whether the pin rises on the
/// delay bench's first edge. Charge flows into the pin on its rising edge
/// and out on its falling one, so a charge of the other sign is a probe
/// or an edge taken the wrong way.
pub fn input_capacitance(results: &BTreeMap<String, f64>, pin: &str, rises_first: bool) -> Result<[f64; 2], String> {
    let swing = get(results, &format!("swing_{pin}"))?;
    if !(swing.is_finite() && swing > 0.0) {
        return Err(format!("{pin} swings {swing} V"));
    }
    let (first, second) = (get(results, &format!("charge1_{pin}"))?, get(results, &format!("charge2_{pin}"))?);
    let (rising, falling) = if rises_first { (first, second) } else { (second, first) };
    if rising <= 0.0 || falling >= 0.0 {
        return Err(format!(
            "{pin} takes {rising:e} C on its rising edge and {falling:e} C on its falling one, not into and out of the pin"
        ));
    }
    Ok([rising / swing, -falling / swing])
}

/// The toggle rate from a sweep: the highest rate at which the stated
/// swing holds, the lowest at which it fails, and the rate at which the
/// worst swing crosses the stated one, interpolated between them on a
/// logarithmic rate axis.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sweep {
    pub held_mhz: f64,
    pub failed_mhz: f64,
    pub crossing_mhz: f64,
}

/// Reads a sweep of (rate in MHz, worst swing) in any order. Every rate
/// below the highest that holds must hold too, and the sweep must reach a
/// rate that fails.
pub fn sweep(points: &[(f64, f64)], stated: f64) -> Result<Sweep, String> {
    let mut points = points.to_vec();
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    if points.windows(2).any(|w| w[0].0 == w[1].0) {
        return Err("the sweep holds a rate twice".into());
    }
    let first_fail = points.iter().position(|p| p.1 < stated);
    let Some(fail) = first_fail else {
        let top = points.last().map(|p| p.0).unwrap_or(0.0);
        return Err(format!("the stated swing holds at every rate up to {top} MHz, so the sweep does not reach the limit"));
    };
    if fail == 0 {
        return Err(format!("the stated swing fails at {} MHz, the lowest rate of the sweep", points[0].0));
    }
    if let Some(p) = points[fail..].iter().find(|p| p.1 >= stated) {
        return Err(format!("the swing is not monotonic: it holds at {} MHz above a failure at {} MHz", p.0, points[fail].0));
    }
    let (held, failed) = (points[fail - 1], points[fail]);
    let u = (held.1 - stated) / (held.1 - failed.1);
    let crossing = held.0 * (failed.0 / held.0).powf(u);
    Ok(Sweep { held_mhz: held.0, failed_mhz: failed.0, crossing_mhz: crossing })
}

/// One figure of the datasheet, as the tests read it back.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub cell: String,
    pub name: String,
    pub corner: String,
    pub value: f64,
    pub unit: String,
}

pub fn write_csv(figures: &[Figure]) -> String {
    let mut s = String::from("cell,figure,corner,value,unit\n");
    for f in figures {
        s.push_str(&format!("{},{},{},{:e},{}\n", f.cell, f.name, f.corner, f.value, f.unit));
    }
    s
}

pub fn read_csv(text: &str) -> Result<Vec<Figure>, String> {
    let mut lines = text.lines();
    if lines.next() != Some("cell,figure,corner,value,unit") {
        return Err("figures: the header is not cell,figure,corner,value,unit".into());
    }
    let mut out = Vec::new();
    for (index, line) in lines.enumerate() {
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, name, corner, value, unit] = fields.as_slice() else {
            return Err(format!("figures: line {} is garbled: {line:?}", index + 2));
        };
        let value: f64 = value
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| format!("figures: line {}: {value:?} is not a number", index + 2))?;
        out.push(Figure { cell: cell.to_string(), name: name.to_string(), corner: corner.to_string(), value, unit: unit.to_string() });
    }
    Ok(out)
}

/// The single figure of a cell at a corner.
pub fn figure(figures: &[Figure], cell: &str, name: &str, corner: &str) -> Result<f64, String> {
    let found: Vec<&Figure> = figures.iter().filter(|f| f.cell == cell && f.name == name && f.corner == corner).collect();
    match found.as_slice() {
        [f] => Ok(f.value),
        [] => Err(format!("figures: no {name} of {cell} at {corner}")),
        _ => Err(format!("figures: {} values of {name} of {cell} at {corner}", found.len())),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn least_and_greatest_in_both_orders() {
        assert_eq!(least(&[0.36, 0.34]), Some(0.34));
        assert_eq!(least(&[0.34, 0.36]), Some(0.34));
        assert_eq!(greatest(&[4.1e-6, 4.3e-6]), Some(4.3e-6));
        assert_eq!(greatest(&[4.3e-6, 4.1e-6]), Some(4.3e-6));
        assert_eq!(least(&[-1.0, 2.0, -3.0]), Some(-3.0));
        assert_eq!(least(&[]), None);
        assert_eq!(greatest(&[]), None);
    }

    fn square(periods: [[f64; 8]; 3]) -> BTreeMap<String, f64> {
        let mut r = BTreeMap::new();
        for (k, p) in periods.iter().enumerate() {
            for (i, name) in ["out", "out_n", "diff", "supply"].iter().enumerate() {
                r.insert(format!("b1_{name}_max{k}"), p[2 * i]);
                r.insert(format!("b1_{name}_min{k}"), p[2 * i + 1]);
            }
        }
        r.insert("b1_mean_supply".into(), 50e-6);
        r
    }

    #[test]
    fn the_worst_period_is_read_in_either_order() {
        let good = [2.6, 2.2, 2.6, 2.2, 0.4, -0.4, 52e-6, 48e-6];
        let poor = [2.5, 2.2, 2.6, 2.3, 0.36, -0.3, 53e-6, 48e-6];
        for order in [[good, good, poor], [poor, good, good]] {
            let s = Square::read(&square(order), "b1_").unwrap();
            assert!((s.swing - 0.3).abs() < 1e-12);
            assert!((s.swing_n - 0.3).abs() < 1e-12);
            // the differential reaches +0.36 V and only -0.3 V
            assert!((s.diff - 0.3).abs() < 1e-12);
            assert!((s.ripple - 5e-6).abs() < 1e-15);
            assert_eq!(s.mean, 50e-6);
        }
        let mut missing = square([good, good, good]);
        missing.remove("b1_diff_min2");
        assert!(Square::read(&missing, "b1_").unwrap_err().contains("b1_diff_min2"));
        // each burst is read by its own names only
        assert!(Square::read(&square([good, good, good]), "b0_").unwrap_err().contains("no figure b0_"));
    }

    #[test]
    fn the_worst_side_of_the_differential_output() {
        let high_short = [2.6, 2.2, 2.6, 2.2, 0.2, -0.45, 5e-5, 5e-5];
        let low_short = [2.6, 2.2, 2.6, 2.2, 0.45, -0.2, 5e-5, 5e-5];
        for p in [high_short, low_short] {
            assert!((Square::read(&square([p, p, p]), "b1_").unwrap().diff - 0.2).abs() < 1e-12);
        }
    }

    fn kit_run() -> BTreeMap<String, f64> {
        let mut r = BTreeMap::new();
        for k in 0..3 {
            r.insert(format!("b0_out_max{k}"), 1.2);
            r.insert(format!("b0_out_min{k}"), 0.0);
            r.insert(format!("b0_supply_max{k}"), 200e-6);
            r.insert(format!("b0_supply_min{k}"), -50e-6);
        }
        r.insert("b0_mean_supply".into(), 2e-6);
        r.insert("delay_rise".into(), 86e-12);
        r.insert("delay_fall".into(), 81e-12);
        r
    }

    #[test]
    fn a_kit_chain_must_toggle() {
        let mut r = kit_run();
        let s = KitSquare::read(&r, 1.2, 10e-9).unwrap();
        assert!((s.ripple - 250e-6).abs() < 1e-12);
        assert_eq!((s.rise, s.fall), (86e-12, 81e-12));
        // the greatest ripple, first or last
        for k in [0, 2] {
            let mut other = r.clone();
            other.insert(format!("b0_supply_max{k}"), 260e-6);
            assert!((KitSquare::read(&other, 1.2, 10e-9).unwrap().ripple - 310e-6).abs() < 1e-12);
        }
        // just inside and just past 90% of the supply
        r.insert("b0_out_min1".into(), 1.2 - 0.9 * 1.2 - 1e-6);
        assert!(KitSquare::read(&r, 1.2, 10e-9).is_ok());
        r.insert("b0_out_min1".into(), 1.2 - 0.9 * 1.2 + 1e-6);
        assert!(KitSquare::read(&r, 1.2, 10e-9).unwrap_err().contains("does not toggle"));
    }

    #[test]
    fn a_kit_delay_lies_within_half_a_period() {
        for (dir, bad) in [("rise", 5.001e-9), ("fall", 0.0), ("rise", -1e-12)] {
            let mut r = kit_run();
            r.insert(format!("delay_{dir}"), bad);
            assert!(KitSquare::read(&r, 1.2, 10e-9).unwrap_err().contains(&format!("the {dir} delay")), "{dir} {bad}");
        }
        let mut r = kit_run();
        r.insert("delay_rise".into(), 4.999e-9);
        assert!(KitSquare::read(&r, 1.2, 10e-9).is_ok());
        r.remove("delay_fall");
        assert!(KitSquare::read(&r, 1.2, 10e-9).unwrap_err().contains("no figure delay_fall"));
    }

    fn charges(swing: f64, q1: f64, q2: f64) -> BTreeMap<String, f64> {
        [("swing_A", swing), ("charge1_A", q1), ("charge2_A", q2)].iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn input_charge_over_swing_on_each_edge() {
        // 1.406 fC in and 1.40 fC out over 0.4588 V, rising first
        let [rise, fall] = input_capacitance(&charges(0.4588, 1.406e-15, -1.40e-15), "A", true).unwrap();
        assert!((rise - 1.406e-15 / 0.4588).abs() < 1e-21 && (fall - 1.40e-15 / 0.4588).abs() < 1e-21);
        // a pin that falls first takes its rising charge on the second edge
        let [rise, fall] = input_capacitance(&charges(0.4588, -1.40e-15, 1.406e-15), "A", false).unwrap();
        assert!((rise - 1.406e-15 / 0.4588).abs() < 1e-21 && (fall - 1.40e-15 / 0.4588).abs() < 1e-21);
    }

    #[test]
    fn input_charge_of_the_wrong_sense_fails() {
        for (q1, q2) in [(-1.4e-15, 1.4e-15), (1.4e-15, 1.4e-15), (-1.4e-15, -1.4e-15), (0.0, -1.4e-15)] {
            assert!(input_capacitance(&charges(0.45, q1, q2), "A", true).unwrap_err().contains("not into and out of"), "{q1} {q2}");
        }
        assert!(input_capacitance(&charges(0.45, 1.4e-15, -1.4e-15), "A", false).is_err());
        for swing in [0.0, -0.45, f64::NAN] {
            assert!(input_capacitance(&charges(swing, 1.4e-15, -1.4e-15), "A", true).unwrap_err().contains("swings"));
        }
        let mut missing = charges(0.45, 1.4e-15, -1.4e-15);
        missing.remove("charge2_A");
        assert!(input_capacitance(&missing, "A", true).unwrap_err().contains("no figure charge2_A"));
    }

    #[test]
    fn the_highest_rate_in_either_order() {
        let points = [(100.0, 0.45), (160.0, 0.40), (250.0, 0.36), (315.0, 0.32), (400.0, 0.28)];
        let mut reversed = points;
        reversed.reverse();
        for p in [&points[..], &reversed[..]] {
            let s = sweep(p, 0.35).unwrap();
            assert_eq!((s.held_mhz, s.failed_mhz), (250.0, 315.0));
            // a quarter of the way from 0.36 to 0.32 V
            assert!((s.crossing_mhz - 250.0 * (315.0f64 / 250.0).powf(0.25)).abs() < 1e-9);
        }
    }

    #[test]
    fn a_swing_just_past_the_stated_one() {
        let at = |w: f64| sweep(&[(100.0, 0.45), (200.0, w), (300.0, 0.2)], 0.35).unwrap().held_mhz;
        assert_eq!(at(0.3501), 200.0);
        assert_eq!(at(0.35), 200.0);
        assert_eq!(at(0.3499), 100.0);
    }

    #[test]
    fn sweeps_that_do_not_bracket_the_limit_fail() {
        assert!(sweep(&[(100.0, 0.45), (200.0, 0.36)], 0.35).unwrap_err().contains("does not reach"));
        assert!(sweep(&[(100.0, 0.34), (200.0, 0.30)], 0.35).unwrap_err().contains("lowest rate"));
        assert!(sweep(&[(100.0, 0.45), (200.0, 0.34), (300.0, 0.36), (400.0, 0.2)], 0.35).unwrap_err().contains("not monotonic"));
        assert!(sweep(&[(400.0, 0.2), (300.0, 0.36), (200.0, 0.34), (100.0, 0.45)], 0.35).unwrap_err().contains("not monotonic"));
        assert!(sweep(&[(100.0, 0.45), (100.0, 0.30)], 0.35).unwrap_err().contains("twice"));
    }

    const VALUES: &str =
        "row,where,value,unit,netlist\ny_swing,typ_3p3V_25C,0.46151538791,V,layout\ny_swing,slow_3p0V_125C,0.50611044163,V,layout\n";

    #[test]
    fn reads_signoff_values() {
        let v = values(VALUES).unwrap();
        assert_eq!(value(&v, "y_swing", "slow_3p0V_125C").unwrap(), 0.50611044163);
        assert!(value(&v, "yn_swing", "slow_3p0V_125C").unwrap_err().contains("no yn_swing"));
        let twice = format!("{VALUES}y_swing,typ_3p3V_25C,0.47,V,layout\n");
        assert!(value(&values(&twice).unwrap(), "y_swing", "typ_3p3V_25C").unwrap_err().contains("2 values"));
        let schematic = VALUES.replace("0.50611044163,V,layout", "0.50611044163,V,schematic");
        assert!(value(&values(&schematic).unwrap(), "y_swing", "slow_3p0V_125C").unwrap_err().contains("not the extracted"));
        assert_eq!(all_values(&values(&twice).unwrap(), "y_swing", "typ_3p3V_25C").unwrap().len(), 2);
        assert!(all_values(&v, "yn_swing", "typ_3p3V_25C").unwrap_err().contains("no yn_swing"));
        assert!(all_values(&values(&schematic).unwrap(), "y_swing", "slow_3p0V_125C").unwrap_err().contains("not the extracted"));
        assert!(values(&VALUES.replace("0.4615", "x0.4615")).unwrap_err().contains("not a number"));
        assert!(values(&VALUES.replace(",V,layout\ny_swing", ",V\ny_swing")).unwrap_err().contains("fields"));
        assert!(values("").unwrap_err().contains("header"));
    }

    #[test]
    fn figures_survive_their_file() {
        let f = vec![Figure { cell: "fscl_buf_1".into(), name: "ripple".into(), corner: "typ".into(), value: 4.25e-6, unit: "A".into() }];
        let back = read_csv(&write_csv(&f)).unwrap();
        assert_eq!(back, f);
        assert_eq!(figure(&back, "fscl_buf_1", "ripple", "typ").unwrap(), 4.25e-6);
        assert!(figure(&back, "fscl_buf_1", "ripple", "slow").is_err());
        assert!(read_csv("cell,figure\n").is_err());
        assert!(read_csv(&write_csv(&f).replace("4.25e-6", "lots")).unwrap_err().contains("not a number"));
    }
}
