//! ngspice decks of the datasheet. Every chain is the same: an ideal source,
//! a stage that gives the driver a real edge, the driver, the cell under
//! test on a supply of its own, and `fanout` copies of the cell as its load.
//! Each deck prints `result NAME VALUE` lines and ends with `fsclchar end`,
//! as the characteriser's decks do.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::corner::Corner;
use crate::library::{Cell, Library};

/// Periods of a square wave whose figures are read, after it has settled.
pub const PERIODS: usize = 3;

/// Each edge of the delay bench is followed by 10 ns, after which the
/// outputs lie within a few mV of their levels at slow.
pub const EDGE_WINDOW_NS: f64 = 10.0;

/// Time and whole periods that the chain is given, at least, to settle
/// before the first period read.
pub const SETTLE_NS: f64 = 10.0;
pub const SETTLE_PERIODS: usize = 3;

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
    pub fanout: usize,
    pub edge_ps: f64,
}

/// A kit cell with one input and one output.
pub struct Kit<'a> {
    pub cell: &'a str,
    pub netlist: &'a str,
    pub ports: &'a [String],
    pub input: &'a str,
    pub output: &'a str,
    pub fanout: usize,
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
    let output = cell.outputs.iter().find(|o| o.positive).ok_or_else(|| format!("{}: no output follows {input}", cell.name))?;
    let output_n = cell.outputs.iter().find(|o| !o.positive).ok_or_else(|| format!("{}: no output follows !{input}", cell.name))?;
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

