//! Cell functions and the timing arcs that follow from them.
//!
//! riage knows each cell's logic function as a Liberty `function` string it
//! owns (written here, not read from a shipped library). Arcs follow from the
//! function: for every input, the first assignment of the other inputs (in
//! binary counting order) under which the output depends on that input; the
//! sense follows from the direction of the change.

use std::collections::BTreeMap;

/// Errors from cell descriptions.
#[derive(Debug, thiserror::Error, PartialEq)]
pub enum CellError {
    #[error("riage has no description of cell `{0}` (known: {1})")]
    Unknown(String, String),
    #[error("cell `{cell}`: cannot parse function `{function}` at `{rest}`")]
    Parse {
        cell: String,
        function: String,
        rest: String,
    },
    #[error("cell `{cell}`: function uses pin `{pin}`, which is not an input")]
    Pin { cell: String, pin: String },
    #[error("cell `{cell}`: output {output} does not depend on input {input}")]
    NoArc {
        cell: String,
        input: String,
        output: String,
    },
}

/// Liberty `timing_sense`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    /// The Liberty word.
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// One cell as riage describes it.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    /// Short name, e.g. `inv_1`.
    pub short: &'static str,
    /// Logic inputs in order.
    pub inputs: &'static [&'static str],
    /// Output pin and its Liberty function.
    pub output: &'static str,
    pub function: &'static str,
}

/// The cells riage describes (sky130_fd_sc_hd naming).
pub const CELLS: &[CellSpec] = &[
    CellSpec {
        short: "inv_1",
        inputs: &["A"],
        output: "Y",
        function: "(!A)",
    },
    CellSpec {
        short: "nand2_4",
        inputs: &["A", "B"],
        output: "Y",
        function: "(!A) | (!B)",
    },
    CellSpec {
        short: "buf_8",
        inputs: &["A"],
        output: "X",
        function: "(A)",
    },
];

/// Looks a cell up by short name.
pub fn spec(short: &str) -> Result<&'static CellSpec, CellError> {
    CELLS.iter().find(|c| c.short == short).ok_or_else(|| {
        CellError::Unknown(
            short.to_string(),
            CELLS.iter().map(|c| c.short).collect::<Vec<_>>().join(", "),
        )
    })
}

/// A timing arc: `input` -> `output` with the other inputs held at `side`.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    /// Other inputs and the logic value they are held at (non-controlling).
    pub side: Vec<(String, bool)>,
}

impl Arc {
    /// `A->Y` style label.
    pub fn label(&self) -> String {
        format!("{}->{}", self.input, self.output)
    }
    /// The side-input state as a Liberty `when` expression (`B`, `A&!B`);
    /// empty when the arc has no side inputs.
    pub fn when(&self) -> String {
        self.side
            .iter()
            .map(|(p, v)| if *v { p.clone() } else { format!("!{p}") })
            .collect::<Vec<_>>()
            .join("&")
    }
    /// `B=1` style pin-state string.
    pub fn states(&self) -> String {
        if self.side.is_empty() {
            "-".to_string()
        } else {
            self.side
                .iter()
                .map(|(p, v)| format!("{p}={}", u8::from(*v)))
                .collect::<Vec<_>>()
                .join(",")
        }
    }
}

#[derive(Debug, Clone)]
enum Expr {
    Var(String),
    Not(Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    Const(bool),
}

impl Expr {
    fn eval(&self, env: &BTreeMap<String, bool>) -> bool {
        match self {
            Expr::Var(v) => env[v],
            Expr::Not(e) => !e.eval(env),
            Expr::And(a, b) => a.eval(env) && b.eval(env),
            Expr::Or(a, b) => a.eval(env) || b.eval(env),
            Expr::Xor(a, b) => a.eval(env) ^ b.eval(env),
            Expr::Const(c) => *c,
        }
    }
    fn vars(&self, out: &mut Vec<String>) {
        match self {
            Expr::Var(v) => out.push(v.clone()),
            Expr::Not(e) => e.vars(out),
            Expr::And(a, b) | Expr::Or(a, b) | Expr::Xor(a, b) => {
                a.vars(out);
                b.vars(out);
            }
            Expr::Const(_) => {}
        }
    }
}

/// Recursive-descent parser for Liberty functions: `!`, `'` (postfix not),
/// `&`, `*`, juxtaposition (and), `|`, `+` (or), `^` (xor), parentheses,
/// `0`/`1`.
struct Parser<'a> {
    s: &'a [u8],
    pos: usize,
}

