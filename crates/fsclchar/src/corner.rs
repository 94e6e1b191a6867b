//! Corners of the specification's limits file, and the model sections that
//! each loads, the same as the sign-off's own decks.

use std::collections::BTreeMap;
use std::path::Path;

use serde::Deserialize;

pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Deserialize)]
struct File {
    kit: String,
    #[serde(default)]
    corner: Vec<CornerFile>,
}

#[derive(Debug, Deserialize)]
struct CornerFile {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
    res: String,
    cap: String,
    hbt: String,
    #[serde(default)]
    params: BTreeMap<String, toml::Value>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub res: String,
    pub cap: String,
    pub hbt: String,
    /// the FSCL levels of every pin
    pub vh: f64,
    pub vl: f64,
}

fn number(corner: &str, params: &BTreeMap<String, toml::Value>, key: &str) -> Result<f64, String> {
    match params.get(key) {
        Some(toml::Value::Float(v)) if v.is_finite() => Ok(*v),
        Some(toml::Value::Integer(v)) => Ok(*v as f64),
        Some(other) => Err(format!("corner {corner}: {key} = {other} is not a number")),
        None => Err(format!("corner {corner}: no parameter {key}")),
    }
}

/// The model sections of a corner must be the kit's: a MOS process and
/// res, cap and hbt each typ, wcs or bcs. `what` names the corner.
pub fn check_sections(what: &str, process: &str, [res, cap, hbt]: [&String; 3]) -> Result<(), String> {
    if !["tt", "ss", "ff", "sf", "fs"].contains(&process) {
        return Err(format!("{what}: process {process} is not one of the kit's"));
    }
    for (key, value) in [("res", res), ("cap", cap), ("hbt", hbt)] {
        if !["typ", "wcs", "bcs"].contains(&value.as_str()) {
            return Err(format!("{what}: {key} = {value} is not typ, wcs or bcs"));
        }
    }
    Ok(())
}

/// Reads every corner of a limits file. The kit must be the project's.
pub fn parse(text: &str) -> Result<Vec<Corner>, String> {
    let file: File = toml::from_str(text).map_err(|e| format!("limits: {e}"))?;
    if file.kit != KIT {
        return Err(format!("limits: kit {} is not {KIT}", file.kit));
    }
    if file.corner.is_empty() {
        return Err("limits: no [[corner]]".into());
    }
    let mut corners = Vec::new();
    for c in file.corner {
        check_sections(&format!("corner {}", c.name), &c.process, [&c.res, &c.cap, &c.hbt])?;
        let vh = number(&c.name, &c.params, "vh")?;
        let vl = number(&c.name, &c.params, "vl")?;
        if vh <= vl || c.vdd <= vh {
            return Err(format!("corner {}: the levels must lie below vdd with vh above vl", c.name));
        }
        corners.push(Corner {
            name: c.name,
            process: c.process,
            vdd: c.vdd,
            temp: c.temp,
            res: c.res,
            cap: c.cap,
            hbt: c.hbt,
            vh,
            vl,
        });
    }
    Ok(corners)
}

impl Corner {
    /// The typical corner of the project's limits, for tests.
    #[cfg(test)]
    pub(crate) fn example() -> Corner {
        Corner {
            name: "typ".into(),
            process: "tt".into(),
            vdd: 3.3,
            temp: 25.0,
            res: "typ".into(),
            cap: "typ".into(),
            hbt: "typ".into(),
            vh: 2.584,
            vl: 2.137,
        }
    }

    /// Model sections, temperature and parameters for a deck.
    pub fn header(&self, pdk_root: &Path) -> String {
        let models = pdk_root.join(KIT).join("libs.tech/ngspice/models");
        let m = |file: &str| models.join(file).display().to_string();
        let dio = if self.process == "tt" || self.process == "ss" || self.process == "ff" { &self.process } else { "tt" };
        format!(
            ".lib {} mos_{p}\n.lib {} mos_{p}\n.lib {} res_{}\n.lib {} cap_{}\n.lib {} hbt_{}\n.lib {} dio_{dio}\n.include {}\n.temp {}\n.param vdd={} vh={} vl={}\n",
            m("cornerMOSlv.lib"),
            m("cornerMOShv.lib"),
            m("cornerRES.lib"),
            self.res,
            m("cornerCAP.lib"),
            self.cap,
            m("cornerHBT.lib"),
            self.hbt,
            m("cornerDIO.lib"),
            m("sg13g2_bondpad.lib"),
            self.temp,
            self.vdd,
            self.vh,
            self.vl,
            p = self.process,
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn project() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/../../signoff/ipfold.limits.toml")).unwrap()
    }

    #[test]
    fn reads_the_project_corners() {
        let corners = parse(&project()).unwrap();
        assert_eq!(corners.len(), 2);
        assert_eq!(corners[1].name, "slow_3p0V_125C");
        assert_eq!(corners[1].process, "ss");
        let header = corners[1].header(Path::new("/pdk"));
        assert!(header.contains("/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss\n"));
        assert!(header.contains("cornerRES.lib res_wcs\n"));
        assert!(header.contains(".temp 125\n"));
    }

    #[test]
    fn a_corner_of_another_kit_fails() {
        let text = project().replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"");
        assert!(parse(&text).unwrap_err().contains("kit nokit"));
    }

    #[test]
    fn bad_corners_fail() {
        let text = project();
        for (from, to, says) in [
            ("process = \"ss\"", "process = \"xx\"", "process xx"),
            ("res = \"wcs\"", "res = \"worst\"", "not typ, wcs or bcs"),
            ("vl = 2.170", "vl = 2.8", "levels"),
            (", vl = 2.170", "", "no parameter vl"),
        ] {
            let changed = text.replacen(from, to, 1);
            assert_ne!(changed, text, "{from}");
            assert!(parse(&changed).unwrap_err().contains(says), "{to}");
        }
        assert!(parse("kit = \"ihp-sg13g2\"\n").unwrap_err().contains("no [[corner]]"));
        assert!(parse("kit = ").is_err());
    }
}
