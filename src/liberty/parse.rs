//! A generic Liberty reader: text to a tree of [`Group`]s.
//!
//! The reader knows Liberty's syntax only, not its semantics: a group is
//! `kind (args) { ... }`, a simple attribute is `name : value ;`, a complex
//! attribute is `name (args) ;` (`index_1(...)`, `values(...)`,
//! `capacitive_load_unit(1, "pf")`, `define(...)`). It handles `/* */`
//! comments (kept, see [`Group::comments`]), `//` line comments, `\`
//! line continuations (also inside quoted strings) and optional `;` after
//! attributes.
//!
//! [`read_cells`] reads only the library header (everything before the first
//! `cell` group) and the requested cells, found by scanning for their
//! `cell ("name")` boundaries; this is what makes reading one cell of the kit's
//! 13 MB file fast in debug builds.

use std::borrow::Cow;
use std::path::Path;

use super::LibertyError;

/// The value of a simple attribute (`name : value ;`).
#[derive(Debug, Clone, PartialEq)]
pub enum Value {
    /// A quoted string, quotes removed: `function : "(!A)"`.
    Str(String),
    /// A bare number: `area : 3.75`.
    Num(f64),
    /// Any other bare word or expression, tokens joined by one space:
    /// `default_wire_load_mode : top`.
    Word(String),
}

impl Value {
    /// The value as a number: a bare number, or a quoted/bare word that parses
    /// as one.
    pub fn as_f64(&self) -> Option<f64> {
        match self {
            Value::Num(x) => Some(*x),
            Value::Str(s) | Value::Word(s) => s.trim().parse().ok(),
        }
    }

    /// The value as text: strings and words as they are, numbers as written by
    /// Rust's shortest round-trip formatting.
    pub fn as_text(&self) -> Cow<'_, str> {
        match self {
            Value::Str(s) | Value::Word(s) => Cow::Borrowed(s),
            Value::Num(x) => Cow::Owned(x.to_string()),
        }
    }
}

/// One Liberty group, e.g. `cell ("inv") { ... }`.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Group {
    /// Group keyword: `library`, `cell`, `pin`, `timing`, `cell_rise`, ...
    pub kind: String,
    /// Arguments in the parentheses, quotes removed (`timing ()` has none).
    pub args: Vec<String>,
    /// Simple attributes in file order.
    pub attrs: Vec<(String, Value)>,
    /// Complex attributes in file order, arguments with quotes removed:
    /// `index_1("1, 2")` is `("index_1", ["1, 2"])`.
    pub complex: Vec<(String, Vec<String>)>,
    /// Nested groups in file order.
    pub groups: Vec<Group>,
    /// `/* */` comments directly in this group's body (not in nested groups),
    /// one entry per comment line, trimmed, a leading `*` removed. For the
    /// top-level group this also holds the comments before it.
    pub comments: Vec<String>,
    /// 1-based line of the group keyword in its file.
    pub line: usize,
}

impl Group {
    /// The first simple attribute called `name`.
    pub fn attr(&self, name: &str) -> Option<&Value> {
        self.attrs.iter().find(|(n, _)| n == name).map(|(_, v)| v)
    }

    /// The first complex attribute called `name`.
    pub fn complex_attr(&self, name: &str) -> Option<&[String]> {
        self.complex
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, a)| a.as_slice())
    }

    /// Nested groups of a kind, in file order.
    pub fn groups_of<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }

    /// The first argument, or `""`.
    pub fn name(&self) -> &str {
        self.args.first().map(String::as_str).unwrap_or("")
    }
}

/// Reads and parses a whole Liberty file.
pub fn read_file(path: &Path) -> Result<Group, LibertyError> {
    let text = read_text(path)?;
    parse_str(&text, &path.display().to_string())
}

/// Parses Liberty text holding one top-level group. `file` names the source
/// in error messages.
pub fn parse_str(text: &str, file: &str) -> Result<Group, LibertyError> {
    parse_at(text, file, 1)
}

/// Reads the library header (all statements before the first `cell` group)
/// and only the cells named in `cells` (full names), in the order asked. A
/// name that is not in the file is an error. Library-level statements after
/// the first cell are not read.
pub fn read_cells(path: &Path, cells: &[&str]) -> Result<Group, LibertyError> {
    let text = read_text(path)?;
    read_cells_str(&text, &path.display().to_string(), cells)
}

