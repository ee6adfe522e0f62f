//! sim stage (to be written).
