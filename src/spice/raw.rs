use std::path::Path;

use crate::{fail, Result};

/// A real-valued ngspice binary raw file: one plot, its vector names and its points.
pub struct Raw {
    pub names: Vec<String>,
    pub points: usize,
    data: Vec<f64>,
}

impl Raw {
    pub fn load(path: &Path) -> Result<Raw> {
        let bytes = std::fs::read(path).map_err(|problem| crate::error(format!("{}: {problem}", path.display())))?;
        Raw::parse(&bytes, &path.display().to_string())
    }

    pub fn parse(bytes: &[u8], name: &str) -> Result<Raw> {
        let marker = b"Binary:\n";
        let Some(start) = bytes.windows(marker.len()).position(|window| window == marker) else {
            fail!("{name}: no 'Binary:' line, so this is not a binary raw file or it is cut short");
        };
        let header = String::from_utf8_lossy(&bytes[..start]);
        let data = &bytes[start + marker.len()..];
        let field = |key: &str| header.lines().find_map(|line| line.strip_prefix(key).map(|rest| rest.trim().to_string()));
        if field("Flags:").as_deref() != Some("real") {
            fail!("{name}: only real raw files are read, and its flags are {:?}", field("Flags:"));
        }
        let count = |key: &str| -> Result<usize> {
            match field(key).and_then(|text| text.parse::<usize>().ok()) {
                Some(count) => Ok(count),
                None => fail!("{name}: '{key}' is missing or not a whole number"),
            }
        };
        let variables = count("No. Variables:")?;
        let points = count("No. Points:")?;
        let mut names = Vec::with_capacity(variables);
        let mut listing = false;
        for line in header.lines() {
            if line.starts_with("Variables:") {
                listing = true;
                continue;
            }
            if listing && names.len() < variables {
                let words: Vec<&str> = line.split_whitespace().collect();
                if words.len() < 3 || words[0].parse::<usize>() != Ok(names.len()) {
                    fail!("{name}: variable line '{line}' is not 'index name type'");
                }
                names.push(words[1].to_string());
            }
        }
        if names.len() != variables {
            fail!("{name}: {} variables are listed where the header gives {variables}", names.len());
        }
        if data.len() != variables * points * 8 {
            fail!("{name}: {} bytes of data where {points} points of {variables} variables need {}", data.len(), variables * points * 8);
        }
        let data = data.chunks_exact(8).map(|chunk| f64::from_le_bytes(chunk.try_into().unwrap())).collect();
        Ok(Raw { names, points, data })
    }

    /// One vector's values at every point; a vector the file lacks is an error naming it.
    pub fn column(&self, vector: &str) -> Result<Vec<f64>> {
        let Some(position) = self.names.iter().position(|name| name.eq_ignore_ascii_case(vector)) else {
            fail!("the raw file has no vector {vector}; it has {}", self.names.join(", "));
        };
        let width = self.names.len();
        Ok((0..self.points).map(|point| self.data[point * width + position]).collect())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn file(points: &[[f64; 2]], declared: usize) -> Vec<u8> {
        let mut bytes = format!("Title: t\nPlotname: DC\nFlags: real\nNo. Variables: 2\nNo. Points: {declared}\nVariables:\n\t0\tv(v-sweep)\tvoltage\n\t1\ti(vd)\tcurrent\nBinary:\n").into_bytes();
        for point in points {
            for value in point {
                bytes.extend_from_slice(&value.to_le_bytes());
            }
        }
        bytes
    }

    #[test]
    fn columns_are_read_point_by_point() {
        let raw = Raw::parse(&file(&[[0.0, -1e-6], [0.5, -2e-6], [1.0, -4e-6]], 3), "a.raw").unwrap();
        assert_eq!(raw.column("v(v-sweep)").unwrap(), vec![0.0, 0.5, 1.0]);
        assert_eq!(raw.column("I(VD)").unwrap(), vec![-1e-6, -2e-6, -4e-6]);
        assert!(raw.column("i(vg)").unwrap_err().0.contains("no vector i(vg)"));
    }

    #[test]
    fn a_short_or_unmarked_file_fails() {
        let problem = Raw::parse(&file(&[[0.0, 1.0]], 2), "short.raw").err().unwrap().0;
        assert!(problem.contains("short.raw") && problem.contains("bytes of data"), "{problem}");
        assert!(Raw::parse(b"Title: t\n", "text.raw").is_err());
    }
}