/// [`read_cells`] on text already in memory.
pub fn read_cells_str(text: &str, file: &str, cells: &[&str]) -> Result<Group, LibertyError> {
    let header_end = first_cell_start(text).unwrap_or_else(|| last_brace(text));
    let mut header_text = String::with_capacity(header_end + 2);
    header_text.push_str(&text[..header_end]);
    header_text.push_str("\n}\n");
    let mut lib = parse_at(&header_text, file, 1)?;
    // Only when no cell starts a line can the "header" hold cells: drop them.
    lib.groups.retain(|g| g.kind != "cell");
    for name in cells {
        let start = find_cell(text, name).ok_or_else(|| LibertyError::NoCell {
            file: file.to_string(),
            cell: name.to_string(),
        })?;
        let end = group_end(text, start, file)?;
        let line = 1 + count_newlines(&text.as_bytes()[..start]);
        let g = parse_at(&text[start..end], file, line)?;
        lib.groups.push(g);
    }
    Ok(lib)
}

fn read_text(path: &Path) -> Result<String, LibertyError> {
    std::fs::read_to_string(path).map_err(|source| LibertyError::Io {
        file: path.display().to_string(),
        source,
    })
}

fn count_newlines(b: &[u8]) -> usize {
    b.iter().filter(|&&c| c == b'\n').count()
}

fn last_brace(text: &str) -> usize {
    text.rfind('}').unwrap_or(text.len())
}

fn is_word_byte(c: u8) -> bool {
    c.is_ascii_alphanumeric() || c == b'_'
}

/// Byte offset of the first `cell` keyword that opens a group, scanning line
/// starts only (the keyword must be the first word on its line).
fn first_cell_start(text: &str) -> Option<usize> {
    let b = text.as_bytes();
    let mut pos = 0;
    while pos < b.len() {
        let line_end = memchr_nl(b, pos);
        let mut i = pos;
        while i < line_end && (b[i] == b' ' || b[i] == b'\t') {
            i += 1;
        }
        if b[i..line_end].starts_with(b"cell")
            && !b.get(i + 4).copied().is_some_and(is_word_byte)
            && b[i + 4..line_end].iter().find(|c| !c.is_ascii_whitespace()) == Some(&b'(')
        {
            return Some(i);
        }
        pos = line_end + 1;
    }
    None
}

fn memchr_nl(b: &[u8], from: usize) -> usize {
    b[from..]
        .iter()
        .position(|&c| c == b'\n')
        .map_or(b.len(), |p| from + p)
}

/// Byte offset of the `cell` keyword of `cell ( "name" )`.
fn find_cell(text: &str, name: &str) -> Option<usize> {
    let b = text.as_bytes();
    let mut from = 0;
    while let Some(p) = text[from..].find(name) {
        let at = from + p;
        from = at + name.len().max(1);
        // After the name: optional quote, spaces, `)`.
        let mut j = at + name.len();
        if b.get(j) == Some(&b'"') {
            j += 1;
        } else if b.get(j).copied().is_some_and(is_word_byte) {
            continue;
        }
        while b.get(j).is_some_and(|c| c.is_ascii_whitespace()) {
            j += 1;
        }
        if b.get(j) != Some(&b')') {
            continue;
        }
        // Before the name: optional quote, spaces, `(`, spaces, `cell`.
        let mut i = at;
        if i > 0 && b[i - 1] == b'"' {
            i -= 1;
        }
        while i > 0 && b[i - 1].is_ascii_whitespace() {
            i -= 1;
        }
        if i == 0 || b[i - 1] != b'(' {
            continue;
        }
        i -= 1;
        while i > 0 && b[i - 1].is_ascii_whitespace() {
            i -= 1;
        }
        if i >= 4 && &b[i - 4..i] == b"cell" && (i == 4 || !is_word_byte(b[i - 5])) {
            return Some(i - 4);
        }
    }
    None
}

