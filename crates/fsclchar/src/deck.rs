//! ngspice decks of the characterisation. Each deck prints its figures as
//! `result NAME VALUE` lines and ends with `fsclchar end`, so a deck that
//! stopped early or lost a measure is caught when its output is read.

use std::fmt::Write;

use crate::corner::Corner;
use crate::library::{Cell, Library};

/// What a deck needs to know of the netlists it includes.
pub struct Netlists<'a> {
    /// the extracted netlist of the cell
    pub cell: &'a str,
    /// its ports in order
    pub ports: &'a [String],
    /// the extracted netlist of the bias cell, for the fixture
    pub bias: &'a str,
}

/// One point of an arc's table: input slew (20 to 80%) and load.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub slew_ns: f64,
    pub load_pf: f64,
}

/// Times of the two input edges of an arc deck, in ns.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Timing {
    pub ramp: f64,
    pub t1: f64,
    pub t2: f64,
    pub stop: f64,
}

/// The input ramps from rail to rail of the FSCL levels in slew / 0.6, so
/// that 20 to 80% takes the slew. Each edge is followed by a window long
/// enough for the output to settle at the largest load.
pub fn timing(point: Point) -> Timing {
    let ramp = point.slew_ns / 0.6;
    let window = 8.0 + 3.0 * ramp + 300.0 * point.load_pf;
    let t1 = 1.0;
    let t2 = t1 + ramp + window;
    Timing { ramp, t1, t2, stop: t2 + ramp + window }
}

fn fixture(s: &mut String, library: &Library, net: &Netlists, dut_is_bias: bool) {
    let _ = writeln!(s, ".include {}", net.cell);
    if !dut_is_bias {
        let _ = writeln!(s, ".include {}", net.bias);
    }
    let _ = writeln!(s, "VDD VDD 0 {{vdd}}");
    let _ = writeln!(s, "VSS VSS 0 0");
    // the cell's own supply current, apart from the fixture's
    let _ = writeln!(s, "VCELL VDD vdd_cell 0");
    if !dut_is_bias {
        let _ = writeln!(s, "Iref VDD iref {}u", library.iref_ua);
        let _ = writeln!(s, "Xbias iref VBN VBP VDD VSS {}", library.bias_cell);
    }
}

/// Analog inputs of a cell other than the bias cell's reference, which the
/// static deck reaches through series sources to measure their capacitance.
fn probed(library: &Library, cell: &Cell) -> Vec<String> {
    if cell.name == library.bias_cell {
        return Vec::new();
    }
    cell.analog.iter().filter(|(_, d)| *d == "input").map(|(p, _)| p.clone()).collect()
}

fn instance(s: &mut String, cell: &Cell, net: &Netlists, probes: &[String]) {
    let pins: Vec<String> = net
        .ports
        .iter()
        .map(|p| {
            if p == "VDD" {
                "vdd_cell".to_string()
            } else if probes.contains(p) {
                format!("{p}_dut")
            } else {
                p.clone()
            }
        })
        .collect();
    let _ = writeln!(s, "Xdut {} {}", pins.join(" "), cell.name);
}

fn pwl(levels: [f64; 2], t: &Timing) -> String {
    let [a, b] = levels;
    format!(
        "pwl(0 {a} {t1}n {a} {t1r}n {b} {t2}n {b} {t2r}n {a})",
        t1 = t.t1,
        t1r = t.t1 + t.ramp,
        t2 = t.t2,
        t2r = t.t2 + t.ramp
    )
}

