//! SMT-LIB2 encoding of a cell's layout, in two problems. Integer variables
//! count the kit's 5 nm grid.
//!
//! The placement problem orders and mirrors the device units of each row,
//! shares diffusion where the facing nets agree and minimises the width
//! (`w`, in sites). Its variables are `u_U` (left gate edge of unit U) and
//! `m_U` (unit U mirrored, so that its drain columns take the even places).
//!
//! The routing problem keeps that order, mirroring and width, lets the units
//! slide, and chooses a Metal2 track `t_N` for every joined net with its
//! extent `lo_N`/`hi_N`, and `c_O` for each rail-anchored strip O that also
//! joins its net's track. It holds Metal1 apart between the rows' objects
//! and Metal2 apart between tracks.

use std::fmt::Write;

use fsclcore::template::Template;
use fsclcore::GRID_NM;

use crate::problem::{Object, Problem, Row, Terminal, Unit, VBN, VBP};

pub fn g(nm: i64) -> i64 {
    assert!(nm % GRID_NM == 0, "{nm} nm is off the grid");
    nm / GRID_NM
}

/// A solved placement: width in sites, each unit's left gate edge in nm and
/// mirroring, and the units of each row from left to right with whether
/// each shares its diffusion with the next.
#[derive(Debug, Clone, PartialEq)]
pub struct Placement {
    pub width: i64,
    pub x: Vec<i64>,
    pub mirror: Vec<bool>,
    pub rows: Vec<Vec<(usize, bool)>>,
}

fn pitch(problem: &Problem, unit: &Unit) -> i64 {
    unit.l + 2 * problem.geometry.sd_half
}

/// Span from the unit's first gate edge to its last.
pub fn gate_span(problem: &Problem, unit: &Unit) -> i64 {
    unit.ng * unit.l + (unit.ng - 1) * 2 * problem.geometry.sd_half
}

/// Offset of a column of unit `unit` from its left gate edge, in nm.
fn column(problem: &Problem, unit: &Unit, j: i64) -> i64 {
    j * pitch(problem, unit) - problem.geometry.sd_half
}

/// The column of a finger's source or drain: sources take the even columns
/// of an unmirrored unit.
pub fn terminal_column(index: i64, terminal: Terminal, mirror: bool) -> i64 {
    let source_left = (index % 2 == 0) != mirror;
    match terminal {
        Terminal::Source if source_left => index,
        Terminal::Source => index + 1,
        Terminal::Drain if source_left => index + 1,
        Terminal::Drain => index,
        Terminal::Gate => unreachable!(),
    }
}

/// Offset of an object's centre from its unit's left gate edge, in nm.
pub fn object_offset(problem: &Problem, object: &Object, mirror: bool) -> i64 {
    let finger = &problem.fingers[object.finger];
    let unit = &problem.units[finger.unit];
    match object.terminal {
        Terminal::Gate => finger.index * pitch(problem, unit) + unit.l / 2,
        t => column(problem, unit, terminal_column(finger.index, t, mirror)),
    }
}

