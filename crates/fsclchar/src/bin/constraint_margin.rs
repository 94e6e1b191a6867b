//! constraint_margin: the post command of signoff's dlat_fo4 bench. It
//! reads the bench's figures from $SIGNOFF_DIR/run.log and the Liberty
//! file of $SIGNOFF_CORNER, and prints each constraint's margin over the
//! measured figure ("name = number", in ns). It exits non-zero when a
//! figure, the file or a table is missing or garbled.

use std::path::PathBuf;
use std::process::ExitCode;

use fsclchar::lookup::Liberty;
use fsclchar::margin;

const USAGE: &str = "usage: constraint_margin --lib-dir views/lib --cell fscl_dlat_1 --data D --enable G --slew-ns 0.7";

fn run() -> Result<Vec<(String, f64)>, String> {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.len() != 10 {
        return Err(USAGE.into());
    }
    let option = |key: &str| -> Result<String, String> {
        let at = args.iter().position(|a| a == &format!("--{key}")).ok_or_else(|| format!("--{key} is missing\n{USAGE}"))?;
        args.get(at + 1).cloned().ok_or_else(|| format!("--{key} needs a value"))
    };
    let (dir, cell, data, enable) = (option("lib-dir")?, option("cell")?, option("data")?, option("enable")?);
    let slew = option("slew-ns")?;
    let slew_ns: f64 = slew.parse().ok().filter(|v: &f64| v.is_finite() && *v > 0.0).ok_or_else(|| format!("--slew-ns {slew} is not a slew"))?;
    let corner = std::env::var("SIGNOFF_CORNER").map_err(|_| "SIGNOFF_CORNER is not set".to_string())?;
    let folder = std::env::var("SIGNOFF_DIR").map_err(|_| "SIGNOFF_DIR is not set".to_string())?;
    let log = PathBuf::from(folder).join("run.log");
    let text = std::fs::read_to_string(&log).map_err(|e| format!("{}: {e}", log.display()))?;
    let figures = margin::read_run(&text).map_err(|e| format!("{}: {e}", log.display()))?;
    // the library's own file name for a corner, as fsclchar writes it
    let path = PathBuf::from(dir).join(format!("ipfold_fscl_{corner}.lib"));
    let lib_text = std::fs::read_to_string(&path).map_err(|e| format!("{}: {e}", path.display()))?;
    let lib = Liberty::read(&lib_text).map_err(|e| format!("{}: {e}", path.display()))?;
    margin::margins(&lib, &cell, &data, &enable, slew_ns * 1e-9, &figures).map_err(|e| format!("{}: {e}", path.display()))
}

fn main() -> ExitCode {
    match run() {
        Ok(lines) => {
            for (name, value) in lines {
                println!("{name} = {value:.6}");
            }
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("constraint_margin: {e}");
            ExitCode::FAILURE
        }
    }
}
