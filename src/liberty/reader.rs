use std::path::Path;

const PROCESSES: [&str; 5] = ["tt", "ss", "ff", "sf", "fs"];

use crate::liberty::{InputPin, LibCell, Library, Table, TimingArc};
use crate::{fail, read_text, Result};

#[derive(Clone, Debug, Default)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub simple: Vec<(String, String)>,
    pub complex: Vec<(String, Vec<String>)>,
    pub groups: Vec<Group>,
}

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
}

fn tokens(text: &str) -> Result<Vec<(Token, usize)>> {
    let chars: Vec<char> = text.chars().collect();
    let mut found = Vec::new();
    let mut index = 0;
    let mut line = 1;
    while index < chars.len() {
        let c = chars[index];
        if c == '\n' {
            line += 1;
            index += 1;
        } else if c.is_whitespace() || (c == '\\' && chars.get(index + 1).map_or(false, |next| *next == '\n' || *next == '\r')) {
            index += 1;
        } else if c == '/' && chars.get(index + 1) == Some(&'*') {
            let start = line;
            index += 2;
            while index + 1 < chars.len() && !(chars[index] == '*' && chars[index + 1] == '/') {
                line += (chars[index] == '\n') as usize;
                index += 1;
            }
            if index + 1 >= chars.len() {
                fail!("line {start}: a comment is never closed");
            }
            index += 2;
        } else if c == '"' {
            let start = line;
            let mut word = String::new();
            index += 1;
            while index < chars.len() && chars[index] != '"' {
                if chars[index] == '\\' && index + 1 < chars.len() && chars[index + 1] == '\n' {
                    index += 2;
                    line += 1;
                    continue;
                }
                line += (chars[index] == '\n') as usize;
                word.push(chars[index]);
                index += 1;
            }
            if index >= chars.len() {
                fail!("line {start}: a string is never closed");
            }
            index += 1;
            found.push((Token::Text(word), start));
        } else if "(){}:;,".contains(c) {
            found.push((Token::Mark(c), line));
            index += 1;
        } else {
            let mut word = String::new();
            while index < chars.len() && !chars[index].is_whitespace() && !"(){}:;,\"".contains(chars[index]) {
                word.push(chars[index]);
                index += 1;
            }
            found.push((Token::Word(word), line));
        }
    }
    Ok(found)
}

struct Parser {
    tokens: Vec<(Token, usize)>,
    at: usize,
}

impl Parser {
    fn line(&self) -> usize {
        self.tokens.get(self.at).or(self.tokens.last()).map_or(0, |(_, line)| *line)
    }

    fn next(&mut self) -> Result<Token> {
        match self.tokens.get(self.at) {
            Some((token, _)) => {
                self.at += 1;
                Ok(token.clone())
            }
            None => fail!("the file ends inside a group"),
        }
    }

    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.at).map(|(token, _)| token)
    }

    fn word(&mut self) -> Result<String> {
        let line = self.line();
        match self.next()? {
            Token::Word(word) | Token::Text(word) => Ok(word),
            other => fail!("line {line}: expected a name or value, found {other:?}"),
        }
    }

    fn expect(&mut self, mark: char) -> Result<()> {
        let line = self.line();
        match self.next()? {
            Token::Mark(found) if found == mark => Ok(()),
            other => fail!("line {line}: expected '{mark}', found {other:?}"),
        }
    }

    fn arguments(&mut self) -> Result<Vec<String>> {
        self.expect('(')?;
        let mut args = Vec::new();
        loop {
            match self.peek() {
                Some(Token::Mark(')')) => {
                    self.at += 1;
                    return Ok(args);
                }
                Some(Token::Mark(',')) => self.at += 1,
                _ => args.push(self.word()?),
            }
        }
    }

    fn statement(&mut self, into: &mut Group) -> Result<()> {
        let line = self.line();
        let name = self.word()?;
        match self.peek() {
            Some(Token::Mark(':')) => {
                self.at += 1;
                let value = self.word()?;
                if self.peek() == Some(&Token::Mark(';')) {
                    self.at += 1;
                }
                into.simple.push((name, value));
            }
            Some(Token::Mark('(')) => {
                let args = self.arguments()?;
                match self.peek() {
                    Some(Token::Mark('{')) => {
                        self.at += 1;
                        let mut group = Group { kind: name, args, ..Group::default() };
                        while self.peek() != Some(&Token::Mark('}')) {
                            if self.peek().is_none() {
                                fail!("line {line}: group {} is never closed", group.kind);
                            }
                            self.statement(&mut group)?;
                        }
                        self.at += 1;
                        into.groups.push(group);
                    }
                    Some(Token::Mark(';')) => {
                        self.at += 1;
                        into.complex.push((name, args));
                    }
                    _ => into.complex.push((name, args)),
                }
            }
            other => fail!("line {line}: after '{name}' expected ':' or '(', found {other:?}"),
        }
        Ok(())
    }
}

