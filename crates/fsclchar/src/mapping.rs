//! A netlist of kit cells as Yosys writes it (write_verilog -noattr): one
//! module of scalar ports and wires and of cell instances with named
//! connections. The datasheet simulates it as a subcircuit of the kit's
//! cells and sums their Liberty figures.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::lookup::Liberty;

#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    pub cell: String,
    pub name: String,
    /// (pin, net) in the order written
    pub pins: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Mapping {
    pub module: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    pub instances: Vec<Instance>,
}

fn strip_comments(text: &str) -> Result<String, String> {
    let mut out = String::new();
    let mut rest = text;
    while !rest.is_empty() {
        if let Some(after) = rest.strip_prefix("/*") {
            let end = after.find("*/").ok_or("a /* comment is not closed")?;
            rest = &after[end + 2..];
            out.push(' ');
        } else if let Some(after) = rest.strip_prefix("//") {
            rest = after.find('\n').map(|end| &after[end..]).unwrap_or("");
        } else {
            let c = rest.chars().next().unwrap_or(' ');
            out.push(c);
            rest = &rest[c.len_utf8()..];
        }
    }
    Ok(out)
}

fn identifier(word: &str) -> Result<String, String> {
    let ok =
        !word.is_empty() && word.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') && !word.starts_with(|c: char| c.is_ascii_digit());
    if !ok {
        return Err(format!("{word:?} is not a plain identifier"));
    }
    Ok(word.to_string())
}

/// The connections of an instance, `.PIN(NET), ...` without the brackets
/// around the list.
fn connections(text: &str) -> Result<Vec<(String, String)>, String> {
    let mut pins = Vec::new();
    for part in text.split(',') {
        let part = part.trim();
        let inner =
            part.strip_prefix('.').and_then(|p| p.strip_suffix(')')).ok_or_else(|| format!("the connection {part:?} is not .PIN(NET)"))?;
        let (pin, net) = inner.split_once('(').ok_or_else(|| format!("the connection {part:?} is not .PIN(NET)"))?;
        pins.push((identifier(pin.trim())?, identifier(net.trim())?));
    }
    Ok(pins)
}

impl Mapping {
    pub fn parse(text: &str) -> Result<Mapping, String> {
        let text = strip_comments(text)?;
        let mut statements = text.split(';').map(str::trim).filter(|s| !s.is_empty());
        let header = statements.next().ok_or("no module")?;
        let header = header.strip_prefix("module").ok_or_else(|| format!("{header:?} does not start a module"))?;
        let (name, ports) = header.split_once('(').ok_or("the module has no port list")?;
        let module = identifier(name.trim())?;
        let ports: Vec<String> = ports
            .trim()
            .strip_suffix(')')
            .ok_or("the port list is not closed")?
            .split(',')
            .map(|p| identifier(p.trim()))
            .collect::<Result<_, _>>()?;
        let mut mapping = Mapping { module, inputs: vec![], outputs: vec![], instances: vec![] };
        let mut ended = false;
        for statement in statements {
            if ended {
                return Err(format!("text after endmodule: {statement:?}"));
            }
            let mut words = statement.split_whitespace();
            let first = words.next().unwrap_or("");
            match first {
                "input" | "output" | "wire" => {
                    let rest: Vec<&str> = words.collect();
                    let [name] = rest.as_slice() else {
                        return Err(format!("{statement:?} declares no single scalar net"));
                    };
                    let name = identifier(name)?;
                    if first == "input" {
                        mapping.inputs.push(name);
                    } else if first == "output" {
                        mapping.outputs.push(name);
                    }
                }
                "endmodule" => ended = true,
                "assign" => return Err(format!("{statement:?}: an assign is not a kit cell")),
                _ => {
                    let (head, list) = statement.split_once('(').ok_or_else(|| format!("{statement:?} is not an instance"))?;
                    let head: Vec<&str> = head.split_whitespace().collect();
                    let [cell, name] = head.as_slice() else {
                        return Err(format!("{statement:?} is not CELL NAME (...)"));
                    };
                    let list = list.trim().strip_suffix(')').ok_or_else(|| format!("{statement:?}: the connections are not closed"))?;
                    mapping.instances.push(Instance { cell: identifier(cell)?, name: identifier(name)?, pins: connections(list)? });
                }
            }
        }
        // endmodule carries no semicolon, so it is the last statement
        if !ended {
            return Err("the module has no endmodule".into());
        }
        let mut declared: Vec<String> = mapping.inputs.iter().chain(&mapping.outputs).cloned().collect();
        declared.sort();
        let mut listed = ports.clone();
        listed.sort();
        if declared != listed {
            return Err(format!("the ports {ports:?} are not the inputs and outputs declared"));
        }
        if mapping.outputs.len() != 1 {
            return Err(format!("the module has {} outputs, not one", mapping.outputs.len()));
        }
        if mapping.instances.is_empty() {
            return Err("the module holds no cell".into());
        }
        Ok(mapping)
    }

