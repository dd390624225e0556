use std::path::PathBuf;

#[derive(Debug, thiserror::Error)]
pub enum Error {
    #[error("unknown layer '{0}' (not in the sky130 layer map)")]
    UnknownLayer(String),
    #[error("{path}: {source}")]
    Io { path: PathBuf, source: std::io::Error },
    #[error("{path}: cannot read GDS: {message}")]
    Gds { path: PathBuf, message: String },
    #[error("{path}: cannot read LEF: {message}")]
    Lef { path: PathBuf, message: String },
    #[error("{0}")]
    Geometry(String),
    #[error("Magic round trip: {0}")]
    Magic(String),
}

pub type Result<T> = std::result::Result<T, Error>;
