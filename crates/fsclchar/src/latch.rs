//! Decks of the latch: the sequence of its arc deck, its static deck, and
//! the bisections of setup, hold and pulse width.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::arcs::Move;
use crate::corner::Corner;
use crate::deck::{self, Netlists};
use crate::library::{Cell, Latch, Library};

/// Halvings of each bisection.
pub const STEPS: u32 = 9;
/// The interval of setup and hold in ns, each from the data edge's 50%
/// crossing to the enable's or back, negative where the data may come late.
pub const SETUP_HOLD_NS: [f64; 2] = [-2.0, 2.0];
/// The interval of the enable's pulse width in ns, 50% to 50%.
pub const PULSE_NS: [f64; 2] = [0.0, 4.0];
/// Time after the last input edge's ramp in which the outputs must settle.
pub const SETTLE_NS: f64 = 4.0;
/// Start of the first edge of a trial.
pub const START_NS: f64 = 0.5;
/// Shares of the swing: how near its level an output must end, and how far
/// an output that should hold may move.
pub const SETTLED: f64 = 0.25;
pub const GLITCH: f64 = 0.4;
/// In a pulse trial the enable closes with the quick ramp of the grid's
/// first slew, the data moves `PRELUDE_NS` later, and the pulse starts
/// `PRELUDE_NS` after that.
pub const PRELUDE_NS: f64 = 2.5;

/// Steps of the arc deck, by index into its plan: the data edges while
/// open, then the opening edges of the enable, each storing the data's
/// level.
pub const D_RISE: usize = 0;
pub const D_FALL: usize = 1;
pub const G_RISE: usize = 4;
pub const G_FALL: usize = 7;

/// The arc deck's sequence from the open latch with the data low: the data
/// rises and falls while open, the latch closes, the data rises, the latch
/// opens and stores a 1, closes, the data falls, and the latch opens and
/// stores a 0. Only the four moves that switch the outputs are measured.
pub fn plan(latch: &Latch) -> Vec<Move> {
    let (d, g) = (latch.data, latch.enable);
    let mut state: u32 = 1 << g;
    let mut moves = Vec::new();
    for (index, pair) in [d, d, g, d, g, g, d, g].into_iter().enumerate() {
        let stored = match index {
            D_RISE | G_RISE => Some(true),
            D_FALL | G_FALL => Some(false),
            _ => None,
        };
        moves.push(Move { pair, from: state, measured: stored.is_some(), edges: vec![stored, stored.map(|q| !q)] });
        state ^= 1 << pair;
    }
    moves
}

/// The input states of the static deck and the stored level in each: the
/// open latch with the data low and high, and the closed latch in every
/// state that it can hold.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Held {
    pub enable: bool,
    pub data: bool,
    pub stored: bool,
}

pub const HELD: [Held; 6] = [
    Held { enable: true, data: false, stored: false },
    Held { enable: false, data: false, stored: false },
    Held { enable: false, data: true, stored: false },
    Held { enable: true, data: true, stored: true },
    Held { enable: false, data: true, stored: true },
    Held { enable: false, data: false, stored: true },
];

/// Time in each state of the static deck.
pub const HELD_NS: f64 = 10.0;

impl Held {
    /// Liberty's `when`, both pins of every pair and both outputs.
    pub fn when(&self, cell: &Cell, latch: &Latch) -> String {
        let both = |(p, n): (&str, &str), high: bool| if high { format!("{p} & !{n}") } else { format!("!{p} & {n}") };
        let pin = |pair: usize| (cell.pairs[pair].0.as_str(), cell.pairs[pair].1.as_str());
        let mut terms = vec![both(pin(latch.data), self.data), both(pin(latch.enable), self.enable)];
        if !self.enable {
            terms.push(both((latch.outputs[0].as_str(), latch.outputs[1].as_str()), self.stored));
        }
        terms.join(" & ")
    }
}

