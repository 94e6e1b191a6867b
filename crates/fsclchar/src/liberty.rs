//! Liberty and Verilog views from the characterisation results.

use std::collections::BTreeMap;
use std::fmt::Write;

use crate::arcs::{self, Arc, Step};
use crate::corner::Corner;
use crate::latch::{self, Kind};
use crate::library::{Cell, Latch, Library};

/// The figures of one cell at one corner.
#[derive(Debug, Clone, Default)]
pub struct Results {
    pub statics: BTreeMap<String, f64>,
    /// one map per table point, slew-major
    pub arcs: Vec<BTreeMap<String, f64>>,
    /// a latch's setup, hold and pulse width, in s, by their searches' names
    pub constraints: BTreeMap<String, f64>,
}

/// A characterised cell as the views need it.
pub struct Entry<'a> {
    pub cell: &'a Cell,
    pub area_um2: f64,
    pub results: Results,
}

/// The greatest of the values, and the first of equal ones.
pub fn greatest(values: &[f64]) -> Option<f64> {
    let mut best: Option<f64> = None;
    for &v in values {
        if best.is_none_or(|b| v > b) {
            best = Some(v);
        }
    }
    best
}

fn list(values: &[f64], scale: f64) -> String {
    values.iter().map(|v| format!("{:.6}", v * scale)).collect::<Vec<_>>().join(", ")
}

/// Values of figure `name` at every point, rows by slew, times `scale`
/// (1e9 for a time in ns, 1e12 for an energy in pJ).
fn grid(library: &Library, results: &Results, name: &str, scale: f64) -> Result<Vec<Vec<f64>>, String> {
    let loads = library.loads_pf.len();
    let mut rows = Vec::new();
    for i in 0..library.slews_ns.len() {
        let mut row = Vec::new();
        for j in 0..loads {
            let point = results.arcs.get(i * loads + j).ok_or_else(|| format!("no table point {i},{j}"))?;
            let value = point.get(name).ok_or_else(|| format!("no {name} at table point {i},{j}"))?;
            row.push(value * scale);
        }
        rows.push(row);
    }
    Ok(rows)
}

fn table(s: &mut String, group: &str, template: &str, library: &Library, rows: &[Vec<f64>]) {
    let _ = writeln!(s, "        {group} ({template}) {{");
    let _ = writeln!(s, "          index_1 (\"{}\");", list(&library.slews_ns, 1.0));
    let _ = writeln!(s, "          index_2 (\"{}\");", list(&library.loads_pf, 1.0));
    let rows: Vec<String> = rows.iter().map(|row| format!("\"{}\"", list(row, 1.0))).collect();
    let _ = writeln!(s, "          values ({});", rows.join(", \\\n            "));
    let _ = writeln!(s, "        }}");
}

/// Delay and slew of one output edge at every point, in ns.
#[derive(Debug, Clone, PartialEq)]
pub struct Edge {
    pub delay: Vec<Vec<f64>>,
    pub slew: Vec<Vec<f64>>,
}

/// The edge of the slowest side state at each point: the greatest delay,
/// with the slew of the same state. Of equal delays the first state's is
/// taken.
pub fn slowest(states: &[Edge]) -> Result<Edge, String> {
    let first = states.first().ok_or("no side state")?;
    let mut out = first.clone();
    for (i, row) in first.delay.iter().enumerate() {
        for j in 0..row.len() {
            let delays: Vec<f64> = states.iter().map(|e| e.delay[i][j]).collect();
            let worst = greatest(&delays).ok_or("no delay")?;
            let state = delays.iter().position(|&d| d == worst).ok_or("no delay")?;
            out.delay[i][j] = worst;
            out.slew[i][j] = states[state].slew[i][j];
        }
    }
    Ok(out)
}

/// Capacitance of an input pin in pF: the greatest charge over swing of
/// its edges (the measured steps of the walk that move it) at every point
/// of the tables, each taken while both
/// outputs switch into that point's load.
///
/// Every window runs until the outputs have settled, so the pair's
/// gate-to-drain charge is counted for the whole output swing at each
/// load, and the charge varies by about 2% over the table. The greatest is
/// taken so that the figure covers every load the tables allow.
pub fn pin_capacitance(results: &Results, pin: &str, steps: &[usize], swing: f64, points: usize) -> Result<f64, String> {
    if results.arcs.len() != points {
        return Err(format!("{pin}: {} table points of {points}", results.arcs.len()));
    }
    if !(swing.is_finite() && swing > 0.0) {
        return Err(format!("{pin}: a swing of {swing} V"));
    }
    let mut charges = Vec::new();
    for (index, point) in results.arcs.iter().enumerate() {
        for step in steps {
            let name = format!("charge{step}_{pin}");
            charges.push(point.get(&name).ok_or_else(|| format!("no {name} at table point {index}"))?.abs());
        }
    }
    Ok(greatest(&charges).ok_or("no charge")? / swing * 1e12)
}

/// The leakage states of a cell, in nW: (condition, power).
pub fn leakage_states(cell: &Cell, results: &Results) -> Result<Vec<(String, f64)>, String> {
    let power = |key: &str| results.statics.get(key).copied().ok_or_else(|| format!("no {key}"));
    if let Some(l) = &cell.latch {
        return latch::HELD.iter().enumerate().map(|(k, held)| Ok((held.when(cell, l), power(&format!("power{k}"))? * 1e9))).collect();
    }
    let mut states = Vec::new();
    for state in 0..arcs::states(cell) {
        let when: Vec<String> = cell
            .pairs
            .iter()
            .enumerate()
            .map(|(index, (p, n))| if state >> index & 1 == 1 { format!("{p} & !{n}") } else { format!("!{p} & {n}") })
            .collect();
        states.push((when.join(" & "), power(&format!("power{state}"))? * 1e9));
    }
    Ok(states)
}

/// A state's condition and its leakage by supply pin.
pub type SupplyLeakage = (String, Vec<(String, f64)>);

/// The leakage of each state of a cell with a second supply, in nW, by
/// supply pin with VDD first: (condition, [(pin, power)]). The parts of a
/// state must add up to its power within the printed digits.
pub fn leakage_by_supply(cell: &Cell, results: &Results) -> Result<Vec<SupplyLeakage>, String> {
    let mut out = Vec::new();
    for (state, (when, total)) in leakage_states(cell, results)?.into_iter().enumerate() {
        let mut parts = Vec::new();
        for pin in std::iter::once("VDD").chain(cell.supplies.iter().map(|s| s.pin.as_str())) {
            let key = format!("power{state}_{pin}");
            let power = results.statics.get(&key).copied().ok_or_else(|| format!("no {key}"))?;
            parts.push((pin.to_string(), power * 1e9));
        }
        let sum: f64 = parts.iter().map(|(_, p)| p).sum();
        // ngspice prints six digits of each figure
        let off = (sum - total).abs();
        if off.is_nan() || off > 2e-5 * total.abs() {
            return Err(format!("{}: the supplies' leakage of state {state} adds up to {sum} nW, not {total} nW", cell.name));
        }
        out.push((when, parts));
    }
    Ok(out)
}

