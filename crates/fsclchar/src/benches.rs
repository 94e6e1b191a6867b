//! ngspice decks of the datasheet. Every chain is uniform: an ideal source
//! drives a row of `stages` cells, each of which drives the next and
//! fanout - 1 dummy cells (the last drives `fanout` dummies), and each
//! dummy's outputs carry lumped capacitors of `fanout` input pins. Every
//! cell of the row thus drives `fanout` inputs whose own outputs are loaded
//! alike. The cell under test is one stage of the row, on a supply of its
//! own and with its inputs reached through probes. Each deck prints
//! `result NAME VALUE` lines and ends with `fsclchar end`, as the
//! characteriser's decks do.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::corner::Corner;
use crate::library::{Cell, Library};

/// Periods of each burst whose figures are read, after it has settled.
pub const PERIODS: usize = 3;

/// Each edge of the delay bench is followed by 10 ns, after which the
/// outputs lie within a few mV of their levels at slow.
pub const EDGE_WINDOW_NS: f64 = 10.0;

/// Time and whole periods that each burst is given, at least, to settle
/// before the first period read.
pub const SETTLE_NS: f64 = 10.0;
pub const SETTLE_PERIODS: usize = 3;

/// The row of a chain and its stage under test, counted from 1 at the
/// source.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Chain {
    pub fanout: usize,
    pub stages: usize,
    pub stage: usize,
    /// the capacitor on each dummy's true output and on its complement, in F
    pub termination: [f64; 2],
}

impl Chain {
    /// The stage under test needs a driver whose own input comes from a
    /// loaded stage, and loads whose outputs drive loads of their own.
    pub fn check(&self) -> Result<(), String> {
        if self.fanout == 0 {
            return Err("a chain needs a fanout of at least 1".into());
        }
        if self.stage < 3 || self.stage + 1 > self.stages {
            return Err(format!(
                "stage {} of {} is not between the third and the last but one, so the chain is not uniform around it",
                self.stage, self.stages
            ));
        }
        if self.termination.iter().any(|c| !c.is_finite() || *c <= 0.0) {
            return Err(format!("the dummies' load {:?} F is not a capacitance", self.termination));
        }
        Ok(())
    }

    /// Dummies driven by stage `k`.
    fn dummies(&self, k: usize) -> usize {
        if k == self.stages {
            self.fanout
        } else {
            self.fanout - 1
        }
    }

    /// Cells of the chain, the cell under test and the dummies included.
    pub fn cells(&self) -> usize {
        (1..=self.stages).map(|k| 1 + self.dummies(k)).sum()
    }
}

/// The extracted FSCL cell and its bias fixture.
pub struct Fscl<'a> {
    pub library: &'a Library,
    pub cell: &'a Cell,
    /// the netlist's path and its ports in order
    pub netlist: &'a str,
    pub ports: &'a [String],
    pub bias_netlist: &'a str,
    pub bias_ports: &'a [String],
    /// instance names of the tail devices in the extracted netlist
    pub tails: &'a [String],
    pub edge_ps: f64,
}

/// A kit cell with one input and one output.
pub struct Kit<'a> {
    pub cell: &'a str,
    pub netlist: &'a str,
    pub ports: &'a [String],
    pub input: &'a str,
    pub output: &'a str,
    /// whether the output follows the input's edge
    pub positive: bool,
    pub edge_ps: f64,
}

/// The pins of an FSCL cell in a chain: its input pair, and the outputs
/// that follow the pair's true pin and its complement.
#[derive(Debug, Clone, PartialEq)]
pub struct Roles {
    pub input: String,
    pub input_n: String,
    pub output: String,
    pub output_n: String,
}

pub fn roles(cell: &Cell) -> Result<Roles, String> {
    let [(input, input_n)] = cell.pairs.as_slice() else {
        return Err(format!("{}: the datasheet handles cells of one input pair", cell.name));
    };
    let output = cell.outputs.iter().find(|o| o.follows() == Some((0, true))).ok_or_else(|| format!("{}: no output follows {input}", cell.name))?;
    let output_n =
        cell.outputs.iter().find(|o| o.follows() == Some((0, false))).ok_or_else(|| format!("{}: no output follows !{input}", cell.name))?;
    Ok(Roles { input: input.clone(), input_n: input_n.clone(), output: output.pin.clone(), output_n: output_n.pin.clone() })
}

