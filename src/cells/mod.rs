use std::collections::BTreeMap;
use std::path::Path;

use crate::bti::Kind;
use crate::{fail, read_text, Result};

pub const POWER_PORTS: [&str; 4] = ["VGND", "VNB", "VPB", "VPWR"];

#[derive(Clone, Debug)]
pub struct Device {
    pub instance: String,
    pub kind: Kind,
    pub wrapper: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub w: f64, // um, as the device line gives it
    pub l: f64,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub base: String,              // the family cell's name, which a held variant shares its axes and domain with
    pub held: Option<Vec<bool>>,   // a held variant's input levels, in the order of `inputs`
    pub inputs: Vec<String>,
    pub output: String,
    pub function: String,
    pub drive: f64,
    pub area: f64,
    pub logic: fn(&[bool]) -> bool,
    pub template: String,
    pub devices: Vec<Device>,
}

/// A timing arc: one input switching while the others hold a sensitising state.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub input: usize,
    pub side: Vec<(usize, bool)>,
    pub negative: bool,
}

struct CellKind {
    base: &'static str,
    inputs: &'static [&'static str],
    output: &'static str,
    function: &'static str,
    drive: f64,
    columns: f64,
    logic: fn(&[bool]) -> bool,
}

// Placement columns on the 0.46 um site of a 2.72 um row; no layout exists yet, so area is this estimate.
const SITE_UM: f64 = 0.46;
const ROW_UM: f64 = 2.72;

/// What joins a cell's name and its held levels in a variant's name.
pub const HELD_MARK: &str = "__held";

/// A variant name's family cell and held digits, or None for a name without the mark.
pub fn split_variant(name: &str) -> Option<(&str, &str)> {
    name.rsplit_once(HELD_MARK).filter(|(base, _)| !base.is_empty())
}

const KINDS: &[CellKind] = &[
    CellKind { base: "inv_1", inputs: &["A"], output: "Y", function: "!A", drive: 1.0, columns: 3.0, logic: |v| !v[0] },
    CellKind { base: "inv_4", inputs: &["A"], output: "Y", function: "!A", drive: 4.0, columns: 6.0, logic: |v| !v[0] },
];

impl Cell {
    pub fn load(root: &Path, family: &str, base: &str) -> Result<Cell> {
        let Some(kind) = KINDS.iter().find(|kind| kind.base == base) else {
            fail!("cell kind '{base}' is not built yet");
        };
        let name = format!("{family}__{base}");
        let path = root.join("cells").join(format!("{name}.sp"));
        let template = read_text(&path)?;
        let file = path.display();

        let mut ports = None;
        let mut devices = Vec::new();
        for (number, line) in template.lines().enumerate() {
            let words: Vec<&str> = line.split_whitespace().collect();
            match words.first().map(|word| word.to_ascii_lowercase()) {
                Some(word) if word == ".subckt" => {
                    if words.get(1) != Some(&name.as_str()) {
                        fail!("{file}:{}: the subcircuit is not named {name}", number + 1);
                    }
                    ports = Some(words[2..].iter().map(|port| port.to_string()).collect::<Vec<_>>());
                }
                Some(word) if word.starts_with('x') => {
                    if words.len() < 6 {
                        fail!("{file}:{}: a device line needs d g s b and a wrapper", number + 1);
                    }
                    let wrapper = words[5].to_string();
                    let kind = if wrapper.starts_with("kdd_nfet_") {
                        Kind::Nfet
                    } else if wrapper.starts_with("kdd_pfet_") {
                        Kind::Pfet
                    } else {
                        fail!("{file}:{}: '{wrapper}' is not a wrapper of templates/devices.sp", number + 1);
                    };
                    if words.iter().filter(|word| **word == "dvt=0").count() != 1 {
                        fail!("{file}:{}: a device line carries exactly one 'dvt=0' for the shift to replace", number + 1);
                    }
                    let size = |key: &str| -> Result<f64> {
                        let found = words.iter().find_map(|word| word.strip_prefix(key).and_then(|rest| rest.strip_prefix('=')));
                        match found.map(str::parse::<f64>) {
                            Some(Ok(value)) if value > 0.0 => Ok(value),
                            _ => fail!("{file}:{}: the device line gives no positive {key}=", number + 1),
                        }
                    };
                    devices.push(Device {
                        instance: words[0].to_string(),
                        kind,
                        wrapper,
                        drain: words[1].to_string(),
                        gate: words[2].to_string(),
                        source: words[3].to_string(),
                        body: words[4].to_string(),
                        w: size("w")?,
                        l: size("l")?,
                    });
                }
                _ => {}
            }
        }

        let expected: Vec<String> = kind.inputs.iter().map(|pin| pin.to_string()).chain(POWER_PORTS.iter().map(|pin| pin.to_string())).chain([kind.output.to_string()]).collect();
        match ports {
            Some(ports) if ports == expected => {}
            Some(ports) => fail!("{file}: ports are {}, and the kit's order is {}", ports.join(" "), expected.join(" ")),
            None => fail!("{file}: no .subckt line"),
        }
        if devices.is_empty() {
            fail!("{file}: no device");
        }
        Ok(Cell {
            base: name.clone(),
            held: None,
            name,
            inputs: kind.inputs.iter().map(|pin| pin.to_string()).collect(),
            output: kind.output.to_string(),
            function: kind.function.to_string(),
            drive: kind.drive,
            area: kind.columns * SITE_UM * ROW_UM,
            logic: kind.logic,
            template,
            devices,
        })
    }