    /// The subcircuit's ports: the inputs, the output, VDD and VSS.
    pub fn ports(&self) -> Vec<String> {
        let mut ports: Vec<String> = self.inputs.iter().chain(&self.outputs).cloned().collect();
        ports.extend(["VDD".to_string(), "VSS".to_string()]);
        ports
    }

    /// The number of instances of each kit cell.
    pub fn cells(&self) -> BTreeMap<String, usize> {
        let mut counts = BTreeMap::new();
        for i in &self.instances {
            *counts.entry(i.cell.clone()).or_insert(0) += 1;
        }
        counts
    }

    /// The module as a SPICE subcircuit of the kit's cells, whose ports in
    /// order `kit_ports` gives.
    pub fn subckt(&self, kit_ports: &BTreeMap<String, Vec<String>>) -> Result<String, String> {
        let mut s = String::new();
        let _ = writeln!(s, ".subckt {} {}", self.module, self.ports().join(" "));
        for (k, i) in self.instances.iter().enumerate() {
            let ports = kit_ports.get(&i.cell).ok_or_else(|| format!("{}: no ports of {}", self.module, i.cell))?;
            let mut nets = Vec::new();
            for p in ports {
                let net = match p.as_str() {
                    "VDD" | "VSS" => p.clone(),
                    _ => i
                        .pins
                        .iter()
                        .find(|(pin, _)| pin == p)
                        .map(|(_, net)| net.clone())
                        .ok_or_else(|| format!("{}: {} {} leaves {p} open", self.module, i.cell, i.name))?,
                };
                nets.push(net);
            }
            if let Some((pin, _)) = i.pins.iter().find(|(pin, _)| !ports.contains(pin)) {
                return Err(format!("{}: {} has no port {pin}", self.module, i.cell));
            }
            let _ = writeln!(s, "Xu{k} {} {}", nets.join(" "), i.cell);
        }
        let _ = writeln!(s, ".ends {}", self.module);
        Ok(s)
    }

    /// The sum of the cells' Liberty areas, in um2.
    pub fn area(&self, lib: &Liberty) -> Result<f64, String> {
        self.instances.iter().map(|i| lib.area(&i.cell)).sum()
    }

    /// The sum of the cells' Liberty leakage, in W.
    pub fn leakage_w(&self, lib: &Liberty) -> Result<f64, String> {
        self.instances.iter().map(|i| lib.leakage_w(&i.cell)).sum()
    }

    /// The Liberty capacitance of every cell pin on the module's input
    /// `net`, in F.
    pub fn capacitance_f(&self, lib: &Liberty, net: &str) -> Result<f64, String> {
        if !self.inputs.iter().any(|i| i == net) {
            return Err(format!("{} has no input {net}", self.module));
        }
        let mut total = 0.0;
        for i in &self.instances {
            for (pin, n) in &i.pins {
                if n == net {
                    total += lib.capacitance_f(&i.cell, pin)?;
                }
            }
        }
        Ok(total)
    }
}