/// The chain behind the two sources src and src_n: the cell under test
/// has its input pair on the nets of its pins and its outputs likewise.
fn fscl_chain(s: &mut String, bench: &Fscl, roles: &Roles) -> Result<(), String> {
    let (a, an, y, yn) = (&roles.input, &roles.input_n, &roles.output, &roles.output_n);
    let pre = (format!("pre_{y}"), format!("pre_{yn}"));
    fscl_stage(s, bench, roles, "pre", ("src", "src_n"), (&pre.0, &pre.1), "VDD")?;
    fscl_stage(s, bench, roles, "drv", (&pre.0, &pre.1), (a, an), "VDD")?;
    fscl_stage(s, bench, roles, "dut", (a, an), (y, yn), "vdd_cell")?;
    for k in 1..=bench.fanout {
        let out = (format!("load{k}_{y}"), format!("load{k}_{yn}"));
        fscl_stage(s, bench, roles, &format!("load{k}"), (y, yn), (&out.0, &out.1), "VDD")?;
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
/// crossing to the outputs'.
pub fn delay(corner: &Corner, header: &str, bench: &Fscl) -> Result<String, String> {
    let roles = roles(bench.cell)?;
    let (t1, t2, stop) = delay_timing();
    let edge = bench.edge_ps * 1e-3;
    let mut s = String::new();
    let _ = writeln!(s, "* datasheet: {} at a fanout of {} at {}", bench.cell.name, bench.fanout, corner.name);
    s.push_str(header);
    fscl_fixture(&mut s, bench)?;
    let (lo, hi) = (corner.vl, corner.vh);
    let wave = |a: f64, b: f64| format!("pwl(0 {a} {} {a} {} {b} {} {b} {} {a})", ns(t1), ns(t1 + edge), ns(t2), ns(t2 + edge));
    let _ = writeln!(s, "Vsrc src 0 {}", wave(lo, hi));
    let _ = writeln!(s, "Vsrc_n src_n 0 {}", wave(hi, lo));
    fscl_chain(&mut s, bench, &roles)?;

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
    names.extend(["diff_rise", "diff_fall", "edge_ripple", "end_time"].iter().map(|n| n.to_string()));
    Ok(names)
}

/// Timing of a square wave: its period, the periods left to settle, and
/// the end, in ns.
pub fn square_timing(rate_mhz: f64) -> (f64, usize, f64) {
    let period = 1e3 / rate_mhz;
    let settle = ((SETTLE_NS / period).ceil() as usize).max(SETTLE_PERIODS);
    (period, settle, (settle + PERIODS) as f64 * period)
}

fn pulse(low: f64, high: f64, edge_ns: f64, period: f64) -> String {
    format!("pulse({low} {high} 0 {} {} {} {})", ns(edge_ns), ns(edge_ns), ns(period / 2.0 - edge_ns), ns(period))
}

/// Maxima and minima of each period read, and the mean supply current
/// over them.
fn periods(s: &mut String, signals: &[(&str, String)], period: f64, settle: usize) {
    for k in 0..PERIODS {
        let from = ns((settle + k) as f64 * period);
        let to = ns((settle + k + 1) as f64 * period);
        for (name, expr) in signals {
            for what in ["max", "min"] {
                let _ = writeln!(s, "meas tran {name}_{what}{k} {what} {expr} from={from} to={to}");
                let _ = writeln!(s, "echo \"result {name}_{what}{k} $&{name}_{what}{k}\"");
            }
        }
    }
    let _ =
        writeln!(s, "meas tran mean_supply avg i(VCELL) from={} to={}", ns(settle as f64 * period), ns((settle + PERIODS) as f64 * period));
    let _ = writeln!(s, "echo \"result mean_supply $&mean_supply\"");
}

fn period_results(signals: &[&str]) -> Vec<String> {
    let mut names = Vec::new();
    for k in 0..PERIODS {
        for name in signals {
            for what in ["max", "min"] {
                names.push(format!("{name}_{what}{k}"));
            }
        }
    }
    names.push("mean_supply".into());
    names.push("end_time".into());
    names
}

/// The FSCL chain toggled by a square wave at `rate_mhz`.
pub fn toggle(corner: &Corner, header: &str, bench: &Fscl, rate_mhz: f64) -> Result<String, String> {
    let roles = roles(bench.cell)?;
    let (period, settle, stop) = square_timing(rate_mhz);
    let mut s = String::new();
    let _ = writeln!(s, "* datasheet: {} toggling at {rate_mhz} MHz at {}", bench.cell.name, corner.name);
    s.push_str(header);
    fscl_fixture(&mut s, bench)?;
    let edge = bench.edge_ps * 1e-3;
    let _ = writeln!(s, "Vsrc src 0 {}", pulse(corner.vl, corner.vh, edge, period));
    let _ = writeln!(s, "Vsrc_n src_n 0 {}", pulse(corner.vh, corner.vl, edge, period));
    fscl_chain(&mut s, bench, &roles)?;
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
    periods(&mut s, &signals, period, settle);
    control_end(&mut s);
    Ok(s)
}

pub fn toggle_results() -> Vec<String> {
    period_results(&["out", "out_n", "diff", "supply"])
}

/// The kit cell's chain toggled by a square wave at `rate_mhz`, from rail
/// to rail.
pub fn kit_toggle(corner: &Corner, header: &str, bench: &Kit, rate_mhz: f64) -> Result<String, String> {
    let (period, settle, stop) = square_timing(rate_mhz);
    let (input, output) = (bench.input, bench.output);
    let mut s = String::new();
    let _ = writeln!(s, "* datasheet: {} toggling at {rate_mhz} MHz at {}", bench.cell, corner.name);
    s.push_str(header);
    let _ = writeln!(s, ".include {}", bench.netlist);
    let _ = writeln!(s, "VDD VDD 0 {{vdd}}");
    let _ = writeln!(s, "VSS VSS 0 0");
    let _ = writeln!(s, "* the cell's own supply current");
    let _ = writeln!(s, "VCELL VDD vdd_cell 0");
    let _ = writeln!(s, "Vsrc src 0 {}", pulse(0.0, corner.vdd, bench.edge_ps * 1e-3, period));
    let stage = |s: &mut String, name: &str, from: &str, to: &str, vdd: &str| {
        let nets: BTreeMap<&str, String> =
            [(input, from.to_string()), (output, to.to_string()), ("VDD", vdd.to_string()), ("VSS", "VSS".to_string())]
                .into_iter()
                .collect();
        instance(s, &format!("X{name}"), bench.cell, bench.ports, &nets)
    };
    let pre = format!("pre_{output}");
    stage(&mut s, "pre", "src", &pre, "VDD")?;
    stage(&mut s, "drv", &pre, input, "VDD")?;
    stage(&mut s, "dut", input, output, "vdd_cell")?;
    for k in 1..=bench.fanout {
        stage(&mut s, &format!("load{k}"), output, &format!("load{k}_{output}"), "VDD")?;
    }
    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    // a kit edge lasts tens of ps, so the step is held to 5 ps to catch
    // the current's peak
    let _ = writeln!(s, "tran 2p {} 0 5p", ns(stop));
    let signals = [("out", format!("v({output})")), ("supply", "i(VCELL)".to_string())];
    periods(&mut s, &signals, period, settle);
    control_end(&mut s);
    Ok(s)
}

pub fn kit_toggle_results() -> Vec<String> {
    period_results(&["out", "supply"])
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

    #[test]
    fn the_chain_names_every_port() {
        let library = library();
        let cell = library.cells.iter().find(|c| c.name == "fscl_buf_1").unwrap();
        let ports: Vec<String> = "A A_N Y Y_N VBN VBP VDD VSS".split(' ').map(String::from).collect();
        let bias: Vec<String> = "IREF VBN VBP VDD VSS".split(' ').map(String::from).collect();
        let tails = vec!["X2".to_string(), "X9".to_string()];
        let bench = Fscl {
            library: &library,
            cell,
            netlist: "/n/buf.spice",
            ports: &ports,
            bias_netlist: "/n/bias.spice",
            bias_ports: &bias,
            tails: &tails,
            fanout: 4,
            edge_ps: 50.0,
        };
        let deck = delay(&corner(), "", &bench).unwrap();
        assert!(deck.contains("Xdrv pre_Y pre_Y_N A A_N VBN VBP VDD VSS fscl_buf_1\n"));
        assert!(deck.contains("Xdut A A_N Y Y_N VBN VBP vdd_cell VSS fscl_buf_1\n"));
        assert!(deck.contains("Xload4 Y Y_N load4_Y load4_Y_N VBN VBP VDD VSS fscl_buf_1\n"));
        assert!(!deck.contains("Xload5"));
        assert!(deck.contains("Xbias iref VBN VBP VDD VSS fscl_bias_1\n"));
        // Y_N falls when A rises
        assert!(deck.contains("meas tran delay_Y_N_fall trig v(A) val=$&mid_A rise=1 targ v(Y_N) val=$&mid_Y_N fall=1\n"));
        assert!(deck.contains("meas tran diff_rise trig din val=0 rise=1 targ dout val=0 rise=1\n"));
        for name in delay_results(cell).unwrap() {
            assert!(deck.contains(&format!("echo \"result {name} ")), "{name}");
        }
        let deck = statics(&corner(), "", &bench).unwrap();
        assert!(deck.contains("let tail = abs(@n.xdut.x2.nsg13_hv_nmos[ids]) + abs(@n.xdut.x9.nsg13_hv_nmos[ids])\n"));
        let deck = toggle(&corner(), "", &bench, 250.0).unwrap();
        assert!(deck.contains("Vsrc src 0 pulse(2.137 2.584 0 0.05n 0.05n 1.95n 4n)\n"));
        for name in toggle_results() {
            assert!(deck.contains(&format!("echo \"result {name} ")), "{name}");
        }

        let bad: Vec<String> = "A A_N Y Y_N VBN VDD VSS".split(' ').map(String::from).collect();
        let broken = Fscl { ports: &bad, ..bench };
        assert!(delay(&corner(), "", &broken).unwrap_err().contains("no port VBP"));
        let extra: Vec<String> = "A A_N Y Y_N VBN VBP VDD VSS SUB".split(' ').map(String::from).collect();
        let broken = Fscl { ports: &extra, ..broken };
        assert!(delay(&corner(), "", &broken).unwrap_err().contains("no net for port SUB"));
    }

    #[test]
    fn the_kit_chain_is_the_same() {
        let ports: Vec<String> = "X A VDD VSS".split(' ').map(String::from).collect();
        let bench =
            Kit { cell: "sg13g2_buf_1", netlist: "/k/cells.spice", ports: &ports, input: "A", output: "X", fanout: 4, edge_ps: 50.0 };
        let deck = kit_toggle(&corner(), "", &bench, 100.0).unwrap();
        assert!(deck.contains("Xpre pre_X src VDD VSS sg13g2_buf_1\n"));
        assert!(deck.contains("Xdut X A vdd_cell VSS sg13g2_buf_1\n"));
        assert!(deck.contains("Xload4 load4_X X VDD VSS sg13g2_buf_1\n"));
        assert!(deck.contains("Vsrc src 0 pulse(0 3.3 0 0.05n 0.05n 4.95n 10n)\n"));
        for name in kit_toggle_results() {
            assert!(deck.contains(&format!("echo \"result {name} ")), "{name}");
        }
    }

    #[test]
    fn square_waves_settle_for_at_least_three_periods() {
        assert_eq!(square_timing(100.0), (10.0, 3, 60.0));
        let (period, settle, stop) = square_timing(500.0);
        assert_eq!((period, settle), (2.0, 5));
        assert_eq!(stop, 16.0);
        // 10 ns holds exactly three periods at 300 MHz and just over three
        // at 301 MHz
        assert_eq!(square_timing(300.0).1, 3);
        assert_eq!(square_timing(301.0).1, 4);
        assert_eq!(square_timing(10.0).1, 3);
    }
}
