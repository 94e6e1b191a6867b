//! The port order of an extracted netlist and the area of a LEF macro.

/// Ports of the subcircuit `cell`, from its `.subckt` line.
pub fn ports(text: &str, cell: &str) -> Result<Vec<String>, String> {
    let mut found = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first().map(|w| w.eq_ignore_ascii_case(".subckt")) != Some(true) {
            continue;
        }
        if words.len() < 2 {
            return Err("a .subckt line without a name".into());
        }
        if words[1] == cell {
            if found.is_some() {
                return Err(format!("two subcircuits named {cell}"));
            }
            found = Some(words[2..].iter().take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect::<Vec<_>>());
        }
    }
    let ports = found.ok_or_else(|| format!("no subcircuit {cell}"))?;
    if !text.lines().any(|l| l.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(".ends"))) {
        return Err(format!("the subcircuit {cell} has no .ends"));
    }
    for needed in ["VDD", "VSS"] {
        if !ports.iter().any(|p| p == needed) {
            return Err(format!("{cell} has no port {needed}"));
        }
    }
    Ok(ports)
}

/// Area in um2 of the macro `cell`, from its SIZE statement.
pub fn lef_area(text: &str, cell: &str) -> Result<f64, String> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", w, "BY", h, ";"] if inside => {
                let w: f64 = w.parse().map_err(|_| format!("SIZE width {w} is not a number"))?;
                let h: f64 = h.parse().map_err(|_| format!("SIZE height {h} is not a number"))?;
                return Ok(w * h);
            }
            _ => {}
        }
    }
    Err(format!("no SIZE of macro {cell}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ports_of_a_netlist() {
        let text = "* x\n.subckt fscl_buf_1 A A_N Y Y_N VBN VBP VDD VSS\nX0 a b c d sg13_hv_nmos w=1u l=1u\n.ends\n";
        assert_eq!(ports(text, "fscl_buf_1").unwrap().len(), 8);
        assert!(ports(text, "fscl_bias_1").unwrap_err().contains("no subcircuit"));
        assert!(ports(&text.replace(".ends\n", ""), "fscl_buf_1").unwrap_err().contains("no .ends"));
        assert!(ports(&text.replace(" VSS\n", "\n"), "fscl_buf_1").unwrap_err().contains("no port VSS"));
        assert!(ports("garbage", "fscl_buf_1").is_err());
    }

    #[test]
    fn area_of_a_macro() {
        let text = "MACRO fscl_buf_1\n  SIZE 12.96 BY 7.56 ;\nEND fscl_buf_1\n";
        assert!((lef_area(text, "fscl_buf_1").unwrap() - 97.9776).abs() < 1e-9);
        assert!(lef_area(text, "fscl_bias_1").is_err());
        assert!(lef_area(&text.replace("12.96", "wide"), "fscl_buf_1").is_err());
    }
}
