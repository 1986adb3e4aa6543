use crate::liberty::kit::KitHeader;
use crate::liberty::{Library, Table};
use crate::Result;

fn values(numbers: &[f64], scale: f64, scientific: bool) -> String {
    let text = |value: f64| if scientific { format!("{:.6e}", value / scale) } else { format!("{:.7}", value / scale) };
    numbers.iter().map(|value| text(*value)).collect::<Vec<_>>().join(", ")
}

fn axis(numbers: &[f64], scale: f64) -> String {
    // axes are whole femtoseconds and attofarads, which six decimals of ns and pF hold exactly
    numbers.iter().map(|value| format!("{:.6}", value / scale)).collect::<Vec<_>>().join(", ")
}

fn table(out: &mut String, group: &str, template: &str, table: &Table, scale: f64, kit: &KitHeader) {
    let scientific = group.ends_with("_power");
    *out += &format!("        {group} (\"{template}\") {{\n");
    *out += &format!("          index_1 (\"{}\");\n", axis(&table.index_1, kit.time_scale));
    *out += &format!("          index_2 (\"{}\");\n", axis(&table.index_2, kit.capacitance_scale));
    *out += "          values (";
    let rows: Vec<String> = table.values.iter().map(|row| format!("\"{}\"", values(row, scale, scientific))).collect();
    *out += &rows.join(", \\\n            ");
    *out += ");\n        }\n";
}

fn condition_name(process: &str, vdd: f64, temp: f64) -> String {
    let temp_text = if temp < 0.0 { format!("n{:03}", -temp.round() as i64) } else { format!("{:03}", temp.round() as i64) };
    format!("{process}_{temp_text}C_{}v{:02}", vdd.trunc() as i64, ((vdd.fract() * 100.0).round() as i64))
}

