//! The datasheet's figures against a hand calculation or a second
//! simulation, one comparison for each kind that signoff does not
//! simulate again. They read the figure list of the last `make datasheet`,
//! signoff's values and the Liberty files, so that target must run first.

use std::path::{Path, PathBuf};

use fsclchar::benches::{self, Roles};
use fsclchar::checks::{self, within, within_factor};
use fsclchar::corner::{self, Corner};
use fsclchar::figures::{self, figure, Figure, Value};
use fsclchar::liberty::library_name;
use fsclchar::library::Library;
use fsclchar::lookup::Liberty;
use fsclchar::settings::Settings;

fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../..")
}

fn read(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e} (run make datasheet first)", path.display()))
}

struct Run {
    figures: Vec<Figure>,
    settings: Settings,
    corners: Vec<Corner>,
    roles: Roles,
}

fn run() -> Run {
    let figures = figures::read_csv(&read(&root().join("build/datasheet/figures.csv"))).unwrap();
    let settings = Settings::parse(&read(&root().join("cells/datasheet.toml"))).unwrap();
    let corners = corner::parse(&read(&root().join("signoff/ipfold.limits.toml"))).unwrap();
    let library = Library::parse(&read(&root().join("cells/library.toml"))).unwrap();
    let cell = library.cells.iter().find(|c| c.name == settings.cell).unwrap();
    let roles = benches::roles(cell).unwrap();
    Run { figures, settings, corners, roles }
}

impl Run {
    fn own(&self, name: &str, corner: &Corner) -> f64 {
        figure(&self.figures, &self.settings.cell, name, &corner.name).unwrap()
    }

    fn liberty(&self, corner: &Corner) -> Liberty {
        Liberty::read(&read(&root().join("views/lib").join(format!("{}.lib", library_name(corner))))).unwrap()
    }
}

fn signoff_values(bench: &str) -> Vec<Value> {
    figures::values(&read(&root().join(format!("build/signoff/ipfold.sim.{bench}/spec/values.csv")))).unwrap()
}

fn kit_root() -> PathBuf {
    PathBuf::from(std::env::var("PDK_ROOT").expect("PDK_ROOT is not set")).join("ihp-sg13g2")
}

/// Every microampere of the cell's supply passes through one of its two
/// Qp, and the tail shares VBN with signoff's tail replica.
#[test]
fn static_currents_follow_the_bias_replicas() {
    let run = run();
    let replicas = signoff_values("bias_levels");
    for c in &run.corners {
        let qp = figures::value(&replicas, &run.settings.replicas.supply, &c.name).unwrap() * 1e-6;
        let tail = figures::value(&replicas, &run.settings.replicas.tail, &c.name).unwrap() * 1e-6;
        for state in ["low", "high"] {
            let supply = run.own(&format!("supply_{state}"), c);
            assert!(within(supply, checks::supply_current(qp), checks::CURRENT_SHARE), "{}: {supply} A against 2 x {qp} A", c.name);
            let t = run.own(&format!("tail_{state}"), c);
            assert!(within(t, tail, checks::CURRENT_SHARE), "{}: tail {t} A against {tail} A", c.name);
            let power = run.own(&format!("power_{state}"), c);
            assert!((power - supply * c.vdd).abs() <= 1e-9 * power, "{}: power {power} W", c.name);
        }
    }
}

/// The chain's single-ended delays against the characteriser's own
/// Liberty tables at the chain's input slew and the fanout's pin load.
#[test]
fn single_ended_delays_match_the_liberty_tables() {
    let run = run();
    for c in &run.corners {
        let lib = run.liberty(c);
        let (rise, fall) = (run.own(&format!("slew_{}_rise", run.roles.input), c), run.own(&format!("slew_{}_fall", run.roles.input), c));
        let references = checks::single_ended_delays(&lib, &run.settings.cell, &run.roles, run.settings.fanout, rise, fall).unwrap();
        assert_eq!(references.len(), 4);
        for (name, reference) in references {
            let delay = run.own(&name, c);
            assert!(within(delay, reference, checks::DELAY_SHARE), "{} {name}: {delay} s against {reference} s", c.name);
        }
    }
}

