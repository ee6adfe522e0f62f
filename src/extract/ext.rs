//! Reading the `device` lines of a Magic `.ext` file.
//!
//! A line reads
//! `device msubckt sky130_fd_pr__nfet_01v8 120 47 121 48 l=30 w=130 "VNB" "A" 60 0 "VGND" 130 6760,364 "Y" 130 6760,364`:
//! class, model, a 1x1 box inside the gate (layout units), parameters, then
//! the substrate node, the gate terminal (node, length, attributes) and the
//! other terminals (node, length, `area,perimeter` in layout units).

/// One terminal of an extracted device.
#[derive(Debug, Clone, PartialEq)]
pub struct ExtTerm {
    /// Node name.
    pub node: String,
    /// Diffusion area of this terminal, square layout units, when given.
    pub area: Option<i64>,
    /// Diffusion perimeter of this terminal, layout units, when given.
    pub perim: Option<i64>,
}

/// One `device` line.
#[derive(Debug, Clone, PartialEq)]
pub struct ExtDevice {
    /// Device class (`msubckt`, `mosfet`, ...).
    pub class: String,
    /// Model name (`sky130_fd_pr__nfet_01v8`).
    pub model: String,
    /// A point inside the gate, layout units.
    pub x: i64,
    /// A point inside the gate, layout units.
    pub y: i64,
    /// Gate length, layout units (`l=` parameter).
    pub l: Option<i64>,
    /// Gate width, layout units (`w=` parameter).
    pub w: Option<i64>,
    /// Substrate node.
    pub sub: String,
    /// Gate node.
    pub gate: String,
    /// Source/drain terminals, in file order.
    pub terms: Vec<ExtTerm>,
}

impl ExtDevice {
    /// Whether this device is a FET (its model name contains `fet`).
    pub fn is_fet(&self) -> bool {
        self.model.contains("fet")
    }
}

/// Splits a line into words; double-quoted words keep their spaces and lose
/// the quotes.
fn words(line: &str) -> Vec<(String, bool)> {
    let mut out = Vec::new();
    let mut chars = line.chars().peekable();
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            chars.next();
        } else if c == '"' {
            chars.next();
            let mut s = String::new();
            for c in chars.by_ref() {
                if c == '"' {
                    break;
                }
                s.push(c);
            }
            out.push((s, true));
        } else {
            let mut s = String::new();
            while let Some(&c) = chars.peek() {
                if c.is_whitespace() {
                    break;
                }
                s.push(c);
                chars.next();
            }
            out.push((s, false));
        }
    }
    out
}

/// Parses all `device` lines of a `.ext` text.
pub fn parse_ext_devices(text: &str) -> Result<Vec<ExtDevice>, String> {
    let mut devs = Vec::new();
    for (n, line) in text.lines().enumerate() {
        if !line.starts_with("device ") {
            continue;
        }
        let bad = |what: &str| format!(".ext line {}: {what}: `{line}`", n + 1);
        let w = words(line);
        if w.len() < 7 {
            return Err(bad("too few fields"));
        }
        let num = |k: usize| -> Result<i64, String> {
            w[k].0.parse::<i64>().map_err(|_| bad("bad coordinate"))
        };
        let (x, y) = (num(3)?, num(4)?);
        let mut k = 7;
        let (mut l, mut wid) = (None, None);
        while k < w.len() && !w[k].1 {
            if let Some((key, v)) = w[k].0.split_once('=') {
                match key {
                    "l" => l = v.parse().ok(),
                    "w" => wid = v.parse().ok(),
                    _ => {}
                }
            }
            k += 1;
        }
        // Substrate node, then the gate: node, length, attributes.
        let sub = w.get(k).ok_or_else(|| bad("no substrate node"))?.0.clone();
        let gate = w
            .get(k + 1)
            .ok_or_else(|| bad("no gate terminal"))?
            .0
            .clone();
        k += 4;
        let mut terms = Vec::new();
        while k < w.len() {
            let node = w[k].0.clone();
            let attr = w.get(k + 2).map(|s| s.0.as_str()).unwrap_or("0");
            let (area, perim) = match attr.split_once(',') {
                Some((a, p)) => (a.parse().ok(), p.parse().ok()),
                None => (None, None),
            };
            terms.push(ExtTerm { node, area, perim });
            k += 3;
        }
        devs.push(ExtDevice {
            class: w[1].0.clone(),
            model: w[2].0.clone(),
            x,
            y,
            l,
            w: wid,
            sub,
            gate,
            terms,
        });
    }
    Ok(devs)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn device_line_is_parsed() {
        let t = "tech sky130A\ndevice msubckt sky130_fd_pr__nfet_01v8 120 47 121 48 l=30 w=130 \"VNB\" \"A\" 60 0 \"VGND\" 130 6760,364 \"Y\" 130 6760,364\n";
        let d = parse_ext_devices(t).unwrap();
        assert_eq!(d.len(), 1);
        let d = &d[0];
        assert_eq!((d.x, d.y, d.l, d.w), (120, 47, Some(30), Some(130)));
        assert_eq!((d.sub.as_str(), d.gate.as_str()), ("VNB", "A"));
        assert_eq!(d.terms.len(), 2);
        assert_eq!(d.terms[0].node, "VGND");
        assert_eq!((d.terms[1].area, d.terms[1].perim), (Some(6760), Some(364)));
        assert!(d.is_fet());
    }
}
