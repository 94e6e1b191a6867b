//! The committed Liberty files against hand values.

use fsclchar::views::{leakage, nominal_voltage, within};

/// Isup of each Qp, the design value of the headroom calculation.
const ISUP: f64 = 25e-6;

/// fscl_buf_1 draws Isup through each of its two Qp, so its static power is
/// 2 Isup VDD (165 uW at 3.3 V), within the bias cell's mirror error.
#[test]
fn buffer_static_power_is_two_isup_vdd() {
    let dir = concat!(env!("CARGO_MANIFEST_DIR"), "/../../views/lib");
    let mut seen = 0;
    for entry in std::fs::read_dir(dir).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_none_or(|e| e != "lib") {
            continue;
        }
        let text = std::fs::read_to_string(&path).unwrap();
        let vdd = nominal_voltage(&text).unwrap();
        let hand_nw = 2.0 * ISUP * vdd * 1e9;
        let liberty_nw = leakage(&text, "fscl_buf_1").unwrap();
        assert!(within(liberty_nw, hand_nw, 0.10), "{}: {liberty_nw} nW against {hand_nw} nW", path.display());
        seen += 1;
    }
    assert!(seen >= 2, "only {seen} Liberty files in {dir}");
}