/// SMT expression of an object's centre, with the mirroring known or not.
fn object_x(problem: &Problem, object: &Object, mirror: Option<&[bool]>) -> String {
    let u = problem.fingers[object.finger].unit;
    match mirror {
        Some(m) => format!("(+ u_{u} {})", g(object_offset(problem, object, m[u]))),
        None if object.terminal == Terminal::Gate => {
            format!("(+ u_{u} {})", g(object_offset(problem, object, false)))
        }
        None => format!(
            "(ite m_{u} (+ u_{u} {}) (+ u_{u} {}))",
            g(object_offset(problem, object, true)),
            g(object_offset(problem, object, false))
        ),
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Anchor {
    Rail,
    Bias,
}

/// What an anchored diffusion strip reaches: its row's rail, or its row's
/// bias line through a via.
pub fn anchor(problem: &Problem, object: &Object) -> Option<Anchor> {
    if !object.anchored || object.terminal == Terminal::Gate {
        return None;
    }
    match problem.nets[object.net].as_str() {
        VBN | VBP => Some(Anchor::Bias),
        _ => Some(Anchor::Rail),
    }
}

/// Heights of an object before any track connection, in nm.
pub fn object_base(problem: &Problem, object: &Object, template: &Template, contact: (i64, i64)) -> (i64, i64) {
    let finger = &problem.fingers[object.finger];
    let half_pad = template.pad_height / 2;
    match (object.terminal, finger.row) {
        (Terminal::Gate, row) => {
            let centre = match (finger.bias_side, row) {
                (true, Row::N) => template.vbn,
                (true, Row::P) => template.vbp,
                (false, Row::N) => contact.0,
                (false, Row::P) => contact.1,
            };
            (centre - half_pad, centre + half_pad)
        }
        (_, Row::N) => {
            let lo = match anchor(problem, object) {
                Some(Anchor::Rail) => template.rail_band,
                Some(Anchor::Bias) => template.vbn - problem.geometry.via_pad_half_h,
                None => template.nmos.hi - finger.w,
            };
            (lo, template.nmos.hi)
        }
        (_, Row::P) => {
            let hi = match anchor(problem, object) {
                Some(Anchor::Rail) => template.height - template.rail_band,
                Some(Anchor::Bias) => template.vbp + problem.geometry.via_pad_half_h,
                None => template.pmos.lo + finger.w,
            };
            (template.pmos.lo, hi)
        }
    }
}

fn half_width(problem: &Problem, object: &Object) -> i64 {
    match object.terminal {
        Terminal::Gate => problem.geometry.pad_half,
        _ => problem.geometry.strip_half,
    }
}

/// Whether an object is joined to its net's track: always, never, or by
/// the variable c_O.
pub fn joins(problem: &Problem, index: usize) -> Option<String> {
    let object = &problem.objects[index];
    if !problem.tracked.contains(&object.net) || (object.anchored && object.terminal == Terminal::Gate) {
        return None;
    }
    if object.anchored {
        Some(format!("c_{index}"))
    } else {
        Some("true".to_string())
    }
}

/// Net of a unit's end column, as an SMT term of its mirroring.
fn end_net(unit: &Unit, index: usize, right: bool) -> String {
    let j_even = if right { unit.ng % 2 == 0 } else { true };
    let (plain, mirrored) = if j_even { (unit.source, unit.drain) } else { (unit.drain, unit.source) };
    format!("(ite m_{index} {mirrored} {plain})")
}

fn header(s: &mut String, what: &str, problem: &Problem, seed: u64) {
    let _ = writeln!(s, "; {what} of {}", problem.cell);
    let _ = writeln!(s, "(set-option :random-seed {seed})");
    let _ = writeln!(s, "(set-option :produce-models true)");
}

fn edges(s: &mut String, problem: &Problem, template: &Template, width: &str) {
    let site = g(template.site_width);
    for (u, unit) in problem.units.iter().enumerate() {
        let end = if unit.row == Row::N { template.nmos_end } else { template.pmos_end };
        let _ = writeln!(s, "; spacing of {} to the side edges", unit.device);
        let _ = writeln!(s, "(assert (>= u_{u} {}))", g(end + problem.geometry.sd_end));
        let _ = writeln!(
            s,
            "(assert (<= (+ u_{u} {}) (* {width} {site})))",
            g(gate_span(problem, unit) + problem.geometry.sd_end + end)
        );
    }
}

/// The placement problem. `blocked` lists placements whose routing failed.
pub fn placement(problem: &Problem, template: &Template, seed: u64, blocked: &[Placement]) -> String {
    let geo = &problem.geometry;
    let mut s = String::new();
    header(&mut s, "placement", problem, seed);
    let _ = writeln!(s, "(declare-const w Int)");
    for u in 0..problem.units.len() {
        let _ = writeln!(s, "(declare-const u_{u} Int)");
        let _ = writeln!(s, "(declare-const m_{u} Bool)");
    }
    edges(&mut s, problem, template, "w");

    // diffusion sharing, or Act.b between neighbours of a row
    for a in 0..problem.units.len() {
        for b in a + 1..problem.units.len() {
            let (ua, ub) = (&problem.units[a], &problem.units[b]);
            if ua.row != ub.row {
                continue;
            }
            let mut options = Vec::new();
            for (l, r, ul, ur) in [(a, b, ua, ub), (b, a, ub, ua)] {
                if ul.w == ur.w {
                    options.push(format!(
                        "(and (= {} {}) (= (- u_{r} u_{l}) {}))",
                        end_net(ul, l, true),
                        end_net(ur, r, false),
                        g(gate_span(problem, ul) + 2 * geo.sd_half)
                    ));
                }
                options.push(format!("(>= (- u_{r} u_{l}) {})", g(gate_span(problem, ul) + geo.unshared)));
            }
            let _ = writeln!(s, "(assert (or {}))", options.join(" "));
        }
    }

    for placed in blocked {
        let mut same = Vec::new();
        for row in &placed.rows {
            for pair in row.windows(2) {
                same.push(format!("(< u_{} u_{})", pair[0].0, pair[1].0));
            }
        }
        for (u, m) in placed.mirror.iter().enumerate() {
            same.push(if *m { format!("m_{u}") } else { format!("(not m_{u})") });
        }
        let _ = writeln!(s, "(assert (not (and {})))", same.join(" "));
    }

    let _ = writeln!(s, "(minimize w)");
    let _ = writeln!(s, "(check-sat)");
    let _ = writeln!(s, "(get-model)");
    s
}

/// The routing problem for a placement at a given width in sites.
pub fn routing(
    problem: &Problem,
    template: &Template,
    contact: (i64, i64),
    seed: u64,
    placed: &Placement,
    width: i64,
) -> String {
    let geo = &problem.geometry;
    let site = g(template.site_width);
    let mirror = Some(placed.mirror.as_slice());
    let mut s = String::new();
    header(&mut s, "routing", problem, seed);
    for u in 0..problem.units.len() {
        let _ = writeln!(s, "(declare-const u_{u} Int)");
    }
    edges(&mut s, problem, template, &width.to_string());
    for row in &placed.rows {
        for pair in row.windows(2) {
            let ((a, shared), (b, _)) = (pair[0], pair[1]);
            let span = gate_span(problem, &problem.units[a]);
            if shared {
                let _ = writeln!(s, "(assert (= (- u_{b} u_{a}) {}))", g(span + 2 * geo.sd_half));
            } else {
                let _ = writeln!(s, "(assert (>= (- u_{b} u_{a}) {}))", g(span + geo.unshared));
            }
        }
    }

    // tracks
    for &net in &problem.tracked {
        let _ = writeln!(s, "(declare-const t_{net} Int)");
        let _ = writeln!(s, "(declare-const lo_{net} Int)");
        let _ = writeln!(s, "(declare-const hi_{net} Int)");
        let keep = if problem.outputs.contains(&net) { template.track_output_margin } else { 0 };
        let _ = writeln!(
            s,
            "(assert (and (>= t_{net} {keep}) (< t_{net} {})))",
            template.track_count - keep
        );
        let margin = g(geo.m2_space / 2 + GRID_NM);
        let _ = writeln!(s, "(assert (>= lo_{net} {margin}))");
        let _ = writeln!(s, "(assert (<= hi_{net} {}))", width * site - margin);
        let _ = writeln!(s, "(assert (>= (- hi_{net} lo_{net}) {}))", (geo.m2_min_len + GRID_NM - 1) / GRID_NM);
        let mut anchors = Vec::new();
        for (index, object) in problem.objects_of(net) {
            let Some(join) = joins(problem, index) else {
                continue;
            };
            if object.anchored {
                let _ = writeln!(s, "(declare-const c_{index} Bool)");
                anchors.push(join.clone());
            }
            let x = object_x(problem, object, mirror);
            let _ = writeln!(
                s,
                "(assert (=> {join} (and (<= lo_{net} (- {x} {e})) (>= hi_{net} (+ {x} {e})))))",
                e = g(geo.m2_end)
            );
        }
        if !anchors.is_empty() {
            let _ = writeln!(s, "(assert (or {}))", anchors.join(" "));
        }
    }
    for (i, &n) in problem.tracked.iter().enumerate() {
        for &m in &problem.tracked[i + 1..] {
            let _ = writeln!(
                s,
                "(assert (or (distinct t_{n} t_{m}) (>= lo_{m} (+ hi_{n} {sp})) (>= lo_{n} (+ hi_{m} {sp}))))",
                sp = g(geo.m2_space)
            );
        }
    }

    // heights of every Metal1 object, with its riser to the track
    for (index, object) in problem.objects.iter().enumerate() {
        let (lo, hi) = object_base(problem, object, template, contact);
        let (lo, hi) = (g(lo), g(hi));
        match joins(problem, index) {
            None => {
                let _ = writeln!(s, "(define-fun ylo_{index} () Int {lo})");
                let _ = writeln!(s, "(define-fun yhi_{index} () Int {hi})");
            }
            Some(join) => {
                let net = object.net;
                let y = format!("(+ {} (* {} t_{net}))", g(template.track_first), g(template.track_pitch));
                let v = g(geo.via_pad_half_h);
                let _ = writeln!(
                    s,
                    "(define-fun ylo_{index} () Int (ite (and {join} (< (- {y} {v}) {lo})) (- {y} {v}) {lo}))"
                );
                let _ = writeln!(
                    s,
                    "(define-fun yhi_{index} () Int (ite (and {join} (> (+ {y} {v}) {hi})) (+ {y} {v}) {hi}))"
                );
            }
        }
    }

    // Metal1 spacing between the rows' objects; two objects that never
    // leave their own rows cannot meet
    for (i, a) in problem.objects.iter().enumerate() {
        for (j, b) in problem.objects.iter().enumerate() {
            let (ra, rb) = (problem.fingers[a.finger].row, problem.fingers[b.finger].row);
            if ra != Row::N || rb != Row::P || (joins(problem, i).is_none() && joins(problem, j).is_none()) {
                continue;
            }
            let sep = g(half_width(problem, a) + half_width(problem, b) + geo.m1_space);
            let sp = g(geo.m1_space);
            let (xa, xb) = (object_x(problem, a, mirror), object_x(problem, b, mirror));
            let same = if a.net == b.net { format!("(= {xa} {xb}) ") } else { String::new() };
            let _ = writeln!(
                s,
                "(assert (or {same}(>= (- {xa} {xb}) {sep}) (>= (- {xb} {xa}) {sep}) (>= ylo_{i} (+ yhi_{j} {sp})) (>= ylo_{j} (+ yhi_{i} {sp}))))"
            );
        }
    }

    let _ = writeln!(s, "(check-sat)");
    let _ = writeln!(s, "(get-model)");
    s
}

/// Reads a placement from the placement problem's model.
pub fn read_placement(problem: &Problem, model: &crate::solve::Model) -> fsclcore::Result<Placement> {
    let width = model.int("w")?;
    let mut x = Vec::new();
    let mut mirror = Vec::new();
    for u in 0..problem.units.len() {
        x.push(model.int(&format!("u_{u}"))? * GRID_NM);
        mirror.push(model.bool(&format!("m_{u}"))?);
    }
    let mut rows = Vec::new();
    for row in [Row::N, Row::P] {
        let mut order: Vec<usize> = (0..problem.units.len()).filter(|&u| problem.units[u].row == row).collect();
        order.sort_by_key(|&u| x[u]);
        let shared: Vec<(usize, bool)> = order
            .iter()
            .enumerate()
            .map(|(i, &a)| {
                let next = order.get(i + 1);
                let touch = next.is_some_and(|&b| {
                    x[b] - x[a] == gate_span(problem, &problem.units[a]) + 2 * problem.geometry.sd_half
                });
                (a, touch)
            })
            .collect();
        rows.push(shared);
    }
    Ok(Placement { width, x, mirror, rows })
}
