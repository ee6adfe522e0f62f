//! measure stage (to be written).
