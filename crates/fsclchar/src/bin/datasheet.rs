//! datasheet: measures fscl_buf_1 beside the kit's cells on the extracted
//! netlists and writes doc/datasheet.rst with the list of its figures.

use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::ExitCode;

use fsclchar::sheet::{self, Inputs};

const USAGE: &str = "usage: datasheet --library cells/library.toml --settings cells/datasheet.toml \\
    --limits signoff/ipfold.limits.toml [--limits signoff/ipfold.cells.toml ...] --netlists build/extracted --lib views/lib --lef views/lef \\
    --levels BUF_LEVELS/values.csv [--levels XOR2_LEVELS/values.csv ...] --replicas BIAS_LEVELS/values.csv --out build/datasheet \\
    --doc doc/datasheet.rst --figures build/datasheet/figures.csv [--jobs N]";

const KEYS: [&str; 12] = ["library", "settings", "limits", "netlists", "lib", "lef", "levels", "replicas", "out", "doc", "figures", "jobs"];

fn inputs() -> Result<Inputs, String> {
    let mut options = BTreeMap::new();
    // signoff writes the values of each levels bench to a file of its own,
    // and the rows of later cells stand in a limits file of their own
    let mut levels = Vec::new();
    let mut limits = Vec::new();
    let mut it = std::env::args().skip(1);
    while let Some(word) = it.next() {
        let key = word.strip_prefix("--").ok_or_else(|| format!("unexpected {word}\n{USAGE}"))?;
        if !KEYS.contains(&key) {
            return Err(format!("--{key} is not an option\n{USAGE}"));
        }
        let value = it.next().ok_or_else(|| format!("--{key} needs a value"))?;
        match key {
            "levels" => levels.push(PathBuf::from(value)),
            "limits" => limits.push(PathBuf::from(value)),
            _ => {
                if options.insert(key.to_string(), value).is_some() {
                    return Err(format!("--{key} given twice"));
                }
            }
        }
    }
    let path = |key: &str| options.get(key).map(PathBuf::from).ok_or_else(|| format!("--{key} is missing\n{USAGE}"));
    for (key, list) in [("levels", &levels), ("limits", &limits)] {
        if list.is_empty() {
            return Err(format!("--{key} is missing\n{USAGE}"));
        }
    }
    let jobs = match options.get("jobs") {
        Some(n) => n.parse().ok().filter(|n| *n > 0).ok_or_else(|| format!("--jobs {n} is not a count"))?,
        None => 4,
    };
    let pdk_root = PathBuf::from(std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set".to_string())?);
    Ok(Inputs {
        library: path("library")?,
        settings: path("settings")?,
        limits,
        netlists: path("netlists")?,
        lib: path("lib")?,
        lef: path("lef")?,
        levels,
        replicas: path("replicas")?,
        out: path("out")?,
        doc: path("doc")?,
        figures: path("figures")?,
        jobs,
        pdk_root,
    })
}

fn main() -> ExitCode {
    match inputs().and_then(|i| sheet::generate(&i)) {
        Ok(sheet) => {
            println!("datasheet: wrote {} and {}", sheet.inputs.doc.display(), sheet.inputs.figures.display());
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("datasheet: {e}");
            ExitCode::FAILURE
        }
    }
}