/// Instance names of the tail devices of `cell`: hv NMOS with the gate on
/// VBN and one end on VSS. The sinks of a cell's level shifters match the
/// same pattern, so this serves cells without shifters only.
pub fn tails(text: &str, cell: &str) -> Result<Vec<String>, String> {
    let mut lines: Vec<String> = Vec::new();
    for line in text.lines() {
        match line.trim_start().strip_prefix('+') {
            Some(rest) if !lines.is_empty() => {
                let last = lines.len() - 1;
                lines[last].push(' ');
                lines[last].push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }
    let mut inside = false;
    let mut found = Vec::new();
    for line in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first().map(|w| w.to_ascii_lowercase()) {
            Some(w) if w == ".subckt" => inside = words.get(1) == Some(&cell),
            Some(w) if w == ".ends" => inside = false,
            Some(w) if inside && w.starts_with('x') => {
                if let [name, d, g, s, _b, model, ..] = words.as_slice() {
                    if *model == "sg13_hv_nmos" && *g == "VBN" && (*s == "VSS") != (*d == "VSS") {
                        found.push(name.to_string());
                    }
                }
            }
            _ => {}
        }
    }
    if found.is_empty() {
        return Err(format!("{cell}: no tail device (sg13_hv_nmos with its gate on VBN and one end on VSS)"));
    }
    Ok(found)
}

/// One instance line, every port of the subcircuit given a net.
fn instance(s: &mut String, name: &str, cell: &str, ports: &[String], nets: &BTreeMap<&str, String>) -> Result<(), String> {
    let mut words = Vec::new();
    for p in ports {
        let net = nets.get(p.as_str()).ok_or_else(|| format!("{cell}: the chain has no net for port {p}"))?;
        words.push(net.clone());
    }
    if let Some(extra) = nets.keys().find(|k| !ports.iter().any(|p| p == *k)) {
        return Err(format!("{cell} has no port {extra}"));
    }
    let _ = writeln!(s, "{name} {} {cell}", words.join(" "));
    Ok(())
}

fn ns(v: f64) -> String {
    format!("{}n", (v * 1e6).round() / 1e6)
}

fn farads(c: f64) -> String {
    format!("{:.4}f", c * 1e15)
}

fn fscl_fixture(s: &mut String, bench: &Fscl) -> Result<(), String> {
    let _ = writeln!(s, ".include {}", bench.netlist);
    let _ = writeln!(s, ".include {}", bench.bias_netlist);
    let _ = writeln!(s, "VDD VDD 0 {{vdd}}");
    let _ = writeln!(s, "VSS VSS 0 0");
    let _ = writeln!(s, "* the cell's own supply current, apart from the fixture's");
    let _ = writeln!(s, "VCELL VDD vdd_cell 0");
    let _ = writeln!(s, "Iref VDD iref {}u", bench.library.iref_ua);
    let nets: BTreeMap<&str, String> = [("IREF", "iref"), ("VBN", "VBN"), ("VBP", "VBP"), ("VDD", "VDD"), ("VSS", "VSS")]
        .into_iter()
        .map(|(p, n)| (p, n.to_string()))
        .collect();
    instance(s, "Xbias", &bench.library.bias_cell, bench.bias_ports, &nets)
}

/// A stage of the FSCL chain: inputs on (t, c), outputs on (t, c) and
/// every other output on a net of its own.
fn fscl_stage(
    s: &mut String,
    bench: &Fscl,
    roles: &Roles,
    name: &str,
    inputs: (&str, &str),
    outputs: (&str, &str),
    vdd: &str,
) -> Result<(), String> {
    let mut nets: BTreeMap<&str, String> = BTreeMap::new();
    nets.insert(&roles.input, inputs.0.to_string());
    nets.insert(&roles.input_n, inputs.1.to_string());
    nets.insert(&roles.output, outputs.0.to_string());
    nets.insert(&roles.output_n, outputs.1.to_string());
    for o in &bench.cell.outputs {
        nets.entry(&o.pin).or_insert_with(|| format!("{name}_{}", o.pin));
    }
    nets.insert("VBN", "VBN".into());
    nets.insert("VBP", "VBP".into());
    nets.insert("VDD", vdd.into());
    nets.insert("VSS", "VSS".into());
    instance(s, &format!("X{name}"), &bench.cell.name, bench.ports, &nets)
}

/// The uniform chain behind the two sources src and src_n. The cell under
/// test has its input pair on the nets of its pins, reached from its
/// driver through the probes Vprobe_PIN, and its outputs likewise.
fn fscl_chain(s: &mut String, bench: &Fscl, roles: &Roles, chain: &Chain) -> Result<(), String> {
    chain.check()?;
    let (a, an, y, yn) = (&roles.input, &roles.input_n, &roles.output, &roles.output_n);
    let mut input = ("src".to_string(), "src_n".to_string());
    for k in 1..=chain.stages {
        let under_test = k == chain.stage;
        let (name, pins, out) = if under_test {
            let _ = writeln!(s, "Vprobe_{a} {} {a} 0", input.0);
            let _ = writeln!(s, "Vprobe_{an} {} {an} 0", input.1);
            ("dut".to_string(), (a.clone(), an.clone()), (y.clone(), yn.clone()))
        } else {
            let name = format!("s{k}");
            let out = (format!("{name}_{y}"), format!("{name}_{yn}"));
            (name, input.clone(), out)
        };
        let vdd = if under_test { "vdd_cell" } else { "VDD" };
        fscl_stage(s, bench, roles, &name, (&pins.0, &pins.1), (&out.0, &out.1), vdd)?;
        for d in 1..=chain.dummies(k) {
            let dummy = format!("s{k}d{d}");
            let dout = (format!("{dummy}_{y}"), format!("{dummy}_{yn}"));
            fscl_stage(s, bench, roles, &dummy, (&out.0, &out.1), (&dout.0, &dout.1), "VDD")?;
            let _ = writeln!(s, "C{dummy}_{y} {} 0 {}", dout.0, farads(chain.termination[0]));
            let _ = writeln!(s, "C{dummy}_{yn} {} 0 {}", dout.1, farads(chain.termination[1]));
        }
        input = out;
    }
    Ok(())
}

fn control_end(s: &mut String) {
    let _ = writeln!(s, "let end_time = time[length(time) - 1]");
    let _ = writeln!(s, "echo \"result end_time $&end_time\"");
    let _ = writeln!(s, "echo \"fsclchar end\"");
    let _ = writeln!(s, ".endc");
    let _ = writeln!(s, ".end");
}

/// The tail current as the sum of the tail devices' drain currents. PSP
/// reports ids for the end that it takes as drain, which need not be the
/// netlist's, so the magnitudes are added.
fn tail_sum(bench: &Fscl) -> String {
    bench.tails.iter().map(|t| format!("abs(@n.xdut.{}.nsg13_hv_nmos[ids])", t.to_ascii_lowercase())).collect::<Vec<_>>().join(" + ")
}

/// The static deck: the cell's own supply current and its tail current
/// with the input pair low, then high.
pub fn statics(corner: &Corner, header: &str, bench: &Fscl) -> Result<String, String> {
    let roles = roles(bench.cell)?;
    let (a, an) = (&roles.input, &roles.input_n);
    let mut s = String::new();
    let _ = writeln!(s, "* datasheet: static currents of {} at {}", bench.cell.name, corner.name);
    s.push_str(header);
    fscl_fixture(&mut s, bench)?;
    let _ = writeln!(s, "V{a} {a} 0 DC {}", corner.vl);
    let _ = writeln!(s, "V{an} {an} 0 DC {}", corner.vh);
    fscl_stage(&mut s, bench, &roles, "dut", (a, an), (&roles.output, &roles.output_n), "vdd_cell")?;
    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    for (state, true_level, complement_level) in [("low", corner.vl, corner.vh), ("high", corner.vh, corner.vl)] {
        let _ = writeln!(s, "alter V{a} dc = {true_level}");
        let _ = writeln!(s, "alter V{an} dc = {complement_level}");
        let _ = writeln!(s, "op");
        let _ = writeln!(s, "let supply = i(VCELL)");
        let _ = writeln!(s, "let tail = {}", tail_sum(bench));
        let _ = writeln!(s, "echo \"result supply_{state} $&supply\"");
        let _ = writeln!(s, "echo \"result tail_{state} $&tail\"");
    }
    let _ = writeln!(s, "echo \"fsclchar end\"");
    let _ = writeln!(s, ".endc");
    let _ = writeln!(s, ".end");
    Ok(s)
}

pub fn statics_results() -> Vec<String> {
    ["supply_low", "tail_low", "supply_high", "tail_high"].iter().map(|n| n.to_string()).collect()
}

/// Times of the delay bench's two source edges and its end, in ns.
pub fn delay_timing() -> (f64, f64, f64) {
    let t1 = 2.0;
    let t2 = t1 + EDGE_WINDOW_NS;
    (t1, t2, t2 + EDGE_WINDOW_NS)
}

/// The delay bench: the source rises at t1 and falls at t2. Every pin of
/// the cell under test is measured at its own levels, taken just before
/// each edge, and the differential delay from the input pair's zero
/// crossing to the outputs'. The charge of each input pin over each edge
/// is read from its probe.
pub fn delay(corner: &Corner, header: &str, bench: &Fscl, chain: &Chain) -> Result<String, String> {
    let roles = roles(bench.cell)?;
    let (t1, t2, stop) = delay_timing();
    let edge = bench.edge_ps * 1e-3;
    let mut s = String::new();
    let _ = writeln!(
        s,
        "* datasheet: {} at stage {} of a chain of {} at a fanout of {} at {}",
        bench.cell.name, chain.stage, chain.stages, chain.fanout, corner.name
    );
    s.push_str(header);
    fscl_fixture(&mut s, bench)?;
    let (lo, hi) = (corner.vl, corner.vh);
    let wave = |a: f64, b: f64| format!("pwl(0 {a} {} {a} {} {b} {} {b} {} {a})", ns(t1), ns(t1 + edge), ns(t2), ns(t2 + edge));
    let _ = writeln!(s, "Vsrc src 0 {}", wave(lo, hi));
    let _ = writeln!(s, "Vsrc_n src_n 0 {}", wave(hi, lo));
    fscl_chain(&mut s, bench, &roles, chain)?;

    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    let _ = writeln!(s, "tran 5p {} 0 20p", ns(stop));
    // pins that rise on the first edge, and those that fall
    let pins = [(&roles.input, true), (&roles.input_n, false), (&roles.output, true), (&roles.output_n, false)];
    for (p, rises) in pins {
        let _ = writeln!(s, "meas tran lvl1_{p} find v({p}) at={}", ns(t1));
        let _ = writeln!(s, "meas tran lvl2_{p} find v({p}) at={}", ns(t2));
        let (low, high) = if rises { ("lvl1", "lvl2") } else { ("lvl2", "lvl1") };
        let _ = writeln!(s, "let sw_{p} = {high}_{p} - {low}_{p}");
        let _ = writeln!(s, "let mid_{p} = {low}_{p} + 0.5 * sw_{p}");
        let _ = writeln!(s, "let p20_{p} = {low}_{p} + 0.2 * sw_{p}");
        let _ = writeln!(s, "let p80_{p} = {low}_{p} + 0.8 * sw_{p}");
        let _ = writeln!(s, "echo \"result swing_{p} $&sw_{p}\"");
        let _ = writeln!(s, "meas tran slew_{p}_rise trig v({p}) val=$&p20_{p} rise=1 targ v({p}) val=$&p80_{p} rise=1");
        let _ = writeln!(s, "meas tran slew_{p}_fall trig v({p}) val=$&p80_{p} fall=1 targ v({p}) val=$&p20_{p} fall=1");
        let _ = writeln!(s, "echo \"result slew_{p}_rise $&slew_{p}_rise\"");
        let _ = writeln!(s, "echo \"result slew_{p}_fall $&slew_{p}_fall\"");
    }
    let a = &roles.input;
    for (o, positive) in [(&roles.output, true), (&roles.output_n, false)] {
        for input_dir in ["rise", "fall"] {
            let dir = if (input_dir == "rise") == positive { "rise" } else { "fall" };
            let _ = writeln!(s, "meas tran delay_{o}_{dir} trig v({a}) val=$&mid_{a} {input_dir}=1 targ v({o}) val=$&mid_{o} {dir}=1");
            let _ = writeln!(s, "echo \"result delay_{o}_{dir} $&delay_{o}_{dir}\"");
        }
    }
    let _ = writeln!(s, "let din = v({a}) - v({})", roles.input_n);
    let _ = writeln!(s, "let dout = v({}) - v({})", roles.output, roles.output_n);
    for dir in ["rise", "fall"] {
        let _ = writeln!(s, "meas tran diff_{dir} trig din val=0 {dir}=1 targ dout val=0 {dir}=1");
        let _ = writeln!(s, "echo \"result diff_{dir} $&diff_{dir}\"");
    }
    // charge drawn through each input over each edge and its settling
    for p in [&roles.input, &roles.input_n] {
        let _ = writeln!(s, "meas tran charge1_{p} integ i(Vprobe_{p}) from={} to={}", ns(t1), ns(t2));
        let _ = writeln!(s, "meas tran charge2_{p} integ i(Vprobe_{p}) from={} to={}", ns(t2), ns(stop));
        let _ = writeln!(s, "echo \"result charge1_{p} $&charge1_{p}\"");
        let _ = writeln!(s, "echo \"result charge2_{p} $&charge2_{p}\"");
    }
    // the supply current over both edges, for the ripple's second run
    let _ = writeln!(s, "meas tran edge_max max i(VCELL) from={} to={}", ns(t1), ns(stop));
    let _ = writeln!(s, "meas tran edge_min min i(VCELL) from={} to={}", ns(t1), ns(stop));
    let _ = writeln!(s, "let edge_ripple = edge_max - edge_min");
    let _ = writeln!(s, "echo \"result edge_ripple $&edge_ripple\"");
    control_end(&mut s);
    Ok(s)
}

pub fn delay_results(cell: &Cell) -> Result<Vec<String>, String> {
    let r = roles(cell)?;
    let mut names = Vec::new();
    for p in [&r.input, &r.input_n, &r.output, &r.output_n] {
        names.push(format!("swing_{p}"));
        names.push(format!("slew_{p}_rise"));
        names.push(format!("slew_{p}_fall"));
    }
    for o in [&r.output, &r.output_n] {
        names.push(format!("delay_{o}_rise"));
        names.push(format!("delay_{o}_fall"));
    }
    for p in [&r.input, &r.input_n] {
        names.push(format!("charge1_{p}"));
        names.push(format!("charge2_{p}"));
    }
    names.extend(["diff_rise", "diff_fall", "edge_ripple", "end_time"].iter().map(|n| n.to_string()));
    Ok(names)
}

/// One burst of a square wave: its rate, its start and period in ns, and
/// the whole periods it is given to settle before PERIODS periods are
/// read.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Burst {
    pub rate_mhz: f64,
    pub start: f64,
    pub period: f64,
    pub settle: usize,
}