/// Byte offset just past the `}` closing the group that starts at `start`,
/// skipping strings and comments.
fn group_end(text: &str, start: usize, file: &str) -> Result<usize, LibertyError> {
    let b = text.as_bytes();
    let mut depth = 0usize;
    let mut i = start;
    while i < b.len() {
        match b[i] {
            b'"' => {
                i += 1;
                while i < b.len() && b[i] != b'"' {
                    if b[i] == b'\\' {
                        i += 1;
                    }
                    i += 1;
                }
            }
            b'/' if b.get(i + 1) == Some(&b'*') => {
                i = text[i + 2..].find("*/").map_or(b.len(), |p| i + 2 + p + 1);
            }
            b'{' => depth += 1,
            b'}' => {
                if depth <= 1 {
                    return Ok(i + 1);
                }
                depth -= 1;
            }
            _ => {}
        }
        i += 1;
    }
    Err(LibertyError::Syntax {
        file: file.to_string(),
        line: 1 + count_newlines(&b[..start]),
        msg: "group is not closed before the end of the file".to_string(),
    })
}

// ---------------------------------------------------------------- lexer

#[derive(Debug, Clone, PartialEq)]
enum Tok<'a> {
    Word(Cow<'a, str>),
    Str(Cow<'a, str>),
    Colon,
    Semi,
    LParen,
    RParen,
    LBrace,
    RBrace,
    Comma,
    Eof,
}

struct Lexer<'a> {
    text: &'a str,
    b: &'a [u8],
    pos: usize,
    line: usize,
    file: &'a str,
    comments: Vec<String>,
}

impl<'a> Lexer<'a> {
    fn err(&self, line: usize, msg: impl Into<String>) -> LibertyError {
        LibertyError::Syntax {
            file: self.file.to_string(),
            line,
            msg: msg.into(),
        }
    }

    /// Skips blanks, continuations and comments.
    fn skip_trivia(&mut self) -> Result<(), LibertyError> {
        loop {
            let Some(&c) = self.b.get(self.pos) else {
                return Ok(());
            };
            match c {
                b'\n' => {
                    self.line += 1;
                    self.pos += 1;
                }
                b' ' | b'\t' | b'\r' | b'\x0c' => self.pos += 1,
                b'\\' => match self.continuation_at(self.pos) {
                    Some(j) => {
                        self.pos = j;
                        self.line += 1;
                    }
                    None => return Ok(()),
                },
                b'/' if self.b.get(self.pos + 1) == Some(&b'*') => {
                    let start_line = self.line;
                    let body_start = self.pos + 2;
                    let Some(p) = self.text[body_start..].find("*/") else {
                        return Err(self.err(start_line, "comment is not closed"));
                    };
                    let body = &self.text[body_start..body_start + p];
                    self.line += count_newlines(body.as_bytes());
                    for l in body.lines() {
                        let l = l.trim();
                        let l = l.strip_prefix('*').map_or(l, str::trim);
                        if !l.is_empty() {
                            self.comments.push(l.to_string());
                        }
                    }
                    self.pos = body_start + p + 2;
                }
                b'/' if self.b.get(self.pos + 1) == Some(&b'/') => {
                    self.pos = memchr_nl(self.b, self.pos);
                }
                _ => return Ok(()),
            }
        }
    }

    /// If a `\` at `i` is followed by blanks and a newline, the offset just
    /// past that newline.
    fn continuation_at(&self, i: usize) -> Option<usize> {
        let mut j = i + 1;
        while let Some(&c) = self.b.get(j) {
            match c {
                b' ' | b'\t' | b'\r' => j += 1,
                b'\n' => return Some(j + 1),
                _ => return None,
            }
        }
        None
    }