    /// The variant of this cell held at `levels` in a static mode: a cell of the held library named by
    /// its levels in input order (kdd_hvt__nand2_1__held10 holds A = 1 and B = 0).
    pub fn variant(&self, levels: &[bool]) -> Result<Cell> {
        if self.held.is_some() {
            fail!("{} is already a held variant", self.name);
        }
        if levels.len() != self.inputs.len() {
            fail!("{} has {} inputs, and a variant holding {} levels was asked for", self.name, self.inputs.len(), levels.len());
        }
        let digits: String = levels.iter().map(|high| if *high { '1' } else { '0' }).collect();
        let mut variant = self.clone();
        variant.name = format!("{}{HELD_MARK}{digits}", self.name);
        variant.held = Some(levels.to_vec());
        Ok(variant)
    }

    /// Every held variant, one per input state.
    pub fn variants(&self) -> Result<Vec<Cell>> {
        self.states().iter().map(|levels| self.variant(levels)).collect()
    }

    /// The held levels that a variant's name gives, which must be one digit for each input.
    pub fn held_levels(&self, name: &str) -> Result<Vec<bool>> {
        let Some((base, digits)) = split_variant(name) else {
            fail!("'{name}' is not a held variant name ({}{HELD_MARK} and one digit per input)", self.name);
        };
        if base != self.name {
            fail!("variant '{name}' is not a variant of {}", self.name);
        }
        if digits.len() != self.inputs.len() || !digits.chars().all(|digit| digit == '0' || digit == '1') {
            fail!("variant '{name}' holds '{digits}', and {} needs one digit, 0 or 1, for each of its inputs {}", self.name, self.inputs.join(", "));
        }
        Ok(digits.chars().map(|digit| digit == '1').collect())
    }

    /// The held levels in words, as the variant's comment gives them (A = 1, B = 0).
    pub fn held_words(&self) -> Option<String> {
        self.held.as_ref().map(|levels| self.inputs.iter().zip(levels).map(|(pin, high)| format!("{pin} = {}", u8::from(*high))).collect::<Vec<_>>().join(", "))
    }

    pub fn ports(&self) -> Vec<String> {
        self.inputs.iter().cloned().chain(POWER_PORTS.iter().map(|port| port.to_string())).chain([self.output.clone()]).collect()
    }

    /// Every input state, as levels in the order of `inputs`.
    pub fn states(&self) -> Vec<Vec<bool>> {
        (0..1usize << self.inputs.len()).map(|bits| (0..self.inputs.len()).map(|pin| bits >> pin & 1 == 1).collect()).collect()
    }

    pub fn when(&self, levels: &[(usize, bool)]) -> String {
        levels.iter().map(|(pin, high)| format!("{}{}", if *high { "" } else { "!" }, self.inputs[*pin])).collect::<Vec<_>>().join(" & ")
    }