pub fn parse(text: &str) -> Result<Group> {
    let mut parser = Parser { tokens: tokens(text)?, at: 0 };
    let mut top = Group::default();
    while parser.peek().is_some() {
        parser.statement(&mut top)?;
    }
    match top.groups.as_slice() {
        [library] if library.kind == "library" => Ok(library.clone()),
        _ => fail!("the file does not hold exactly one library group"),
    }
}

impl Group {
    pub fn get(&self, key: &str) -> Option<&str> {
        self.simple.iter().find(|(name, _)| name == key).map(|(_, value)| value.as_str())
    }

    pub fn number(&self, key: &str) -> Result<f64> {
        match self.get(key).map(|text| text.parse::<f64>()) {
            Some(Ok(value)) if value.is_finite() => Ok(value),
            Some(_) => fail!("{} {:?}: attribute {key} is not a number", self.kind, self.args),
            None => fail!("{} {:?}: attribute {key} is missing", self.kind, self.args),
        }
    }

    pub fn complex(&self, key: &str) -> Option<&Vec<String>> {
        self.complex.iter().find(|(name, _)| name == key).map(|(_, args)| args)
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |group| group.kind == kind)
    }
}

fn numbers(text: &str, what: &str) -> Result<Vec<f64>> {
    text.split(',')
        .map(|word| match word.trim().parse::<f64>() {
            Ok(value) if value.is_finite() => Ok(value),
            _ => fail!("{what}: '{}' is not a number", word.trim()),
        })
        .collect()
}

fn scale_of(text: &str, unit: &str) -> Result<f64> {
    let lower = text.trim().to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic()).unwrap_or(lower.len());
    let (number, name) = lower.split_at(split);
    let number = if number.is_empty() { 1.0 } else { number.parse::<f64>().map_err(|_| crate::error(format!("unit '{text}' is not readable")))? };
    let factor = match name.strip_suffix(unit) {
        Some("") => 1.0,
        Some("k") => 1e3,
        Some("m") => 1e-3,
        Some("u") => 1e-6,
        Some("n") => 1e-9,
        Some("p") => 1e-12,
        Some("f") => 1e-15,
        _ => fail!("unit '{text}' is not a multiple of {unit}"),
    };
    Ok(number * factor)
}

fn table(group: &Group, time: f64, capacitance: f64, scale: f64) -> Result<Table> {
    let what = format!("{} table", group.kind);
    let (Some(index_1), Some(index_2), Some(rows)) = (group.complex("index_1"), group.complex("index_2"), group.complex("values")) else {
        fail!("{what}: index_1, index_2 or values is missing");
    };
    let index_1: Vec<f64> = numbers(&index_1.join(","), &what)?.iter().map(|value| value * time).collect();
    let index_2: Vec<f64> = numbers(&index_2.join(","), &what)?.iter().map(|value| value * capacitance).collect();
    let values: Vec<Vec<f64>> = rows.iter().map(|row| Ok(numbers(row, &what)?.iter().map(|value| value * scale).collect())).collect::<Result<_>>()?;
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        fail!("{what}: values are not {} x {}", index_1.len(), index_2.len());
    }
    Ok(Table { index_1, index_2, values })
}

