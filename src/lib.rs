pub mod block;
pub mod cli;
pub mod error;
pub mod geom;
pub mod layout;
pub mod netlist;
pub mod output;
pub mod pdk;
pub mod prim;
pub mod sizing;
pub mod units;

use std::fmt;

/// Why a command failed: bad input exits with 2, anything else with 1.
#[derive(Debug, Clone, PartialEq, Eq)]
pub enum Error {
    Input(String),
    Failed(String),
}

impl Error {
    pub fn exit_code(&self) -> i32 {
        match self {
            Error::Input(_) => 2,
            Error::Failed(_) => 1,
        }
    }
}

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        match self {
            Error::Input(message) | Error::Failed(message) => f.write_str(message),
        }
    }
}

impl std::error::Error for Error {}

pub fn input(message: impl fmt::Display) -> Error {
    Error::Input(message.to_string())
}