    pub fn arcs(&self) -> Vec<Arc> {
        let mut arcs = Vec::new();
        for input in 0..self.inputs.len() {
            for state in self.states() {
                if state[input] {
                    continue;
                }
                let mut high = state.clone();
                high[input] = true;
                let (before, after) = ((self.logic)(&state), (self.logic)(&high));
                if before != after {
                    let side = (0..self.inputs.len()).filter(|pin| *pin != input).map(|pin| (pin, state[pin])).collect();
                    arcs.push(Arc { input, side, negative: before });
                }
            }
        }
        arcs
    }

    /// Whether a device's own stress condition holds in a held input state: a pfet with its gate low,
    /// an nfet with its gate high. Gates inside a stack count alone, which bounds the stress from above.
    pub fn gate_stressed(&self, device: &Device, state: &[bool]) -> Result<bool> {
        let Some(pin) = self.inputs.iter().position(|pin| *pin == device.gate) else {
            fail!("{}: device {} has its gate on internal net {}, and held states of internal nets are not built yet", self.name, device.instance, device.gate);
        };
        Ok(match device.kind {
            Kind::Nfet => state[pin],
            Kind::Pfet => !state[pin],
        })
    }

    /// The probability of a device's gate condition with every input high with probability
    /// `signal_probability`: an nfet is stressed while its gate is high, a pfet while it is low.
    /// Inside a stack the gate condition alone is taken, which bounds the stress from above.
    pub fn duty(&self, device: &Device, signal_probability: f64) -> Result<f64> {
        if !self.inputs.iter().any(|pin| *pin == device.gate) {
            fail!("{}: device {} has its gate on internal net {}, and probabilities of internal nets are not built yet", self.name, device.instance, device.gate);
        }
        Ok(match device.kind {
            Kind::Nfet => signal_probability,
            Kind::Pfet => 1.0 - signal_probability,
        })
    }

    /// The Verilog view: the cell's function on its output, with the supply and body pins as inputs
    /// in the netlist's port order, so every view gives the same pins, and a specify delay in ns for
    /// each input as (pin, rise, fall) in seconds.
    pub fn verilog(&self, note: &str, delays: &[(String, f64, f64)]) -> String {
        let mut text = String::new();
        for line in note.lines() {
            text += &format!("// {line}\n");
        }
        text += "`timescale 1ns / 1ps\n";
        let ports = self.ports();
        text += &format!("module {} ({});\n", self.name, ports.join(", "));
        for pin in ports.iter().filter(|pin| **pin != self.output) {
            text += &format!("    input {pin};\n");
        }
        text += &format!("    output {};\n", self.output);
        text += &format!("    assign {} = {};\n", self.output, self.function.replace('!', "~"));
        if !delays.is_empty() {
            text += "    specify\n";
            for (pin, rise, fall) in delays {
                text += &format!("        ({pin} => {}) = ({:.4}, {:.4});\n", self.output, rise * 1e9, fall * 1e9);
            }
            text += "    endspecify\n";
        }
        text += "endmodule\n";
        text
    }

    /// The cell netlist with each device's shift written in; the wrappers come first so the file stands alone.
    pub fn netlist(&self, wrappers: &str, shifts: &BTreeMap<String, f64>, note: &str) -> Result<String> {
        let mut text = String::new();
        for line in note.lines() {
            text += &format!("* {line}\n");
        }
        text += wrappers;
        text += "\n";
        text += &self.subckt(&self.name, shifts)?;
        Ok(text)
    }

    /// The template as a subcircuit named `name`, with each device's shift written in.
    pub fn subckt(&self, name: &str, shifts: &BTreeMap<String, f64>) -> Result<String> {
        let mut text = String::new();
        for line in self.template.lines() {
            let instance = line.split_whitespace().next().unwrap_or("");
            if instance.eq_ignore_ascii_case(".subckt") && name != self.base {
                let ports: Vec<&str> = line.split_whitespace().skip(2).collect();
                text += &format!(".subckt {name} {}", ports.join(" "));
            } else if let Some(device) = self.devices.iter().find(|device| device.instance == instance) {
                let Some(shift) = shifts.get(&device.instance) else {
                    fail!("{}: no shift given for device {}", self.name, device.instance);
                };
                crate::bti::check_shift(*shift, &format!("{} device {}", self.name, device.instance))?;
                text += &line.replace("dvt=0", &format!("dvt={shift:.6e}"));
            } else {
                text += line;
            }
            text += "\n";
        }
        Ok(text)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn root() -> &'static Path {
        Path::new(env!("CARGO_MANIFEST_DIR"))
    }

