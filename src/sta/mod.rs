//! sta stage (to be written).
