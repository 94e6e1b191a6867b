//! The coupling check of a differential cell on its extracted netlist. For
//! every complementary pair (X, X_N) and every other net N, the coupling of
//! X to N is set against the coupling of X_N to the complement of N, and
//! the two must agree within LIMIT of the larger.

use std::collections::{BTreeMap, BTreeSet};

use fsclcore::cdl::{self, Subckt};

/// Largest difference of two compared couplings, as a share of the larger.
pub const LIMIT: f64 = 0.10;

/// The nets and coupling capacitors of one extracted subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Extraction {
    pub ports: Vec<String>,
    pub nets: BTreeSet<String>,
    /// farads between two nets, keyed by the two names in sorted order
    pub coupling: BTreeMap<(String, String), f64>,
}

impl Extraction {
    pub fn between(&self, a: &str, b: &str) -> f64 {
        self.coupling.get(&edge(a, b)).copied().unwrap_or(0.0)
    }

    /// Spells each net as the schematic does. The extraction writes inner
    /// nets in lower case (b2_n for b2_N), so a net that the netlist has
    /// in another case alone takes the netlist's name; two netlist nets
    /// that differ only in case are an error.
    pub fn spelled_as(mut self, netlist: &BTreeSet<String>) -> Result<Extraction, String> {
        let mut spelling: BTreeMap<String, String> = BTreeMap::new();
        for net in netlist {
            if let Some(other) = spelling.insert(net.to_lowercase(), net.clone()) {
                return Err(format!("the netlist has both {other} and {net}"));
            }
        }
        let respell = |net: &str| match spelling.get(&net.to_lowercase()) {
            Some(name) => name.clone(),
            None => net.to_string(),
        };
        let nets: BTreeSet<String> = self.nets.iter().map(|n| respell(n)).collect();
        if nets.len() != self.nets.len() {
            return Err("two extracted nets differ only in case".into());
        }
        let mut coupling = BTreeMap::new();
        for ((a, b), value) in &self.coupling {
            *coupling.entry(edge(&respell(a), &respell(b))).or_insert(0.0) += value;
        }
        self.ports = self.ports.iter().map(|p| respell(p)).collect();
        self.nets = nets;
        self.coupling = coupling;
        Ok(self)
    }
}

fn edge(a: &str, b: &str) -> (String, String) {
    if a <= b {
        (a.to_string(), b.to_string())
    } else {
        (b.to_string(), a.to_string())
    }
}

/// Joins continuation lines and drops comments, keeping the first line
/// number of each logical line.
fn logical_lines(text: &str) -> Result<Vec<(usize, String)>, String> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let Some((_, last)) = lines.last_mut() else {
                return Err(format!("line {}: a continuation with no line before it", index + 1));
            };
            last.push(' ');
            last.push_str(rest.trim());
        } else {
            lines.push((index + 1, line.to_string()));
        }
    }
    Ok(lines)
}

/// Reads the subcircuit `cell` of an extracted netlist. Every line inside
/// it must be a device, a capacitor or a resistor, and any other line is
/// an error.
pub fn parse(text: &str, cell: &str) -> Result<Extraction, String> {
    let mut found: Option<Extraction> = None;
    let mut inside: Option<bool> = None;
    for (number, line) in logical_lines(text)? {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        let at = |message: String| format!("line {number}: {message}");
        if first == ".subckt" {
            if inside.is_some() {
                return Err(at("a .subckt inside a subcircuit".into()));
            }
            let Some(name) = words.get(1) else {
                return Err(at("a .subckt without a name".into()));
            };
            let this = *name == cell;
            if this {
                if found.is_some() {
                    return Err(at(format!("a second subcircuit {cell}")));
                }
                let ports: Vec<String> =
                    words[2..].iter().take_while(|w| !w.contains('=')).map(|w| w.to_string()).collect();
                found = Some(Extraction {
                    nets: ports.iter().cloned().collect(),
                    ports,
                    coupling: BTreeMap::new(),
                });
            }
            inside = Some(this);
            continue;
        }
        if first == ".ends" {
            if inside.take().is_none() {
                return Err(at(".ends without .subckt".into()));
            }
            continue;
        }
        match inside {
            None if first == ".end" => {}
            None => return Err(at(format!("'{}' outside a subcircuit", words[0]))),
            Some(false) => {}
            Some(true) => {
                let extraction = found.as_mut().expect("open subcircuit");
                element(extraction, &words).map_err(at)?;
            }
        }
    }
    if inside.is_some() {
        return Err("the last subcircuit has no .ends".into());
    }
    found.ok_or_else(|| format!("no subcircuit {cell}"))
}