    #[test]
    fn inverter_has_one_negative_arc_and_two_states() {
        let cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        assert_eq!(cell.arcs(), vec![Arc { input: 0, side: vec![], negative: true }]);
        assert_eq!(cell.states(), vec![vec![false], vec![true]]);
        assert_eq!(cell.devices.len(), 2);
        assert_eq!(Cell::load(root(), "kdd_hvt", "inv_4").unwrap().devices.len(), 8);
    }

    #[test]
    fn held_state_stresses_the_device_whose_gate_condition_holds() {
        let cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        let nfet = cell.devices.iter().find(|device| device.kind == Kind::Nfet).unwrap();
        let pfet = cell.devices.iter().find(|device| device.kind == Kind::Pfet).unwrap();
        assert!(!cell.gate_stressed(nfet, &[false]).unwrap());
        assert!(cell.gate_stressed(pfet, &[false]).unwrap());
        assert!(cell.gate_stressed(nfet, &[true]).unwrap());
        assert!(!cell.gate_stressed(pfet, &[true]).unwrap());
    }

    #[test]
    fn duty_follows_the_gate_condition() {
        let cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        let nfet = cell.devices.iter().find(|device| device.kind == Kind::Nfet).unwrap();
        let pfet = cell.devices.iter().find(|device| device.kind == Kind::Pfet).unwrap();
        assert_eq!((cell.duty(nfet, 0.2).unwrap(), cell.duty(pfet, 0.2).unwrap()), (0.2, 0.8));
        assert_eq!((cell.duty(nfet, 0.7).unwrap(), cell.duty(pfet, 0.7).unwrap()), (0.7, 1.0 - 0.7));
    }

    #[test]
    fn netlist_carries_each_shift_and_refuses_a_missing_one() {
        let cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        let shifts: BTreeMap<String, f64> = [("xmn0".to_string(), 0.035), ("xmp0".to_string(), 0.0599)].into();
        let text = cell.netlist(".subckt wrappers\n.ends\n", &shifts, "note").unwrap();
        assert!(text.contains("dvt=3.500000e-2") && text.contains("dvt=5.990000e-2"), "{text}");
        let partial: BTreeMap<String, f64> = [("xmn0".to_string(), 0.035)].into();
        assert!(cell.netlist("", &partial, "").unwrap_err().0.contains("xmp0"));
        let negative: BTreeMap<String, f64> = [("xmn0".to_string(), -0.001), ("xmp0".to_string(), 0.0)].into();
        assert!(cell.netlist("", &negative, "").is_err());
        let above: BTreeMap<String, f64> = [("xmn0".to_string(), 0.0), ("xmp0".to_string(), 0.350001)].into();
        assert!(cell.netlist("", &above, "").unwrap_err().0.contains("kdd_hvt__inv_1 device xmp0 has shift 350.0 mV, above"));
    }

    /// A family cell of `inputs` pins, for names and levels only.
    fn shaped(base: &str, inputs: &[&str]) -> Cell {
        let mut cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        cell.name = format!("kdd_hvt__{base}");
        cell.base = cell.name.clone();
        cell.inputs = inputs.iter().map(|pin| pin.to_string()).collect();
        cell
    }

