//! Cell functions and the timing arcs that follow from them.
//!
//! riage knows each cell's logic function as a Liberty `function` string it
//! owns (written here, not read from a shipped library). Arcs follow from the
//! function: for every output and every input it depends on, one arc per
//! sensitising state, an assignment of the other inputs (in binary counting
//! order) under which the output follows the input; each state's arc is
//! unate, its sense the direction of the change in that state. A dependency
//! whose states differ in sense is non-unate: its states split into a
//! positive_unate and a negative_unate group (mux2_1 S->X, fa_2 A->SUM).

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

/// One output pin, its Liberty function and, for a three-state output, its
/// Liberty `three_state` expression (true: high impedance).
#[derive(Debug, Clone, PartialEq)]
pub struct Output {
    pub pin: &'static str,
    pub function: &'static str,
    /// `three_state`: the inputs' condition under which the output is high
    /// impedance (`(TE_B)` on ebufn_4); `None` for an output always driven.
    pub three_state: Option<&'static str>,
}

/// One cell as riage describes it.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSpec {
    /// Short name, e.g. `inv_1`.
    pub short: &'static str,
    /// Logic inputs in order.
    pub inputs: &'static [&'static str],
    /// Output pins and their Liberty functions, in order.
    pub outputs: &'static [Output],
}

impl CellSpec {
    /// The output pin names, in order.
    pub fn output_pins(&self) -> Vec<&'static str> {
        self.outputs.iter().map(|o| o.pin).collect()
    }
}

const fn out(pin: &'static str, function: &'static str) -> Output {
    Output {
        pin,
        function,
        three_state: None,
    }
}

const fn tristate(pin: &'static str, function: &'static str, three_state: &'static str) -> Output {
    Output {
        pin,
        function,
        three_state: Some(three_state),
    }
}

/// The cells riage describes (sky130_fd_sc_hd naming).
pub const CELLS: &[CellSpec] = &[
    CellSpec {
        short: "inv_1",
        inputs: &["A"],
        outputs: &[out("Y", "(!A)")],
    },
    CellSpec {
        short: "nand2_4",
        inputs: &["A", "B"],
        outputs: &[out("Y", "(!A) | (!B)")],
    },
    CellSpec {
        short: "buf_8",
        inputs: &["A"],
        outputs: &[out("X", "(A)")],
    },
    // A three-high PMOS stack: the worst NBTI case.
    CellSpec {
        short: "nor3_1",
        inputs: &["A", "B", "C"],
        outputs: &[out("Y", "(!A&!B&!C)")],
    },
    // Y = !((!A1_N & !A2_N) | (B1 & B2)): the _N inputs reach Y through an
    // internal NOR, so their arcs are positive_unate.
    CellSpec {
        short: "a2bb2oi_1",
        inputs: &["A1_N", "A2_N", "B1", "B2"],
        outputs: &[out("Y", "(A1_N|A2_N) & !(B1&B2)")],
    },
    CellSpec {
        short: "mux2_1",
        inputs: &["A0", "A1", "S"],
        outputs: &[out("X", "(A0&!S) | (A1&S)")],
    },
    CellSpec {
        short: "fa_2",
        inputs: &["A", "B", "CIN"],
        outputs: &[
            out("COUT", "(A&B) | (A&CIN) | (B&CIN)"),
            out("SUM", "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)"),
        ],
    },
    // Z = A while TE_B is low, high impedance while TE_B is high.
    CellSpec {
        short: "ebufn_4",
        inputs: &["A", "TE_B"],
        outputs: &[tristate("Z", "(A)", "(TE_B)")],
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

/// The other inputs' values under which a driven three-state output is 0
/// (`low`) and 1 (`high`), each the first such state in binary counting
/// order (ebufn_4: `A=0` and `A=1`).
#[derive(Debug, Clone, PartialEq)]
pub struct DataLevels {
    pub low: Vec<(String, bool)>,
    pub high: Vec<(String, bool)>,
}

/// Liberty `timing_type` of an arc, with what a three-state arc needs.
#[derive(Debug, Clone, PartialEq)]
pub enum ArcKind {
    /// `combinational`: the output follows the input in the arc's state.
    Combinational,
    /// `three_state_enable`: the input's edge takes the output from high
    /// impedance to a driven level: `cell_rise` to 1 (data at `high`),
    /// `cell_fall` to 0 (data at `low`).
    Enable(DataLevels),
    /// `three_state_disable`: the input's edge takes the output from a
    /// driven level to high impedance: `cell_rise` from 0 (data at `low`,
    /// Liberty's `0Z`), `cell_fall` from 1 (data at `high`, `1Z`).
    Disable(DataLevels),
}

impl ArcKind {
    /// Liberty's `timing_type` word.
    pub fn liberty(&self) -> &'static str {
        match self {
            ArcKind::Combinational => "combinational",
            ArcKind::Enable(_) => "three_state_enable",
            ArcKind::Disable(_) => "three_state_disable",
        }
    }
    /// `enable` / `disable` for labels and file names; empty for a
    /// combinational arc.
    pub fn word(&self) -> &'static str {
        match self {
            ArcKind::Combinational => "",
            ArcKind::Enable(_) => "enable",
            ArcKind::Disable(_) => "disable",
        }
    }
    /// The data levels of a three-state arc.
    pub fn levels(&self) -> Option<&DataLevels> {
        match self {
            ArcKind::Combinational => None,
            ArcKind::Enable(l) | ArcKind::Disable(l) => Some(l),
        }
    }
}