fn element(extraction: &mut Extraction, words: &[&str]) -> Result<(), String> {
    let name = words[0];
    let positional: Vec<&str> = words.iter().take_while(|w| !w.contains('=')).copied().collect();
    match name.chars().next().map(|c| c.to_ascii_uppercase()) {
        Some('X') | Some('M') => {
            // name, terminals, model
            if positional.len() < 4 {
                return Err(format!("{name}: expected terminals and a model"));
            }
            for net in &positional[1..positional.len() - 1] {
                extraction.nets.insert(net.to_string());
            }
        }
        Some('C') | Some('R') => {
            if positional.len() != 4 {
                return Err(format!("{name}: expected two nets and a value"));
            }
            let (a, b) = (positional[1], positional[2]);
            let value = cdl::number(positional[3])
                .filter(|v| v.is_finite() && *v >= 0.0)
                .ok_or_else(|| format!("{name}: {} is not a value", positional[3]))?;
            if a == b {
                return Err(format!("{name}: both ends on {a}"));
            }
            extraction.nets.insert(a.to_string());
            extraction.nets.insert(b.to_string());
            if name.starts_with(['C', 'c']) {
                *extraction.coupling.entry(edge(a, b)).or_insert(0.0) += value;
            }
        }
        _ => return Err(format!("unreadable element '{name}'")),
    }
    Ok(())
}

/// The complement of `net` among `nets`: X_N for X and X for X_N when both
/// exist, and the net itself otherwise.
pub fn complement<'a>(net: &'a str, nets: &'a BTreeSet<String>) -> &'a str {
    if let Some(base) = net.strip_suffix("_N") {
        if let Some(found) = nets.get(base) {
            return found;
        }
    }
    match nets.get(&format!("{net}_N")) {
        Some(found) => found,
        None => net,
    }
}

/// Every (X, X_N) with both nets in `nets`, by X.
pub fn pairs(nets: &BTreeSet<String>) -> Vec<(String, String)> {
    nets.iter()
        .filter(|net| nets.contains(&format!("{net}_N")))
        .map(|net| (net.clone(), format!("{net}_N")))
        .collect()
}

/// Every net of a netlist subcircuit, ports and device terminals.
pub fn netlist_nets(subckt: &Subckt) -> BTreeSet<String> {
    let mut nets: BTreeSet<String> = subckt.ports.iter().cloned().collect();
    for device in &subckt.devices {
        for net in [&device.drain, &device.gate, &device.source, &device.bulk] {
            nets.insert(net.clone());
        }
    }
    nets
}

#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    /// X and N
    pub first: (String, String),
    /// X_N and the complement of N
    pub second: (String, String),
    /// farads
    pub a: f64,
    pub b: f64,
}

impl Comparison {
    pub fn larger(&self) -> f64 {
        self.a.max(self.b)
    }

    /// difference as a share of the larger, zero when both are zero
    pub fn share(&self) -> f64 {
        let larger = self.larger();
        if larger == 0.0 {
            0.0
        } else {
            (self.a - self.b).abs() / larger
        }
    }

    pub fn missed(&self) -> bool {
        (self.a - self.b).abs() > LIMIT * self.larger()
    }

    pub fn key(&self, cell: &str) -> String {
        format!(
            "plan:symmetry:{cell}:coupling:{}-{}:{}-{}",
            self.first.0, self.first.1, self.second.0, self.second.1
        )
    }

    pub fn figure(&self) -> String {
        format!(
            "c({},{}) {} fF against c({},{}) {} fF, {:.1}% of the larger",
            self.first.0,
            self.first.1,
            femtofarads(self.a),
            self.second.0,
            self.second.1,
            femtofarads(self.b),
            100.0 * self.share()
        )
    }
}

/// Farads in fF to 0.01 aF, the resolution of Magic's capacitor lines.
pub fn femtofarads(farads: f64) -> String {
    format!("{:.5}", farads * 1e15)
}

/// Every comparison of the extraction, each once. The coupling of X to N
/// and of X_N to N's complement is the same comparison as that of N to X
/// and of N's complement to X_N, which the pair of N would make again.
pub fn comparisons(extraction: &Extraction) -> Vec<Comparison> {
    let nets = &extraction.nets;
    let mut seen = BTreeSet::new();
    let mut list = Vec::new();
    for (x, x_n) in pairs(nets) {
        for n in nets {
            if *n == x || *n == x_n {
                continue;
            }
            let other = complement(n, nets);
            let mut key = [edge(&x, n), edge(&x_n, other)];
            key.sort();
            if !seen.insert(key) {
                continue;
            }
            list.push(Comparison {
                first: (x.clone(), n.clone()),
                second: (x_n.clone(), other.to_string()),
                a: extraction.between(&x, n),
                b: extraction.between(&x_n, other),
            });
        }
    }
    list
}