/// The differential output crosses zero about when each output passes its
/// own midpoint.
#[test]
fn differential_delay_is_the_mean_of_the_liberty_delays() {
    let run = run();
    for c in &run.corners {
        let lib = run.liberty(c);
        for (dir, rising) in [("rise", true), ("fall", false)] {
            let slew = run.own(&format!("slew_{}_{dir}", run.roles.input), c);
            let reference = checks::differential_delay(&lib, &run.settings.cell, &run.roles, run.settings.fanout, slew, rising).unwrap();
            let delay = run.own(&format!("diff_{dir}"), c);
            assert!(within(delay, reference, checks::DIFFERENTIAL_SHARE), "{} diff_{dir}: {delay} s against {reference} s", c.name);
        }
    }
}

/// A single-pole output with the delay bench's slowest edge loses the
/// stated swing near the sweep's interpolated rate.
#[test]
fn toggle_rate_matches_a_single_pole_output() {
    let run = run();
    let levels = signoff_values("buf_levels");
    let stated = figure(&run.figures, &run.settings.cell, "stated_swing", "all").unwrap();
    for c in &run.corners {
        let edges: Vec<f64> = [&run.roles.output, &run.roles.output_n]
            .iter()
            .flat_map(|o| ["rise", "fall"].map(|d| run.own(&format!("slew_{o}_{d}"), c)))
            .collect();
        let swings: Vec<f64> = run.settings.levels.values().map(|r| figures::value(&levels, &r.swing, &c.name).unwrap()).collect();
        let hand = checks::single_pole_rate(checks::slowest(&edges).unwrap(), figures::least(&swings).unwrap(), stated).unwrap();
        let (held, crossing, failed) = (run.own("toggle_held", c), run.own("toggle_crossing", c), run.own("toggle_failed", c));
        assert!(held <= crossing && crossing < failed, "{}: {held} Hz, {crossing} Hz, {failed} Hz", c.name);
        assert!(within_factor(crossing, hand, checks::RATE_FACTOR), "{}: {crossing} Hz against the single-pole estimate of {hand} Hz", c.name);
    }
}

/// The delay bench's supply current over both edges, a separate run,
/// against the ripple at the stated rate.
#[test]
fn ripple_matches_the_delay_bench() {
    let run = run();
    for c in &run.corners {
        let (ripple, edge) = (run.own("ripple", c), run.own("edge_ripple", c));
        assert!(within(ripple, edge, checks::RIPPLE_SHARE), "{}: {ripple} A against {edge} A", c.name);
    }
}

/// The kit benches' supply current against the kit's own Liberty figures,
/// so the ripple ratio rests on a kit bench that draws what it should.
#[test]
fn kit_power_matches_the_kit_liberty() {
    let run = run();
    let mut seen = 0;
    for kc in &run.settings.kit_corners {
        let path = kit_root().join(run.settings.kit_liberty.replace("{corner}", &kc.corner.name));
        let lib = Liberty::read(&read(&path)).unwrap();
        for cell in &run.settings.kit_cells {
            let pins = lib.pins(cell).unwrap();
            let input = &pins.iter().find(|(_, d)| d == "input").unwrap().0;
            let output = &pins.iter().find(|(_, d)| d == "output").unwrap().0;
            let hand = checks::kit_power(&lib, cell, input, output, run.settings.fanout, run.settings.ripple_mhz * 1e6).unwrap();
            let power = figure(&run.figures, cell, "toggle_power", &kc.corner.name).unwrap();
            assert!(within(power, hand, checks::KIT_POWER_SHARE), "{cell} at {}: {power} W against {hand} W", kc.corner.name);
            seen += 1;
        }
    }
    assert_eq!(seen, run.settings.kit_cells.len() * run.settings.kit_corners.len());
}

/// The committed page names its generator and holds every section.
#[test]
fn the_datasheet_is_whole() {
    let text = read(&root().join("doc/datasheet.rst"));
    assert!(text.starts_with(".. Generated by `make datasheet`"), "no generator line");
    for section in [
        "Levels and currents",
        "Delay at a fanout of four",
        "Toggle rate",
        "Supply-current ripple",
        "Comparison with the kit's cells",
        "Cross-checks",
        "Limitations",
    ] {
        assert!(text.contains(&format!("\n{section}\n{}\n", "-".repeat(section.len()))), "no section {section}");
    }
    assert!(!text.contains("does not lie within") && !text.contains("does not always lie within"), "a comparison failed");
}