impl Burst {
    /// Start of the first period read, in ns.
    pub fn read_from(&self) -> f64 {
        self.start + self.settle as f64 * self.period
    }

    pub fn end(&self) -> f64 {
        self.start + (self.settle + PERIODS) as f64 * self.period
    }

    /// Prefix of the figures read in burst `index`.
    pub fn prefix(index: usize) -> String {
        format!("b{index}_")
    }
}

/// Bursts at the given rates, one after the other from time 0, each
/// settling for at least SETTLE_PERIODS periods and SETTLE_NS.
pub fn bursts(rates_mhz: &[f64]) -> Result<Vec<Burst>, String> {
    if rates_mhz.is_empty() {
        return Err("no burst rates".into());
    }
    let mut out: Vec<Burst> = Vec::new();
    let mut start = 0.0;
    for &rate_mhz in rates_mhz {
        if !rate_mhz.is_finite() || rate_mhz <= 0.0 {
            return Err(format!("a burst at {rate_mhz} MHz"));
        }
        let period = 1e3 / rate_mhz;
        // the quotient is rounded first, so that a whole number of periods
        // in SETTLE_NS is not counted one too many
        let settle = (((SETTLE_NS / period) * 1e9).round() / 1e9).ceil() as usize;
        let burst = Burst { rate_mhz, start, period, settle: settle.max(SETTLE_PERIODS) };
        start = burst.end();
        out.push(burst);
    }
    Ok(out)
}