    /// The next token and the line it starts on.
    fn next(&mut self) -> Result<(Tok<'a>, usize), LibertyError> {
        self.skip_trivia()?;
        let line = self.line;
        let Some(&c) = self.b.get(self.pos) else {
            return Ok((Tok::Eof, line));
        };
        let single = match c {
            b':' => Some(Tok::Colon),
            b';' => Some(Tok::Semi),
            b'(' => Some(Tok::LParen),
            b')' => Some(Tok::RParen),
            b'{' => Some(Tok::LBrace),
            b'}' => Some(Tok::RBrace),
            b',' => Some(Tok::Comma),
            _ => None,
        };
        if let Some(t) = single {
            self.pos += 1;
            return Ok((t, line));
        }
        if c == b'"' {
            return self.string(line).map(|s| (Tok::Str(s), line));
        }
        let start = self.pos;
        while let Some(&c) = self.b.get(self.pos) {
            let stop = c.is_ascii_whitespace()
                || matches!(c, b':' | b';' | b'(' | b')' | b'{' | b'}' | b',' | b'"')
                || (c == b'/' && matches!(self.b.get(self.pos + 1), Some(b'*' | b'/')))
                || (c == b'\\' && self.continuation_at(self.pos).is_some());
            if stop {
                break;
            }
            self.pos += 1;
        }
        Ok((Tok::Word(Cow::Borrowed(&self.text[start..self.pos])), line))
    }

    /// A quoted string starting at the current `"`; `\"` is a quote,
    /// backslash-newline is removed, other escapes are kept as written.
    fn string(&mut self, line: usize) -> Result<Cow<'a, str>, LibertyError> {
        let start = self.pos + 1;
        let mut i = start;
        let mut plain = true;
        while let Some(&c) = self.b.get(i) {
            match c {
                b'"' => break,
                b'\\' => {
                    plain = false;
                    i += 2;
                }
                b'\n' => {
                    plain = false;
                    i += 1;
                }
                _ => i += 1,
            }
        }
        if i >= self.b.len() {
            return Err(self.err(line, "quoted string is not closed"));
        }
        let raw = &self.text[start..i];
        self.pos = i + 1;
        if plain {
            return Ok(Cow::Borrowed(raw));
        }
        let mut s = String::with_capacity(raw.len());
        let rb = raw.as_bytes();
        let mut k = 0;
        let mut seg = 0;
        while k < rb.len() {
            if rb[k] == b'\n' {
                self.line += 1;
                k += 1;
            } else if rb[k] == b'\\' {
                s.push_str(&raw[seg..k]);
                let mut j = k + 1;
                while j < rb.len() && matches!(rb[j], b' ' | b'\t' | b'\r') {
                    j += 1;
                }
                if j < rb.len() && rb[j] == b'\n' {
                    self.line += 1;
                    k = j + 1;
                } else if rb.get(k + 1) == Some(&b'"') {
                    s.push('"');
                    k += 2;
                } else {
                    s.push('\\');
                    k += 1;
                }
                seg = k;
                continue;
            } else {
                k += 1;
                continue;
            }
        }
        s.push_str(&raw[seg..]);
        Ok(Cow::Owned(s))
    }
}

// ---------------------------------------------------------------- parser

struct Parser<'a> {
    lx: Lexer<'a>,
    peeked: Option<(Tok<'a>, usize)>,
}

impl<'a> Parser<'a> {
    fn next(&mut self) -> Result<(Tok<'a>, usize), LibertyError> {
        match self.peeked.take() {
            Some(t) => Ok(t),
            None => self.lx.next(),
        }
    }

    fn peek(&mut self) -> Result<&(Tok<'a>, usize), LibertyError> {
        if self.peeked.is_none() {
            self.peeked = Some(self.lx.next()?);
        }
        Ok(self.peeked.as_ref().expect("peeked token was just stored"))
    }

    /// Parses `( args )` after the opening parenthesis was read.
    fn args(&mut self) -> Result<Vec<String>, LibertyError> {
        let mut args = Vec::new();
        let mut cur: Option<String> = None;
        loop {
            let (t, line) = self.next()?;
            match t {
                Tok::RParen => {
                    if let Some(a) = cur.take() {
                        args.push(a);
                    }
                    return Ok(args);
                }
                Tok::Comma => args.push(cur.take().unwrap_or_default()),
                Tok::Word(w) | Tok::Str(w) => match &mut cur {
                    Some(a) => {
                        a.push(' ');
                        a.push_str(&w);
                    }
                    None => cur = Some(w.into_owned()),
                },
                Tok::Eof => return Err(self.lx.err(line, "end of file inside `( )`")),
                other => {
                    return Err(self
                        .lx
                        .err(line, format!("unexpected {other:?} inside `( )`")));
                }
            }
        }
    }

