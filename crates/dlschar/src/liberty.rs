//! Liberty through the liberty-db crate.