/// A source that steps through the bursts, from `low` at time 0, one
/// period to a line.
fn burst_source(name: &str, net: &str, low: f64, high: f64, edge_ns: f64, bursts: &[Burst]) -> String {
    let mut s = format!("{name} {net} 0 pwl(0 {low}");
    for b in bursts {
        for k in 0..b.settle + PERIODS {
            let t = b.start + k as f64 * b.period;
            let half = t + b.period / 2.0;
            let _ = write!(s, "\n+ ");
            if t > 0.0 {
                let _ = write!(s, "{} {low} ", ns(t));
            }
            let _ = write!(s, "{} {high} {} {high} {} {low}", ns(t + edge_ns), ns(half), ns(half + edge_ns));
        }
    }
    s.push(')');
    s
}

/// Maxima and minima of each period read in each burst, and the mean
/// supply current over them.
fn periods(s: &mut String, signals: &[(&str, String)], bursts: &[Burst]) {
    for (b, burst) in bursts.iter().enumerate() {
        let prefix = Burst::prefix(b);
        for k in 0..PERIODS {
            let from = ns(burst.read_from() + k as f64 * burst.period);
            let to = ns(burst.read_from() + (k + 1) as f64 * burst.period);
            for (name, expr) in signals {
                for what in ["max", "min"] {
                    let _ = writeln!(s, "meas tran {prefix}{name}_{what}{k} {what} {expr} from={from} to={to}");
                    let _ = writeln!(s, "echo \"result {prefix}{name}_{what}{k} $&{prefix}{name}_{what}{k}\"");
                }
            }
        }
        let _ = writeln!(s, "meas tran {prefix}mean_supply avg i(VCELL) from={} to={}", ns(burst.read_from()), ns(burst.end()));
        let _ = writeln!(s, "echo \"result {prefix}mean_supply $&{prefix}mean_supply\"");
    }
}

