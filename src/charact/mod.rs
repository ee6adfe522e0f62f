//! charact stage (to be written).