/// The static deck of a latch: one transient through the states of `HELD`
/// with quick edges, the supply power and the outputs' differential read
/// at the end of each state.
pub fn statics(library: &Library, corner: &Corner, header: &str, cell: &Cell, latch: &Latch, net: &Netlists) -> String {
    let ramp = library.slews_ns[0] / 0.6;
    let mut s = String::new();
    let _ = writeln!(s, "* fsclchar static power of {} at {}, through its stored states", cell.name, corner.name);
    s.push_str(header);
    deck::fixture(&mut s, library, net, false);
    for (pair, pick) in [(latch.data, 0), (latch.enable, 1)] {
        let level = |h: &Held| if pick == 0 { h.data } else { h.enable };
        let (p, n) = &cell.pairs[pair];
        for (pin, inverted) in [(p, false), (n, true)] {
            let volts = |high: bool| if high != inverted { corner.vh } else { corner.vl };
            let mut words = vec![format!("0 {}", volts(level(&HELD[0])))];
            for k in 1..HELD.len() {
                if level(&HELD[k]) != level(&HELD[k - 1]) {
                    let at = k as f64 * HELD_NS;
                    words.push(format!("{at}n {}", volts(level(&HELD[k - 1]))));
                    words.push(format!("{}n {}", at + ramp, volts(level(&HELD[k]))));
                }
            }
            let _ = writeln!(s, "V{pin} {pin} 0 pwl({})", words.join(" "));
        }
    }
    let [q, q_n] = &latch.outputs;
    for out in [q, q_n] {
        let _ = writeln!(s, "C{out} {out} 0 {}p", library.loads_pf[0]);
    }
    deck::instance(&mut s, cell, net, &[]);
    let stop = HELD.len() as f64 * HELD_NS;
    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    let _ = writeln!(s, "tran 5p {stop}n 0 20p");
    for k in 0..HELD.len() {
        let at = (k + 1) as f64 * HELD_NS - 0.1;
        let _ = writeln!(s, "meas tran ic{k} find i(VCELL) at={at}n");
        let _ = writeln!(s, "meas tran q{k} find v({q}) at={at}n");
        let _ = writeln!(s, "meas tran qn{k} find v({q_n}) at={at}n");
        let _ = writeln!(s, "let p{k} = {} * ic{k}", corner.vdd);
        let _ = writeln!(s, "let d{k} = q{k} - qn{k}");
        let _ = writeln!(s, "echo \"result power{k} $&p{k}\"");
        let _ = writeln!(s, "echo \"result state{k} $&d{k}\"");
    }
    let _ = writeln!(s, "let end_time = time[length(time) - 1]");
    let _ = writeln!(s, "echo \"result end_time $&end_time\"");
    let _ = writeln!(s, "echo \"fsclchar end\"");
    let _ = writeln!(s, ".endc");
    let _ = writeln!(s, ".end");
    s
}

pub fn static_results() -> Vec<String> {
    let mut names: Vec<String> = (0..HELD.len()).flat_map(|k| [format!("power{k}"), format!("state{k}")]).collect();
    names.push("end_time".into());
    names
}

pub fn static_stop() -> f64 {
    HELD.len() as f64 * HELD_NS * 1e-9
}

/// Each state of the static deck must show its stored level: the
/// outputs' differential at least half of the input's swing, with the
/// stored level's sign.
pub fn check_states(statics: &BTreeMap<String, f64>, corner: &Corner) -> Result<(), String> {
    for (k, held) in HELD.iter().enumerate() {
        let name = format!("state{k}");
        let d = *statics.get(&name).ok_or_else(|| format!("no {name}"))?;
        let signed = if held.stored { d } else { -d };
        deck::check_swing(signed, corner).map_err(|e| {
            format!("does not hold {} in static state {k} (enable {}, data {}): its outputs' differential {e}", u8::from(held.stored), u8::from(held.enable), u8::from(held.data))
        })?;
    }
    Ok(())
}

/// A constraint of the data against the enable's closing edge, or the
/// enable's pulse width.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    Setup,
    Hold,
    Pulse,
}

impl Kind {
    pub fn name(self) -> &'static str {
        match self {
            Kind::Setup => "setup",
            Kind::Hold => "hold",
            Kind::Pulse => "pulse",
        }
    }
}

/// One bisection: the figure of `kind` with the data going to `rises` (for
/// a pulse, the level that the pulse stores), at enable slew index `g`,
/// data slew index `d` (none for a pulse) and load index `load` on each
/// output.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Search {
    pub kind: Kind,
    pub rises: bool,
    pub g: usize,
    pub d: Option<usize>,
    pub load: usize,
}

impl Search {
    /// The name of its figure in a deck's results.
    pub fn name(&self) -> String {
        let edge = if self.rises { "rise" } else { "fall" };
        match self.d {
            Some(d) => format!("{}_{edge}_{}_{d}_l{}", self.kind.name(), self.g, self.load),
            None => format!("{}_{edge}_{}_l{}", self.kind.name(), self.g, self.load),
        }
    }

    fn interval(&self) -> [f64; 2] {
        if self.kind == Kind::Pulse {
            PULSE_NS
        } else {
            SETUP_HOLD_NS
        }
    }

    /// The figure's resolution in ns.
    pub fn resolution(&self) -> f64 {
        let [lo, hi] = self.interval();
        (hi - lo) / f64::from(1u32 << STEPS)
    }

    /// The longest trial of the search in ns, for the count of a run that
    /// fails before it reports its own.
    pub fn longest_ns(&self, library: &Library) -> f64 {
        let rg = library.slews_ns[self.g] / 0.6;
        let [lo, hi] = self.interval();
        match self.d {
            Some(d) => {
                let rd = library.slews_ns[d] / 0.6;
                START_NS + rd + rg + 2.0 * lo.abs().max(hi.abs()) + SETTLE_NS
            }
            None => pulse_start(library, rg) + hi + rg / 2.0 + SETTLE_NS,
        }
    }
}