/// The second supplies of the library at a corner, each named once with
/// one value.
pub fn supply_map(corner: &Corner, entries: &[Entry]) -> Result<Vec<(String, f64)>, String> {
    let mut map: Vec<(String, f64)> = Vec::new();
    for entry in entries {
        for supply in &entry.cell.supplies {
            let volts = supply.value(corner).map_err(|e| format!("{}: {e}", entry.cell.name))?;
            match map.iter().find(|(pin, _)| pin == &supply.pin) {
                Some((_, other)) if (other - volts).abs() > 1e-9 => {
                    return Err(format!("{}: {} is {volts} V at {}, where another cell has it at {other} V", entry.cell.name, supply.pin, corner.name));
                }
                Some(_) => {}
                None => map.push((supply.pin.clone(), volts)),
            }
        }
    }
    Ok(map)
}

/// What the header of every Liberty file says of the loads.
pub const LOAD_NOTE: &str = "Both outputs of a cell carry the same load in every table. An input's capacitance is the greatest \
charge over swing of its edges at every point of the tables, each taken while both outputs switch into that point's load.";

/// What the header says of a cell with a second supply.
pub const SUPPLY_NOTE: &str = "A cell with a second supply gives its leakage in each state once for each supply pin \
(related_pg_pin), and the parts of a state add up to the cell's static power in it; cell_leakage_power is the greatest such sum. \
Its internal power is the energy drawn from all its supplies, less their static currents and, on a rising edge of an output \
on a second supply, the load's C V^2 at that supply.";

pub fn library_name(corner: &Corner) -> String {
    format!("ipfold_fscl_{}", corner.name)
}

pub fn liberty(library: &Library, corner: &Corner, entries: &[Entry], generator_line: &str) -> Result<String, String> {
    let name = library_name(corner);
    let mut s = String::new();
    let _ = writeln!(s, "/* {generator_line} */");
    let _ = writeln!(s, "/* {} */", LOAD_NOTE);
    let supplies = supply_map(corner, entries)?;
    if !supplies.is_empty() {
        let _ = writeln!(s, "/* {} */", SUPPLY_NOTE);
    }
    let _ = writeln!(s, "library ({name}) {{");
    for line in [
        "delay_model : table_lookup;",
        "capacitive_load_unit (1,pf);",
        "current_unit : \"1uA\";",
        "leakage_power_unit : \"1nW\";",
        "pulling_resistance_unit : \"1kohm\";",
        "time_unit : \"1ns\";",
        "voltage_unit : \"1V\";",
        "input_threshold_pct_fall : 50;",
        "input_threshold_pct_rise : 50;",
        "output_threshold_pct_fall : 50;",
        "output_threshold_pct_rise : 50;",
        "slew_lower_threshold_pct_fall : 20;",
        "slew_lower_threshold_pct_rise : 20;",
        "slew_upper_threshold_pct_fall : 80;",
        "slew_upper_threshold_pct_rise : 80;",
        "slew_derate_from_library : 1;",
        "nom_process : 1;",
    ] {
        let _ = writeln!(s, "  {line}");
    }
    let _ = writeln!(s, "  nom_temperature : {};", corner.temp);
    let _ = writeln!(s, "  nom_voltage : {};", corner.vdd);
    let _ = writeln!(s, "  operating_conditions ({}) {{", corner.name);
    let _ = writeln!(s, "    process : 1;\n    temperature : {};\n    voltage : {};\n  }}", corner.temp, corner.vdd);
    let _ = writeln!(s, "  default_operating_conditions : {};", corner.name);
    let _ = writeln!(s, "  voltage_map (VDD, {});\n  voltage_map (VSS, 0);", corner.vdd);
    for (pin, volts) in &supplies {
        let _ = writeln!(s, "  voltage_map ({pin}, {volts});");
    }
    let _ = writeln!(s, "  lu_table_template (fscl_grid) {{");
    let _ = writeln!(s, "    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;");
    let _ = writeln!(s, "    index_1 (\"{}\");", list(&library.slews_ns, 1.0));
    let _ = writeln!(s, "    index_2 (\"{}\");\n  }}", list(&library.loads_pf, 1.0));
    let _ = writeln!(s, "  lu_table_template (fscl_constraint) {{");
    let _ = writeln!(s, "    variable_1 : related_pin_transition;\n    variable_2 : constrained_pin_transition;");
    let _ = writeln!(s, "    index_1 (\"{}\");", list(&library.slews_ns, 1.0));
    let _ = writeln!(s, "    index_2 (\"{}\");\n  }}", list(&library.slews_ns, 1.0));
    let _ = writeln!(s, "  lu_table_template (fscl_width) {{");
    let _ = writeln!(s, "    variable_1 : related_pin_transition;");
    let _ = writeln!(s, "    index_1 (\"{}\");\n  }}", list(&library.slews_ns, 1.0));
    let _ = writeln!(s, "  power_lut_template (fscl_energy) {{");
    let _ = writeln!(s, "    variable_1 : input_transition_time;\n    variable_2 : total_output_net_capacitance;");
    let _ = writeln!(s, "    index_1 (\"{}\");", list(&library.slews_ns, 1.0));
    let _ = writeln!(s, "    index_2 (\"{}\");\n  }}", list(&library.loads_pf, 1.0));
    let swing = corner.vh - corner.vl;

    for entry in entries {
        let cell = entry.cell;
        let r = &entry.results;
        let _ = writeln!(s, "  cell ({}) {{", cell.name);
        let _ = writeln!(s, "    area : {:.4};", entry.area_um2);
        let states = leakage_states(cell, r)?;
        let worst = greatest(&states.iter().map(|(_, p)| *p).collect::<Vec<_>>()).ok_or("no leakage state")?;
        let _ = writeln!(s, "    cell_leakage_power : {worst:.3};");
        if cell.supplies.is_empty() {
            for (when, power) in &states {
                if when.is_empty() {
                    continue;
                }
                let _ = writeln!(s, "    leakage_power () {{\n      when : \"{when}\";\n      value : {power:.3};\n    }}");
            }
        } else {
            for (when, parts) in leakage_by_supply(cell, r)? {
                for (pin, power) in parts {
                    let _ = writeln!(s, "    leakage_power () {{");
                    if !when.is_empty() {
                        let _ = writeln!(s, "      when : \"{when}\";");
                    }
                    let _ = writeln!(s, "      related_pg_pin : {pin};\n      value : {power:.3};\n    }}");
                }
            }
        }
        let _ = writeln!(s, "    pg_pin (VDD) {{\n      pg_type : primary_power;\n      voltage_name : VDD;\n    }}");
        let _ = writeln!(s, "    pg_pin (VSS) {{\n      pg_type : primary_ground;\n      voltage_name : VSS;\n    }}");
        for supply in &cell.supplies {
            let _ = writeln!(s, "    pg_pin ({0}) {{\n      pg_type : primary_power;\n      voltage_name : {0};\n    }}", supply.pin);
        }
        if let Some(l) = &cell.latch {
            latch_pins(&mut s, library, cell, l, r, swing)?;
        } else if cell.has_logic() {
            logic_pins(&mut s, library, cell, r, swing)?;
        } else {
            // the bias lines of a cell without logic, which only abut
            for line in ["VBN", "VBP"] {
                if !cell.analog.contains_key(line) {
                    let _ = writeln!(s, "    pin ({line}) {{\n      direction : inout;\n    }}");
                }
            }
            for (pin, direction) in &cell.analog {
                let _ = writeln!(s, "    pin ({pin}) {{\n      direction : {direction};");
                if direction == "input" {
                    let key = format!("cap_{pin}");
                    let cap = r.statics.get(&key).ok_or_else(|| format!("{}: no {key}", cell.name))?;
                    let _ = writeln!(s, "      capacitance : {:.6};", cap * 1e12);
                }
                let _ = writeln!(s, "    }}");
            }
        }
        let _ = writeln!(s, "  }}");
    }
    let _ = writeln!(s, "}}");
    Ok(s)
}