/// The arc deck of a cell with one input pair at one table point. The pair
/// rises at t1 and falls at t2, and every output is measured on both edges
/// at thresholds taken from its own levels before each edge.
pub fn arc(library: &Library, corner: &Corner, header: &str, cell: &Cell, net: &Netlists, point: Point) -> Result<String, String> {
    let [(pin, pin_n)] = cell.pairs.as_slice() else {
        return Err(format!("{}: the characteriser handles cells of one input pair so far", cell.name));
    };
    let t = timing(point);
    let vin = (corner.vh + corner.vl) / 2.0;
    let mut s = String::new();
    let _ = writeln!(
        s,
        "* fsclchar arc of {} from {pin} at {}, slew {} ns, load {} pF",
        cell.name, corner.name, point.slew_ns, point.load_pf
    );
    s.push_str(header);
    fixture(&mut s, library, net, false);
    let _ = writeln!(s, "V{pin} {pin} 0 {}", pwl([corner.vl, corner.vh], &t));
    let _ = writeln!(s, "V{pin_n} {pin_n} 0 {}", pwl([corner.vh, corner.vl], &t));
    for out in &cell.outputs {
        let _ = writeln!(s, "C{o} {o} 0 {}p", point.load_pf, o = out.pin);
    }
    instance(&mut s, cell, net, &[]);

    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    let _ = writeln!(s, "tran 5p {}n 0 20p", t.stop);
    let (t1, t2, stop) = (format!("{}n", t.t1), format!("{}n", t.t2), format!("{}n", t.stop));
    for out in &cell.outputs {
        let o = &out.pin;
        let _ = writeln!(s, "meas tran lvl1_{o} find v({o}) at={t1}");
        let _ = writeln!(s, "meas tran lvl2_{o} find v({o}) at={t2}");
        let (lo, hi) = if out.positive { ("lvl1", "lvl2") } else { ("lvl2", "lvl1") };
        let _ = writeln!(s, "let lo_{o} = {lo}_{o}");
        let _ = writeln!(s, "let sw_{o} = {hi}_{o} - {lo}_{o}");
        for pct in [20, 50, 80] {
            let _ = writeln!(s, "let p{pct}_{o} = lo_{o} + {} * sw_{o}", pct as f64 / 100.0);
        }
        // the output rises on the input's rising edge when it is positive
        for (edge, input_dir) in [(1, "rise"), (2, "fall")] {
            let out_dir = if (input_dir == "rise") == out.positive { "rise" } else { "fall" };
            let (from, to) = if out_dir == "rise" { ("p20", "p80") } else { ("p80", "p20") };
            let _ = writeln!(
                s,
                "meas tran delay_{o}_{out_dir} trig v({pin}) val={vin} {input_dir}=1 targ v({o}) val=$&p50_{o} {out_dir}=1"
            );
            let _ = writeln!(
                s,
                "meas tran slew_{o}_{out_dir} trig v({o}) val=$&{from}_{o} {out_dir}=1 targ v({o}) val=$&{to}_{o} {out_dir}=1"
            );
            let _ = edge;
        }
        let _ = writeln!(s, "echo \"result swing_{o} $&sw_{o}\"");
        for dir in ["rise", "fall"] {
            let _ = writeln!(s, "echo \"result delay_{o}_{dir} $&delay_{o}_{dir}\"");
            let _ = writeln!(s, "echo \"result slew_{o}_{dir} $&slew_{o}_{dir}\"");
        }
    }
    for p in [pin, pin_n] {
        let _ = writeln!(s, "meas tran q1_{p} integ i(V{p}) from={t1} to={t2}");
        let _ = writeln!(s, "meas tran q2_{p} integ i(V{p}) from={t2} to={stop}");
        let _ = writeln!(s, "echo \"result charge1_{p} $&q1_{p}\"");
        let _ = writeln!(s, "echo \"result charge2_{p} $&q2_{p}\"");
    }
    // energy of each edge from the cell's own supply, less its static current
    let _ = writeln!(s, "meas tran qc1 integ i(VCELL) from={t1} to={t2}");
    let _ = writeln!(s, "meas tran qc2 integ i(VCELL) from={t2} to={stop}");
    let _ = writeln!(s, "meas tran ic1 find i(VCELL) at={t1}");
    let _ = writeln!(s, "meas tran ic2 find i(VCELL) at={t2}");
    let _ = writeln!(s, "let e1 = {} * (qc1 - ic1 * {})", corner.vdd, (t.t2 - t.t1) * 1e-9);
    let _ = writeln!(s, "let e2 = {} * (qc2 - ic2 * {})", corner.vdd, (t.stop - t.t2) * 1e-9);
    let _ = writeln!(s, "let end_time = time[length(time) - 1]");
    let _ = writeln!(s, "echo \"result end_time $&end_time\"");
    let _ = writeln!(s, "echo \"result energy1 $&e1\"");
    let _ = writeln!(s, "echo \"result energy2 $&e2\"");
    let _ = writeln!(s, "echo \"fsclchar end\"");
    let _ = writeln!(s, ".endc");
    let _ = writeln!(s, ".end");
    Ok(s)
}

/// Names that an arc deck prints, in order.
pub fn arc_results(cell: &Cell) -> Vec<String> {
    let mut names = Vec::new();
    for out in &cell.outputs {
        names.push(format!("swing_{}", out.pin));
        for dir in ["rise", "fall"] {
            names.push(format!("delay_{}_{dir}", out.pin));
            names.push(format!("slew_{}_{dir}", out.pin));
        }
    }
    for (p, n) in &cell.pairs {
        for pin in [p, n] {
            names.push(format!("charge1_{pin}"));
            names.push(format!("charge2_{pin}"));
        }
    }
    names.push("end_time".into());
    names.push("energy1".into());
    names.push("energy2".into());
    names
}

