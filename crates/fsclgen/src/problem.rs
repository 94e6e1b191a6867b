//! The placement problem of one cell: device fingers in an NMOS and a PMOS
//! row, the Metal1 objects they bring, and the nets that need a Metal2
//! track. Every length is in nm.

use fsclcore::cdl::{Kind, Subckt};
use fsclcore::rules::Rules;
use fsclcore::template::Template;
use fsclcore::{err, Result, GRID_NM};

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";
pub const VBN: &str = "VBN";
pub const VBP: &str = "VBP";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Row {
    N,
    P,
}

/// A device placed as one piece: its fingers side by side, sharing every
/// inner diffusion, sources and drains alternating.
#[derive(Debug, Clone)]
pub struct Unit {
    pub device: String,
    pub row: Row,
    pub w: i64,
    pub l: i64,
    pub ng: i64,
    pub source: usize,
    pub drain: usize,
}

#[derive(Debug, Clone)]
pub struct Finger {
    pub device: String,
    pub unit: usize,
    /// position within its unit, from the left when not mirrored
    pub index: i64,
    pub row: Row,
    pub w: i64,
    pub l: i64,
    pub source: usize,
    pub drain: usize,
    pub gate: usize,
    /// gate contacted under the row's bias line rather than in the channel
    pub bias_side: bool,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Terminal {
    Source,
    Drain,
    Gate,
}

/// A vertical piece of Metal1: a source or drain strip, or a gate pad.
#[derive(Debug, Clone)]
pub struct Object {
    pub finger: usize,
    pub terminal: Terminal,
    pub net: usize,
    /// touches its row's rail or bias line, so a track connection is
    /// optional (for a gate under the bias line, never made)
    pub anchored: bool,
}

/// Lengths derived from the rule values, in nm.
#[derive(Debug, Clone)]
pub struct Geometry {
    /// Activ from a gate edge to the end of an unshared diffusion
    pub sd_end: i64,
    /// gate edge to the centre of its contact column
    pub sd_half: i64,
    /// extra gate-to-gate distance of two unshared neighbours
    pub unshared: i64,
    pub strip_half: i64,
    /// half width of a plain Metal1 strip
    pub metal_half: i64,
    pub pad_half: i64,
    pub via_pad_half_h: i64,
    pub m1_space: i64,
    pub m2_space: i64,
    pub m2_end: i64,
    pub m2_min_len: i64,
}

impl Geometry {
    pub fn new(rules: &Rules, template: &Template) -> Geometry {
        let cont = rules.nm("Cnt.a");
        let via = rules.nm("V1.a");
        Geometry {
            sd_end: rules.nm("Cnt.c") + cont + rules.nm("Cnt.f"),
            sd_half: rules.nm("Cnt.f") + cont / 2,
            unshared: 2 * (rules.nm("Cnt.c") + cont + rules.nm("Cnt.f")) + rules.nm("Act.b"),
            strip_half: (cont / 2).max(via / 2 + rules.nm("V1.c")),
            metal_half: cont / 2,
            pad_half: template.pad_width / 2,
            via_pad_half_h: via / 2 + rules.nm("V1.c1"),
            m1_space: rules.nm("M1.b"),
            m2_space: rules.nm("M2.b"),
            m2_end: via / 2 + rules.nm("M2.c1"),
            m2_min_len: (rules.nm("M2.d") + template.track_width - 1) / template.track_width,
        }
    }
}

#[derive(Debug, Clone)]
pub struct Problem {
    pub cell: String,
    pub ports: Vec<String>,
    pub nets: Vec<String>,
    pub units: Vec<Unit>,
    pub fingers: Vec<Finger>,
    pub objects: Vec<Object>,
    /// nets joined by a Metal2 track
    pub tracked: Vec<usize>,
    /// ports driven by a diffusion other than a diode's on itself
    pub outputs: Vec<usize>,
    pub geometry: Geometry,
}

impl Problem {
    pub fn objects_of(&self, net: usize) -> impl Iterator<Item = (usize, &Object)> {
        self.objects.iter().enumerate().filter(move |(_, o)| o.net == net)
    }
}

pub fn build(cell: &Subckt, rules: &Rules, template: &Template) -> Result<Problem> {
    let name = &cell.name;
    for port in [VDD, VSS, VBN, VBP] {
        if !cell.ports.iter().any(|p| p == port) {
            return err(format!("{name}: a row cell needs the port {port}"));
        }
    }
    if cell.devices.is_empty() {
        return err(format!("{name}: no devices"));
    }

    let mut nets: Vec<String> = cell.ports.clone();
    let id = |net: &str, nets: &mut Vec<String>| -> usize {
        match nets.iter().position(|n| n == net) {
            Some(i) => i,
            None => {
                nets.push(net.to_string());
                nets.len() - 1
            }
        }
    };

    let row_height = |row: Row| if row == Row::N { template.nmos.len() } else { template.pmos.len() };
    let mut fingers = Vec::new();
    let mut units = Vec::new();
    for device in &cell.devices {
        let (row, bulk, bias, min_l) = match device.kind {
            Kind::NmosHv => (Row::N, VSS, VBN, rules.nm("Gat.a3")),
            Kind::PmosHv => (Row::P, VDD, VBP, rules.nm("Gat.a4")),
        };
        if device.bulk != bulk {
            return err(format!("{name}: {} has its bulk on {}, not {bulk}", device.name, device.bulk));
        }
        if device.l < min_l {
            return err(format!("{name}: {} is shorter than the kit's least hv length", device.name));
        }
        if device.l % (2 * GRID_NM) != 0 {
            return err(format!("{name}: {} has a length whose half is off the grid", device.name));
        }
        let w = device.w / device.ng;
        if w > row_height(row) {
            return err(format!(
                "{name}: {} has fingers of {w} nm, more than the row's {} nm; use more fingers",
                device.name,
                row_height(row)
            ));
        }
        if w < rules.nm("Cnt.a") + 2 * rules.nm("Cnt.c") {
            return err(format!("{name}: {} is too narrow for a contact", device.name));
        }
        let source = id(&device.source, &mut nets);
        let drain = id(&device.drain, &mut nets);
        let gate = id(&device.gate, &mut nets);
        if device.gate == VBN || device.gate == VBP {
            if device.gate != bias {
                return err(format!("{name}: {} has its gate on {}, which runs over the other row", device.name, device.gate));
            }
        }
        units.push(Unit {
            device: device.name.clone(),
            row,
            w,
            l: device.l,
            ng: device.ng,
            source,
            drain,
        });
        for index in 0..device.ng {
            fingers.push(Finger {
                device: device.name.clone(),
                unit: units.len() - 1,
                index,
                row,
                w,
                l: device.l,
                source,
                drain,
                gate,
                bias_side: device.gate == bias,
            });
        }
    }

    // a diffusion of a row's own rail or bias line reaches it straight up or
    // down, and so does a gate contacted under the bias line
    let mut objects = Vec::new();
    for (f, finger) in fingers.iter().enumerate() {
        let (rail, bias) = if finger.row == Row::N { (VSS, VBN) } else { (VDD, VBP) };
        for (terminal, net) in [(Terminal::Source, finger.source), (Terminal::Drain, finger.drain)] {
            let anchored = nets[net] == rail || nets[net] == bias;
            objects.push(Object { finger: f, terminal, net, anchored });
        }
        objects.push(Object { finger: f, terminal: Terminal::Gate, net: finger.gate, anchored: finger.bias_side });
    }

    let geometry = Geometry::new(rules, template);
    let mut tracked = Vec::new();
    for (net, net_name) in nets.iter().enumerate() {
        let all: Vec<&Object> = objects.iter().filter(|o| o.net == net).collect();
        let loose = all.iter().filter(|o| !o.anchored).count();
        if all.len() >= 2 && loose >= 1 {
            // a track of a rail or bias net is fed by a strip that reaches it
            let fixed = [VDD, VSS, VBN, VBP].contains(&net_name.as_str());
            if fixed && !all.iter().any(|o| o.anchored && o.terminal != Terminal::Gate) {
                return err(format!("{name}: {net_name} has no diffusion in the row beside its rail or line"));
            }
            tracked.push(net);
        }
    }
    if tracked.len() as i64 > template.track_count * 4 {
        return err(format!("{name}: {} nets need tracks, far more than the template holds", tracked.len()));
    }

    // every pad and strip must clear its own finger's other strips
    for finger in &fingers {
        let gap = finger.l / 2 + geometry.sd_half;
        if gap < geometry.pad_half + geometry.strip_half + geometry.m1_space {
            return err(format!("{name}: {} is too short for its gate pad between its strips", finger.device));
        }
    }

    let outputs = (0..nets.len())
        .filter(|&n| {
            let name = nets[n].as_str();
            cell.ports.iter().any(|p| p == name)
                && ![VDD, VSS, VBN, VBP].contains(&name)
                && cell.devices.iter().any(|d| (d.source == name || d.drain == name) && d.gate != name)
        })
        .collect();

    Ok(Problem {
        cell: name.clone(),
        ports: cell.ports.clone(),
        nets,
        units,
        fingers,
        objects,
        tracked,
        outputs,
        geometry,
    })
}