/// One timing group of an output and its internal power.
#[derive(Debug, Clone, PartialEq)]
pub struct Timed {
    pub output: usize,
    pub pair: usize,
    /// Liberty's `when` and the same condition in Verilog, both empty for
    /// the group that holds the slowest side state
    pub when: String,
    pub condition: String,
    /// empty for an edge of a latch's enable, whose sense is its type's
    pub sense: &'static str,
    pub timing_type: &'static str,
    pub rise: Edge,
    pub fall: Edge,
    /// energy of the output's rising and falling edge in pJ, each edge's
    /// energy split evenly between the outputs that switch on it
    pub power: Option<[Vec<Vec<f64>>; 2]>,
}

fn sense(positive: bool) -> &'static str {
    if positive {
        "positive_unate"
    } else {
        "negative_unate"
    }
}

/// The timing groups of a cell: for each output and input pair, one for
/// each side state in which the pair switches the output. A cell of more
/// than one pair has one more group for each output and pair, without
/// `when`, which holds the slowest side state at every point.
pub fn timed(library: &Library, cell: &Cell, results: &Results) -> Result<Vec<Timed>, String> {
    let walk = arcs::walk(cell);
    let all = arcs::arcs(cell);
    let switching = |step: &Step| (0..cell.outputs.len()).filter(|&o| arcs::edge(cell, o, step).is_some()).count() as f64;
    let mut groups = Vec::new();
    for output in 0..cell.outputs.len() {
        let pin = &cell.outputs[output].pin;
        for pair in 0..cell.pairs.len() {
            let list: Vec<&Arc> = all.iter().filter(|a| a.output == output && a.pair == pair).collect();
            let mut states = Vec::new();
            for arc in &list {
                let (up, down) = arc.steps(&walk)?;
                let edge = |k: usize| -> Result<Edge, String> {
                    Ok(Edge {
                        delay: grid(library, results, &format!("delay{}_{pin}", k + 1), 1e9)?,
                        slew: grid(library, results, &format!("slew{}_{pin}", k + 1), 1e9)?,
                    })
                };
                let energy = |k: usize| grid(library, results, &format!("energy{}", k + 1), 1e12 / switching(&walk[k]));
                groups.push(Timed {
                    output,
                    pair,
                    when: arc.when(cell),
                    condition: arc.condition(cell),
                    sense: sense(arc.positive),
                    timing_type: "combinational",
                    rise: edge(up)?,
                    fall: edge(down)?,
                    power: Some([energy(up)?, energy(down)?]),
                });
                states.push(groups.len() - 1);
            }
            if cell.pairs.len() > 1 && !list.is_empty() {
                let rises: Vec<Edge> = states.iter().map(|&g| groups[g].rise.clone()).collect();
                let falls: Vec<Edge> = states.iter().map(|&g| groups[g].fall.clone()).collect();
                let unate = if list.iter().all(|a| a.positive) {
                    sense(true)
                } else if list.iter().all(|a| !a.positive) {
                    sense(false)
                } else {
                    "non_unate"
                };
                groups.push(Timed {
                    output,
                    pair,
                    when: String::new(),
                    condition: String::new(),
                    sense: unate,
                    timing_type: "combinational",
                    rise: slowest(&rises)?,
                    fall: slowest(&falls)?,
                    power: None,
                });
            }
        }
    }
    Ok(groups)
}

/// The input, bias and output pins of a cell with logic.
fn logic_pins(s: &mut String, library: &Library, cell: &Cell, r: &Results, swing: f64) -> Result<(), String> {
    for (index, (p, n)) in cell.pairs.iter().enumerate() {
        for pin in [p, n] {
            let cap = input_capacitance(library, cell, r, index, pin, swing)?;
            let _ = writeln!(s, "    pin ({pin}) {{\n      direction : input;\n{}      capacitance : {cap:.6};\n    }}", related(cell, pin));
        }
    }
    for bias in ["VBN", "VBP"] {
        let _ = writeln!(s, "    pin ({bias}) {{\n      direction : input;\n    }}");
    }
    let groups = timed(library, cell, r)?;
    for (o, out) in cell.outputs.iter().enumerate() {
        output_pin(s, library, cell, &out.pin, &out.function.to_string(), &groups, o);
    }
    Ok(())
}

/// The supply pins of a signal pin of a cell with a second supply: VDD and
/// VSS, or the supply that a CMOS output swings to. Cells of VDD alone name
/// none.
fn related(cell: &Cell, pin: &str) -> String {
    if cell.supplies.is_empty() {
        return String::new();
    }
    let power = cell.rail(pin).map(|s| s.pin.as_str()).unwrap_or("VDD");
    format!("      related_power_pin : {power};\n      related_ground_pin : VSS;\n")
}

/// Capacitance of one pin of input pair `pair`, over the measured steps of
/// the arc deck that move the pair.
fn input_capacitance(library: &Library, cell: &Cell, r: &Results, pair: usize, pin: &str, swing: f64) -> Result<f64, String> {
    let points = library.slews_ns.len() * library.loads_pf.len();
    let steps: Vec<usize> = arcs::plan(cell).iter().enumerate().filter(|(_, m)| m.measured && m.pair == pair).map(|(k, _)| k + 1).collect();
    pin_capacitance(r, pin, &steps, swing, points)
}