impl Parser<'_> {
    fn ws(&mut self) {
        while self.pos < self.s.len() && self.s[self.pos].is_ascii_whitespace() {
            self.pos += 1;
        }
    }
    fn peek(&mut self) -> Option<u8> {
        self.ws();
        self.s.get(self.pos).copied()
    }
    fn or(&mut self) -> Option<Expr> {
        let mut e = self.xor()?;
        while matches!(self.peek(), Some(b'|') | Some(b'+')) {
            self.pos += 1;
            e = Expr::Or(Box::new(e), Box::new(self.xor()?));
        }
        Some(e)
    }
    fn xor(&mut self) -> Option<Expr> {
        let mut e = self.and()?;
        while self.peek() == Some(b'^') {
            self.pos += 1;
            e = Expr::Xor(Box::new(e), Box::new(self.and()?));
        }
        Some(e)
    }
    fn and(&mut self) -> Option<Expr> {
        let mut e = self.unary()?;
        loop {
            match self.peek() {
                Some(b'&') | Some(b'*') => {
                    self.pos += 1;
                    e = Expr::And(Box::new(e), Box::new(self.unary()?));
                }
                Some(c) if c == b'(' || c == b'!' || c.is_ascii_alphanumeric() => {
                    e = Expr::And(Box::new(e), Box::new(self.unary()?));
                }
                _ => return Some(e),
            }
        }
    }
    fn unary(&mut self) -> Option<Expr> {
        let mut e = match self.peek()? {
            b'!' => {
                self.pos += 1;
                Expr::Not(Box::new(self.unary()?))
            }
            b'(' => {
                self.pos += 1;
                let e = self.or()?;
                if self.peek() != Some(b')') {
                    return None;
                }
                self.pos += 1;
                e
            }
            b'0' => {
                self.pos += 1;
                Expr::Const(false)
            }
            b'1' => {
                self.pos += 1;
                Expr::Const(true)
            }
            c if c.is_ascii_alphabetic() || c == b'_' => {
                let start = self.pos;
                while self.pos < self.s.len()
                    && (self.s[self.pos].is_ascii_alphanumeric() || self.s[self.pos] == b'_')
                {
                    self.pos += 1;
                }
                Expr::Var(String::from_utf8_lossy(&self.s[start..self.pos]).into_owned())
            }
            _ => return None,
        };
        while self.peek() == Some(b'\'') {
            self.pos += 1;
            e = Expr::Not(Box::new(e));
        }
        Some(e)
    }
}

fn parse(spec: &CellSpec) -> Result<Expr, CellError> {
    let mut p = Parser {
        s: spec.function.as_bytes(),
        pos: 0,
    };
    let e = p.or();
    let done = p.peek().is_none();
    match e {
        Some(e) if done => {
            let mut vars = Vec::new();
            e.vars(&mut vars);
            if let Some(v) = vars.iter().find(|v| !spec.inputs.contains(&v.as_str())) {
                return Err(CellError::Pin {
                    cell: spec.short.to_string(),
                    pin: v.clone(),
                });
            }
            Ok(e)
        }
        _ => Err(CellError::Parse {
            cell: spec.short.to_string(),
            function: spec.function.to_string(),
            rest: spec.function[p.pos.min(spec.function.len())..].to_string(),
        }),
    }
}

/// Evaluates the cell's function for an assignment of its inputs.
pub fn eval(spec: &CellSpec, env: &BTreeMap<String, bool>) -> Result<bool, CellError> {
    Ok(parse(spec)?.eval(env))
}

