//! The spec bench dlat_fo4 (signoff/benches/dlat_fo4_constraints.sp) on a
//! behavioural latch whose setups and least G pulses are known by hand.
//! Each deck keeps the bench's parameters, D and G sources and .control
//! block as they stand in the committed file, and puts the latch in place
//! of the cells.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

use fsclchar::margin::{read_run, FIGURES};

/// The typical corner's supply and logic levels.
const CORNER: &str = ".param vdd=3.3 vh=2.584 vl=2.137";

/// Sources of D and G, kept from the bench.
const SOURCES: [&str; 4] = ["VD", "VD_N", "VG", "VG_N"];

/// Bias and load sources of the bench, dropped with its cells.
const BIAS: [&str; 5] = ["Iref", "VDD", "VSS", "VGL", "VGL_N"];

/// One step of the bench's bisection: nine halvings of 4 ns.
const STEP_NS: f64 = 4.0 / 512.0;

/// Allowance for the hand calculation, in ns.
const HAND_NS: f64 = 0.002;

/// The decks run one at a time, whatever the test threads.
static NGSPICE: Mutex<()> = Mutex::new(());

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

/// A latch on the bench's nodes D D_N G G_N Q Q_N. D reaches the node
/// `data` through a delay that differs by edge, and the held node follows
/// `data` at most one swing per `up_ns` or `down_ns` while G is above G_N.
struct Latch {
    rise_delay_ns: f64,
    fall_delay_ns: f64,
    up_ns: f64,
    down_ns: f64,
    swapped: bool,
}

/// Unequal delays and speeds, so that a swapped edge or level moves a figure.
const NOMINAL: Latch = Latch { rise_delay_ns: 0.6, fall_delay_ns: 0.2, up_ns: 1.0, down_ns: 0.8, swapped: false };

impl Latch {
    fn netlist(&self) -> String {
        let (q, q_n) = if self.swapped { ("Q_N", "Q") } else { ("Q", "Q_N") };
        let Latch { rise_delay_ns: rise, fall_delay_ns: fall, up_ns: up, down_ns: down, .. } = self;
        // The lower of two delayed copies of D rises with the longer line
        // and falls with the shorter. G gates the held node through a
        // switch rather than u() in the B source, because ngspice shortens
        // its step as a switch's control nears the threshold, so the gate
        // turns at G's 50% time and not at the next point of the deck's
        // 20 ps steps. Rleak gives the held node a DC path while the switch
        // is open.
        format!(
            "* behavioural latch
.param span={{vh-vl}} middle={{(vh+vl)/2}} hold=1p up={up}n down={down}n
Trise D 0 late 0 z0=50 td={rise}n
Rlate late 0 50
Tfall D 0 early 0 z0=50 td={fall}n
Rearly early 0 50
Bdata data 0 V=min(v(late), v(early))
Egain control 0 G G_N 1000
Vone one 0 1
Sgate one gate control 0 gate
Rgate gate 0 1k
.model gate sw vt=0 ron=1m roff=1e12
Bheld 0 held I={{hold*span}}*tanh((v(data)-v(held))/5m)/(v(data) > v(held) ? {{up}} : {{down}})*v(gate)
Chold held 0 {{hold}}
Rleak held data 1e12
B{q} {q} 0 V={{vl}}+{{span}}*(0.5+0.5*tanh((v(held)-{{middle}})/1m))
B{q_n} {q_n} 0 V={{vl}}+{{span}}*(0.5-0.5*tanh((v(held)-{{middle}})/1m))
"
        )
    }
}