/// A timing arc: `input` -> `output` with the other inputs held at `side`.
#[derive(Debug, Clone, PartialEq)]
pub struct Arc {
    pub input: String,
    pub output: String,
    pub sense: Sense,
    /// Other inputs and the logic value they are held at (non-controlling).
    /// Empty for a three-state arc, whose data inputs take the values of
    /// its [`ArcKind`]'s [`DataLevels`] for each output edge.
    pub side: Vec<(String, bool)>,
    pub kind: ArcKind,
}

impl Arc {
    /// A combinational arc.
    pub fn combinational(input: &str, output: &str, sense: Sense, side: &[(&str, bool)]) -> Arc {
        Arc {
            input: input.to_string(),
            output: output.to_string(),
            sense,
            side: side.iter().map(|(p, v)| (p.to_string(), *v)).collect(),
            kind: ArcKind::Combinational,
        }
    }
    /// `A->Y` style label; a three-state arc adds its kind
    /// (`TE_B->Z enable`).
    pub fn label(&self) -> String {
        match self.kind {
            ArcKind::Combinational => format!("{}->{}", self.input, self.output),
            _ => format!("{}->{} {}", self.input, self.output, self.kind.word()),
        }
    }
    /// The arc whose switching stresses the cell at this arc's points: a
    /// disable arc's point holds its output, so its stress is its enable
    /// arc's (the same input and data levels, the other edge); any other
    /// arc is its own.
    pub fn stress_arc(&self) -> Arc {
        match &self.kind {
            ArcKind::Disable(l) => Arc {
                sense: match self.sense {
                    Sense::PositiveUnate => Sense::NegativeUnate,
                    Sense::NegativeUnate => Sense::PositiveUnate,
                    Sense::NonUnate => Sense::NonUnate,
                },
                kind: ArcKind::Enable(l.clone()),
                ..self.clone()
            },
            _ => self.clone(),
        }
    }
    /// Whether the arc is three-state enable or disable.
    pub fn is_three_state(&self) -> bool {
        self.kind != ArcKind::Combinational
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
    /// The side-input state as Liberty's `sdf_cond` (SDF syntax, as IHP's
    /// sg13g2 library writes it): `B == 1'b1 && CIN == 1'b0`.
    pub fn sdf_cond(&self) -> String {
        self.side
            .iter()
            .map(|(p, v)| format!("{p} == 1'b{}", u8::from(*v)))
            .collect::<Vec<_>>()
            .join(" && ")
    }
    /// The side-input state for file names: empty without side inputs,
    /// else `.B=1.CIN=0` style.
    pub fn state_slug(&self) -> String {
        self.side.iter().fold(String::new(), |mut s, (p, v)| {
            s.push_str(&format!(".{p}={}", u8::from(*v)));
            s
        })
    }
    /// `B=1` style pin-state string; a three-state arc gives its data
    /// levels (`low A=0, high A=1`).
    pub fn states(&self) -> String {
        let join = |v: &[(String, bool)]| {
            v.iter()
                .map(|(p, v)| format!("{p}={}", u8::from(*v)))
                .collect::<Vec<_>>()
                .join(",")
        };
        if let Some(l) = self.kind.levels() {
            return format!("low {}, high {}", join(&l.low), join(&l.high));
        }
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

fn parse(spec: &CellSpec, function: &str) -> Result<Expr, CellError> {
    let mut p = Parser {
        s: function.as_bytes(),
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
            function: function.to_string(),
            rest: function[p.pos.min(function.len())..].to_string(),
        }),
    }
}

/// Evaluates the function of output `pin` for an assignment of the inputs.
pub fn eval(spec: &CellSpec, pin: &str, env: &BTreeMap<String, bool>) -> Result<bool, CellError> {
    let o = spec
        .outputs
        .iter()
        .find(|o| o.pin == pin)
        .ok_or_else(|| CellError::Pin {
            cell: spec.short.to_string(),
            pin: pin.to_string(),
        })?;
    Ok(parse(spec, o.function)?.eval(env))
}

/// Every assignment of `pins` in binary counting order (the first pin the
/// most significant bit).
fn assignments(pins: &[&str]) -> Vec<Vec<(String, bool)>> {
    (0..(1u32 << pins.len()))
        .map(|code| {
            pins.iter()
                .enumerate()
                .map(|(j, p)| (p.to_string(), (code >> (pins.len() - 1 - j)) & 1 == 1))
                .collect()
        })
        .collect()
}

/// The arcs of a cell, derived from its functions: for every output, every
/// input, every sensitising state of the other inputs (binary counting
/// order, the first listed pin the most significant bit), one unate arc.
/// An output that does not depend on an input at all is an error.
///
/// A three-state output (`three_state` set) is driven only where its
/// `three_state` expression is false: its combinational arcs are the
/// states in which it is driven and follows the input. Each input of the
/// `three_state` expression that the function does not use gets one
/// `three_state_enable` and one `three_state_disable` arc: enable on the
/// edge that makes the expression false (negative_unate when the
/// expression is true with the input high, as `(TE_B)`), disable on the
/// other edge, the other enable inputs at the values that let this one
/// decide, and the data inputs at the first state that drives 0 and the
/// first that drives 1 ([`DataLevels`]).
pub fn arcs(spec: &CellSpec) -> Result<Vec<Arc>, CellError> {
    let mut out = Vec::new();
    for o in spec.outputs {
        let e = parse(spec, o.function)?;
        let z = o.three_state.map(|t| parse(spec, t)).transpose()?;
        let mut f_vars = Vec::new();
        e.vars(&mut f_vars);
        let mut z_vars = Vec::new();
        if let Some(z) = &z {
            z.vars(&mut z_vars);
        }
        for (k, input) in spec.inputs.iter().enumerate() {
            let others: Vec<&str> = spec
                .inputs
                .iter()
                .enumerate()
                .filter(|(j, _)| *j != k)
                .map(|(_, p)| *p)
                .collect();
            let before = out.len();
            let enable_only =
                z_vars.iter().any(|v| v == input) && !f_vars.iter().any(|v| v == input);
            for side in assignments(&others) {
                let mut env: BTreeMap<String, bool> = side.iter().cloned().collect();
                env.insert(input.to_string(), false);
                let (lo, z_lo) = (e.eval(&env), z.as_ref().is_some_and(|z| z.eval(&env)));
                env.insert(input.to_string(), true);
                let (hi, z_hi) = (e.eval(&env), z.as_ref().is_some_and(|z| z.eval(&env)));
                if enable_only {
                    // This input decides the output's impedance in the
                    // first state of the other enable inputs where it does.
                    let decided = out.len() > before;
                    if z_lo != z_hi && !decided {
                        let levels = data_levels(spec, &e, &side, &z_vars, input)?;
                        // The enable edge makes the expression false.
                        let (en, dis) = if z_hi {
                            (Sense::NegativeUnate, Sense::PositiveUnate)
                        } else {
                            (Sense::PositiveUnate, Sense::NegativeUnate)
                        };
                        for (sense, kind) in [
                            (en, ArcKind::Enable(levels.clone())),
                            (dis, ArcKind::Disable(levels)),
                        ] {
                            out.push(Arc {
                                input: input.to_string(),
                                output: o.pin.to_string(),
                                sense,
                                side: Vec::new(),
                                kind,
                            });
                        }
                    }
                    continue;
                }
                if lo != hi && !z_lo && !z_hi {
                    out.push(Arc {
                        input: input.to_string(),
                        output: o.pin.to_string(),
                        sense: if hi {
                            Sense::PositiveUnate
                        } else {
                            Sense::NegativeUnate
                        },
                        side,
                        kind: ArcKind::Combinational,
                    });
                }
            }
            if out.len() == before {
                return Err(CellError::NoArc {
                    cell: spec.short.to_string(),
                    input: input.to_string(),
                    output: o.pin.to_string(),
                });
            }
        }
    }
    Ok(out)
}

/// The data levels of a three-state arc of `input`: with the other enable
/// inputs as in `side` and `input` at its enabling value, the first state
/// of the data inputs (those the `three_state` expression does not use)
/// that drives 0 and the first that drives 1. A function that is constant
/// there is an error.
fn data_levels(
    spec: &CellSpec,
    e: &Expr,
    side: &[(String, bool)],
    z_vars: &[String],
    input: &str,
) -> Result<DataLevels, CellError> {
    let data: Vec<&str> = side
        .iter()
        .map(|(p, _)| p.as_str())
        .filter(|p| !z_vars.iter().any(|v| v == p))
        .collect();
    let mut low = None;
    let mut high = None;
    for d in assignments(&data) {
        let mut env: BTreeMap<String, bool> = side.iter().cloned().collect();
        env.extend(d.iter().cloned());
        env.insert(input.to_string(), false);
        let v = e.eval(&env);
        let slot = if v { &mut high } else { &mut low };
        if slot.is_none() {
            *slot = Some(d);
        }
    }
    match (low, high) {
        (Some(low), Some(high)) => Ok(DataLevels { low, high }),
        _ => Err(CellError::NoArc {
            cell: spec.short.to_string(),
            input: input.to_string(),
            output: "(a constant three-state output)".to_string(),
        }),
    }
}

/// Whether `arcs[k]` is one of several sensitising states of its input and
/// output (then its file names and Liberty groups carry its state).
pub fn state_dependent(arcs: &[Arc], k: usize) -> bool {
    let a = &arcs[k];
    !a.is_three_state()
        && arcs
            .iter()
            .filter(|b| b.input == a.input && b.output == a.output && !b.is_three_state())
            .count()
            > 1
}

/// The timing sense of the combinational dependency `input` -> `output`
/// over all its states: unate if every state has the same sense, else
/// non-unate; `None` without a combinational arc.
pub fn dependency_sense(arcs: &[Arc], input: &str, output: &str) -> Option<Sense> {
    let mut senses = arcs
        .iter()
        .filter(|a| a.input == input && a.output == output && !a.is_three_state())
        .map(|a| a.sense);
    let first = senses.next()?;
    Some(if senses.all(|s| s == first) {
        first
    } else {
        Sense::NonUnate
    })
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
            outputs: {
                const O: &[Output] = &[out("X", "(A&!S) | (B&S)")];
                O
            },
        };
        let a = arcs(&s).unwrap();
        // A: S=0, B either; B: S=1, A either; S: (A,B) = (0,1) and (1,0).
        assert_eq!(a.len(), 6);
        assert_eq!(a[0].side, vec![("B".into(), false), ("S".into(), false)]);
        assert_eq!(a[1].side, vec![("B".into(), true), ("S".into(), false)]);
        let s_arcs: Vec<&Arc> = a.iter().filter(|x| x.input == "S").collect();
        assert_eq!(s_arcs[0].sense, Sense::PositiveUnate);
        assert_eq!(s_arcs[0].states(), "A=0,B=1");
        assert_eq!(s_arcs[1].sense, Sense::NegativeUnate);
        assert_eq!(dependency_sense(&a, "S", "X"), Some(Sense::NonUnate));
        assert_eq!(dependency_sense(&a, "A", "X"), Some(Sense::PositiveUnate));
        let x = CellSpec {
            short: "x",
            inputs: &["A", "B"],
            outputs: {
                const O: &[Output] = &[out("X", "A^B")];
                O
            },
        };
        assert_eq!(
            dependency_sense(&arcs(&x).unwrap(), "A", "X"),
            Some(Sense::NonUnate)
        );
    }

    /// The four cells of issue 8: every sensitising state, both outputs of
    /// fa_2, positive_unate _N inputs of a2bb2oi_1, non-unate S->X.
    #[test]
    fn issue_8_cells_have_every_sensitising_state() {
        let count = |c: &str| arcs(spec(c).unwrap()).unwrap().len();
        assert_eq!(count("nor3_1"), 3);
        assert_eq!(count("a2bb2oi_1"), 12);
        assert_eq!(count("mux2_1"), 6);
        assert_eq!(count("fa_2"), 18);
        let fa = arcs(spec("fa_2").unwrap()).unwrap();
        assert_eq!(fa.iter().filter(|a| a.output == "COUT").count(), 6);
        assert_eq!(dependency_sense(&fa, "A", "SUM"), Some(Sense::NonUnate));
        assert_eq!(
            dependency_sense(&fa, "CIN", "COUT"),
            Some(Sense::PositiveUnate)
        );
        let a2 = arcs(spec("a2bb2oi_1").unwrap()).unwrap();
        assert_eq!(
            dependency_sense(&a2, "A1_N", "Y"),
            Some(Sense::PositiveUnate)
        );
        assert_eq!(dependency_sense(&a2, "B2", "Y"), Some(Sense::NegativeUnate));
        assert!(state_dependent(&a2, 0));
        let nor = arcs(spec("nor3_1").unwrap()).unwrap();
        assert!(!state_dependent(&nor, 0));
        assert_eq!(nor[0].state_slug(), ".B=0.C=0");
        assert_eq!(nor[0].sdf_cond(), "B == 1'b0 && C == 1'b0");
        assert_eq!(nor[0].when(), "!B&!C");
        // Every state really sensitises: the output follows or inverts.
        for c in ["nor3_1", "a2bb2oi_1", "mux2_1", "fa_2"] {
            let s = spec(c).unwrap();
            for a in arcs(s).unwrap() {
                let mut env: BTreeMap<String, bool> = a.side.iter().cloned().collect();
                env.insert(a.input.clone(), false);
                let lo = eval(s, &a.output, &env).unwrap();
                env.insert(a.input.clone(), true);
                let hi = eval(s, &a.output, &env).unwrap();
                assert_ne!(lo, hi, "{c} {}", a.label());
                assert_eq!(hi, a.sense == Sense::PositiveUnate, "{c} {}", a.label());
            }
        }
    }

    /// ebufn_4 (issue 9): A->Z combinational with TE_B low, TE_B->Z enable
    /// (negative_unate: Z leaves high impedance when TE_B falls) and
    /// disable (positive_unate), data levels A=0 and A=1.
    #[test]
    fn three_state_cell_has_enable_and_disable_arcs() {
        let a = arcs(spec("ebufn_4").unwrap()).unwrap();
        assert_eq!(a.len(), 3);
        assert_eq!(a[0].label(), "A->Z");
        assert_eq!(a[0].kind, ArcKind::Combinational);
        assert_eq!(a[0].sense, Sense::PositiveUnate);
        assert_eq!(a[0].states(), "TE_B=0");
        let levels = DataLevels {
            low: vec![("A".into(), false)],
            high: vec![("A".into(), true)],
        };
        assert_eq!(a[1].label(), "TE_B->Z enable");
        assert_eq!(a[1].kind, ArcKind::Enable(levels.clone()));
        assert_eq!(a[1].sense, Sense::NegativeUnate);
        assert_eq!(a[1].kind.liberty(), "three_state_enable");
        assert_eq!(a[1].states(), "low A=0, high A=1");
        assert_eq!(a[2].label(), "TE_B->Z disable");
        assert_eq!(a[2].kind, ArcKind::Disable(levels));
        assert_eq!(a[2].sense, Sense::PositiveUnate);
        assert!((0..3).all(|k| !state_dependent(&a, k)));
        assert_eq!(dependency_sense(&a, "TE_B", "Z"), None);
        // An active-high enable flips both senses.
        let s = CellSpec {
            short: "x",
            inputs: &["A", "TE"],
            outputs: {
                const O: &[Output] = &[tristate("Z", "(!A)", "(!TE)")];
                O
            },
        };
        let b = arcs(&s).unwrap();
        assert_eq!(b[0].sense, Sense::NegativeUnate);
        assert_eq!(b[0].side, vec![("TE".to_string(), true)]);
        assert_eq!(
            (b[1].sense, b[1].kind.word()),
            (Sense::PositiveUnate, "enable")
        );
        assert_eq!(
            (b[2].sense, b[2].kind.word()),
            (Sense::NegativeUnate, "disable")
        );
        // Low and high swap with an inverting function.
        assert_eq!(
            b[1].kind.levels().unwrap().low,
            vec![("A".to_string(), true)]
        );
    }

    #[test]
    fn unknown_cell_and_bad_function_are_errors() {
        assert!(matches!(spec("nocell"), Err(CellError::Unknown(..))));
        let bad = CellSpec {
            short: "bad",
            inputs: &["A"],
            outputs: {
                const O: &[Output] = &[out("Y", "(A &")];
                O
            },
        };
        assert!(matches!(arcs(&bad), Err(CellError::Parse { .. })));
        let pin = CellSpec {
            short: "bad",
            inputs: &["A"],
            outputs: {
                const O: &[Output] = &[out("Y", "A & C")];
                O
            },
        };
        assert!(matches!(arcs(&pin), Err(CellError::Pin { .. })));
    }
}