/// The arcs of a cell, one per input, derived from its function.
pub fn arcs(spec: &CellSpec) -> Result<Vec<Arc>, CellError> {
    let e = parse(spec)?;
    let mut out = Vec::new();
    for (k, input) in spec.inputs.iter().enumerate() {
        let others: Vec<&str> = spec
            .inputs
            .iter()
            .enumerate()
            .filter(|(j, _)| *j != k)
            .map(|(_, p)| *p)
            .collect();
        let mut first: Option<(Vec<(String, bool)>, bool)> = None;
        let (mut pos, mut neg) = (false, false);
        for code in 0..(1u32 << others.len()) {
            let mut env = BTreeMap::new();
            let mut side = Vec::new();
            for (j, p) in others.iter().enumerate() {
                // First listed pin is the most significant bit.
                let bit = (code >> (others.len() - 1 - j)) & 1 == 1;
                env.insert(p.to_string(), bit);
                side.push((p.to_string(), bit));
            }
            env.insert(input.to_string(), false);
            let lo = e.eval(&env);
            env.insert(input.to_string(), true);
            let hi = e.eval(&env);
            if lo != hi {
                let positive = hi;
                pos |= positive;
                neg |= !positive;
                if first.is_none() {
                    first = Some((side, positive));
                }
            }
        }
        let (side, _) = first.ok_or_else(|| CellError::NoArc {
            cell: spec.short.to_string(),
            input: input.to_string(),
            output: spec.output.to_string(),
        })?;
        let sense = match (pos, neg) {
            (true, false) => Sense::PositiveUnate,
            (false, true) => Sense::NegativeUnate,
            _ => Sense::NonUnate,
        };
        out.push(Arc {
            input: input.to_string(),
            output: spec.output.to_string(),
            sense,
            side,
        });
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn inverter_arc_is_negative_unate() {
        let a = arcs(spec("inv_1").unwrap()).unwrap();
        assert_eq!(a.len(), 1);
        assert_eq!(a[0].sense, Sense::NegativeUnate);
        assert_eq!(a[0].label(), "A->Y");
        assert_eq!(a[0].states(), "-");
    }

    #[test]
    fn nand_side_input_is_non_controlling() {
        let a = arcs(spec("nand2_4").unwrap()).unwrap();
        assert_eq!(a.len(), 2);
        assert_eq!(a[0].side, vec![("B".to_string(), true)]);
        assert_eq!(a[1].side, vec![("A".to_string(), true)]);
        assert!(a.iter().all(|x| x.sense == Sense::NegativeUnate));
    }

    #[test]
    fn buffer_is_positive_unate() {
        let a = arcs(spec("buf_8").unwrap()).unwrap();
        assert_eq!(a[0].sense, Sense::PositiveUnate);
        assert_eq!(a[0].output, "X");
    }

    #[test]
    fn xor_and_mux_forms_parse() {
        let s = CellSpec {
            short: "x",
            inputs: &["A", "B", "S"],
            output: "X",
            function: "(A&!S) | (B&S)",
        };
        let a = arcs(&s).unwrap();
        assert_eq!(a[2].sense, Sense::NonUnate);
        assert_eq!(a[0].side, vec![("B".into(), false), ("S".into(), false)]);
        let x = CellSpec {
            short: "x",
            inputs: &["A", "B"],
            output: "X",
            function: "A^B",
        };
        assert!(arcs(&x).unwrap().iter().all(|a| a.sense == Sense::NonUnate));
    }

    #[test]
    fn unknown_cell_and_bad_function_are_errors() {
        assert!(matches!(spec("nocell"), Err(CellError::Unknown(..))));
        let bad = CellSpec {
            short: "bad",
            inputs: &["A"],
            output: "Y",
            function: "(A &",
        };
        assert!(matches!(arcs(&bad), Err(CellError::Parse { .. })));
        let pin = CellSpec {
            short: "bad",
            inputs: &["A"],
            output: "Y",
            function: "A & C",
        };
        assert!(matches!(arcs(&pin), Err(CellError::Pin { .. })));
    }
}
