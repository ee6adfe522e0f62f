//! ageing stage (to be written).