/// Liberty text of one library; units and thresholds are the kit's, every number is our own. A cell
/// whose declared domain does not hold on its own tables is refused.
pub fn write(library: &Library, kit: &KitHeader, generated_by: &str) -> Result<String> {
    for cell in &library.cells {
        cell.check_domain()?;
    }
    let energy_scale = kit.capacitance_scale * kit.voltage_scale * kit.voltage_scale;
    let conditions = condition_name(&library.process, library.vdd, library.temp);
    let mut out = format!("/* {generated_by} */\n");
    out += &format!("library (\"{}\") {{\n", library.name);
    out += &format!("    comment : \"{}\";\n", library.comment.replace('"', "'"));
    out += "    technology (\"cmos\");\n    delay_model : \"table_lookup\";\n";
    out += &format!("    time_unit : \"{}\";\n", kit.time_unit);
    out += &format!("    voltage_unit : \"{}\";\n", kit.voltage_unit);
    out += &format!("    current_unit : \"{}\";\n", kit.current_unit);
    out += &format!("    leakage_power_unit : \"{}\";\n", kit.leakage_power_unit);
    out += &format!("    pulling_resistance_unit : \"{}\";\n", kit.pulling_resistance_unit);
    out += &format!("    capacitive_load_unit ({}, \"{}\");\n", kit.capacitive_load_unit.0, kit.capacitive_load_unit.1);
    for (key, value) in [
        ("input_threshold_pct_rise", kit.input_threshold_pct_rise),
        ("input_threshold_pct_fall", kit.input_threshold_pct_fall),
        ("output_threshold_pct_rise", kit.output_threshold_pct_rise),
        ("output_threshold_pct_fall", kit.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", kit.slew_lower_threshold_pct_rise),
        ("slew_upper_threshold_pct_rise", kit.slew_upper_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", kit.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_fall", kit.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", kit.slew_derate_from_library),
    ] {
        out += &format!("    {key} : {value};\n");
    }
    out += &format!("    nom_process : 1.0;\n    nom_temperature : {};\n    nom_voltage : {};\n", library.temp, library.vdd);
    out += &format!("    operating_conditions (\"{conditions}\") {{\n        process : 1.0;\n        temperature : {};\n        voltage : {};\n    }}\n", library.temp, library.vdd);
    out += &format!("    default_operating_conditions : \"{conditions}\";\n");
    for (name, volts) in [("VPWR", library.vdd), ("VPB", library.vdd), ("VGND", 0.0), ("VNB", 0.0)] {
        out += &format!("    voltage_map (\"{name}\", {volts});\n");
    }
    if let Some(least_max_transition) = crate::least(library.cells.iter().map(|cell| cell.max_transition))? {
        out += &format!("    default_max_transition : {:.6};\n", least_max_transition / kit.time_scale);
    }

    for cell in &library.cells {
        let template = format!("{}_table", cell.name);
        let first = &cell.arcs[0].cell_rise;
        out += &format!("    lu_table_template (\"{template}\") {{\n");
        out += "        variable_1 : \"input_net_transition\";\n        variable_2 : \"total_output_net_capacitance\";\n";
        out += &format!("        index_1 (\"{}\");\n", axis(&first.index_1, kit.time_scale));
        out += &format!("        index_2 (\"{}\");\n    }}\n", axis(&first.index_2, kit.capacitance_scale));
        out += &format!("    power_lut_template (\"{template}_power\") {{\n");
        out += "        variable_1 : \"input_transition_time\";\n        variable_2 : \"total_output_net_capacitance\";\n";
        out += &format!("        index_1 (\"{}\");\n", axis(&first.index_1, kit.time_scale));
        out += &format!("        index_2 (\"{}\");\n    }}\n", axis(&first.index_2, kit.capacitance_scale));
    }

    for cell in &library.cells {
        let template = format!("{}_table", cell.name);
        if let Some(note) = &cell.note {
            out += &format!("    /* {} */\n", note.replace("*/", "* /"));
        }
        out += &format!("    cell (\"{}\") {{\n", cell.name);
        out += &format!("        area : {:.4};\n", cell.area);
        let mean = cell.leakage.iter().map(|(_, watts)| watts).sum::<f64>() / cell.leakage.len() as f64;
        out += &format!("        cell_leakage_power : {:.7};\n", mean / kit.leakage_scale);
        for (when, watts) in &cell.leakage {
            out += &format!("        leakage_power () {{\n            when : \"{when}\";\n            value : {:.7};\n        }}\n", watts / kit.leakage_scale);
        }
        out += "        driver_waveform_rise : \"ramp\";\n        driver_waveform_fall : \"ramp\";\n";
        for (name, kind, bias) in [("VGND", "primary_ground", Some("VNB")), ("VNB", "pwell", None), ("VPB", "nwell", None), ("VPWR", "primary_power", Some("VPB"))] {
            out += &format!("        pg_pin (\"{name}\") {{\n            pg_type : \"{kind}\";\n            voltage_name : \"{name}\";\n");
            match bias {
                Some(bias) => out += &format!("            related_bias_pin : \"{bias}\";\n"),
                None => out += "            physical_connection : \"device_layer\";\n",
            }
            out += "        }\n";
        }
        for pin in &cell.inputs {
            out += &format!("        pin (\"{}\") {{\n            direction : \"input\";\n", pin.name);
            out += &format!("            capacitance : {:.7};\n", (pin.rise_capacitance + pin.fall_capacitance) / 2.0 / kit.capacitance_scale);
            out += &format!("            rise_capacitance : {:.7};\n", pin.rise_capacitance / kit.capacitance_scale);
            out += &format!("            fall_capacitance : {:.7};\n", pin.fall_capacitance / kit.capacitance_scale);
            out += &format!("            max_transition : {:.6};\n", cell.max_transition / kit.time_scale);
            out += "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n        }\n";
        }
        out += &format!("        pin (\"{}\") {{\n            direction : \"output\";\n            function : \"{}\";\n", cell.output, cell.function);
        out += &format!("            min_capacitance : {:.6};\n", cell.min_capacitance / kit.capacitance_scale);
        out += &format!("            max_capacitance : {:.6};\n", cell.max_capacitance / kit.capacitance_scale);
        out += "            related_power_pin : \"VPWR\";\n            related_ground_pin : \"VGND\";\n";
        out += "            power_down_function : \"(!VPWR + VGND)\";\n";
        for arc in &cell.arcs {
            out += &format!("            timing () {{\n                related_pin : \"{}\";\n", arc.related_pin);
            out += &format!("                timing_sense : \"{}\";\n", if arc.negative { "negative_unate" } else { "positive_unate" });
            out += "                timing_type : \"combinational\";\n";
            if let Some(when) = &arc.when {
                out += &format!("                when : \"{when}\";\n                sdf_cond : \"{}\";\n", when.replace('!', "~").replace(" & ", " && "));
            }
            let mut body = String::new();
            table(&mut body, "cell_rise", &template, &arc.cell_rise, kit.time_scale, kit);
            table(&mut body, "rise_transition", &template, &arc.rise_transition, kit.time_scale, kit);
            table(&mut body, "cell_fall", &template, &arc.cell_fall, kit.time_scale, kit);
            table(&mut body, "fall_transition", &template, &arc.fall_transition, kit.time_scale, kit);
            out += &indent(&body, 8);
            out += "            }\n";
            out += &format!("            internal_power () {{\n                related_pin : \"{}\";\n", arc.related_pin);
            if let Some(when) = &arc.when {
                out += &format!("                when : \"{when}\";\n");
            }
            let mut body = String::new();
            table(&mut body, "rise_power", &format!("{template}_power"), &arc.rise_power, energy_scale, kit);
            table(&mut body, "fall_power", &format!("{template}_power"), &arc.fall_power, energy_scale, kit);
            out += &indent(&body, 8);
            out += "            }\n";
        }
        out += "        }\n    }\n";
    }
    out += "}\n";
    Ok(out)
}

fn indent(text: &str, spaces: usize) -> String {
    text.lines().map(|line| format!("{}{line}\n", " ".repeat(spaces))).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn condition_names_follow_the_kit_form() {
        assert_eq!(condition_name("tt", 1.8, 85.0), "tt_085C_1v80");
        assert_eq!(condition_name("tt", 1.3, 85.0), "tt_085C_1v30");
        assert_eq!(condition_name("ss", 1.28, -40.0), "ss_n040C_1v28");
    }
}
