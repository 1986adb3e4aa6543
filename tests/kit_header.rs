use std::path::Path;

use kilodaydrift::liberty::kit::{nearest_corner, parse_corner, KitHeader};

fn case(name: &str) -> std::path::PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit").join(name)
}

#[test]
fn header_attributes_are_read_and_cells_ignored() {
    let header = KitHeader::read(&case("whole.lib")).unwrap();
    assert_eq!(header.time_scale, 1e-9);
    assert_eq!(header.capacitance_scale, 1e-12);
    assert_eq!(header.leakage_scale, 1e-9);
    assert_eq!(header.slew_derate_from_library, 0.5);
    assert_eq!(header.slew_lower_threshold_pct_rise, 30.0);
    assert_eq!(header.slew_upper_threshold_pct_fall, 90.0);
    // 100 ps of library slew with derate 0.5 over a 30 to 70 % span is a 125 ps ramp
    assert!((header.ramp(100e-12, true) - 125e-12).abs() < 1e-18);
    assert!((header.ramp(100e-12, false) - 62.5e-12).abs() < 1e-18);
}

#[test]
fn missing_attribute_fails_with_its_name() {
    let problem = KitHeader::read(&case("no_slew_derate.lib")).unwrap_err().0;
    assert!(problem.contains("slew_derate_from_library") && problem.contains("no_slew_derate.lib"), "{problem}");
}

#[test]
fn garbled_value_and_missing_file_fail() {
    let problem = KitHeader::read(&case("garbled_threshold.lib")).unwrap_err().0;
    assert!(problem.contains("output_threshold_pct_rise") && problem.contains("fifty"), "{problem}");
    assert!(KitHeader::read(&case("absent.lib")).unwrap_err().0.contains("absent.lib"));
}

#[test]
fn corner_names_parse() {
    assert_eq!(parse_corner("tt_100C_1v80"), Some(("tt".to_string(), 100.0, 1.8)));
    assert_eq!(parse_corner("ss_n40C_1v28"), Some(("ss".to_string(), -40.0, 1.28)));
    assert_eq!(parse_corner("ff_n40C_1v95_ccsnoise"), None);
}

#[test]
fn nearest_kit_corner_and_its_thresholds() {
    let nominal = nearest_corner("tt", 1.80, 85.0).unwrap();
    assert!(nominal.ends_with("sky130_fd_sc_hd__tt_100C_1v80.lib"), "{}", nominal.display());
    let safe = nearest_corner("tt", 1.30, 85.0).unwrap();
    assert!(safe.ends_with("sky130_fd_sc_hd__ss_100C_1v40.lib"), "{}", safe.display());
    let header = KitHeader::read(&nominal).unwrap();
    assert_eq!(header.input_threshold_pct_rise, 50.0);
    assert_eq!(header.slew_lower_threshold_pct_fall, 20.0);
    assert_eq!(header.slew_upper_threshold_pct_rise, 80.0);
    assert_eq!(header.slew_derate_from_library, 1.0);
    assert_eq!(header.time_unit, "1ns");
}
