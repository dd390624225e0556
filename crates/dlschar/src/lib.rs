pub mod liberty;
pub mod model;
