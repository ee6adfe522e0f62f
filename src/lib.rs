//! riage: characterises standard cells with ngspice and writes ageing-aware
//! Liberty. One module per stage, plain data between them.

pub mod ageing;
pub mod cells;
pub mod charact;
pub mod check;
pub mod deck;
pub mod extract;
pub mod flow;
pub mod kit;
pub mod liberty;
pub mod libout;
pub mod measure;
pub mod report;
pub mod sim;
pub mod spec;
pub mod sta;
