//! fsclchar: characterises the ipfold cells on the netlists that
//! `signoff extract` writes, and writes one Liberty file per corner and a
//! Verilog model per cell.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::ExitCode;

use fsclchar::arcs;
use fsclchar::corner::{self, Corner};
use fsclchar::deck::{self, Netlists, Point};
use fsclchar::latch;
use fsclchar::library::Library;
use fsclchar::liberty::{self, Entry, Results};
use fsclchar::netlist;
use fsclchar::run::{self, Job};

const USAGE: &str = "usage: fsclchar --library cells/library.toml --limits signoff/ipfold.limits.toml \\
    --netlists build/extracted --lef views/lef --out build/char --lib build/lib --verilog build/verilog [--jobs N]";

struct Args {
    options: BTreeMap<String, String>,
}

impl Args {
    fn parse() -> Result<Args, String> {
        let mut options = BTreeMap::new();
        let mut it = std::env::args().skip(1);
        while let Some(word) = it.next() {
            let key = word.strip_prefix("--").ok_or_else(|| format!("unexpected {word}\n{USAGE}"))?;
            let value = it.next().ok_or_else(|| format!("--{key} needs a value"))?;
            if options.insert(key.to_string(), value).is_some() {
                return Err(format!("--{key} given twice"));
            }
        }
        for key in options.keys() {
            if !["library", "limits", "netlists", "lef", "out", "lib", "verilog", "jobs"].contains(&key.as_str()) {
                return Err(format!("--{key} is not an option\n{USAGE}"));
            }
        }
        Ok(Args { options })
    }

    fn path(&self, key: &str) -> Result<PathBuf, String> {
        self.options.get(key).map(PathBuf::from).ok_or_else(|| format!("--{key} is missing\n{USAGE}"))
    }
}

fn read(path: &Path) -> Result<String, String> {
    std::fs::read_to_string(path).map_err(|e| format!("{}: {e}", path.display()))
}

/// The part of a cell's characterisation that a run makes.
#[derive(Debug, Clone, Copy)]
enum Part {
    Static,
    /// the arc deck of one table point
    Arc(usize),
    /// a latch's bisections
    Session,
}

struct Prepared {
    name: String,
    netlist: String,
    ports: Vec<String>,
    area: f64,
}