/// The nets of the netlist's complementary pairs that the extraction lacks.
pub fn missing_nets(netlist: &BTreeSet<String>, extraction: &Extraction) -> Vec<String> {
    pairs(netlist)
        .into_iter()
        .flat_map(|(x, x_n)| [x, x_n])
        .filter(|net| !extraction.nets.contains(net))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const BUF: &str = "* buf, extracted by Magic
.subckt buf A A_N Y Y_N VBN VBP VDD VSS
X0 Y VBP VDD VDD sg13_hv_pmos ad=0.38p pd=2.38u w=2u l=0.45u
X1 Y_N VBP VDD VDD sg13_hv_pmos w=2u
+ l=0.45u
X2 tail A Y_N VSS sg13_hv_nmos w=2u l=0.45u
X3 tail A_N Y VSS sg13_hv_nmos w=2u l=0.45u
Cw0 Y VBP 1.0e-15
Cw1 Y_N VBP 0.95e-15
Cw2 VBN Y 3e-16
Cw3 Y_N VBN 2e-16
Cw4 A Y_N 0.5e-15
Cw5 A_N Y 0.5e-15
Cw6 A Y 4e-17
Cw7 Y Y_N 2.5e-15
.ends buf
";

    fn find<'a>(list: &'a [Comparison], x: &str, n: &str) -> &'a Comparison {
        list.iter()
            .find(|c| c.first == (x.to_string(), n.to_string()))
            .unwrap_or_else(|| panic!("no comparison of c({x},{n})"))
    }

    #[test]
    fn reads_an_extraction() {
        let e = parse(BUF, "buf").unwrap();
        assert_eq!(e.ports.len(), 8);
        assert!(e.nets.contains("tail"));
        assert_eq!(e.nets.len(), 9);
        assert_eq!(e.between("VBP", "Y"), 1.0e-15);
        assert_eq!(e.between("Y", "VBN"), 3e-16);
        assert_eq!(e.between("A", "VBN"), 0.0);
    }

    #[test]
    fn lines_between_the_same_nets_add_up() {
        // 0.3 fF and 0.2 fF by hand make 0.5 fF
        let text = BUF.replace("Cw2 VBN Y 3e-16", "Cw2 VBN Y 3e-16\nCw8 Y VBN 0.2f");
        let e = parse(&text, "buf").unwrap();
        assert!((e.between("Y", "VBN") - 5e-16).abs() < 1e-24);
        assert_eq!(femtofarads(e.between("Y", "VBN")), "0.50000");
    }

    #[test]
    fn complements() {
        let e = parse(BUF, "buf").unwrap();
        assert_eq!(complement("A", &e.nets), "A_N");
        assert_eq!(complement("A_N", &e.nets), "A");
        assert_eq!(complement("VBN", &e.nets), "VBN");
        assert_eq!(complement("tail", &e.nets), "tail");
        assert_eq!(pairs(&e.nets), [("A".into(), "A_N".into()), ("Y".into(), "Y_N".into())]);
        let lone: BTreeSet<String> = ["B_N", "C"].iter().map(|s| s.to_string()).collect();
        assert_eq!(complement("B_N", &lone), "B_N");
        assert!(pairs(&lone).is_empty());
    }

    #[test]
    fn each_comparison_once() {
        let e = parse(BUF, "buf").unwrap();
        let list = comparisons(&e);
        // A's pair against 7 nets, Y's against 5 more once A and A_N are done
        assert_eq!(list.len(), 12);
        let across = find(&list, "A", "Y");
        assert_eq!(across.second, ("A_N".to_string(), "Y_N".to_string()));
        assert!(!list.iter().any(|c| c.first == ("Y".to_string(), "A".to_string())));
        assert!(!list.iter().any(|c| c.first.1 == c.second.0 && c.first.0 == c.second.1));
    }

    #[test]
    fn a_net_is_set_against_its_complement() {
        let e = parse(BUF, "buf").unwrap();
        let list = comparisons(&e);
        // c(A,Y_N) against c(A_N,Y), both 0.5 fF
        let crossed = find(&list, "A", "Y_N");
        assert_eq!(crossed.second, ("A_N".to_string(), "Y".to_string()));
        assert!(!crossed.missed());
        // c(A,Y) 0.04 fF against c(A_N,Y_N), which is missing and counts as zero
        let straight = find(&list, "A", "Y");
        assert_eq!((straight.a, straight.b), (4e-17, 0.0));
        assert!(straight.missed());
        assert_eq!(straight.share(), 1.0);
    }

    #[test]
    fn limit_in_both_orders() {
        let e = parse(BUF, "buf").unwrap();
        let list = comparisons(&e);
        // 1.0 against 0.95 fF is 5%
        let vbp = find(&list, "Y", "VBP");
        assert!(!vbp.missed());
        assert!((vbp.share() - 0.05).abs() < 1e-12);
        // 0.3 against 0.2 fF is 33.3%
        let vbn = find(&list, "Y", "VBN");
        assert!(vbn.missed());
        assert_eq!(vbn.figure(), "c(Y,VBN) 0.30000 fF against c(Y_N,VBN) 0.20000 fF, 33.3% of the larger");
        assert_eq!(vbn.key("buf"), "plan:symmetry:buf:coupling:Y-VBN:Y_N-VBN");

        for (a, b, missed) in [
            (1.0e-15, 0.899e-15, true),
            (0.899e-15, 1.0e-15, true),
            (1.0e-15, 0.901e-15, false),
            (0.901e-15, 1.0e-15, false),
            (0.0, 1e-18, true),
            (1e-18, 0.0, true),
            (0.0, 0.0, false),
        ] {
            let c = Comparison { first: ("Y".into(), "N".into()), second: ("Y_N".into(), "N".into()), a, b };
            assert_eq!(c.missed(), missed, "{a} against {b}");
        }
    }

    #[test]
    fn nets_of_the_netlist_must_be_extracted() {
        let netlist = cdl::parse(
            ".subckt buf A A_N Y Y_N VBN VBP VDD VSS\nXM1 Y_N A tail VSS sg13_hv_nmos w=2u l=0.45u\n.ends\n",
        )
        .unwrap();
        let nets = netlist_nets(&netlist[0]);
        let e = parse(BUF, "buf").unwrap();
        assert!(missing_nets(&nets, &e).is_empty());
        let text = BUF.replace(" Y_N ", " Y_X ");
        let e = parse(&text, "buf").unwrap();
        assert_eq!(missing_nets(&nets, &e), ["Y_N"]);
    }

    #[test]
    fn inner_nets_take_the_netlist_spelling() {
        let text = BUF.replace("tail", "b2_n").replace("Cw7 Y Y_N", "Cw7 b2_n b2");
        let text = text.replace("X3 b2_n A_N Y", "X3 b2 A_N Y");
        let netlist: BTreeSet<String> = ["Y", "Y_N", "b2", "b2_N"].iter().map(|s| s.to_string()).collect();
        let extraction = parse(&text, "buf").unwrap().spelled_as(&netlist).unwrap();
        assert!(extraction.nets.contains("b2_N") && !extraction.nets.contains("b2_n"));
        assert!(extraction.between("b2", "b2_N") > 0.0);
        assert!(missing_nets(&netlist, &extraction).is_empty());

        let clash: BTreeSet<String> = ["b2_n", "b2_N"].iter().map(|s| s.to_string()).collect();
        assert!(parse(&text, "buf").unwrap().spelled_as(&clash).is_err());
    }

    #[test]
    fn garbled_extractions_fail() {
        for (text, message) in [
            (BUF.replace("Cw3 Y_N VBN 2e-16", "Cw3 Y_N VBN"), "line 11: Cw3: expected two nets and a value"),
            (BUF.replace("2e-16", "2e-16x"), "Cw3: 2e-16x is not a value"),
            (BUF.replace("2e-16", "-2e-16"), "Cw3: -2e-16 is not a value"),
            (BUF.replace("Cw3 Y_N VBN", "Cw3 VBN VBN"), "Cw3: both ends on VBN"),
            (BUF.replace("Cw3 Y_N VBN 2e-16", "D0 Y_N VBN dio"), "unreadable element 'D0'"),
            (BUF.replace("Cw3 Y_N VBN 2e-16", ".param x=1"), "unreadable element '.param'"),
            (BUF.replace("X2 tail A Y_N VSS", "X2 tail"), "X2: expected terminals and a model"),
            (BUF.replace(".ends buf\n", ""), "no .ends"),
            (BUF.replace(".subckt buf", ".subckt other"), "no subcircuit buf"),
            (format!("{BUF}{BUF}"), "a second subcircuit buf"),
            (format!("Cw0 A B 1f\n{BUF}"), "'Cw0' outside a subcircuit"),
            (String::new(), "no subcircuit buf"),
        ] {
            let error = parse(&text, "buf").unwrap_err();
            assert!(error.contains(message), "'{error}' does not say '{message}'");
        }
    }
}