/// An output pin with its function, its timing groups and their internal
/// power.
fn output_pin(s: &mut String, library: &Library, cell: &Cell, pin: &str, function: &str, groups: &[Timed], o: usize) {
    let _ = writeln!(s, "    pin ({pin}) {{\n      direction : output;\n{}      function : \"{function}\";", related(cell, pin));
    if let Some(l) = &cell.latch {
        let _ = writeln!(s, "      max_capacitance : {:.6};", library.loads_pf[l.max_load]);
    }
    for g in groups.iter().filter(|g| g.output == o) {
        let _ = writeln!(s, "      timing () {{\n        related_pin : \"{}\";", cell.pairs[g.pair].0);
        if !g.when.is_empty() {
            let _ = writeln!(s, "        when : \"{}\";\n        sdf_cond : \"({})\";", g.when, g.condition);
        }
        if !g.sense.is_empty() {
            let _ = writeln!(s, "        timing_sense : {};", g.sense);
        }
        let _ = writeln!(s, "        timing_type : {};", g.timing_type);
        table(s, "cell_rise", "fscl_grid", library, &g.rise.delay);
        table(s, "rise_transition", "fscl_grid", library, &g.rise.slew);
        table(s, "cell_fall", "fscl_grid", library, &g.fall.delay);
        table(s, "fall_transition", "fscl_grid", library, &g.fall.slew);
        let _ = writeln!(s, "      }}");
    }
    for g in groups.iter().filter(|g| g.output == o) {
        let Some([rise, fall]) = &g.power else {
            continue;
        };
        let _ = writeln!(s, "      internal_power () {{\n        related_pin : \"{}\";", cell.pairs[g.pair].0);
        if !g.when.is_empty() {
            let _ = writeln!(s, "        when : \"{}\";", g.when);
        }
        table(s, "rise_power", "fscl_energy", library, rise);
        table(s, "fall_power", "fscl_energy", library, fall);
        let _ = writeln!(s, "      }}");
    }
    let _ = writeln!(s, "    }}");
}

/// The timing groups of a latch. The data's moves while open give a
/// combinational arc of each output, positive for the stored state and
/// negative for its complement, and the enable's opening edges give a
/// rising_edge arc of each output. Each edge's energy is split between the
/// two outputs.
pub fn latch_timed(library: &Library, cell: &Cell, latch: &Latch, results: &Results) -> Result<Vec<Timed>, String> {
    let plan = arcs::plan(cell);
    let mut groups = Vec::new();
    for (output, pin) in latch.outputs.iter().enumerate() {
        for pair in [latch.data, latch.enable] {
            let find = |rises: bool| {
                plan.iter()
                    .position(|m| m.measured && m.pair == pair && m.edges[output] == Some(rises))
                    .ok_or_else(|| format!("{}: no step of {} makes {pin} {}", cell.name, cell.pairs[pair].0, if rises { "rise" } else { "fall" }))
            };
            let (up, down) = (find(true)?, find(false)?);
            let edge = |k: usize| -> Result<Edge, String> {
                Ok(Edge {
                    delay: grid(library, results, &format!("delay{}_{pin}", k + 1), 1e9)?,
                    slew: grid(library, results, &format!("slew{}_{pin}", k + 1), 1e9)?,
                })
            };
            let energy = |k: usize| grid(library, results, &format!("energy{}", k + 1), 1e12 / plan[k].switching() as f64);
            let (sense_text, timing_type) = if pair == latch.enable { ("", "rising_edge") } else { (sense(plan[up].rises()), "combinational") };
            groups.push(Timed {
                output,
                pair,
                when: String::new(),
                condition: String::new(),
                sense: sense_text,
                timing_type,
                rise: edge(up)?,
                fall: edge(down)?,
                power: Some([energy(up)?, energy(down)?]),
            });
        }
    }
    Ok(groups)
}

/// One constraint table in ns, rows by the enable's slew and columns by
/// the data's, each the greatest of the searches' figures over the loads
/// that `latch::loads_at` gives, up to the outputs' max_capacitance.
pub fn constraint_table(library: &Library, latch: &Latch, results: &Results, kind: Kind, rises: bool) -> Result<Vec<Vec<f64>>, String> {
    let slews = library.slews_ns.len();
    (0..slews)
        .map(|g| (0..slews).map(|d| latch::worst(library, latch, &results.constraints, kind, rises, g, Some(d)).map(|v| v * 1e9)).collect())
        .collect()
}

/// The least pulse width of the enable in ns at each of its slews: the
/// greater of the widths that store either level, each the greatest over
/// the loads as in `constraint_table`.
pub fn pulse_widths(library: &Library, latch: &Latch, results: &Results) -> Result<Vec<f64>, String> {
    (0..library.slews_ns.len())
        .map(|g| {
            let mut both = Vec::new();
            for rises in [true, false] {
                both.push(latch::worst(library, latch, &results.constraints, Kind::Pulse, rises, g, None)? * 1e9);
            }
            greatest(&both).ok_or_else(|| "no pulse width".to_string())
        })
        .collect()
}

fn constraint(s: &mut String, group: &str, library: &Library, rows: &[Vec<f64>]) {
    let _ = writeln!(s, "        {group} (fscl_constraint) {{");
    let _ = writeln!(s, "          index_1 (\"{}\");", list(&library.slews_ns, 1.0));
    let _ = writeln!(s, "          index_2 (\"{}\");", list(&library.slews_ns, 1.0));
    let rows: Vec<String> = rows.iter().map(|row| format!("\"{}\"", list(row, 1.0))).collect();
    let _ = writeln!(s, "          values ({});", rows.join(", \\\n            "));
    let _ = writeln!(s, "        }}");
}

/// The pins of a latch: the data pair with its setup and hold against the
/// enable's closing edge (the complement's edges the other way round), the
/// enable with its least pulse width, and the outputs on the latch's state.
fn latch_pins(s: &mut String, library: &Library, cell: &Cell, latch: &Latch, r: &Results, swing: f64) -> Result<(), String> {
    let [q, q_n] = &latch.outputs;
    let _ = writeln!(s, "    latch (IQ, IQN) {{");
    let _ = writeln!(s, "      enable : \"{}\";\n      data_in : \"{}\";\n    }}", cell.pairs[latch.enable].0, cell.pairs[latch.data].0);
    let enable = &cell.pairs[latch.enable].0;
    let (d, d_n) = &cell.pairs[latch.data];
    for (pin, straight) in [(d, true), (d_n, false)] {
        let cap = input_capacitance(library, cell, r, latch.data, pin, swing)?;
        let _ = writeln!(s, "    pin ({pin}) {{\n      direction : input;\n      capacitance : {cap:.6};");
        for (kind, timing_type) in [(Kind::Setup, "setup_falling"), (Kind::Hold, "hold_falling")] {
            let _ = writeln!(s, "      timing () {{\n        related_pin : \"{enable}\";\n        timing_type : {timing_type};");
            constraint(s, "rise_constraint", library, &constraint_table(library, latch, r, kind, straight)?);
            constraint(s, "fall_constraint", library, &constraint_table(library, latch, r, kind, !straight)?);
            let _ = writeln!(s, "      }}");
        }
        let _ = writeln!(s, "    }}");
    }
    let (g, g_n) = &cell.pairs[latch.enable];
    let cap = input_capacitance(library, cell, r, latch.enable, g, swing)?;
    let _ = writeln!(s, "    pin ({g}) {{\n      direction : input;\n      clock : true;\n      capacitance : {cap:.6};");
    let _ = writeln!(s, "      timing () {{\n        related_pin : \"{g}\";\n        timing_type : min_pulse_width;");
    let _ = writeln!(s, "        rise_constraint (fscl_width) {{");
    let _ = writeln!(s, "          index_1 (\"{}\");", list(&library.slews_ns, 1.0));
    let _ = writeln!(s, "          values (\"{}\");\n        }}\n      }}\n    }}", list(&pulse_widths(library, latch, r)?, 1.0));
    let cap = input_capacitance(library, cell, r, latch.enable, g_n, swing)?;
    let _ = writeln!(s, "    pin ({g_n}) {{\n      direction : input;\n      capacitance : {cap:.6};\n    }}");
    for bias in ["VBN", "VBP"] {
        let _ = writeln!(s, "    pin ({bias}) {{\n      direction : input;\n    }}");
    }
    let groups = latch_timed(library, cell, latch, r)?;
    for (o, (pin, function)) in [(q, "IQ"), (q_n, "IQN")].into_iter().enumerate() {
        output_pin(s, library, cell, pin, function, &groups, o);
    }
    Ok(())
}

