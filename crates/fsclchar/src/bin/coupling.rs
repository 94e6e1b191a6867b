//! coupling: sets the coupling of each net of a complementary pair against
//! that of its complement in a cell's extracted netlist. It exits 0 when
//! every comparison is within the limit, 1 when one or more miss (each
//! printed on a MISS line with its pending key and figure) and 2 when the
//! check cannot run.

use std::path::PathBuf;
use std::process::ExitCode;

use fsclchar::coupling::{self, LIMIT};
use fsclcore::cdl;

const USAGE: &str = "usage: coupling --netlist build/extracted/CELL.spice --cdl build/cdl/CELL.cdl --cell CELL";

struct Args {
    netlist: PathBuf,
    cdl: PathBuf,
    cell: String,
}

fn parse_args() -> Result<Args, String> {
    let mut netlist = None;
    let mut cdl = None;
    let mut cell = None;
    let mut it = std::env::args().skip(1);
    while let Some(flag) = it.next() {
        let value = it.next().ok_or_else(|| format!("{flag} needs a value\n{USAGE}"))?;
        let slot = match flag.as_str() {
            "--netlist" => &mut netlist,
            "--cdl" => &mut cdl,
            "--cell" => &mut cell,
            _ => return Err(format!("unknown option {flag}\n{USAGE}")),
        };
        if slot.replace(value).is_some() {
            return Err(format!("{flag} given twice"));
        }
    }
    Ok(Args {
        netlist: netlist.map(PathBuf::from).ok_or_else(|| format!("--netlist is missing\n{USAGE}"))?,
        cdl: cdl.map(PathBuf::from).ok_or_else(|| format!("--cdl is missing\n{USAGE}"))?,
        cell: cell.ok_or_else(|| format!("--cell is missing\n{USAGE}"))?,
    })
}

fn check(args: &Args) -> Result<usize, String> {
    let netlist = cdl::read_cell(&args.cdl, &args.cell).map_err(|e| e.to_string())?;
    let text = std::fs::read_to_string(&args.netlist).map_err(|e| format!("{}: {e}", args.netlist.display()))?;
    let nets = coupling::netlist_nets(&netlist);
    let extraction = coupling::parse(&text, &args.cell)
        .and_then(|extraction| extraction.spelled_as(&nets))
        .map_err(|e| format!("{}: {e}", args.netlist.display()))?;

    let missing = coupling::missing_nets(&nets, &extraction);
    if !missing.is_empty() {
        return Err(format!(
            "{}: no net {} of the netlist's complementary pairs",
            args.netlist.display(),
            missing.join(", ")
        ));
    }

    let pairs = coupling::pairs(&extraction.nets);
    println!(
        "coupling: {} in {}, {} nets, {} capacitors",
        args.cell,
        args.netlist.display(),
        extraction.nets.len(),
        extraction.coupling.len()
    );
    if pairs.is_empty() {
        println!("coupling: {} has no complementary pair", args.cell);
        return Ok(0);
    }
    let names: Vec<String> = pairs.iter().map(|(x, x_n)| format!("{x}/{x_n}")).collect();
    println!("coupling: pairs {}, limit {:.0}% of the larger", names.join(" "), 100.0 * LIMIT);

    let list = coupling::comparisons(&extraction);
    let mut misses = Vec::new();
    for comparison in &list {
        let verdict = if comparison.missed() { "MISS" } else { "ok" };
        println!("{}: {verdict}", comparison.figure());
        if comparison.missed() {
            misses.push(comparison);
        }
    }
    for comparison in &misses {
        println!("MISS {} {}", comparison.key(&args.cell), comparison.figure());
    }
    println!("coupling: {}: {} comparisons, {} missed", args.cell, list.len(), misses.len());
    Ok(misses.len())
}

fn main() -> ExitCode {
    match parse_args().and_then(|args| check(&args)) {
        Ok(0) => ExitCode::SUCCESS,
        Ok(_) => ExitCode::from(1),
        Err(e) => {
            println!("coupling: ERROR {e}");
            ExitCode::from(2)
        }
    }
}
