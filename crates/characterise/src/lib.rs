pub mod config;
pub mod deck;
pub mod function;
pub mod liberty;
pub mod results;
pub mod session;
pub mod verilog;

pub use config::{Cell, Config, Corner};
pub use results::CellResult;