fn period_results(signals: &[&str], bursts: usize) -> Vec<String> {
    let mut names = Vec::new();
    for b in 0..bursts {
        let prefix = Burst::prefix(b);
        for k in 0..PERIODS {
            for name in signals {
                for what in ["max", "min"] {
                    names.push(format!("{prefix}{name}_{what}{k}"));
                }
            }
        }
        names.push(format!("{prefix}mean_supply"));
    }
    names.push("end_time".into());
    names
}

/// The FSCL chain toggled in one transient by bursts of a square wave at
/// each of `rates_mhz`, each burst read in a window of its own.
pub fn toggle(corner: &Corner, header: &str, bench: &Fscl, chain: &Chain, rates_mhz: &[f64]) -> Result<String, String> {
    let roles = roles(bench.cell)?;
    let bursts = bursts(rates_mhz)?;
    let stop = bursts.last().map(|b| b.end()).unwrap_or(0.0);
    let mut s = String::new();
    let rates: Vec<String> = rates_mhz.iter().map(|r| r.to_string()).collect();
    let _ = writeln!(s, "* datasheet: {} toggling at {} MHz at {}", bench.cell.name, rates.join(", "), corner.name);
    s.push_str(header);
    fscl_fixture(&mut s, bench)?;
    let edge = bench.edge_ps * 1e-3;
    let _ = writeln!(s, "{}", burst_source("Vsrc", "src", corner.vl, corner.vh, edge, &bursts));
    let _ = writeln!(s, "{}", burst_source("Vsrc_n", "src_n", corner.vh, corner.vl, edge, &bursts));
    fscl_chain(&mut s, bench, &roles, chain)?;
    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    let _ = writeln!(s, "tran 10p {} 0 50p", ns(stop));
    let _ = writeln!(s, "let dout = v({}) - v({})", roles.output, roles.output_n);
    let signals = [
        ("out", format!("v({})", roles.output)),
        ("out_n", format!("v({})", roles.output_n)),
        ("diff", "dout".to_string()),
        ("supply", "i(VCELL)".to_string()),
    ];
    periods(&mut s, &signals, &bursts);
    control_end(&mut s);
    Ok(s)
}

pub fn toggle_results(bursts: usize) -> Vec<String> {
    period_results(&["out", "out_n", "diff", "supply"], bursts)
}

/// The end of a run of bursts at the rates, in ns.
pub fn toggle_stop(rates_mhz: &[f64]) -> Result<f64, String> {
    Ok(bursts(rates_mhz)?.last().map(|b| b.end()).unwrap_or(0.0))
}