/// The loads at which a figure is searched: the grid's first and the
/// latch's largest at every point, and every load between them at the
/// middle slews (the middle enable slew, and for setup and hold the middle
/// data slew too), where `check_loads` holds the others to the two ends.
pub fn loads_at(library: &Library, latch: &Latch, g: usize, d: Option<usize>) -> Vec<usize> {
    let k = library.slews_ns.len() / 2;
    if g == k && d.is_none_or(|d| d == k) {
        (0..=latch.max_load).collect()
    } else {
        vec![0, latch.max_load]
    }
}

/// The sessions of a corner: at each of the two end loads, one for each
/// enable slew with the setup and the hold of both data edges at every
/// data slew, and one with the pulse widths of every enable slew, storing
/// each level; then, where there are loads between, one with their setups
/// and holds at the middle slews and one with their pulse widths.
pub fn sessions(library: &Library, latch: &Latch) -> Vec<Vec<Search>> {
    let slews = library.slews_ns.len();
    let k = slews / 2;
    let mut sessions = Vec::new();
    for load in [0, latch.max_load] {
        for g in 0..slews {
            let mut list = Vec::new();
            for kind in [Kind::Setup, Kind::Hold] {
                for rises in [true, false] {
                    for d in 0..slews {
                        list.push(Search { kind, rises, g, d: Some(d), load });
                    }
                }
            }
            sessions.push(list);
        }
        sessions.push((0..slews).flat_map(|g| [true, false].map(|rises| Search { kind: Kind::Pulse, rises, g, d: None, load })).collect());
    }
    let between = 1..latch.max_load;
    if !between.is_empty() {
        let mut list = Vec::new();
        for load in between.clone() {
            for kind in [Kind::Setup, Kind::Hold] {
                for rises in [true, false] {
                    list.push(Search { kind, rises, g: k, d: Some(k), load });
                }
            }
        }
        sessions.push(list);
        sessions.push(between.flat_map(|load| [true, false].map(|rises| Search { kind: Kind::Pulse, rises, g: k, d: None, load })).collect());
    }
    sessions
}

/// A figure of the latch in s at enable slew `g` and data slew `d` (none
/// for a pulse width): the greatest over the loads that `loads_at` gives
/// there, each of which must have been searched.
pub fn worst(library: &Library, latch: &Latch, constraints: &BTreeMap<String, f64>, kind: Kind, rises: bool, g: usize, d: Option<usize>) -> Result<f64, String> {
    let mut values = Vec::new();
    for load in loads_at(library, latch, g, d) {
        let name = Search { kind, rises, g, d, load }.name();
        values.push(*constraints.get(&name).ok_or_else(|| format!("no {name}"))?);
    }
    crate::liberty::greatest(&values).ok_or_else(|| "no loads".to_string())
}

/// At the middle slews, no load between the two ends may need more than
/// the greater of the two ends by more than a bisection's resolution, so
/// that the ends bound the loads between them at the other slews too.
pub fn check_loads(library: &Library, latch: &Latch, constraints: &BTreeMap<String, f64>) -> Result<(), String> {
    let k = library.slews_ns.len() / 2;
    for kind in [Kind::Setup, Kind::Hold, Kind::Pulse] {
        let d = if kind == Kind::Pulse { None } else { Some(k) };
        for rises in [true, false] {
            let figure = |load: usize| {
                let name = Search { kind, rises, g: k, d, load }.name();
                constraints.get(&name).copied().ok_or_else(|| format!("no {name}"))
            };
            let ends = crate::liberty::greatest(&[figure(0)?, figure(latch.max_load)?]).ok_or("no ends")?;
            for load in 1..latch.max_load {
                let search = Search { kind, rises, g: k, d, load };
                let value = figure(load)?;
                if value > ends + search.resolution() * 1e-9 {
                    return Err(format!(
                        "{} is {:.4} ns at {} pF, past {:.4} ns, the greater of its figures at {} and {} pF",
                        search.name(),
                        value * 1e9,
                        library.loads_pf[load],
                        ends * 1e9,
                        library.loads_pf[0],
                        library.loads_pf[latch.max_load]
                    ));
                }
            }
        }
    }
    Ok(())
}

/// 50% time of the pulse's rising edge: the quick closing edge at the
/// start, the data's move, and the pulse, each `PRELUDE_NS` apart.
fn pulse_start(library: &Library, rg: f64) -> f64 {
    let rq = library.slews_ns[0] / 0.6;
    START_NS + rq / 2.0 + 2.0 * PRELUDE_NS + rq / 2.0 + rg / 2.0
}

/// The greater of two control-language expressions.
fn greater(a: &str, b: &str) -> String {
    format!("(({a}) + ({b}) + abs(({a}) - ({b}))) / 2")
}