fn run() -> Result<(), String> {
    let args = Args::parse()?;

    // no view of an earlier run may stand for this one, whatever stops it
    let lib_dir = args.path("lib")?;
    let verilog_dir = args.path("verilog")?;
    for (dir, ext) in [(&lib_dir, "lib"), (&verilog_dir, "v")] {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {e}", dir.display()))?;
        for entry in std::fs::read_dir(dir).map_err(|e| format!("{}: {e}", dir.display()))? {
            let path = entry.map_err(|e| e.to_string())?.path();
            let ours = path.file_name().and_then(|n| n.to_str()).is_some_and(|n| n.starts_with("ipfold_fscl_") || n.starts_with("fscl_"));
            if ours && path.extension().is_some_and(|e| e == ext) {
                std::fs::remove_file(&path).map_err(|e| format!("{}: {e}", path.display()))?;
            }
        }
    }

    let library = Library::parse(&read(&args.path("library")?)?)?;
    let corners: Vec<Corner> = corner::parse(&read(&args.path("limits")?)?)?;
    let netlists = args.path("netlists")?;
    let lef = args.path("lef")?;
    let out = args.path("out")?;
    let jobs: usize = match args.options.get("jobs") {
        Some(n) => n.parse().map_err(|_| format!("--jobs {n} is not a count"))?,
        None => 4,
    };
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?);
    let spiceinit = pdk_root.join(corner::KIT).join("libs.tech/ngspice/.spiceinit");
    if !spiceinit.is_file() {
        return Err(format!("{} is missing", spiceinit.display()));
    }

    let mut prepared = Vec::new();
    for cell in &library.cells {
        let path = netlists.join(format!("{}.spice", cell.name));
        let text = read(&path)?;
        let ports = netlist::ports(&text, &cell.name).map_err(|e| format!("{}: {e}", path.display()))?;
        cell.check_ports(&ports).map_err(|e| format!("{}: {e}", path.display()))?;
        let lef_path = lef.join(format!("{}.lef", cell.name));
        let area = netlist::lef_area(&read(&lef_path)?, &cell.name).map_err(|e| format!("{}: {e}", lef_path.display()))?;
        let canonical = path.canonicalize().map_err(|e| format!("{}: {e}", path.display()))?;
        prepared.push(Prepared { name: cell.name.clone(), netlist: canonical.display().to_string(), ports, area });
    }
    let bias = prepared
        .iter()
        .find(|p| p.name == library.bias_cell)
        .map(|p| p.netlist.clone())
        .ok_or("the bias cell has no netlist")?;

    // every deck of every cell and corner, the latch's bisection sessions
    // first since they are the longest runs
    let points: Vec<Point> = library
        .slews_ns
        .iter()
        .flat_map(|&slew_ns| library.loads_pf.iter().map(move |&load_pf| Point { slew_ns, load_pf }))
        .collect();
    let mut sessions = Vec::new();
    let mut others = Vec::new();
    for corner in &corners {
        let header = corner.header(&pdk_root);
        for (cell, prep) in library.cells.iter().zip(&prepared) {
            let net = Netlists { cell: &prep.netlist, ports: &prep.ports, bias: &bias };
            let folder = out.join(&corner.name).join(&cell.name);
            let key = |part: Part| (corner.name.clone(), cell.name.clone(), part);
            let stop = cell.latch.as_ref().map(|_| latch::static_stop());
            others.push((
                key(Part::Static),
                Job { folder: folder.join("static"), deck: deck::statics(&library, corner, &header, cell, &net)?, expected: deck::static_results(&library, cell), stop, most: None },
            ));
            if cell.has_logic() {
                let moves = arcs::plan(cell).len();
                for (index, point) in points.iter().enumerate() {
                    others.push((
                        key(Part::Arc(index)),
                        Job {
                            folder: folder.join(format!("arc{index:02}")),
                            deck: deck::arc(&library, corner, &header, cell, &net, *point)?,
                            expected: deck::arc_results(cell),
                            stop: Some(deck::timing(*point, moves, cell.settle_ns).stop * 1e-9),
                            most: None,
                        },
                    ));
                }
            }
            if let Some(l) = &cell.latch {
                for (index, searches) in latch::sessions(&library, l).iter().enumerate() {
                    sessions.push((
                        key(Part::Session),
                        Job {
                            folder: folder.join(format!("bisect{index}")),
                            deck: latch::session(&library, corner, &header, cell, l, &net, searches)?,
                            expected: latch::session_results(searches),
                            stop: None,
                            most: Some(latch::session_most(&library, searches)),
                        },
                    ));
                }
            }
        }
    }
    let (keys, job_list): (Vec<_>, Vec<Job>) = sessions.into_iter().chain(others).unzip();

    let outcomes = run::run_all(&job_list, jobs, &spiceinit);

    // runs and simulated time of each cell and corner
    let mut counts: BTreeMap<(String, String), (Vec<Job>, Vec<run::Outcome>)> = BTreeMap::new();
    for ((corner, cell, _), (job, outcome)) in keys.iter().zip(job_list.iter().zip(&outcomes)) {
        let entry = counts.entry((cell.clone(), corner.clone())).or_default();
        entry.0.push(job.clone());
        entry.1.push(outcome.clone());
    }
    let total_ns = run::simulated_ns(&job_list, Some(&outcomes))?;

    let mut results: BTreeMap<(String, String), Results> = BTreeMap::new();
    let mut failures = Vec::new();
    for ((corner, cell, part), outcome) in keys.into_iter().zip(outcomes) {
        match outcome {
            Ok(values) => {
                let entry = results.entry((corner.clone(), cell.clone())).or_default();
                match part {
                    Part::Static => entry.statics = values,
                    Part::Arc(i) => {
                        if entry.arcs.len() <= i {
                            entry.arcs.resize(i + 1, BTreeMap::new());
                        }
                        entry.arcs[i] = values;
                    }
                    Part::Session => {
                        for (name, value) in values.into_iter().filter(|(name, _)| name != "simulated_time") {
                            if entry.constraints.insert(name.clone(), value).is_some() {
                                failures.push(format!("{cell} at {corner}: {name} is searched twice"));
                            }
                        }
                    }
                }
            }
            Err(e) => failures.push(format!("{cell} at {corner}: {e}")),
        }
    }
    // an output that barely moves gives thresholds inside its noise, and a
    // latch must hold both levels in its static deck
    for ((corner, cell), r) in &results {
        let c = corners.iter().find(|c| &c.name == corner).ok_or("no corner")?;
        for point in &r.arcs {
            for (name, value) in point {
                if let Some(pin) = name.strip_prefix("swing").and_then(|rest| rest.split_once('_')).map(|(_, pin)| pin) {
                    let rail = library.cells.iter().find(|l| &l.name == cell).and_then(|l| l.rail(pin));
                    let checked = match rail {
                        Some(supply) => supply.value(c).and_then(|volts| fsclchar::deck::check_rail_swing(*value, volts)),
                        None => fsclchar::deck::check_swing(*value, c),
                    };
                    if let Err(e) = checked {
                        failures.push(format!("{cell} at {corner}: {pin} {e}"));
                    }
                }
            }
        }
        if let Some(l) = library.cells.iter().find(|l| &l.name == cell).and_then(|l| l.latch.as_ref()) {
            if !r.statics.is_empty() {
                if let Err(e) = latch::check_states(&r.statics, c) {
                    failures.push(format!("{cell} at {corner}: {e}"));
                }
            }
            if let Err(e) = latch::check_loads(&library, l, &r.constraints) {
                failures.push(format!("{cell} at {corner}: {e}"));
            }
        }
    }
    failures.dedup();
    for ((cell, corner), (list, outcomes)) in &counts {
        println!("fsclchar: {cell} {corner}: {} ngspice runs, {} simulated ns", list.len(), run::simulated_ns(list, Some(outcomes))?);
    }
    println!("fsclchar: {} ngspice runs in all", job_list.len());
    println!("fsclchar: {total_ns} simulated ns in all");
    if !failures.is_empty() {
        for f in &failures {
            eprintln!("fsclchar: {f}");
        }
        return Err(format!("{} runs failed, so no Liberty or Verilog is written", failures.len()));
    }

    let line = "Generated by fsclchar from cells/library.toml, signoff/ipfold.limits.toml and the extracted netlists; do not edit.";
    let mut libs = Vec::new();
    for corner in &corners {
        let entries: Vec<Entry> = library
            .cells
            .iter()
            .zip(&prepared)
            .map(|(cell, prep)| Entry {
                cell,
                area_um2: prep.area,
                results: results.get(&(corner.name.clone(), cell.name.clone())).cloned().unwrap_or_default(),
            })
            .collect();
        let text = liberty::liberty(&library, corner, &entries, line)?;
        libs.push((lib_dir.join(format!("{}.lib", liberty::library_name(corner))), text));
    }
    let reference = &corners[0];
    let mut models = Vec::new();
    for cell in &library.cells {
        let r = results.get(&(reference.name.clone(), cell.name.clone())).cloned().unwrap_or_default();
        let vline = format!(
            "Generated by fsclchar from cells/library.toml and the {} Liberty file; do not edit.",
            reference.name
        );
        models.push((verilog_dir.join(format!("{}.v", cell.name)), liberty::verilog(&library, cell, &r, &vline)?));
    }
    for (path, text) in libs.iter().chain(models.iter()) {
        std::fs::write(path, text).map_err(|e| format!("{}: {e}", path.display()))?;
    }
    println!("fsclchar: wrote {} Liberty files and {} Verilog models", libs.len(), models.len());
    Ok(())
}

fn main() -> ExitCode {
    match run() {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("fsclchar: {e}");
            ExitCode::FAILURE
        }
    }
}
