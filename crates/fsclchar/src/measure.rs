//! Reading a deck's output. A run counts only when it printed every
//! expected figure once, as a finite number, and reached its end line
//! without an error or an aborted analysis on the way.

use std::collections::BTreeMap;

pub fn parse(text: &str, expected: &[String]) -> Result<BTreeMap<String, f64>, String> {
    // an aborted analysis is named first, whatever failed after it
    for (index, line) in text.lines().enumerate() {
        let lower = line.trim().to_ascii_lowercase();
        if lower.contains("timestep too small") || lower.contains("simulation(s) aborted") {
            return Err(format!("line {}: the analysis stopped early: {}", index + 1, line.trim()));
        }
    }
    let mut values = BTreeMap::new();
    let mut ended = false;
    for (index, line) in text.lines().enumerate() {
        let lower = line.trim().to_ascii_lowercase();
        if lower.starts_with("error") || lower.contains("meas") && lower.contains("failed") {
            return Err(format!("line {}: {}", index + 1, line.trim()));
        }
        if line.trim() == "fsclchar end" {
            ended = true;
            continue;
        }
        let Some(rest) = line.trim().strip_prefix("result ") else {
            continue;
        };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let [name, value] = words.as_slice() else {
            return Err(format!("line {}: garbled result {rest:?}", index + 1));
        };
        let number: f64 = value
            .parse()
            .ok()
            .filter(|v: &f64| v.is_finite())
            .ok_or_else(|| format!("line {}: {name} = {value:?} is not a number", index + 1))?;
        if values.insert(name.to_string(), number).is_some() {
            return Err(format!("line {}: {name} is printed twice", index + 1));
        }
    }
    if !ended {
        return Err("the deck did not reach its end".into());
    }
    for name in expected {
        if !values.contains_key(name) {
            return Err(format!("no figure {name}"));
        }
    }
    for name in values.keys() {
        if !expected.contains(name) {
            return Err(format!("unexpected figure {name}"));
        }
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn names() -> Vec<String> {
        vec!["delay_Y_rise".into(), "slew_Y_rise".into()]
    }

    const GOOD: &str = "Circuit: fsclchar\nresult delay_Y_rise 4.31e-10\nresult slew_Y_rise 9.5e-10\nfsclchar end\n";

    #[test]
    fn reads_the_figures() {
        let v = parse(GOOD, &names()).unwrap();
        assert_eq!(v["delay_Y_rise"], 4.31e-10);
    }

    #[test]
    fn every_fault_of_a_run_fails() {
        for (text, says) in [
            (GOOD.replace("fsclchar end\n", ""), "did not reach"),
            (GOOD.replace("result slew_Y_rise 9.5e-10\n", ""), "no figure slew_Y_rise"),
            (GOOD.replace("9.5e-10", "$&slew_Y_rise"), "not a number"),
            (GOOD.replace("9.5e-10", "nan"), "not a number"),
            (GOOD.replace("9.5e-10", "9.5e-10 extra"), "garbled"),
            (GOOD.replace("fsclchar end", "result delay_Y_rise 1\nfsclchar end"), "twice"),
            (GOOD.replace("fsclchar end", "result other 1\nfsclchar end"), "unexpected"),
            (format!("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n{GOOD}"), "stopped early"),
            (format!("{GOOD}ngspice: simulation(s) aborted\n"), "stopped early"),
            (format!("meas x failed!\n{GOOD}doAnalyses: TRAN:  Timestep too small\n"), "stopped early"),
            (format!("Error: measure  delay_Y_rise  :  out of interval\n{GOOD}"), "out of interval"),
            (format!("meas delay_Y_rise failed!\n{GOOD}"), "failed"),
            (String::new(), "did not reach"),
        ] {
            let e = parse(&text, &names()).unwrap_err();
            assert!(e.contains(says), "{says}: {e}");
        }
    }
}