/// A bisection session of one corner: the latch, with both outputs at
/// each search's load, and each search of `searches` in turn. It prints
/// each figure in s under its search's name, and the simulated time of
/// all its transients as simulated_time.
///
/// A trial works when both outputs end within `SETTLED` of the swing from
/// their levels `SETTLE_NS` after the last input edge, and in a hold trial
/// neither output ever moves by `GLITCH` of the swing. Setup and hold
/// trials start from the open latch at its operating point, and a pulse
/// trial closes the latch and moves the data first.
pub fn session(library: &Library, corner: &Corner, header: &str, cell: &Cell, latch: &Latch, net: &Netlists, searches: &[Search]) -> Result<String, String> {
    let pulse = searches.first().map(|s| s.kind == Kind::Pulse).ok_or("a session without searches")?;
    if searches.iter().any(|s| (s.kind == Kind::Pulse) != pulse) {
        return Err("a session mixes pulse widths with setup and hold".into());
    }
    let (d, d_n) = &cell.pairs[latch.data];
    let (g, g_n) = &cell.pairs[latch.enable];
    let [q, q_n] = &latch.outputs;
    let (vh, vl) = (corner.vh, corner.vl);
    let swing = vh - vl;
    let rq = library.slews_ns[0] / 0.6 * 1e-9;
    let mut s = String::new();
    let names: Vec<String> = searches.iter().map(Search::name).collect();
    let _ = writeln!(s, "* fsclchar bisection of {} at {}: {}", cell.name, corner.name, names.join(" "));
    s.push_str(header);
    deck::fixture(&mut s, library, net, false);
    if pulse {
        // the enable closes, the data moves, and the enable opens for wp
        let _ = writeln!(s, ".param rq={rq} tc={} td={} tp=10n wp=1n rp=1n d0={vl} d1={vh}", (START_NS * 1e-9) + rq / 2.0, (START_NS + PRELUDE_NS) * 1e-9 + rq / 2.0);
        let _ = writeln!(s, ".param e={{min(rp, wp) / 2}} h={{min(1, (wp + rp) / (2 * rp))}}");
        let _ = writeln!(s, "V{d} {d} 0 pwl(0 {{d0}} {{td-rq/2}} {{d0}} {{td+rq/2}} {{d1}})");
        let _ = writeln!(s, "V{d_n} {d_n} 0 pwl(0 {{d1}} {{td-rq/2}} {{d1}} {{td+rq/2}} {{d0}})");
        for (pin, high, low) in [(g, "vh", "vl"), (g_n, "vl", "vh")] {
            let top = format!("{low}+h*({high}-{low})");
            let _ = writeln!(
                s,
                "V{pin} {pin} 0 pwl(0 {{{high}}} {{tc-rq/2}} {{{high}}} {{tc+rq/2}} {{{low}}} {{tp-rp/2}} {{{low}}} {{tp+e}} {{{top}}} {{tp+wp-e+1e-15}} {{{top}}} {{tp+wp+rp/2}} {{{low}}})"
            );
        }
    } else {
        let _ = writeln!(s, ".param td=1n tg=2n rd=1n rg=1n d0={vl} d1={vh}");
        let _ = writeln!(s, "V{d} {d} 0 pwl(0 {{d0}} {{td-rd/2}} {{d0}} {{td+rd/2}} {{d1}})");
        let _ = writeln!(s, "V{d_n} {d_n} 0 pwl(0 {{d1}} {{td-rd/2}} {{d1}} {{td+rd/2}} {{d0}})");
        let _ = writeln!(s, "V{g} {g} 0 pwl(0 {{vh}} {{tg-rg/2}} {{vh}} {{tg+rg/2}} {{vl}})");
        let _ = writeln!(s, "V{g_n} {g_n} 0 pwl(0 {{vl}} {{tg-rg/2}} {{vl}} {{tg+rg/2}} {{vh}})");
    }
    let _ = writeln!(s, ".param cl={}p", library.loads_pf[searches[0].load]);
    for out in [q, q_n] {
        let _ = writeln!(s, "C{out} {out} 0 {{cl}}");
    }
    deck::instance(&mut s, cell, net, &[]);

    let _ = writeln!(s, ".control");
    let _ = writeln!(s, "set num_threads=1");
    persistent(&mut s);
    let settle = SETTLE_NS * 1e-9;
    let start = START_NS * 1e-9;
    for search in searches {
        let name = search.name();
        let rg = library.slews_ns[search.g] / 0.6 * 1e-9;
        let (d0, d1) = if search.rises { (vl, vh) } else { (vh, vl) };
        // the outputs' levels before and after the data's level is stored
        let (q_old, q_new) = (d0, d1);
        let (qn_old, qn_new) = (d1, d0);
        let _ = writeln!(s, "alterparam d0 = {d0}");
        let _ = writeln!(s, "alterparam d1 = {d1}");
        let _ = writeln!(s, "alterparam cl = {}p", library.loads_pf[search.load]);
        let mut trial = String::new();
        match search.d {
            Some(di) => {
                let rd = library.slews_ns[di] / 0.6 * 1e-9;
                let _ = writeln!(s, "alterparam rd = {rd}");
                let _ = writeln!(s, "alterparam rg = {rg}");
                // lead is the enable's 50% time less the data's: the setup, or less the hold
                let lead = if search.kind == Kind::Setup { "bis_x" } else { "(-bis_x)" };
                let _ = writeln!(trial, "let bis_td = {start} + {}", greater(&format!("{}", rd / 2.0), &format!("{} - {lead}", rg / 2.0)));
                let _ = writeln!(trial, "let bis_tg = bis_td + {lead}");
                let _ = writeln!(trial, "let bis_stop = {} + {settle}", greater(&format!("bis_td + {}", rd / 2.0), &format!("bis_tg + {}", rg / 2.0)));
                let _ = writeln!(trial, "alterparam td = $&bis_td");
                let _ = writeln!(trial, "alterparam tg = $&bis_tg");
            }
            None => {
                let tp = pulse_start(library, rg / 1e-9) * 1e-9;
                let _ = writeln!(s, "alterparam rp = {rg}");
                let _ = writeln!(s, "alterparam tp = {tp}");
                let _ = writeln!(trial, "let bis_stop = {tp} + bis_x + {} + {settle}", rg / 2.0);
                let _ = writeln!(trial, "alterparam wp = $&bis_x");
            }
        }
        let _ = writeln!(trial, "reset");
        // $& writes six digits, so the stop time reaches ngspice rounded
        let _ = writeln!(trial, "tran 5p $&bis_stop 0 20p");
        let _ = writeln!(trial, "let bis_n = length(time) - 1");
        let _ = writeln!(trial, "let bis_total = bis_total + time[bis_n]");
        let _ = writeln!(trial, "if time[bis_n] lt bis_stop * 0.99999\n  echo \"error: {name}: the analysis stopped early\"\nend");
        // the latch must start from the old level, which a pulse trial stores in its prelude
        let old = match search.d {
            Some(_) => format!("v({q})[0]"),
            None => {
                let before = pulse_start(library, rg / 1e-9) * 1e-9 - rg / 2.0;
                let _ = writeln!(trial, "meas tran bis_pre find v({q}) at={before}");
                "bis_pre".to_string()
            }
        };
        let _ = writeln!(trial, "if abs({old} - {q_old}) gt {}\n  echo \"error: {name}: the latch does not start from its old level\"\nend", SETTLED * swing);
        let ends = |pin: &str, level: f64| format!("(abs(v({pin})[bis_n] - {level}) lt {})", SETTLED * swing);
        let ok = match search.kind {
            Kind::Setup | Kind::Pulse => format!("{} and {}", ends(q, q_new), ends(q_n, qn_new)),
            Kind::Hold => {
                let holds = |pin: &str| format!("(vecmax(abs(v({pin}) - v({pin})[0])) lt {})", GLITCH * swing);
                format!("{} and {} and {} and {}", ends(q, q_old), ends(q_n, qn_old), holds(q), holds(q_n))
            }
        };
        let _ = writeln!(trial, "let bis_ok = {ok}");
        let _ = writeln!(trial, "destroy all");
        let [lo, hi] = search.interval();
        bisection(&mut s, &name, [lo * 1e-9, hi * 1e-9], &trial);
    }
    let _ = writeln!(s, "echo \"result simulated_time $&bis_total\"");
    let _ = writeln!(s, "echo \"fsclchar end\"");
    let _ = writeln!(s, ".endc");
    let _ = writeln!(s, ".end");
    Ok(s)
}