    /// Parses statements until `}` (or end of file for the top level).
    fn body(&mut self, g: &mut Group, top: bool) -> Result<(), LibertyError> {
        loop {
            let (t, line) = self.next()?;
            g.comments.append(&mut self.lx.comments);
            let name = match t {
                Tok::RBrace if !top => return Ok(()),
                Tok::Eof if top => return Ok(()),
                Tok::Eof => {
                    return Err(self.lx.err(
                        g.line,
                        format!(
                            "group `{}` is not closed before the end of the file",
                            g.kind
                        ),
                    ));
                }
                Tok::Semi => continue,
                Tok::Word(w) => w.into_owned(),
                other => {
                    return Err(self.lx.err(
                        line,
                        format!("expected an attribute or group name, found {other:?}"),
                    ));
                }
            };
            let (t, tline) = self.next()?;
            match t {
                Tok::Colon => {
                    let v = self.simple_value(line)?;
                    g.attrs.push((name, v));
                }
                Tok::LParen => {
                    let args = self.args()?;
                    if self.peek()?.0 == Tok::LBrace {
                        self.next()?;
                        let mut sub = Group {
                            kind: name,
                            args,
                            line,
                            ..Group::default()
                        };
                        self.body(&mut sub, false)?;
                        g.groups.push(sub);
                    } else {
                        if self.peek()?.0 == Tok::Semi {
                            self.next()?;
                        }
                        g.complex.push((name, args));
                    }
                }
                other => {
                    return Err(self.lx.err(
                        tline,
                        format!("after `{name}` expected `:` or `(`, found {other:?}"),
                    ));
                }
            }
        }
    }