/// Reads a library as this tool writes it, with every figure in SI units.
pub fn read(path: &Path) -> Result<Library> {
    let text = read_text(path)?;
    let library = parse(&text).map_err(|problem| crate::error(format!("{}: {}", path.display(), problem.0)))?;
    let inner = || -> Result<Library> {
        let time = scale_of(library.get("time_unit").unwrap_or(""), "s")?;
        let Some(load_unit) = library.complex("capacitive_load_unit") else {
            fail!("capacitive_load_unit is missing");
        };
        let capacitance = numbers(&load_unit[0], "capacitive_load_unit")?[0] * scale_of(load_unit.get(1).map(String::as_str).unwrap_or(""), "f")?;
        let voltage = scale_of(library.get("voltage_unit").unwrap_or(""), "v")?;
        let leakage = scale_of(library.get("leakage_power_unit").unwrap_or(""), "w")?;
        let energy = capacitance * voltage * voltage;
        let Some(conditions) = library.children("operating_conditions").next() else {
            fail!("operating_conditions is missing");
        };
        let condition = conditions.args.first().cloned().unwrap_or_default();
        let process = match condition.split('_').next() {
            Some(process) if PROCESSES.contains(&process) => process.to_string(),
            _ => fail!("operating_conditions (\"{condition}\") names no process corner ({})", PROCESSES.join(", ")),
        };

        let mut cells = Vec::new();
        for cell in library.children("cell") {
            let name = cell.args.first().cloned().unwrap_or_default();
            let mut leakages = Vec::new();
            for group in cell.children("leakage_power") {
                leakages.push((group.get("when").unwrap_or("").to_string(), group.number("value")? * leakage));
            }
            let mut inputs = Vec::new();
            let mut output = None;
            let mut max_transition: Option<f64> = None;
            let mut capacitance_limits = None;
            for pin in cell.children("pin") {
                let pin_name = pin.args.first().cloned().unwrap_or_default();
                match pin.get("direction") {
                    Some("input") => {
                        let limit = pin.number("max_transition")? * time;
                        if max_transition.map_or(false, |other| other != limit) {
                            fail!("cell {name}: the inputs declare different max_transition values");
                        }
                        max_transition = Some(limit);
                        inputs.push(InputPin {
                            name: pin_name,
                            rise_capacitance: pin.number("rise_capacitance")? * capacitance,
                            fall_capacitance: pin.number("fall_capacitance")? * capacitance,
                        })
                    }
                    Some("output") => {
                        capacitance_limits = Some((pin.number("min_capacitance")? * capacitance, pin.number("max_capacitance")? * capacitance));
                        let mut arcs = Vec::new();
                        let powers: Vec<&Group> = pin.children("internal_power").collect();
                        for timing in pin.children("timing") {
                            let related = timing.get("related_pin").unwrap_or("").to_string();
                            let when = timing.get("when").map(str::to_string);
                            let find = |kind: &str| -> Result<Table> {
                                match timing.children(kind).next() {
                                    Some(group) => table(group, time, capacitance, time),
                                    None => fail!("cell {name} arc from {related}: {kind} is missing"),
                                }
                            };
                            let Some(power) = powers.iter().find(|power| power.get("related_pin") == Some(&related) && power.get("when").map(str::to_string) == when) else {
                                fail!("cell {name} arc from {related}: internal_power is missing");
                            };
                            let power_table = |kind: &str| -> Result<Table> {
                                match power.children(kind).next() {
                                    Some(group) => table(group, time, capacitance, energy),
                                    None => fail!("cell {name} arc from {related}: {kind} is missing"),
                                }
                            };
                            arcs.push(TimingArc {
                                negative: match timing.get("timing_sense") {
                                    Some("negative_unate") => true,
                                    Some("positive_unate") => false,
                                    other => fail!("cell {name} arc from {related}: timing_sense {other:?} is not read"),
                                },
                                related_pin: related.clone(),
                                when,
                                cell_rise: find("cell_rise")?,
                                cell_fall: find("cell_fall")?,
                                rise_transition: find("rise_transition")?,
                                fall_transition: find("fall_transition")?,
                                rise_power: power_table("rise_power")?,
                                fall_power: power_table("fall_power")?,
                            });
                        }
                        output = Some((pin_name, pin.get("function").unwrap_or("").to_string(), arcs));
                    }
                    other => fail!("cell {name} pin {pin_name}: direction {other:?} is not read"),
                }
            }
            let Some((output, function, arcs)) = output else {
                fail!("cell {name} has no output pin");
            };
            let (Some(max_transition), Some((min_capacitance, max_capacitance))) = (max_transition, capacitance_limits) else {
                fail!("cell {name} declares no domain");
            };
            cells.push(LibCell { area: cell.number("area")?, name, note: None, leakage: leakages, inputs, output, function, arcs, max_transition, min_capacitance, max_capacitance });
        }
        Ok(Library {
            name: library.args.first().cloned().unwrap_or_default(),
            comment: library.get("comment").unwrap_or("").to_string(),
            process,
            vdd: conditions.number("voltage")?,
            temp: conditions.number("temperature")?,
            cells,
        })
    };
    inner().map_err(|problem| crate::error(format!("{}: {}", path.display(), problem.0)))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn groups_attributes_and_continuations_parse() {
        let text = "/* note */ library (\"x\") {\n a : 1.5 ;\n b (1, \"pf\");\n cell (\"c\") {\n values (\"1, 2\", \\\n \"3, 4\");\n }\n}\n";
        let library = parse(text).unwrap();
        assert_eq!(library.number("a").unwrap(), 1.5);
        assert_eq!(library.complex("b").unwrap(), &vec!["1".to_string(), "pf".to_string()]);
        let cell = library.children("cell").next().unwrap();
        assert_eq!(cell.complex("values").unwrap().len(), 2);
    }

    #[test]
    fn garbled_liberty_fails_with_a_line() {
        assert!(parse("library (x) {\n a : 1;\n").unwrap_err().0.contains("never closed"));
        assert!(parse("library (x) {\n a 1;\n}").unwrap_err().0.contains("line 2"));
        assert!(parse("library (x) { /* open\n }").is_err());
        assert!(numbers("1.0, x", "t").is_err());
    }
}