/// The vectors that outlive a trial, made at the start of a control block
/// so that they belong to the constant plot, which every later analysis
/// sees.
pub fn persistent(s: &mut String) {
    for name in ["bis_lo", "bis_hi", "bis_x", "bis_k", "bis_worked", "bis_failed", "bis_total", "bis_td", "bis_tg", "bis_stop", "bis_ok"] {
        let _ = writeln!(s, "let {name} = 0");
    }
}

/// The control lines of one bisection of the figure `name` over
/// `interval` (in s), at which values below the boundary fail and those
/// at or above it work. `trial` runs one trial at bis_x and leaves its
/// outcome in bis_ok. The interval is halved `STEPS` times, and the figure
/// printed is the last value that worked, at most one resolution past the
/// boundary. A search that never worked or never failed prints an error,
/// since its boundary lies outside the values tested.
pub fn bisection(s: &mut String, name: &str, [lo, hi]: [f64; 2], trial: &str) {
    let _ = writeln!(s, "echo \"search {name}\"");
    let _ = writeln!(s, "let bis_lo = {lo}");
    let _ = writeln!(s, "let bis_hi = {hi}");
    let _ = writeln!(s, "let bis_worked = 0");
    let _ = writeln!(s, "let bis_failed = 0");
    let _ = writeln!(s, "let bis_k = 0");
    let _ = writeln!(s, "while bis_k lt {STEPS}");
    let _ = writeln!(s, "  let bis_x = (bis_lo + bis_hi) / 2");
    for line in trial.lines() {
        let _ = writeln!(s, "  {line}");
    }
    let _ = writeln!(s, "  if bis_ok");
    let _ = writeln!(s, "    let bis_hi = bis_x");
    let _ = writeln!(s, "    let bis_worked = bis_worked + 1");
    let _ = writeln!(s, "  else");
    let _ = writeln!(s, "    let bis_lo = bis_x");
    let _ = writeln!(s, "    let bis_failed = bis_failed + 1");
    let _ = writeln!(s, "  end");
    let _ = writeln!(s, "  let bis_k = bis_k + 1");
    let _ = writeln!(s, "end");
    let interval = format!("{:.3} to {:.3} ns", lo * 1e9, hi * 1e9);
    let _ = writeln!(s, "if bis_worked eq 0\n  echo \"error: {name}: the cell never worked in {interval}\"\nend");
    let _ = writeln!(s, "if bis_failed eq 0\n  echo \"error: {name}: the cell never failed in {interval}\"\nend");
    let _ = writeln!(s, "echo \"result {name} $&bis_hi\"");
}