    /// Tokens after `:` up to `;`, `}` or a new line.
    fn simple_value(&mut self, line: usize) -> Result<Value, LibertyError> {
        let mut parts: Vec<(Tok<'a>, usize)> = Vec::new();
        loop {
            let (t, l) = self.peek()?.clone();
            match t {
                Tok::Semi => {
                    self.next()?;
                    break;
                }
                Tok::RBrace | Tok::Eof => break,
                _ if !parts.is_empty() && l > parts[parts.len() - 1].1 => break,
                _ => {
                    self.next()?;
                    parts.push((t, l));
                }
            }
        }
        match parts.as_slice() {
            [] => Err(self.lx.err(line, "attribute has no value")),
            [(Tok::Str(s), _)] => Ok(Value::Str(s.to_string())),
            [(Tok::Word(w), _)] => Ok(match w.parse::<f64>() {
                Ok(x) if looks_numeric(w) => Value::Num(x),
                _ => Value::Word(w.to_string()),
            }),
            many => {
                let mut s = String::new();
                for (t, _) in many {
                    if !s.is_empty() {
                        s.push(' ');
                    }
                    match t {
                        Tok::Word(w) | Tok::Str(w) => s.push_str(w),
                        Tok::Colon => s.push(':'),
                        Tok::LParen => s.push('('),
                        Tok::RParen => s.push(')'),
                        Tok::LBrace => s.push('{'),
                        Tok::Comma => s.push(','),
                        _ => {}
                    }
                }
                Ok(Value::Word(s))
            }
        }
    }
}

/// Rust also parses `inf` and `NaN`; Liberty numbers start with a digit, a
/// sign or a point.
fn looks_numeric(w: &str) -> bool {
    w.bytes()
        .next()
        .is_some_and(|c| c.is_ascii_digit() || matches!(c, b'-' | b'+' | b'.'))
}

fn parse_at(text: &str, file: &str, first_line: usize) -> Result<Group, LibertyError> {
    let mut p = Parser {
        lx: Lexer {
            text,
            b: text.as_bytes(),
            pos: 0,
            line: first_line,
            file,
            comments: Vec::new(),
        },
        peeked: None,
    };
    let mut root = Group::default();
    p.body(&mut root, true)?;
    let mut groups = std::mem::take(&mut root.groups);
    match groups.len() {
        1 if root.attrs.is_empty() && root.complex.is_empty() => {
            let mut g = groups.pop().expect("one group");
            let mut comments = root.comments;
            comments.append(&mut g.comments);
            g.comments = comments;
            Ok(g)
        }
        0 => Err(LibertyError::Syntax {
            file: file.to_string(),
            line: first_line,
            msg: "no group found".to_string(),
        }),
        _ => Err(LibertyError::Syntax {
            file: file.to_string(),
            line: groups.get(1).map_or(first_line, |g| g.line),
            msg: "more than one top-level group, or statements outside the group".to_string(),
        }),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn parses_groups_attrs_complex_and_comments() {
        let text = "/* made by a test */\nlibrary (\"l\") {\n  define(x, cell, string);\n  time_unit : \"1ns\" ;\n  capacitive_load_unit(1.0, \"pf\");\n  mode : top\n  cell (c) { /* c1 */\n    area : 1.5;\n    pin(A) { direction : input; }\n    t (\"x\") { values(\"1, 2\", \\\n      \"3, 4\"); }\n  }\n}\n";
        let g = parse_str(text, "t.lib").unwrap();
        assert_eq!(g.kind, "library");
        assert_eq!(g.args, vec!["l"]);
        assert_eq!(g.comments, vec!["made by a test"]);
        assert_eq!(g.attr("time_unit"), Some(&Value::Str("1ns".into())));
        assert_eq!(g.attr("mode"), Some(&Value::Word("top".into())));
        assert_eq!(
            g.complex_attr("capacitive_load_unit").unwrap(),
            &["1.0".to_string(), "pf".to_string()]
        );
        assert_eq!(g.complex_attr("define").unwrap().len(), 3);
        let c = &g.groups[0];
        assert_eq!((c.kind.as_str(), c.name(), c.line), ("cell", "c", 7));
        assert_eq!(c.comments, vec!["c1"]);
        assert_eq!(c.attr("area"), Some(&Value::Num(1.5)));
        assert_eq!(c.groups[0].attr("direction").unwrap().as_text(), "input");
        let t = &c.groups[1];
        assert_eq!(t.line, 10);
        assert_eq!(t.complex_attr("values").unwrap(), &["1, 2", "3, 4"]);
    }

    #[test]
    fn string_continuation_and_escapes() {
        let text = "g () {\n a : \"x\\\n y\" ;\n b : \"q\\\"r\";\n c : 1 ;\n}\n";
        let g = parse_str(text, "t.lib").unwrap();
        assert_eq!(g.attr("a"), Some(&Value::Str("x y".into())));
        assert_eq!(g.attr("b"), Some(&Value::Str("q\"r".into())));
        assert_eq!(g.attr("c"), Some(&Value::Num(1.0)));
    }

    #[test]
    fn errors_name_file_and_line() {
        let e = parse_str("library (l) {\n  a : 1;\n  b c;\n}\n", "bad.lib").unwrap_err();
        let m = e.to_string();
        assert!(m.contains("bad.lib") && m.contains(":3"), "{m}");
        let e = parse_str("library (l) {\n  a : 1;\n", "open.lib").unwrap_err();
        assert!(e.to_string().contains("not closed"), "{e}");
    }

    #[test]
    fn read_cells_finds_cells_by_boundary() {
        let text = "library (l) {\n  a : 1;\n  cell (\"x_1\") { area : 1; }\n  cell (\"x_12\") {\n    area : 2;\n    pin (A) { s : \"}\"; }\n  }\n  cell (x) { area : 3; }\n}\n";
        let g = read_cells_str(text, "t.lib", &["x_12", "x"]).unwrap();
        assert_eq!(g.attr("a"), Some(&Value::Num(1.0)));
        let names: Vec<_> = g.groups.iter().map(|c| c.name()).collect();
        assert_eq!(names, vec!["x_12", "x"]);
        assert_eq!(g.groups[0].line, 4);
        assert_eq!(g.groups[0].groups[0].line, 6);
        assert_eq!(g.groups[1].attr("area"), Some(&Value::Num(3.0)));
        let e = read_cells_str(text, "t.lib", &["x_2"]).unwrap_err();
        assert!(matches!(e, LibertyError::NoCell { .. }), "{e}");
        assert!(e.to_string().contains("x_2") && e.to_string().contains("t.lib"));
    }
}
