//! deck stage (to be written).
