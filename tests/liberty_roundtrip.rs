use std::path::Path;

use kilodaydrift::liberty::kit::KitHeader;
use kilodaydrift::liberty::{reader, writer, InputPin, LibCell, Library, Table, TimingArc};

fn table(offset: f64) -> Table {
    let index_1 = vec![5e-12, 86.603e-12, 1.5e-9];
    let index_2 = vec![0.5e-15, 8.66e-15, 150e-15];
    let values = index_1.iter().map(|slew| index_2.iter().map(|load| offset + 0.3 * slew + 4000.0 * load + slew * load * 1e12).collect()).collect();
    Table { index_1, index_2, values }
}

fn library() -> Library {
    let arc = TimingArc {
        related_pin: "A".into(),
        when: None,
        negative: true,
        cell_rise: table(20e-12),
        cell_fall: table(-23e-12),
        rise_transition: table(30e-12),
        fall_transition: table(25e-12),
        rise_power: Table { values: table(0.0).values.iter().map(|row| row.iter().map(|value| value * 1e-3).collect()).collect(), ..table(0.0) },
        fall_power: Table { values: table(0.0).values.iter().map(|row| row.iter().map(|value| value * 2e-3).collect()).collect(), ..table(0.0) },
    };
    let cell = LibCell {
        name: "kdd_hvt__inv_1".into(),
        note: None,
        area: 3.7536,
        leakage: vec![("!A".into(), 5.7e-12), ("A".into(), 3.8e-12)],
        inputs: vec![InputPin { name: "A".into(), rise_capacitance: 1.9432e-15, fall_capacitance: 1.9409e-15 }],
        output: "Y".into(),
        function: "!A".into(),
        arcs: vec![arc],
        max_transition: 1.5e-9,
        min_capacitance: 1.29e-15,
        max_capacitance: 148.31e-15,
    };
    Library { name: "case".into(), comment: "round trip".into(), process: "ss".into(), vdd: 1.8, temp: 85.0, cells: vec![cell] }
}

#[test]
fn written_library_reads_back_within_its_printed_precision() {
    let kit = KitHeader::read(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/kit/whole.lib")).unwrap();
    let original = library();
    let text = writer::write(&original, &kit, "test").unwrap();
    let folder = std::env::temp_dir().join(format!("kilodaydrift-roundtrip-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join("case.lib");
    std::fs::write(&path, &text).unwrap();
    let read = reader::read(&path).unwrap();
    let (before, after) = (&original.cells[0], &read.cells[0]);
    for (value, value_back) in before.arcs[0].cell_rise.index_1.iter().zip(&after.arcs[0].cell_rise.index_1) {
        assert!((value - value_back).abs() < 1e-18, "{value:e} read back as {value_back:e}");
    }
    for (left, right) in [(&before.arcs[0].cell_fall, &after.arcs[0].cell_fall), (&before.arcs[0].rise_power, &after.arcs[0].rise_power)] {
        for (row, back) in left.values.iter().zip(&right.values) {
            for (value, value_back) in row.iter().zip(back) {
                assert!((value - value_back).abs() <= 1e-16 + 1e-6 * value.abs(), "{value:e} read back as {value_back:e}");
            }
        }
    }
    assert!((after.inputs[0].rise_capacitance - 1.9432e-15).abs() < 1e-21);
    assert_eq!(after.leakage[0].0, "!A");
    assert!((after.leakage[1].1 - 3.8e-12).abs() < 1e-18);
    assert_eq!((read.process.as_str(), read.vdd, read.temp), ("ss", 1.8, 85.0));
    assert!((after.max_transition - 1.5e-9).abs() < 1e-18);
    assert!((after.min_capacitance - 1.29e-15).abs() < 1e-21 && (after.max_capacitance - 148.31e-15).abs() < 1e-21);

    // a library that declares no domain is refused
    let bare = folder.join("bare.lib");
    std::fs::write(&bare, text.replace("min_capacitance", "fanout_load")).unwrap();
    assert!(reader::read(&bare).unwrap_err().0.contains("min_capacitance"));

    // conditions that name no process corner are refused
    let unnamed = folder.join("unnamed.lib");
    std::fs::write(&unnamed, text.replace("ss_085C_1v80", "nokit_085C_1v80")).unwrap();
    assert!(reader::read(&unnamed).unwrap_err().0.contains("names no process corner"));

    // a library cut short is refused
    let cut = folder.join("cut.lib");
    std::fs::write(&cut, &text[..text.len() / 2]).unwrap();
    assert!(reader::read(&cut).is_err());
    std::fs::remove_dir_all(&folder).ok();
}