/// The Verilog model of a cell, with specify delays from the middle point
/// of its tables in `reference` (the typical corner's results).
pub fn verilog(library: &Library, cell: &Cell, reference: &Results, generator_line: &str) -> Result<String, String> {
    if let Some(l) = &cell.latch {
        return latch_verilog(library, cell, l, reference, generator_line);
    }
    let mut s = String::new();
    let _ = writeln!(s, "// {generator_line}");
    let _ = writeln!(s, "`timescale 1ns/1ps");
    let mut inputs: Vec<String> = Vec::new();
    for (p, n) in &cell.pairs {
        inputs.push(p.clone());
        inputs.push(n.clone());
    }
    let mut outputs: Vec<String> = cell.outputs.iter().map(|o| o.pin.clone()).collect();
    for (pin, direction) in &cell.analog {
        if direction == "input" {
            inputs.push(pin.clone());
        } else {
            outputs.push(pin.clone());
        }
    }
    let ports: Vec<String> = inputs.iter().chain(outputs.iter()).cloned().collect();
    let _ = writeln!(s, "module {} ({});", cell.name, ports.join(", "));
    if !inputs.is_empty() {
        let _ = writeln!(s, "  input {};", inputs.join(", "));
    }
    if !outputs.is_empty() {
        let _ = writeln!(s, "  output {};", outputs.join(", "));
    }
    for out in &cell.outputs {
        let _ = writeln!(s, "  assign {} = {};", out.pin, out.function);
    }
    if cell.has_logic() {
        let (i, j) = (library.slews_ns.len() / 2, library.loads_pf.len() / 2);
        let _ = writeln!(s, "  specify");
        for g in timed(library, cell, reference)? {
            let path = format!("({} => {})", cell.pairs[g.pair].0, cell.outputs[g.output].pin);
            let (rise, fall) = (g.rise.delay[i][j], g.fall.delay[i][j]);
            let head = match (cell.pairs.len(), g.condition.is_empty()) {
                (1, _) => String::new(),
                (_, true) => "ifnone ".to_string(),
                (_, false) => format!("if ({}) ", g.condition),
            };
            let _ = writeln!(s, "    {head}{path} = ({rise:.4}, {fall:.4});");
        }
        let _ = writeln!(s, "  endspecify");
    }
    let _ = writeln!(s, "endmodule");
    Ok(s)
}