/// The area that Yosys's `stat -liberty` gave, from the line that
/// cells/datasheet/map.sh writes at the head of the netlist.
pub fn recorded_area(text: &str) -> Result<f64, String> {
    let line = text.lines().find_map(|l| l.strip_prefix("// area by yosys stat -liberty: ")).ok_or("no area line of yosys stat")?;
    line.trim_end_matches(" um2")
        .trim()
        .parse::<f64>()
        .ok()
        .filter(|v| v.is_finite() && *v > 0.0)
        .ok_or_else(|| format!("the recorded area {line:?} is not a number"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const MAPPED: &str = "// Generated by cells/datasheet/map.sh; do not edit.\n\
        // area by yosys stat -liberty: 23.587200 um2\n\
        module kit_maj3(a, b, c, y);\n  input a;\n  wire a;\n  input b;\n  wire b;\n  input c;\n  wire c;\n  output y;\n  wire y;\n\
        \x20 wire _0_;\n  wire _1_;\n\
        \x20 sg13g2_nand2_1 _2_ (\n    .A(b),\n    .B(c),\n    .Y(_0_)\n  );\n\
        \x20 sg13g2_o21ai_1 _3_ (\n    .A1(b),\n    .A2(c),\n    .B1(a),\n    .Y(_1_)\n  );\n\
        \x20 sg13g2_nand2_1 _4_ (\n    .A(_0_),\n    .B(_1_),\n    .Y(y)\n  );\nendmodule\n";

    fn kit_ports() -> BTreeMap<String, Vec<String>> {
        [("sg13g2_nand2_1", "Y A B VDD VSS"), ("sg13g2_o21ai_1", "Y A1 A2 B1 VDD VSS")]
            .into_iter()
            .map(|(c, p)| (c.to_string(), p.split(' ').map(String::from).collect()))
            .collect()
    }

    #[test]
    fn reads_a_yosys_netlist() {
        let m = Mapping::parse(MAPPED).unwrap();
        assert_eq!(m.module, "kit_maj3");
        assert_eq!((m.inputs.len(), m.outputs.as_slice()), (3, ["y".to_string()].as_slice()));
        assert_eq!(m.cells(), [("sg13g2_nand2_1".to_string(), 2), ("sg13g2_o21ai_1".to_string(), 1)].into_iter().collect());
        assert_eq!(m.ports(), ["a", "b", "c", "y", "VDD", "VSS"]);
        let s = m.subckt(&kit_ports()).unwrap();
        assert_eq!(
            s,
            ".subckt kit_maj3 a b c y VDD VSS\nXu0 _0_ b c VDD VSS sg13g2_nand2_1\nXu1 _1_ b c a VDD VSS sg13g2_o21ai_1\n\
             Xu2 y _0_ _1_ VDD VSS sg13g2_nand2_1\n.ends kit_maj3\n"
        );
        assert!((recorded_area(MAPPED).unwrap() - 23.5872).abs() < 1e-9);
    }

    #[test]
    fn garbled_netlists_fail() {
        for (from, to, says) in [
            ("endmodule\n", "", "no endmodule"),
            ("  wire _1_;\n", "  assign y = _1_;\n", "not a kit cell"),
            ("input c;", "input [1:0] c;", "no single scalar"),
            (".A2(c),", ".A2(c,", "not .PIN(NET)"),
            ("module kit_maj3(a, b, c, y);", "module kit_maj3(a, b, y);", "not the inputs and outputs"),
            ("  output y;\n", "  output y;\n  output z;\n", "not the inputs and outputs"),
            (".B1(a)", ".B1(\\a )", "plain identifier"),
        ] {
            let changed = MAPPED.replacen(from, to, 1);
            assert_ne!(changed, MAPPED, "{from}");
            let e = Mapping::parse(&changed).unwrap_err();
            assert!(e.contains(says), "{to}: {e}");
        }
        assert!(Mapping::parse("/* open").unwrap_err().contains("not closed"));
        let m = Mapping::parse(MAPPED).unwrap();
        let mut ports = kit_ports();
        ports.remove("sg13g2_o21ai_1");
        assert!(m.subckt(&ports).unwrap_err().contains("no ports of sg13g2_o21ai_1"));
        let mut ports = kit_ports();
        ports.insert("sg13g2_nand2_1".into(), "Y A C VDD VSS".split(' ').map(String::from).collect());
        assert!(m.subckt(&ports).unwrap_err().contains("leaves C open"));
        assert!(recorded_area("module m();").is_err());
        assert!(recorded_area("// area by yosys stat -liberty: many um2\n").unwrap_err().contains("not a number"));
    }
}
