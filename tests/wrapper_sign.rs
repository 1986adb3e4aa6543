use std::path::Path;

use kilodaydrift::spice;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Drain currents of a wrapped device with dvt = 50 mV and of the bare kit device at three gate
/// voltages: 50 mV less overdrive, equal, and 50 mV more.
fn currents(kind: &str, wrapper: &str, device: &str, gate: f64, source: f64) -> (f64, f64, f64, f64) {
    let folder = std::env::temp_dir().join(format!("kilodaydrift-sign-{kind}-{}", std::process::id()));
    let less = if kind == "n" { -0.05 } else { 0.05 };
    let mut deck = format!("* wrapper sign, {kind}fet\n{}", spice::header("tt", 1.8, 27.0).unwrap());
    deck += &std::fs::read_to_string(root().join("templates/devices.sp")).unwrap();
    let drain = 1.8 - source;
    deck += &format!("vs s 0 {source}\nvd d 0 {drain}\n");
    deck += &format!("vgw gw 0 {gate}\nxw dw gw s s {wrapper} w=1 l=0.15 dvt=0.05\nvw d dw 0\n");
    for (name, offset) in [("less", less), ("same", 0.0), ("more", -less)] {
        deck += &format!("vg{name} g{name} 0 {}\nxm{name} d{name} g{name} s s {device} w=1 l=0.15\nv{name} d d{name} 0\n", gate + offset);
    }
    deck += ".control\nop\nlet iw = i(vw)\nlet iless = i(vless)\nlet isame = i(vsame)\nlet imore = i(vmore)\nprint iw iless isame imore\n.endc\n.end\n";
    let outcome = spice::run(&folder, &deck).unwrap();
    let read = |name: &str| *outcome.values.get(name).unwrap_or_else(|| panic!("{name} missing:\n{}", outcome.log));
    let found = (read("iw"), read("iless"), read("isame"), read("imore"));
    std::fs::remove_dir_all(&folder).ok();
    found
}

#[test]
fn nfet_shift_is_less_gate_overdrive() {
    let (wrapped, less, same, more) = currents("n", "kdd_nfet_01v8", "sky130_fd_pr__nfet_01v8", 1.0, 0.0);
    assert!((wrapped / less - 1.0).abs() < 0.005, "wrapped {wrapped:e}, fresh at 50 mV less overdrive {less:e}");
    assert!((wrapped / same - 1.0).abs() > 0.05 && (wrapped / more - 1.0).abs() > 0.05, "{wrapped:e} {same:e} {more:e}");
}

#[test]
fn pfet_shift_is_less_gate_overdrive() {
    let (wrapped, less, same, more) = currents("p", "kdd_pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_hvt", 0.6, 1.8);
    assert!((wrapped / less - 1.0).abs() < 0.005, "wrapped {wrapped:e}, fresh at 50 mV less overdrive {less:e}");
    assert!((wrapped / same - 1.0).abs() > 0.05 && (wrapped / more - 1.0).abs() > 0.05, "{wrapped:e} {same:e} {more:e}");
}