/// The test deck: the bench's title, the corner, the bench's .param and
/// .csparam lines and D and G sources, the latch, and the bench's .control
/// block. Cell instances and `BIAS` are dropped, and any other line fails.
fn deck(bench: &str, latch: &str) -> Result<String, String> {
    let mut lines = bench.lines().enumerate();
    let (_, title) = lines.next().ok_or("the bench is empty")?;
    let mut kept = vec![title.to_string(), CORNER.to_string()];
    let mut control: Vec<String> = Vec::new();
    let mut sources = Vec::new();
    let mut params = 0;
    let mut inside = false;
    let mut last_kept = None;
    for (index, line) in lines {
        let text = line.trim();
        let first = text.split_whitespace().next().unwrap_or("").to_ascii_lowercase();
        if inside {
            control.push(line.to_string());
            inside = first != ".endc";
            continue;
        }
        if first.is_empty() || first.starts_with('*') {
            continue;
        }
        if first.starts_with('+') {
            match last_kept {
                Some(true) => kept.push(line.to_string()),
                Some(false) => {}
                None => return Err(format!("line {}: a continuation of nothing", index + 1)),
            }
            continue;
        }
        let keep = match first.as_str() {
            ".control" if !control.is_empty() => return Err(format!("line {}: a second .control block", index + 1)),
            ".control" => {
                control.push(line.to_string());
                inside = true;
                continue;
            }
            ".end" => break,
            ".param" => {
                params += 1;
                true
            }
            ".csparam" => true,
            name if SOURCES.iter().any(|s| s.eq_ignore_ascii_case(name)) => {
                sources.push(name.to_string());
                true
            }
            name if name.starts_with('x') || BIAS.iter().any(|b| b.eq_ignore_ascii_case(name)) => false,
            _ => return Err(format!("line {}: the test neither keeps nor drops {text:?}", index + 1)),
        };
        if keep {
            kept.push(line.to_string());
        }
        last_kept = Some(keep);
    }
    if inside {
        return Err("the .control block has no .endc".into());
    }
    if control.is_empty() {
        return Err("the bench has no .control block".into());
    }
    if params == 0 {
        return Err("the bench has no .param line".into());
    }
    for source in SOURCES {
        let count = sources.iter().filter(|s| s.eq_ignore_ascii_case(source)).count();
        if count != 1 {
            return Err(format!("the bench has {count} lines of {source}"));
        }
    }
    let mut text = kept.join("\n");
    text.push_str("\n\n");
    text.push_str(latch);
    text.push('\n');
    text.push_str(&control.join("\n"));
    text.push_str("\n\n.end\n");
    Ok(text)
}

fn bench() -> String {
    let path = root().join("signoff/benches/dlat_fo4_constraints.sp");
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// Runs the deck on `latch` in build/tests/apart/NAME, where CI counts its
/// run and the simulated time that it prints, and returns its output.
fn run(name: &str, latch: &Latch) -> String {
    let deck = deck(&bench(), &latch.netlist()).unwrap();
    let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
    let folder = root().join("build/tests/apart").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("cannot run ngspice");
    let text = String::from_utf8_lossy(&output.stdout).into_owned() + &String::from_utf8_lossy(&output.stderr);
    std::fs::write(folder.join("out.txt"), &text).unwrap();
    let out = folder.join("out.txt");
    assert!(output.status.success(), "ngspice exited with {} (see {})", output.status, out.display());
    assert!(text.lines().any(|l| l.trim() == "trials = 36"), "{}: the searches did not finish", out.display());
    text
}

/// The figures that the run printed, each once.
fn printed(text: &str) -> BTreeMap<String, f64> {
    let mut figures = BTreeMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.trim().split_once(" = ") else {
            continue;
        };
        if FIGURES.contains(&name) {
            let value: f64 = value.trim().parse().unwrap_or_else(|_| panic!("garbled line {line:?}"));
            assert!(figures.insert(name.to_string(), value).is_none(), "{name} printed twice");
        }
    }
    figures
}

/// The error lines of the run, a line repeated in a row counted once.
fn errors(text: &str) -> Vec<String> {
    let mut found: Vec<String> = text.lines().map(str::trim).filter(|l| l.starts_with("error")).map(String::from).collect();
    found.dedup();
    found
}

/// Asserts that `found` is the last value of the bisection's grid that
/// works for a boundary at `boundary`: at most one step past it.
fn near(name: &str, found: f64, boundary: f64) {
    assert!(
        found >= boundary - HAND_NS && found <= boundary + STEP_NS + HAND_NS,
        "{name}: {found} ns for a boundary at {boundary} ns"
    );
}

/// Hand values with a swing of vh - vl = 0.447 V and D's ramp of one swing
/// in 0.7 / 0.6 = 1.167 ns (0.383 V/ns). Q - Q_N reaches half of the swing
/// when the held node lies 1 mV atanh(0.5) = 0.55 mV past the middle.
///
/// Setup. While G is open, the held node follows the ramp with
/// tanh(lag / 5 mV) = (its time a swing) / 1.167 ns, so it lags by
/// 5 mV atanh(0.857) = 6.41 mV rising (1 ns a swing) and by
/// 5 mV atanh(0.686) = 4.20 mV falling (0.8 ns a swing). G - G_N changes
/// sign at G's 50% time, so the rising setup is 0.6 ns of line and
/// (6.41 + 0.55) / 0.383 = 18.2 ps, 0.6182 ns, and the falling one 0.2 ns
/// and (4.20 + 0.55) / 0.383 = 12.4 ps, 0.2124 ns.
///
/// Pulse. The held node starts a whole swing from `data`, so it moves at
/// its full speed for exactly the pulse's width (G - G_N is positive from
/// 50% to 50%). It needs half of the swing and 0.55 mV: 0.5 ns and 1.2 ps,
/// 0.5012 ns, to store a 1, and 0.4 ns and 1.0 ps, 0.4010 ns, to store a 0.
///
/// Each figure is the next value of the bisection's 7.8 ps grid, so it
/// lies at most one step past its boundary (0.6250, 0.2188, 0.5078 and
/// 0.4062 ns), with 2 ps for the hand calculation.
#[test]
fn the_bench_finds_the_latch_boundaries() {
    let text = run("dlat_fo4_nominal", &NOMINAL);
    assert_eq!(errors(&text), Vec::<String>::new());
    let figures = read_run(&text).unwrap();
    near("setup_rise_ns", figures["setup_rise_ns"], 0.6182);
    near("setup_fall_ns", figures["setup_fall_ns"], 0.2124);
    near("pulse_rise_ns", figures["pulse_rise_ns"], 0.5012);
    near("pulse_fall_ns", figures["pulse_fall_ns"], 0.4010);
}