pub fn session_results(searches: &[Search]) -> Vec<String> {
    let mut names: Vec<String> = searches.iter().map(Search::name).collect();
    names.push("simulated_time".into());
    names
}

/// The most simulated time of a session in s: every trial at its longest.
pub fn session_most(library: &Library, searches: &[Search]) -> f64 {
    searches.iter().map(|s| f64::from(STEPS) * s.longest_ns(library)).sum::<f64>() * 1e-9
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs;

    fn project() -> Library {
        Library::parse(&std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/library.toml")).unwrap()).unwrap()
    }

    fn dlat(library: &Library) -> (&Cell, &Latch) {
        let cell = library.cells.iter().find(|c| c.name == "fscl_dlat_1").unwrap();
        (cell, cell.latch.as_ref().unwrap())
    }

    #[test]
    fn the_plan_measures_each_arc_once_and_closes() {
        let library = project();
        let (cell, latch) = dlat(&library);
        let plan = arcs::plan(cell);
        assert_eq!(plan.len(), 8);
        for pair in plan.windows(2) {
            assert_eq!(pair[0].from ^ 1 << pair[0].pair, pair[1].from);
        }
        let last = &plan[7];
        assert_eq!(last.from ^ 1 << last.pair, plan[0].from);
        let enable = |from: u32| from >> latch.enable & 1 == 1;
        for (k, m) in plan.iter().enumerate() {
            let stored = match k {
                D_RISE | G_RISE => Some(true),
                D_FALL | G_FALL => Some(false),
                _ => None,
            };
            assert_eq!(m.edges, vec![stored, stored.map(|q| !q)], "move {k}");
            assert_eq!(m.measured, stored.is_some(), "move {k}");
            if m.measured && m.pair == latch.data {
                // the data is measured only while the latch is open
                assert!(enable(m.from), "move {k}");
            }
            if m.measured && m.pair == latch.enable {
                // only the opening edge is measured, against data that differs from the state
                assert!(!enable(m.from) && m.rises(), "move {k}");
                assert_eq!(m.from >> latch.data & 1 == 1, stored.unwrap(), "move {k}");
            }
        }
    }

    #[test]
    fn each_held_state_is_named_with_its_stored_level() {
        let library = project();
        let (cell, latch) = dlat(&library);
        assert_eq!(HELD[0].when(cell, latch), "!D & D_N & G & !G_N");
        assert_eq!(HELD[4].when(cell, latch), "D & !D_N & !G & G_N & Q & !Q_N");
        assert_eq!(HELD[2].when(cell, latch), "D & !D_N & !G & G_N & !Q & Q_N");
        // an open latch follows its data, and the closed states hold both levels with both data levels
        assert!(HELD.iter().filter(|h| h.enable).all(|h| h.data == h.stored));
        let mut closed: Vec<(bool, bool)> = HELD.iter().filter(|h| !h.enable).map(|h| (h.data, h.stored)).collect();
        closed.sort();
        assert_eq!(closed, vec![(false, false), (false, true), (true, false), (true, true)]);
        // each state differs from the one before in one input, so the deck's edges are single moves
        for k in 1..HELD.len() {
            assert_eq!(u8::from(HELD[k].data != HELD[k - 1].data) + u8::from(HELD[k].enable != HELD[k - 1].enable), 1, "state {k}");
        }
    }

    fn states(values: &[f64]) -> BTreeMap<String, f64> {
        values.iter().enumerate().map(|(k, v)| (format!("state{k}"), *v)).collect()
    }

    #[test]
    fn every_state_must_hold_its_level_past_half_the_swing() {
        let corner = Corner::example();
        // half of 0.447 V is 0.2235 V, with the sign of the stored level
        let good = [-0.2236, -0.44, -0.44, 0.2236, 0.44, 0.44];
        assert!(check_states(&states(&good), &corner).is_ok());
        for (k, bad) in [(0, -0.2234), (3, 0.2234), (4, -0.44), (1, 0.44)] {
            let mut values = good;
            values[k] = bad;
            let e = check_states(&states(&values), &corner).unwrap_err();
            assert!(e.contains(&format!("static state {k}")), "{e}");
        }
        let mut missing = states(&good);
        missing.remove("state5");
        assert!(check_states(&missing, &corner).unwrap_err().contains("no state5"));
    }

    #[test]
    fn the_sessions_search_every_figure_once_at_its_loads() {
        let library = project();
        let (_, latch) = dlat(&library);
        let all = sessions(&library, latch);
        let slews = library.slews_ns.len();
        let (k, top) = (slews / 2, latch.max_load);
        assert_eq!(top, 4);
        // five enable slews and the pulses at each end load, then the loads between
        assert_eq!(all.len(), 2 * (slews + 1) + 2);
        let mut found: Vec<Search> = all.iter().flatten().copied().collect();
        let mut wanted = Vec::new();
        for g in 0..slews {
            for kind in [Kind::Setup, Kind::Hold, Kind::Pulse] {
                let ds: Vec<Option<usize>> = if kind == Kind::Pulse { vec![None] } else { (0..slews).map(Some).collect() };
                for d in ds {
                    for rises in [true, false] {
                        for load in loads_at(&library, latch, g, d) {
                            wanted.push(Search { kind, rises, g, d, load });
                        }
                    }
                }
            }
        }
        let key = |s: &Search| s.name();
        found.sort_by_key(key);
        wanted.sort_by_key(key);
        assert_eq!(found, wanted);
        let mut names: Vec<String> = found.iter().map(Search::name).collect();
        names.dedup();
        assert_eq!(names.len(), 2 * (4 * slews * slews + 2 * slews) + (top - 1) * (4 + 2));
        assert!(names.contains(&"setup_rise_0_4_l0".to_string()) && names.contains(&"pulse_fall_4_l4".to_string()));
        assert!(names.contains(&"hold_fall_2_2_l3".to_string()) && !names.contains(&"hold_fall_2_1_l3".to_string()));
        assert_eq!(loads_at(&library, latch, k, None), vec![0, 1, 2, 3, 4]);
        assert_eq!(loads_at(&library, latch, k, Some(k + 1)), vec![0, 4]);
        assert_eq!(loads_at(&library, latch, k + 1, None), vec![0, 4]);
        // a resolution of 4 ns over 2^9
        assert!((all[0][0].resolution() - 4.0 / 512.0).abs() < 1e-12);
        assert!((all[slews][0].resolution() - 4.0 / 512.0).abs() < 1e-12);
    }

    /// Every figure of the middle slews at each load, in s.
    fn middle(library: &Library, latch: &Latch, value: impl Fn(Kind, bool, usize) -> f64) -> BTreeMap<String, f64> {
        let k = library.slews_ns.len() / 2;
        let mut map = BTreeMap::new();
        for kind in [Kind::Setup, Kind::Hold, Kind::Pulse] {
            let d = if kind == Kind::Pulse { None } else { Some(k) };
            for rises in [true, false] {
                for load in 0..=latch.max_load {
                    map.insert(Search { kind, rises, g: k, d, load }.name(), value(kind, rises, load));
                }
            }
        }
        map
    }

    #[test]
    fn the_worst_is_the_greatest_over_the_loads_in_either_order() {
        let library = project();
        let (_, latch) = dlat(&library);
        let k = library.slews_ns.len() / 2;
        // the greatest at the last load, then at the first, then at one between
        for (at, expected) in [(4usize, 0.5e-9), (0, 0.5e-9), (2, 0.5e-9)] {
            let map = middle(&library, latch, |_, _, load| if load == at { expected } else { 0.1e-9 * load as f64 / 10.0 });
            for kind in [Kind::Setup, Kind::Hold, Kind::Pulse] {
                let d = if kind == Kind::Pulse { None } else { Some(k) };
                assert_eq!(worst(&library, latch, &map, kind, true, k, d).unwrap(), expected, "{at}");
            }
        }
        // negative setups too: the greatest is the one nearest zero
        let map = middle(&library, latch, |_, _, load| -0.4e-9 + load as f64 * 0.05e-9);
        assert!((worst(&library, latch, &map, Kind::Setup, false, k, Some(k)).unwrap() - -0.2e-9).abs() < 1e-18);
        let mut lost = map.clone();
        lost.remove("setup_fall_2_2_l3");
        assert!(worst(&library, latch, &lost, Kind::Setup, false, k, Some(k)).unwrap_err().contains("no setup_fall_2_2_l3"));
    }

    #[test]
    fn a_load_between_may_exceed_the_ends_by_one_resolution_and_no_more() {
        let library = project();
        let (_, latch) = dlat(&library);
        let step = 4.0 / 512.0 * 1e-9;
        // the greater end at the first load and at the last
        for (first, last) in [(0.3e-9, 0.1e-9), (0.1e-9, 0.3e-9)] {
            let ends = |load: usize| if load == 0 { first } else { last };
            let at = |between: f64| {
                move |kind: Kind, rises: bool, load: usize| {
                    if load == 0 || load == 4 {
                        ends(load)
                    } else if kind == Kind::Hold && !rises && load == 3 {
                        between
                    } else {
                        0.2e-9
                    }
                }
            };
            assert!(check_loads(&library, latch, &middle(&library, latch, at(0.3e-9 + step))).is_ok());
            let e = check_loads(&library, latch, &middle(&library, latch, at(0.3e-9 + step * 1.01))).unwrap_err();
            assert!(e.contains("hold_fall_2_2_l3 is 0.3079 ns at 0.025 pF, past 0.3000 ns"), "{e}");
        }
        let mut lost = middle(&library, latch, |_, _, _| 0.1e-9);
        lost.remove("pulse_rise_2_l0");
        assert!(check_loads(&library, latch, &lost).unwrap_err().contains("no pulse_rise_2_l0"));
    }

    #[test]
    fn a_session_holds_one_kind_of_search() {
        let library = project();
        let (cell, latch) = dlat(&library);
        let net = Netlists { cell: "dlat.spice", ports: &[], bias: "bias.spice" };
        let corner = Corner::example();
        let all = sessions(&library, latch);
        let mixed = [all[0][0], all[library.slews_ns.len()][0]];
        assert!(session(&library, &corner, "", cell, latch, &net, &mixed).unwrap_err().contains("mixes"));
        assert!(session(&library, &corner, "", cell, latch, &net, &[]).is_err());
        let deck = session(&library, &corner, "", cell, latch, &net, &all[1]).unwrap();
        assert_eq!(deck.matches("\n  reset\n").count(), 20);
        assert_eq!(deck.matches(&format!("while bis_k lt {STEPS}")).count(), 20);
        assert!(deck.contains("result setup_fall_1_3_l0 $&bis_hi"));
        assert!(deck.contains("CQ Q 0 {cl}") && deck.contains("CQ_N Q_N 0 {cl}"));
        assert_eq!(deck.matches("alterparam cl = 0.001p\n").count(), 20);
        // the last load's sessions and the session of the loads between set each search's load
        let deck = session(&library, &corner, "", cell, latch, &net, &all[6]).unwrap();
        assert_eq!(deck.matches("alterparam cl = 0.05p\n").count(), 20);
        let between = all.iter().find(|s| s[0].load == 1 && s[0].kind != Kind::Pulse).unwrap();
        let deck = session(&library, &corner, "", cell, latch, &net, between).unwrap();
        for load in ["0.004", "0.012", "0.025"] {
            assert_eq!(deck.matches(&format!("alterparam cl = {load}p\n")).count(), 4, "{load}");
        }
        assert!(session_results(&all[1]).contains(&"simulated_time".to_string()));
    }

    /// Runs bisections whose trial works at or above a known boundary: one
    /// op of a source set to the trial's value.
    #[test]
    fn the_bisection_finds_a_boundary_within_its_resolution() {
        let [lo, hi] = [-2e-9, 2e-9];
        let step = (hi - lo) / f64::from(1u32 << STEPS);
        let cases = [
            ("middle", 3.3e-10),
            ("near_lo", lo + 1.5 * step),
            ("past_lo", lo + 0.5 * step),
            ("near_hi", hi - 1.5 * step),
            ("past_hi", hi - 0.5 * step),
        ];
        let mut deck = String::from("* fsclchar bisection test\n.param x=0\nV1 a 0 {x}\nR1 a 0 1k\n.control\nset num_threads=1\n");
        persistent(&mut deck);
        for (name, boundary) in cases {
            let trial = format!("alterparam x = $&bis_x\nreset\nop\nlet bis_ok = v(a) ge {boundary}\ndestroy all");
            bisection(&mut deck, name, [lo, hi], &trial);
        }
        // the greater of two values in both orders, negative ones too
        let pairs = [("ab", "3e-10", "-2e-10"), ("ba", "-2e-10", "3e-10"), ("negative", "-5e-10", "-4e-10")];
        for (name, a, b) in pairs {
            deck.push_str(&format!("let bis_x = {}\necho \"result greater_{name} $&bis_x\"\n", greater(a, b)));
        }
        deck.push_str("echo \"fsclchar end\"\n.endc\n.end\n");
        let folder = std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/../../build/tests/apart/latch_bisection"));
        std::fs::create_dir_all(folder).unwrap();
        std::fs::write(folder.join("deck.sp"), &deck).unwrap();
        let output = std::process::Command::new("ngspice").args(["-b", "deck.sp"]).current_dir(folder).output().expect("cannot run ngspice");
        let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
        let figure = |name: &str| -> f64 {
            let line = text.lines().find(|l| l.starts_with(&format!("result {name} "))).unwrap_or_else(|| panic!("no {name} in {text}"));
            line.split_whitespace().nth(2).unwrap().parse().unwrap()
        };
        for (name, boundary) in [cases[0], cases[1], cases[3]] {
            let found = figure(name);
            assert!(found >= boundary - 1e-15 && found <= boundary + step * 1.0001, "{name}: {found} for {boundary}");
        }
        assert!(text.contains("error: past_lo: the cell never failed"), "{text}");
        assert!(text.contains("error: past_hi: the cell never worked"), "{text}");
        for name in ["middle", "near_lo", "near_hi"] {
            assert!(!text.contains(&format!("error: {name}:")), "{name}");
        }
        assert_eq!((figure("greater_ab"), figure("greater_ba"), figure("greater_negative")), (3e-10, 3e-10, -4e-10));
        // the project's reader refuses the run because of its errors
        assert!(crate::measure::parse(&text, &[]).unwrap_err().contains("never failed"));
    }
}