/// The kit cell's uniform chain toggled by a square wave at `rate_mhz`,
/// from rail to rail, with the delays of the cell under test in the first
/// period read, each from its input at half the supply to its output at
/// half the supply.
pub fn kit_toggle(corner: &Corner, header: &str, bench: &Kit, chain: &Chain, rate_mhz: f64) -> Result<String, String> {
    chain.check()?;
    let bursts = bursts(&[rate_mhz])?;
    let burst = bursts[0];
    let (input, output) = (bench.input, bench.output);
    let mut s = String::new();
    let _ = writeln!(
        s,
        "* datasheet: {} at stage {} of a chain of {} at a fanout of {} toggling at {rate_mhz} MHz at {}",
        bench.cell, chain.stage, chain.stages, chain.fanout, corner.name
    );
    s.push_str(header);
    let _ = writeln!(s, ".include {}", bench.netlist);
    let _ = writeln!(s, "VDD VDD 0 {{vdd}}");
    let _ = writeln!(s, "VSS VSS 0 0");
    let _ = writeln!(s, "* the cell's own supply current");
    let _ = writeln!(s, "VCELL VDD vdd_cell 0");
    let _ = writeln!(s, "{}", burst_source("Vsrc", "src", 0.0, corner.vdd, bench.edge_ps * 1e-3, &bursts));
    let stage = |s: &mut String, name: &str, from: &str, to: &str, vdd: &str| {
        let nets: BTreeMap<&str, String> =
            [(input, from.to_string()), (output, to.to_string()), ("VDD", vdd.to_string()), ("VSS", "VSS".to_string())]
                .into_iter()
                .collect();
        instance(s, &format!("X{name}"), bench.cell, bench.ports, &nets)
    };
    let mut from = "src".to_string();
    for k in 1..=chain.stages {
        let under_test = k == chain.stage;
        let (name, pin, out) = if under_test {
            let _ = writeln!(s, "Vprobe_{input} {from} {input} 0");
            ("dut".to_string(), input.to_string(), output.to_string())
        } else {
            (format!("s{k}"), from.clone(), format!("s{k}_{output}"))
        };
        stage(&mut s, &name, &pin, &out, if under_test { "vdd_cell" } else { "VDD" })?;
        for d in 1..=chain.dummies(k) {
            let dummy = format!("s{k}d{d}");
            stage(&mut s, &dummy, &out, &format!("{dummy}_{output}"), "VDD")?;
            let _ = writeln!(s, "C{dummy}_{output} {dummy}_{output} 0 {}", farads(chain.termination[0]));
        }
        from = out;
    }
    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    // a kit edge lasts tens of ps, so the step is held to 5 ps to catch
    // the current's peak
    let _ = writeln!(s, "tran 2p {} 0 5p", ns(burst.end()));
    let signals = [("out", format!("v({output})")), ("supply", "i(VCELL)".to_string())];
    periods(&mut s, &signals, &bursts);
    let half = corner.vdd / 2.0;
    for out_dir in ["rise", "fall"] {
        let in_dir = if (out_dir == "rise") == bench.positive { "rise" } else { "fall" };
        let _ = writeln!(s, "meas tran in_{out_dir} when v({input})={half} {in_dir}=1 td={}", ns(burst.read_from()));
        let _ = writeln!(s, "meas tran out_{out_dir} when v({output})={half} {out_dir}=1 td=$&in_{out_dir}");
        let _ = writeln!(s, "let delay_{out_dir} = out_{out_dir} - in_{out_dir}");
        let _ = writeln!(s, "echo \"result delay_{out_dir} $&delay_{out_dir}\"");
    }
    control_end(&mut s);
    Ok(s)
}