    #[test]
    fn variant_names_and_levels_round_trip() {
        let inverter = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        let nand = shaped("nand2_1", &["A", "B"]);
        let aoi = shaped("aoi21_1", &["A1", "A2", "B1"]);
        let names: Vec<String> = inverter.variants().unwrap().iter().map(|variant| variant.name.clone()).collect();
        assert_eq!(names, ["kdd_hvt__inv_1__held0", "kdd_hvt__inv_1__held1"]);
        let nand_names: Vec<String> = nand.variants().unwrap().iter().map(|variant| variant.name.clone()).collect();
        assert_eq!(nand_names, ["kdd_hvt__nand2_1__held00", "kdd_hvt__nand2_1__held10", "kdd_hvt__nand2_1__held01", "kdd_hvt__nand2_1__held11"]);
        for cell in [&inverter, &nand, &aoi] {
            let variants = cell.variants().unwrap();
            assert_eq!(variants.len(), 1 << cell.inputs.len());
            for variant in variants {
                assert_eq!(cell.held_levels(&variant.name).unwrap(), variant.held.clone().unwrap());
                assert_eq!(variant.base, cell.name);
            }
        }
        let held = nand.variant(&[true, false]).unwrap();
        assert_eq!((held.name.as_str(), held.held_words().unwrap().as_str()), ("kdd_hvt__nand2_1__held10", "A = 1, B = 0"));
        assert_eq!(aoi.held_levels("kdd_hvt__aoi21_1__held010").unwrap(), [false, true, false]);
        assert!(held.variant(&[true, false]).is_err());
        assert!(nand.variant(&[true]).unwrap_err().0.contains("2 inputs"));
    }

    #[test]
    fn variant_digits_that_do_not_fit_the_inputs_fail_naming_both() {
        let inverter = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        let nand = shaped("nand2_1", &["A", "B"]);
        let problem = nand.held_levels("kdd_hvt__nand2_1__held1").unwrap_err().0;
        assert!(problem.contains("kdd_hvt__nand2_1__held1") && problem.contains("A, B"), "{problem}");
        let problem = inverter.held_levels("kdd_hvt__inv_1__held10").unwrap_err().0;
        assert!(problem.contains("kdd_hvt__inv_1__held10") && problem.contains("kdd_hvt__inv_1 needs one digit"), "{problem}");
        assert!(inverter.held_levels("kdd_hvt__inv_1__held2").is_err());
        assert!(inverter.held_levels("kdd_hvt__inv_1__held").is_err());
        assert!(inverter.held_levels("kdd_hvt__inv_4__held0").unwrap_err().0.contains("not a variant of kdd_hvt__inv_1"));
        assert!(inverter.held_levels("kdd_hvt__inv_1").is_err());
    }

    #[test]
    fn variant_netlist_names_its_subcircuit() {
        let cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        let shifts: BTreeMap<String, f64> = [("xmn0".to_string(), 0.0), ("xmp0".to_string(), 0.06)].into();
        let fresh = cell.netlist("", &shifts, "").unwrap();
        assert!(fresh.lines().any(|line| line.starts_with(".subckt kdd_hvt__inv_1 A VGND VNB VPB VPWR Y")), "{fresh}");
        let held = cell.variant(&[false]).unwrap().netlist("", &shifts, "").unwrap();
        assert!(held.lines().any(|line| line == ".subckt kdd_hvt__inv_1__held0 A VGND VNB VPB VPWR Y"), "{held}");
        assert_eq!(held.matches(".subckt").count(), 1);
    }

    #[test]
    fn verilog_view_gives_the_function_and_every_port() {
        let cell = Cell::load(root(), "kdd_hvt", "inv_1").unwrap();
        let text = cell.variant(&[true]).unwrap().verilog("note", &[("A".to_string(), 52.34e-12, -3.0e-12)]);
        assert!(text.starts_with("// note\n`timescale 1ns / 1ps\nmodule kdd_hvt__inv_1__held1 (A, VGND, VNB, VPB, VPWR, Y);\n"), "{text}");
        assert!(text.contains("    input VPWR;\n") && text.contains("    output Y;\n    assign Y = ~A;\n"), "{text}");
        assert!(text.contains("    specify\n        (A => Y) = (0.0523, -0.0030);\n    endspecify\nendmodule\n"), "{text}");
        assert!(!text.contains("input Y"));
    }

    #[test]
    fn unknown_kind_fails() {
        assert!(Cell::load(root(), "kdd_hvt", "xor9_1").is_err());
        assert!(Cell::load(root(), "nokit", "inv_1").is_err());
    }
}