/// The static deck of a cell: its own supply power in each input state
/// (one state for a cell without inputs), and for the bias cell the
/// capacitance of its reference input at 1 GHz.
pub fn statics(library: &Library, corner: &Corner, header: &str, cell: &Cell, net: &Netlists) -> String {
    let bias = cell.name == library.bias_cell;
    let mut s = String::new();
    let _ = writeln!(s, "* fsclchar static power of {} at {}", cell.name, corner.name);
    s.push_str(header);
    fixture(&mut s, library, net, bias);
    if bias {
        let _ = writeln!(s, "Iref VDD IREF DC {}u AC 1", library.iref_ua);
    }
    for (p, n) in &cell.pairs {
        let _ = writeln!(s, "V{p} {p} 0 DC {}", corner.vl);
        let _ = writeln!(s, "V{n} {n} 0 DC {}", corner.vh);
    }
    let probes = probed(library, cell);
    for p in &probes {
        let _ = writeln!(s, "Vprobe_{p} {p}_dut {p} DC 0 AC 0");
    }
    instance(&mut s, cell, net, &probes);
    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    let _ = writeln!(s, "op");
    let _ = writeln!(s, "let p0 = {} * i(VCELL)", corner.vdd);
    let _ = writeln!(s, "echo \"result power0 $&p0\"");
    if !cell.pairs.is_empty() {
        for (p, n) in &cell.pairs {
            let _ = writeln!(s, "alter V{p} dc = {}", corner.vh);
            let _ = writeln!(s, "alter V{n} dc = {}", corner.vl);
        }
        let _ = writeln!(s, "op");
        let _ = writeln!(s, "let p1 = {} * i(VCELL)", corner.vdd);
        let _ = writeln!(s, "echo \"result power1 $&p1\"");
    }
    // one probe at a time at 1 MHz, where the bias cell's output is far
    // lower in impedance than the capacitance
    for p in &probes {
        for q in &probes {
            let _ = writeln!(s, "alter @Vprobe_{q}[acmag] = {}", if q == p { 1 } else { 0 });
        }
        let _ = writeln!(s, "ac lin 1 1meg 1meg");
        let _ = writeln!(s, "let c_{p} = abs(imag(i(Vprobe_{p}))) / (2 * pi * 1e6)");
        let _ = writeln!(s, "echo \"result cap_{p} $&c_{p}\"");
    }
    if bias {
        let _ = writeln!(s, "ac lin 1 1g 1g");
        let _ = writeln!(s, "let ciref = imag(1 / v(IREF)) / (2 * pi * 1e9)");
        let _ = writeln!(s, "echo \"result cap_IREF $&ciref\"");
    }
    let _ = writeln!(s, "echo \"fsclchar end\"");
    let _ = writeln!(s, ".endc");
    let _ = writeln!(s, ".end");
    s
}

pub fn static_results(library: &Library, cell: &Cell) -> Vec<String> {
    let mut names = vec!["power0".to_string()];
    if !cell.pairs.is_empty() {
        names.push("power1".into());
    }
    if cell.name == library.bias_cell {
        names.push("cap_IREF".into());
    }
    for p in probed(library, cell) {
        names.push(format!("cap_{p}"));
    }
    names
}

/// An output must swing at least half of the input pair's swing, or its
/// thresholds lie in its noise.
pub fn check_swing(swing: f64, corner: &Corner) -> Result<(), String> {
    let least = 0.5 * (corner.vh - corner.vl);
    if swing < least {
        return Err(format!("swings {swing:.4} V, less than half of the input's {:.4} V", corner.vh - corner.vl));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner() -> Corner {
        Corner::example()
    }

    #[test]
    fn swing_just_past_half_the_input() {
        // half of 0.447 V is 0.2235 V
        assert!(check_swing(0.2236, &corner()).is_ok());
        assert!(check_swing(0.2234, &corner()).is_err());
        assert!(check_swing(-0.4, &corner()).is_err());
    }

    #[test]
    fn ramps_take_the_slew_over_60_percent() {
        let t = timing(Point { slew_ns: 0.6, load_pf: 0.01 });
        assert!((t.ramp - 1.0).abs() < 1e-12);
        assert!(t.t2 > t.t1 + t.ramp && t.stop > t.t2 + t.ramp);
    }
}