pub fn kit_toggle_results() -> Vec<String> {
    let mut names = period_results(&["out", "supply"], 1);
    names.extend(["delay_rise", "delay_fall"].iter().map(|n| n.to_string()));
    names
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* x\n.subckt fscl_buf_1 A A_N Y Y_N VBN VBP VDD VSS\n\
        X2 VSS VBN tail VSS sg13_hv_nmos w=2u l=2u\n\
        X3 tail A_N Y VSS sg13_hv_nmos w=2u l=0.45u\n\
        X9 tail VBN VSS VSS sg13_hv_nmos w=2u l=2u\n\
        X4 Y VBP VDD VDD sg13_hv_pmos w=2u l=0.45u\n\
        X7 VSS VBN VSS VSS sg13_hv_nmos w=2u l=2u\n\
        .ends fscl_buf_1\n";

    fn library() -> Library {
        Library::parse(&std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/library.toml")).unwrap()).unwrap()
    }

    fn corner() -> Corner {
        Corner::example()
    }

    #[test]
    fn tails_are_found_whichever_end_is_the_drain() {
        assert_eq!(tails(NETLIST, "fscl_buf_1").unwrap(), vec!["X2", "X9"]);
        let folded = NETLIST.replace("X9 tail VBN VSS VSS sg13_hv_nmos", "X9 tail VBN VSS VSS\n+ sg13_hv_nmos");
        assert_eq!(tails(&folded, "fscl_buf_1").unwrap(), vec!["X2", "X9"]);
        assert!(tails(NETLIST, "fscl_bias_1").unwrap_err().contains("no tail device"));
        assert!(tails(&NETLIST.replace("VBN", "VBX"), "fscl_buf_1").is_err());
    }

    fn chain() -> Chain {
        Chain { fanout: 4, stages: 5, stage: 3, termination: [12.4e-15, 12.2e-15] }
    }

    fn ports(text: &str) -> Vec<String> {
        text.split(' ').map(String::from).collect()
    }

    /// Instance lines of a deck as (name, nets), and its capacitors.
    fn instances(deck: &str, cell: &str) -> Vec<Vec<String>> {
        deck.lines()
            .filter(|l| l.starts_with('X') && l.ends_with(&format!(" {cell}")))
            .map(|l| l.split_whitespace().map(String::from).collect())
            .collect()
    }

    #[test]
    fn every_stage_of_the_chain_drives_four_loaded_inputs() {
        let library = library();
        let cell = library.cells.iter().find(|c| c.name == "fscl_buf_1").unwrap();
        let (cell_ports, bias, tails) = (ports("A A_N Y Y_N VBN VBP VDD VSS"), ports("IREF VBN VBP VDD VSS"), ports("X2 X9"));
        let bench = Fscl {
            library: &library,
            cell,
            netlist: "/n/buf.spice",
            ports: &cell_ports,
            bias_netlist: "/n/bias.spice",
            bias_ports: &bias,
            tails: &tails,
            edge_ps: 50.0,
        };
        let deck = delay(&corner(), "", &bench, &chain()).unwrap();
        assert!(deck.contains("Xs2 s1_Y s1_Y_N s2_Y s2_Y_N VBN VBP VDD VSS fscl_buf_1\n"));
        assert!(deck.contains("Vprobe_A s2_Y A 0\nVprobe_A_N s2_Y_N A_N 0\n"));
        assert!(deck.contains("Xdut A A_N Y Y_N VBN VBP vdd_cell VSS fscl_buf_1\n"));
        assert!(deck.contains("Xs3d3 Y Y_N s3d3_Y s3d3_Y_N VBN VBP VDD VSS fscl_buf_1\n"));
        assert!(deck.contains("Cs3d3_Y s3d3_Y 0 12.4000f\nCs3d3_Y_N s3d3_Y_N 0 12.2000f\n"));
        assert!(deck.contains("Xs5d4 ") && !deck.contains("Xs4d4 ") && !deck.contains("Xs6 "));
        assert!(deck.contains("Xbias iref VBN VBP VDD VSS fscl_bias_1\n"));

        // each output of every cell drives four inputs (the probe counts for
        // the cell under test), and each dummy output one capacitor
        let cells = instances(&deck, "fscl_buf_1");
        assert_eq!(cells.len(), chain().cells());
        assert_eq!(cells.len(), 21);
        for c in &cells {
            for (pin, output) in [(1, 3), (2, 4)] {
                let net = &c[output];
                let mut inputs = cells.iter().filter(|d| &d[pin] == net).count();
                inputs += deck.lines().filter(|l| l.starts_with("Vprobe_") && l.split_whitespace().nth(1) == Some(net)).count();
                let capacitors = deck.lines().filter(|l| l.starts_with('C') && l.split_whitespace().nth(1) == Some(net)).count();
                let dummy = c[0].contains('d') && c[0] != "Xdut";
                assert_eq!((inputs, capacitors), if dummy { (0, 1) } else { (4, 0) }, "{} {net}", c[0]);
            }
        }
        // Y_N falls when A rises, and the charges pass the probes
        assert!(deck.contains("meas tran delay_Y_N_fall trig v(A) val=$&mid_A rise=1 targ v(Y_N) val=$&mid_Y_N fall=1\n"));
        assert!(deck.contains("meas tran diff_rise trig din val=0 rise=1 targ dout val=0 rise=1\n"));
        assert!(deck.contains("meas tran charge1_A integ i(Vprobe_A) from=2n to=12n\n"));
        assert!(deck.contains("meas tran charge2_A_N integ i(Vprobe_A_N) from=12n to=22n\n"));
        for name in delay_results(cell).unwrap() {
            assert!(deck.contains(&format!("echo \"result {name} ")), "{name}");
        }
        let deck = statics(&corner(), "", &bench).unwrap();
        assert!(deck.contains("let tail = abs(@n.xdut.x2.nsg13_hv_nmos[ids]) + abs(@n.xdut.x9.nsg13_hv_nmos[ids])\n"));

        let deck = toggle(&corner(), "", &bench, &chain(), &[250.0, 500.0]).unwrap();
        assert!(deck.contains("Vsrc src 0 pwl(0 2.137\n+ 0.05n 2.584 2n 2.584 2.05n 2.137\n+ 4n 2.137 4.05n 2.584 6n 2.584 6.05n 2.137\n"));
        // the second burst starts after six periods of 4 ns and is read
        // after five of 2 ns
        assert!(deck.contains("\n+ 24n 2.137 24.05n 2.584 25n 2.584 25.05n 2.137\n"));
        assert!(deck.contains("meas tran b1_out_max0 max v(Y) from=34n to=36n\n"));
        assert!(deck.contains("meas tran b0_mean_supply avg i(VCELL) from=12n to=24n\n"));
        assert!(deck.contains("tran 10p 40n 0 50p\n"));
        for name in toggle_results(2) {
            assert!(deck.contains(&format!("echo \"result {name} ")), "{name}");
        }
        assert!(!toggle_results(2).iter().any(|n| n.starts_with("b2_")));

        let bad = ports("A A_N Y Y_N VBN VDD VSS");
        let broken = Fscl { ports: &bad, ..bench };
        assert!(delay(&corner(), "", &broken, &chain()).unwrap_err().contains("no port VBP"));
        let extra = ports("A A_N Y Y_N VBN VBP VDD VSS SUB");
        let broken = Fscl { ports: &extra, ..broken };
        assert!(delay(&corner(), "", &broken, &chain()).unwrap_err().contains("no net for port SUB"));
    }

    #[test]
    fn the_stage_under_test_lies_inside_the_chain() {
        let at = |stage: usize, stages: usize| Chain { stage, stages, ..chain() }.check();
        assert!(at(3, 4).is_ok());
        assert!(at(2, 5).unwrap_err().contains("stage 2 of 5"));
        assert!(at(4, 5).is_ok());
        assert!(at(5, 5).is_err());
        assert!(Chain { fanout: 0, ..chain() }.check().unwrap_err().contains("fanout"));
        assert!(Chain { fanout: 1, ..chain() }.check().is_ok());
        for bad in [[0.0, 1e-15], [1e-15, -1e-15], [f64::NAN, 1e-15]] {
            assert!(Chain { termination: bad, ..chain() }.check().unwrap_err().contains("not a capacitance"));
        }
        // one dummy on the last stage at a fanout of 1
        assert_eq!(Chain { fanout: 1, ..chain() }.cells(), 6);
    }

    #[test]
    fn the_kit_chain_is_the_same() {
        let ports = ports("X A VDD VSS");
        let bench =
            Kit { cell: "sg13g2_buf_1", netlist: "/k/cells.spice", ports: &ports, input: "A", output: "X", positive: true, edge_ps: 50.0 };
        let deck = kit_toggle(&corner(), "", &bench, &chain(), 100.0).unwrap();
        assert!(deck.contains("Xs1 s1_X src VDD VSS sg13g2_buf_1\n"));
        assert!(deck.contains("Vprobe_A s2_X A 0\n"));
        assert!(deck.contains("Xdut X A vdd_cell VSS sg13g2_buf_1\n"));
        assert!(deck.contains("Xs3d3 s3d3_X X VDD VSS sg13g2_buf_1\nCs3d3_X s3d3_X 0 12.4000f\n"));
        assert_eq!(instances(&deck, "sg13g2_buf_1").len(), 21);
        assert!(deck.contains("Vsrc src 0 pwl(0 0\n+ 0.05n 3.3 5n 3.3 5.05n 0\n+ 10n 0 10.05n 3.3 "));
        // the output rises after the input rises, read after three periods
        assert!(deck.contains("meas tran in_rise when v(A)=1.65 rise=1 td=30n\n"));
        assert!(deck.contains("meas tran out_rise when v(X)=1.65 rise=1 td=$&in_rise\n"));
        assert!(deck.contains("meas tran in_fall when v(A)=1.65 fall=1 td=30n\n"));
        for name in kit_toggle_results() {
            assert!(deck.contains(&format!("echo \"result {name} ")), "{name}");
        }
        // an inverter's output rises after its input falls
        let inverter = Kit { cell: "sg13g2_inv_1", positive: false, output: "Y", ..bench };
        let ports = ports_of_inverter();
        let inverter = Kit { ports: &ports, ..inverter };
        let deck = kit_toggle(&corner(), "", &inverter, &chain(), 100.0).unwrap();
        assert!(deck.contains("meas tran in_rise when v(A)=1.65 fall=1 td=30n\n"));
        assert!(deck.contains("meas tran out_fall when v(Y)=1.65 fall=1 td=$&in_fall\n"));
        assert!(deck.contains("meas tran in_fall when v(A)=1.65 rise=1 td=30n\n"));
    }

    fn ports_of_inverter() -> Vec<String> {
        ports("Y A VDD VSS")
    }

    #[test]
    fn bursts_settle_for_at_least_three_periods() {
        let one = |rate: f64| bursts(&[rate]).unwrap()[0];
        assert_eq!((one(100.0).period, one(100.0).settle, one(100.0).end()), (10.0, 3, 60.0));
        let fast = one(500.0);
        assert_eq!((fast.period, fast.settle, fast.read_from(), fast.end()), (2.0, 5, 10.0, 16.0));
        // 10 ns holds exactly three periods at 300 MHz and just over three
        // at 301 MHz
        assert_eq!(one(300.0).settle, 3);
        assert_eq!(one(301.0).settle, 4);
        assert_eq!(one(10.0).settle, 3);
        // each burst starts where the one before ends
        let list = bursts(&[100.0, 500.0]).unwrap();
        assert_eq!((list[1].start, list[1].read_from(), list[1].end()), (60.0, 70.0, 76.0));
        assert_eq!(toggle_stop(&[100.0, 500.0]).unwrap(), 76.0);
        assert!(bursts(&[]).unwrap_err().contains("no burst"));
        for bad in [0.0, -100.0, f64::NAN] {
            assert!(bursts(&[100.0, bad]).is_err(), "{bad}");
        }
    }

    #[test]
    fn the_burst_source_steps_forward() {
        let list = bursts(&[100.0, 125.0, 160.0, 200.0, 250.0, 315.0, 400.0, 500.0]).unwrap();
        let text = burst_source("Vsrc", "src", 2.137, 2.584, 0.05, &list);
        let words: Vec<&str> = text.trim_end_matches(')').split(['(', ' ', '\n']).filter(|w| !w.is_empty() && *w != "+").collect();
        let times: Vec<f64> = words[4..].iter().step_by(2).map(|w| w.trim_end_matches('n').parse().unwrap()).collect();
        assert!(times.windows(2).all(|w| w[1] > w[0]), "{times:?}");
        let edges = list.iter().map(|b| b.settle + PERIODS).sum::<usize>();
        assert_eq!(times.len(), 1 + 4 * edges - 1);
    }
}