/// The Verilog model of a latch: its state follows the data while the
/// enable is high. The specify block holds the delays, setup, hold and
/// pulse width of the middle point of its tables in `reference`.
fn latch_verilog(library: &Library, cell: &Cell, latch: &Latch, reference: &Results, generator_line: &str) -> Result<String, String> {
    let mut s = String::new();
    let (d, d_n) = &cell.pairs[latch.data];
    let (g, g_n) = &cell.pairs[latch.enable];
    let [q, q_n] = &latch.outputs;
    let _ = writeln!(s, "// {generator_line}");
    let _ = writeln!(s, "`timescale 1ns/1ps");
    let _ = writeln!(s, "module {} ({d}, {d_n}, {g}, {g_n}, {q}, {q_n});", cell.name);
    let _ = writeln!(s, "  input {d}, {d_n}, {g}, {g_n};\n  output {q}, {q_n};");
    let _ = writeln!(s, "  reg state;");
    let _ = writeln!(s, "  always @({g} or {d})\n    if ({g})\n      state = {d};");
    let _ = writeln!(s, "  assign {q} = state;\n  assign {q_n} = !state;");
    let (i, j) = (library.slews_ns.len() / 2, library.loads_pf.len() / 2);
    let _ = writeln!(s, "  specify");
    for t in latch_timed(library, cell, latch, reference)? {
        let out = &latch.outputs[t.output];
        let (rise, fall) = (t.rise.delay[i][j], t.fall.delay[i][j]);
        let path = if t.pair == latch.enable {
            format!("(posedge {g} => ({out} {}: {d}))", if t.output == 0 { "+" } else { "-" })
        } else {
            format!("({d} => {out})")
        };
        let _ = writeln!(s, "    {path} = ({rise:.4}, {fall:.4});");
    }
    let k = library.slews_ns.len() / 2;
    for (rises, edge) in [(true, "posedge"), (false, "negedge")] {
        let setup = constraint_table(library, latch, reference, Kind::Setup, rises)?[k][k];
        let hold = constraint_table(library, latch, reference, Kind::Hold, rises)?[k][k];
        let _ = writeln!(s, "    $setuphold(negedge {g}, {edge} {d}, {setup:.4}, {hold:.4});");
    }
    let _ = writeln!(s, "    $width(posedge {g}, {:.4});", pulse_widths(library, latch, reference)?[k]);
    let _ = writeln!(s, "  endspecify");
    let _ = writeln!(s, "endmodule");
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn edge(delays: [f64; 2], slews: [f64; 2]) -> Edge {
        Edge { delay: vec![delays.to_vec()], slew: vec![slews.to_vec()] }
    }

    #[test]
    fn the_slowest_side_state_in_both_orders() {
        // the first state is slower at the first point, the second at the second
        let first = edge([0.52, 0.40], [0.90, 0.70]);
        let second = edge([0.47, 0.45], [0.80, 0.95]);
        for states in [[first.clone(), second.clone()], [second, first]] {
            assert_eq!(slowest(&states).unwrap(), edge([0.52, 0.45], [0.90, 0.95]));
        }
        assert!(slowest(&[]).is_err());
    }

    /// Results of a 2 by 2 grid in which step k of the walk takes k / 10 ns.
    fn walked(cell: &Cell) -> (Library, Results) {
        let library = Library {
            bias_cell: "fscl_bias_1".into(),
            iref_ua: 15.0,
            slews_ns: vec![0.1, 0.3],
            loads_pf: vec![0.001, 0.004],
            cells: Vec::new(),
        };
        let mut point = BTreeMap::new();
        for name in crate::deck::arc_results(cell) {
            let step: f64 = name.trim_start_matches(char::is_alphabetic).split('_').next().unwrap().parse().unwrap_or(0.0);
            point.insert(name, step * 1e-10);
        }
        let statics = (0..arcs::states(cell)).map(|state| (format!("power{state}"), 1e-4)).collect();
        (library, Results { statics, arcs: vec![point; 4], constraints: BTreeMap::new() })
    }

    #[test]
    fn xor2_has_an_arc_for_each_side_state_and_the_slowest() {
        let xor2 = arcs::tests::cell(&["A", "B"], "A ^ B");
        let (library, results) = walked(&xor2);
        let groups = timed(&library, &xor2, &results).unwrap();
        let of_a: Vec<(&str, &str)> = groups.iter().filter(|g| g.output == 0 && g.pair == 0).map(|g| (g.when.as_str(), g.sense)).collect();
        assert_eq!(of_a, vec![("!B", "positive_unate"), ("B", "negative_unate"), ("", "non_unate")]);
        let [low, high, slow] = [&groups[0], &groups[1], &groups[2]];
        assert_eq!(slow.rise.delay[0][0], low.rise.delay[0][0].max(high.rise.delay[0][0]));
        assert_eq!(slow.fall.delay[1][1], low.fall.delay[1][1].max(high.fall.delay[1][1]));
        assert!(slow.power.is_none());

        let text = liberty(&library, &Corner::example(), &[Entry { cell: &xor2, area_um2: 1.0, results: results.clone() }], "test").unwrap();
        assert!(text.contains("function : \"A ^ B\";"));
        assert!(text.contains("when : \"!B\";\n        sdf_cond : \"(B == 1'b0)\";\n        timing_sense : positive_unate;"));
        assert!(text.contains("when : \"A & !A_N & B & !B_N\";"));
        assert!(crate::lookup::Liberty::read(&text).is_ok());
        let model = verilog(&library, &xor2, &results, "test").unwrap();
        assert!(model.contains("assign Y_N = !(A ^ B);"));
        assert!(model.contains("    if (B == 1'b0) (A => Y) = ("));
        assert!(model.contains("    ifnone (A => Y) = ("));
    }

    /// The project's latch with results on a grid of 2 slews by 3 loads,
    /// with the last load its max_capacitance: each figure of step k is
    /// k / 10 ns, and each constraint a value of its own, its setup and
    /// pulse widths greatest at the last load and its hold at the first.
    fn latched(pulse: [f64; 2]) -> (Library, Cell, Results) {
        let project = Library::parse(
            &std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/library.toml")).unwrap(),
        )
        .unwrap();
        let mut cell = project.cells.iter().find(|c| c.name == "fscl_dlat_1").unwrap().clone();
        cell.latch.as_mut().unwrap().max_load = 2;
        let library = Library { slews_ns: vec![0.1, 0.7], loads_pf: vec![0.001, 0.012, 0.05], cells: Vec::new(), ..project };
        let mut point = BTreeMap::new();
        for name in crate::deck::arc_results(&cell) {
            let step: f64 = name.trim_start_matches(char::is_alphabetic).split('_').next().unwrap().parse().unwrap_or(0.0);
            point.insert(name, step * 1e-10);
        }
        let statics = (0..latch::HELD.len()).map(|k| (format!("power{k}"), 2.76e-4 + k as f64 * 1e-8)).collect();
        let mut constraints = BTreeMap::new();
        for (index, search) in latch::sessions(&library, cell.latch.as_ref().unwrap()).into_iter().flatten().enumerate() {
            let (last, first) = (search.load == 2, search.load == 0);
            let value = match search.kind {
                Kind::Pulse => pulse[usize::from(!search.rises)] + search.g as f64 * 0.1e-9 + if last { 0.3e-9 } else { 0.0 },
                Kind::Setup => -0.3e-9 + index as f64 * 1e-12 + if last { 0.5e-9 } else { 0.0 },
                Kind::Hold => 0.4e-9 + index as f64 * 1e-12 + if first { 0.2e-9 } else { 0.0 },
            };
            constraints.insert(search.name(), value);
        }
        (library, cell, Results { statics, arcs: vec![point; 6], constraints })
    }

    #[test]
    fn the_latch_has_its_group_arcs_and_constraints() {
        let (library, cell, results) = latched([1.1e-9, 1.0e-9]);
        let text = liberty(&library, &Corner::example(), &[Entry { cell: &cell, area_um2: 1.0, results: results.clone() }], "test").unwrap();
        assert!(text.contains("latch (IQ, IQN) {\n      enable : \"G\";\n      data_in : \"D\";"));
        assert!(text.contains("function : \"IQ\";") && text.contains("function : \"IQN\";"));
        assert!(text.contains("related_pin : \"D\";\n        timing_sense : positive_unate;\n        timing_type : combinational;"));
        assert!(text.contains("related_pin : \"D\";\n        timing_sense : negative_unate;\n        timing_type : combinational;"));
        assert_eq!(text.matches("related_pin : \"G\";\n        timing_type : rising_edge;").count(), 2);
        assert!(text.contains("when : \"!D & D_N & !G & G_N & Q & !Q_N\";"));
        let lib = crate::lookup::Liberty::read(&text).unwrap();
        let dlat = lib.cell("fscl_dlat_1").unwrap();
        let pin = |name: &str| dlat.group("pin", name).unwrap().clone();
        let table = |pin_name: &str, kind: &str, group: &str| -> Vec<String> {
            let p = pin(pin_name);
            let timing = p.groups("timing").find(|t| t.attribute("timing_type") == Some(kind)).unwrap();
            let values = timing.groups(group).next().unwrap();
            values.complex.iter().find(|(n, _)| n == "values").unwrap().1.clone()
        };
        // the complement's rising edge is the data's falling one
        assert_eq!(table("D_N", "setup_falling", "rise_constraint"), table("D", "setup_falling", "fall_constraint"));
        assert_eq!(table("D_N", "hold_falling", "fall_constraint"), table("D", "hold_falling", "rise_constraint"));
        assert_ne!(table("D", "setup_falling", "rise_constraint"), table("D", "setup_falling", "fall_constraint"));
        // rows by the enable's slew, columns by the data's, the setup from
        // the last load and the hold from the first
        let latch = cell.latch.as_ref().unwrap();
        let setup = constraint_table(&library, latch, &results, Kind::Setup, true).unwrap();
        let hold = constraint_table(&library, latch, &results, Kind::Hold, true).unwrap();
        let name = |kind, g, d, load| latch::Search { kind, rises: true, g, d: Some(d), load }.name();
        assert_eq!(setup[1][0], results.constraints[&name(Kind::Setup, 1, 0, 2)] * 1e9);
        assert_eq!(setup[0][1], results.constraints[&name(Kind::Setup, 0, 1, 2)] * 1e9);
        assert_eq!(hold[0][1], results.constraints[&name(Kind::Hold, 0, 1, 0)] * 1e9);
        assert!(setup[1][1] > results.constraints[&name(Kind::Setup, 1, 1, 1)] * 1e9);
        assert!(text.contains("timing_type : min_pulse_width;\n        rise_constraint (fscl_width) {"));
        // each output may carry the latch's largest load, and no input says so
        assert_eq!(text.matches("      max_capacitance : 0.050000;\n").count(), 2);
        for name in ["Q", "Q_N"] {
            assert_eq!(pin(name).attribute("max_capacitance"), Some("0.050000"), "{name}");
        }
        assert_eq!(pin("D").attribute("max_capacitance"), None);
    }

    #[test]
    fn the_pulse_width_is_the_greater_level_in_both_orders() {
        for pulse in [[1.1e-9, 1.0e-9], [1.0e-9, 1.1e-9]] {
            let (library, cell, results) = latched(pulse);
            let widths = pulse_widths(&library, cell.latch.as_ref().unwrap(), &results).unwrap();
            // the last load adds 0.3 ns in the helper
            assert!((widths[0] - 1.4).abs() < 1e-9 && (widths[1] - 1.5).abs() < 1e-9, "{widths:?}");
        }
    }

    #[test]
    fn a_missing_constraint_fails() {
        let (library, cell, mut results) = latched([1.1e-9, 1.0e-9]);
        results.constraints.remove("hold_fall_1_0_l2");
        let e = liberty(&library, &Corner::example(), &[Entry { cell: &cell, area_um2: 1.0, results: results.clone() }], "test").unwrap_err();
        assert!(e.contains("no hold_fall_1_0_l2"), "{e}");
        results.constraints.remove("pulse_rise_1_l1");
        assert!(pulse_widths(&library, cell.latch.as_ref().unwrap(), &results).unwrap_err().contains("no pulse_rise_1_l1"));
        let (library, cell, mut results) = latched([1.1e-9, 1.0e-9]);
        results.statics.remove("power5");
        assert!(liberty(&library, &Corner::example(), &[Entry { cell: &cell, area_um2: 1.0, results }], "test").unwrap_err().contains("no power5"));
    }

    #[test]
    fn the_latch_model_stores_and_checks_its_constraints() {
        let (library, cell, results) = latched([1.1e-9, 1.0e-9]);
        let model = verilog(&library, &cell, &results, "test").unwrap();
        assert!(model.contains("  always @(G or D)\n    if (G)\n      state = D;"));
        assert!(model.contains("assign Q = state;") && model.contains("assign Q_N = !state;"));
        // the middle of a 2 by 2 grid is its second point
        let (i, j) = (1, 1);
        let groups = latch_timed(&library, &cell, cell.latch.as_ref().unwrap(), &results).unwrap();
        let g_q = groups.iter().find(|g| g.output == 0 && g.timing_type == "rising_edge").unwrap();
        assert!(model.contains(&format!("(posedge G => (Q +: D)) = ({:.4}, {:.4});", g_q.rise.delay[i][j], g_q.fall.delay[i][j])));
        assert!(model.contains("(posedge G => (Q_N -: D)) = ("));
        let latch = cell.latch.as_ref().unwrap();
        let setup = constraint_table(&library, latch, &results, Kind::Setup, false).unwrap()[1][1];
        let hold = constraint_table(&library, latch, &results, Kind::Hold, false).unwrap()[1][1];
        assert!(model.contains(&format!("$setuphold(negedge G, negedge D, {setup:.4}, {hold:.4});")), "{model}");
        assert!(model.contains("$width(posedge G, 1.5000);"), "{model}");
    }

    #[test]
    fn a_missing_measure_fails() {
        let maj3 = arcs::tests::cell(&["A", "B", "C"], "(A & B) | (C & (A ^ B))");
        let names = crate::deck::arc_results(&maj3);
        let out: String = names.iter().map(|n| format!("result {n} 1e-10\n")).collect::<String>() + "fsclchar end\n";
        assert!(crate::measure::parse(&out, &names).is_ok());
        let lost = out.replace("result delay7_Y 1e-10\n", "");
        assert!(crate::measure::parse(&lost, &names).unwrap_err().contains("no figure delay7_Y"));
    }

    #[test]
    fn greatest_in_both_orders() {
        assert_eq!(greatest(&[3.1e-15, 3.0e-15]), Some(3.1e-15));
        assert_eq!(greatest(&[3.0e-15, 3.1e-15]), Some(3.1e-15));
        assert_eq!(greatest(&[1.0, 5.0, 2.0]), Some(5.0));
        assert_eq!(greatest(&[]), None);
    }

    fn point(c1: f64, c2: f64) -> BTreeMap<String, f64> {
        let mut point = BTreeMap::new();
        point.insert("charge1_A".to_string(), c1);
        point.insert("charge2_A".to_string(), c2);
        point
    }

    fn results(points: &[(f64, f64)]) -> Results {
        Results { statics: BTreeMap::new(), arcs: points.iter().map(|&(a, b)| point(a, b)).collect(), constraints: BTreeMap::new() }
    }

    #[test]
    fn pin_capacitance_takes_the_greater_edge_in_both_orders() {
        // 1.4 fC on one edge and -1.2 fC on the other over 0.45 V
        let a = pin_capacitance(&results(&[(-1.4e-15, 1.2e-15)]), "A", &[1, 2], 0.45, 1).unwrap();
        let b = pin_capacitance(&results(&[(1.2e-15, -1.4e-15)]), "A", &[1, 2], 0.45, 1).unwrap();
        assert!((a - 1.4e-15 / 0.45 * 1e12).abs() < 1e-9, "{a}");
        assert_eq!(a, b);
        assert!(pin_capacitance(&results(&[(1.0, 1.0)]), "B", &[1, 2], 0.45, 1).unwrap_err().contains("no charge1_B"));
    }

    #[test]
    fn pin_capacitance_takes_the_greatest_point_in_both_orders() {
        // the smallest load gives 1.38 fC and the largest 1.39 fC
        let small = (-1.38e-15, 1.36e-15);
        let large = (-1.37e-15, 1.39e-15);
        for order in [[small, large, small], [large, small, small], [small, small, large]] {
            let c = pin_capacitance(&results(&order), "A", &[1, 2], 0.447, 3).unwrap();
            assert!((c - 1.39e-15 / 0.447 * 1e12).abs() < 1e-9, "{c}");
        }
    }

    #[test]
    fn pin_capacitance_needs_every_point_and_a_swing() {
        let r = results(&[(-1.38e-15, 1.36e-15), (-1.37e-15, 1.39e-15)]);
        assert!(pin_capacitance(&r, "A", &[1, 2], 0.447, 3).unwrap_err().contains("2 table points of 3"));
        assert!(pin_capacitance(&r, "A", &[1, 2], 0.447, 1).is_err());
        let mut gap = r.clone();
        gap.arcs[1].remove("charge2_A");
        assert!(pin_capacitance(&gap, "A", &[1, 2], 0.447, 2).unwrap_err().contains("no charge2_A at table point 1"));
        for swing in [0.0, -0.447, f64::NAN] {
            assert!(pin_capacitance(&r, "A", &[1, 2], swing, 2).unwrap_err().contains("swing"), "{swing}");
        }
    }

    #[test]
    fn the_header_says_both_outputs_carry_one_load() {
        let library = crate::library::Library::parse(
            &std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/library.toml")).unwrap(),
        )
        .unwrap();
        let text = liberty(&library, &Corner::example(), &[], "Generated by a test").unwrap();
        assert!(text.starts_with("/* Generated by a test */\n/* Both outputs of a cell carry the same load in every table."), "{text}");
        assert!(crate::lookup::Liberty::read(&text).is_ok());
    }

    /// The project's converter and buffer with walked results, the
    /// converter's two states drawing `parts` (VDD, VDDL) in W.
    fn converted(parts: [(f64, f64); 2]) -> (Library, Cell, Results, Cell, Results) {
        let project = Library::parse(
            &std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../cells/library.toml")).unwrap(),
        )
        .unwrap();
        let find = |name: &str| project.cells.iter().find(|c| c.name == name).unwrap().clone();
        let (f2c, buf) = (find("fscl_f2c_1"), find("fscl_buf_1"));
        let (library, mut results) = walked(&f2c);
        for (state, (vdd, vddl)) in parts.iter().enumerate() {
            results.statics.insert(format!("power{state}_VDD"), *vdd);
            results.statics.insert(format!("power{state}_VDDL"), *vddl);
            results.statics.insert(format!("power{state}"), vdd + vddl);
        }
        let (_, buf_results) = walked(&buf);
        (library, f2c, results, buf, buf_results)
    }

    #[test]
    fn the_converter_has_its_second_supply_in_the_liberty() {
        let (library, f2c, results, buf, buf_results) = converted([(52.5e-6, 22.0e-6), (52.5e-6, 18.3e-6)]);
        let entries = [
            Entry { cell: &buf, area_um2: 1.0, results: buf_results.clone() },
            Entry { cell: &f2c, area_um2: 410.0, results: results.clone() },
        ];
        let text = liberty(&library, &Corner::example(), &entries, "test").unwrap();
        assert!(text.contains("  voltage_map (VSS, 0);\n  voltage_map (VDDL, 1.2);\n"));
        assert!(text.contains("/* A cell with a second supply gives its leakage in each state once for each supply pin"));
        assert!(text.contains("    pg_pin (VDDL) {\n      pg_type : primary_power;\n      voltage_name : VDDL;\n    }"));
        assert!(text.contains("    pin (Y) {\n      direction : output;\n      related_power_pin : VDDL;\n      related_ground_pin : VSS;\n      function : \"A\";"));
        assert!(text.contains("    pin (A_N) {\n      direction : input;\n      related_power_pin : VDD;\n      related_ground_pin : VSS;\n      capacitance : "));
        assert!(text.contains("      when : \"A & !A_N\";\n      related_pg_pin : VDDL;\n      value : 18300.000;\n"));
        assert!(text.contains("      when : \"!A & A_N\";\n      related_pg_pin : VDD;\n      value : 52500.000;\n"));
        assert_eq!(text.matches("related_pg_pin :").count(), 4);
        // the buffer names no supply pins
        let buffer = &text[text.find("cell (fscl_buf_1)").unwrap()..text.find("cell (fscl_f2c_1)").unwrap()];
        assert!(!buffer.contains("related_power_pin") && !buffer.contains("related_pg_pin") && !buffer.contains("VDDL"));
        let lib = crate::lookup::Liberty::read(&text).unwrap();
        assert_eq!(lib.timing("fscl_f2c_1", "Y", "A", "cell_rise").unwrap().1, "positive_unate");
        assert!(lib.timing("fscl_f2c_1", "Y", "A_N", "cell_rise").is_err());
        let model = verilog(&library, &f2c, &results, "test").unwrap();
        assert!(model.contains("module fscl_f2c_1 (A, A_N, Y);\n  input A, A_N;\n  output Y;\n  assign Y = A;\n  specify\n    (A => Y) = ("));
        // the slow corner's VDDL
        let slow = Corner { name: "slow".into(), vdd: 3.0, vh: 2.670, vl: 2.170, ..Corner::example() };
        assert!(liberty(&library, &slow, &entries, "test").unwrap().contains("  voltage_map (VDDL, 1.08);\n"));
    }

    #[test]
    fn the_leakage_is_the_greatest_sum_of_the_supplies_in_both_orders() {
        // the first state draws more from VDD, the second more in all
        for parts in [[(10e-6, 5e-6), (9e-6, 7e-6)], [(9e-6, 7e-6), (10e-6, 5e-6)]] {
            let (library, f2c, results, _, _) = converted(parts);
            let text = liberty(&library, &Corner::example(), &[Entry { cell: &f2c, area_um2: 1.0, results }], "test").unwrap();
            assert_eq!(crate::views::leakage(&text, "fscl_f2c_1").unwrap(), 16000.0, "{parts:?}");
        }
    }

    #[test]
    fn garbled_supply_leakage_fails() {
        let (_, f2c, results, _, _) = converted([(52.5e-6, 22.0e-6), (52.5e-6, 18.3e-6)]);
        let parts = leakage_by_supply(&f2c, &results).unwrap();
        assert_eq!(parts[1], ("A & !A_N".to_string(), vec![("VDD".to_string(), 52500.0), ("VDDL".to_string(), 18300.0)]));
        let mut lost = results.clone();
        lost.statics.remove("power1_VDDL");
        assert!(leakage_by_supply(&f2c, &lost).unwrap_err().contains("no power1_VDDL"));
        // a total just past the printed digits of its parts
        let mut off = results.clone();
        off.statics.insert("power0".into(), (52.5e-6 + 22.0e-6) * (1.0 + 3e-5));
        assert!(leakage_by_supply(&f2c, &off).unwrap_err().contains("adds up to"));
        off.statics.insert("power0".into(), (52.5e-6 + 22.0e-6) * (1.0 + 1e-5));
        assert!(leakage_by_supply(&f2c, &off).is_ok());
    }

    #[test]
    fn one_supply_takes_one_value_at_a_corner() {
        let (library, f2c, results, _, _) = converted([(52.5e-6, 22.0e-6), (52.5e-6, 18.3e-6)]);
        let mut other = f2c.clone();
        other.name = "fscl_f2c_2".into();
        fn entries<'a>(first: &'a Cell, second: &'a Cell, results: &Results) -> Vec<Entry<'a>> {
            [first, second].into_iter().map(|cell| Entry { cell, area_um2: 1.0, results: results.clone() }).collect()
        }
        assert_eq!(supply_map(&Corner::example(), &entries(&f2c, &other, &results)).unwrap(), vec![("VDDL".to_string(), 1.2)]);
        other.supplies[0].volts = 1.25;
        let e = supply_map(&Corner::example(), &entries(&f2c, &other, &results)).unwrap_err();
        assert!(e.contains("fscl_f2c_2: VDDL is 1.25 V at typ, where another cell has it at 1.2 V"), "{e}");
        assert!(liberty(&library, &Corner::example(), &entries(&f2c, &other, &results), "test").is_err());
    }
}
