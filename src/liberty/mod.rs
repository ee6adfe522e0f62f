//! Liberty: reading the kit's library (header and reference cells), typed
//! timing data, a deterministic writer, and OpenSTA's table lookup.
//!
//! - [`parse`]: generic Liberty syntax to a [`parse::Group`] tree.
//! - [`model`]: typed data ([`Library`], [`Header`], [`Cell`], [`Pin`],
//!   [`Timing`], [`Table`]) and reading it from groups.
//! - [`write`](mod@write): the writer (one function per group, one number formatter).
//! - [`interp`]: [`Table::lookup`], OpenSTA's `table_lookup` rule.
//!
//! Units: every number is in the library's own units ([`Units`] says how many
//! seconds, farads, ... one unit is). Threshold fractions are 0..1.

pub mod interp;
pub mod model;
pub mod parse;
pub mod write;

pub use model::{
    Cell, Direction, DriverWaveform, Header, Library, OperatingConditions, PgPin, Pin, Table,
    Thresholds, Timing, TimingSense, Units, kit_cell, read_library,
};
pub use parse::{Group, Value, read_cells};
pub use write::{fmt_num, write_library, write_library_file};

/// Errors of the Liberty module. Messages name the file and line where there
/// is one, and the cell, pin and table concerned.
#[derive(Debug, thiserror::Error)]
pub enum LibertyError {
    #[error("{file}: cannot read or write: {source}")]
    Io {
        file: String,
        #[source]
        source: std::io::Error,
    },
    #[error("{file}:{line}: Liberty syntax error: {msg}")]
    Syntax {
        file: String,
        line: usize,
        msg: String,
    },
    #[error("{file}: no cell `{cell}` in this Liberty file")]
    NoCell { file: String, cell: String },
    #[error("{file}:{line}: library header: {msg}")]
    Header {
        file: String,
        line: usize,
        msg: String,
    },
    #[error("{file}:{line}: {place}: {msg}")]
    Data {
        file: String,
        line: usize,
        place: Box<Place>,
        msg: String,
    },
    #[error("cannot write Liberty: {place}: {msg}")]
    Write { place: Box<Place>, msg: String },
}

/// Where in a library an error is: cell, pin and table names (empty when not
/// concerned).
#[derive(Debug, Clone, PartialEq, Eq, Default)]
pub struct Place {
    pub cell: String,
    pub pin: String,
    pub table: String,
}

impl Place {
    /// A boxed place (the form errors carry).
    pub fn boxed(cell: &str, pin: &str, table: &str) -> Box<Place> {
        Box::new(Place {
            cell: cell.to_string(),
            pin: pin.to_string(),
            table: table.to_string(),
        })
    }
}

impl std::fmt::Display for Place {
    /// `cell `c` pin `p` table `t``, leaving out the empty parts.
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let mut parts = Vec::new();
        if !self.cell.is_empty() {
            parts.push(format!("cell `{}`", self.cell));
        }
        if !self.pin.is_empty() {
            parts.push(format!("pin `{}`", self.pin));
        }
        if !self.table.is_empty() {
            parts.push(format!("table `{}`", self.table));
        }
        if parts.is_empty() {
            f.write_str("library")
        } else {
            f.write_str(&parts.join(" "))
        }
    }
}
