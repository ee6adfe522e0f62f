//! Cell functions and arcs.
