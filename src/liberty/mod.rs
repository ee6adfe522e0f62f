//! liberty stage (to be written).