/// D's rising edge 2 ns late puts the rising setup at 2.018 ns, just past
/// the search's 2 ns end. Only that search fails, and the reader refuses
/// the run.
#[test]
fn a_setup_past_the_search_prints_an_error() {
    let text = run("dlat_fo4_late", &Latch { rise_delay_ns: 2.0, ..NOMINAL });
    assert_eq!(errors(&text), ["error: search 0: the cell never worked in its interval"]);
    let figures = printed(&text);
    assert!(!figures.contains_key("setup_rise_ns"), "{figures:?}");
    near("setup_fall_ns", figures["setup_fall_ns"], 0.2124);
    near("pulse_rise_ns", figures["pulse_rise_ns"], 0.5012);
    near("pulse_fall_ns", figures["pulse_fall_ns"], 0.4010);
    assert!(read_run(&text).unwrap_err().contains("search 0: the cell never worked"));
}

/// Rising at 8.1 ns a swing, the held node stores a 1 after a pulse of
/// 4.06 ns, just past the search's 4 ns end. It cannot follow D's ramp
/// either, so the rising setup lies past 2 ns too.
#[test]
fn a_pulse_past_the_search_prints_an_error() {
    let text = run("dlat_fo4_slow", &Latch { up_ns: 8.1, ..NOMINAL });
    assert_eq!(
        errors(&text),
        ["error: search 0: the cell never worked in its interval", "error: search 2: the cell never worked in its interval"]
    );
    let figures = printed(&text);
    assert!(!figures.contains_key("setup_rise_ns") && !figures.contains_key("pulse_rise_ns"), "{figures:?}");
    near("setup_fall_ns", figures["setup_fall_ns"], 0.2124);
    near("pulse_fall_ns", figures["pulse_fall_ns"], 0.4010);
    assert!(read_run(&text).is_err());
}

/// Q and Q_N exchanged: every trial of every search starts from the new
/// level, and no figure is printed.
#[test]
fn a_latch_from_the_wrong_level_prints_an_error() {
    let text = run("dlat_fo4_swapped", &Latch { swapped: true, ..NOMINAL });
    let found = errors(&text);
    for s in 0..4 {
        let line = format!("error: search {s}: the latch does not start from its old level");
        assert!(found.contains(&line), "no {line:?} in {found:?}");
    }
    assert!(printed(&text).is_empty(), "{text}");
    assert!(read_run(&text).unwrap_err().contains("does not start from its old level"));
}

/// The committed bench becomes a deck without cells, with its .control
/// block unchanged.
#[test]
fn the_deck_keeps_the_bench_control_block() {
    let bench = bench();
    let text = deck(&bench, &NOMINAL.netlist()).unwrap();
    assert!(!text.lines().any(|l| l.starts_with(['X', 'x']) || l.starts_with("Iref")), "{text}");
    let block = |t: &str| -> String {
        let start = t.find("\n.control").unwrap();
        let end = t.find("\n.endc").unwrap();
        t[start..end].to_string()
    };
    assert_eq!(block(&text), block(&bench));
    assert_eq!(text.lines().next(), bench.lines().next());
}

/// A bench without one of its sources, with an element the test does not
/// know, or with an open .control block fails.
#[test]
fn the_deck_refuses_a_changed_bench() {
    let bench = bench();
    let latch = NOMINAL.netlist();
    let without: String = bench.lines().filter(|l| !l.starts_with("VG_N ")).map(|l| format!("{l}\n")).collect();
    assert!(deck(&without, &latch).unwrap_err().contains("0 lines of VG_N"));
    let extra = bench.replace("\n.control", "\nR1 G 0 1k\n.control");
    assert!(deck(&extra, &latch).unwrap_err().contains("R1 G 0 1k"));
    let open = bench.replace("\n.endc", "\n");
    assert!(deck(&open, &latch).unwrap_err().contains("no .endc"));
    assert!(deck("", &latch).is_err());
}
