pub mod guard;
pub mod rpair;
pub mod rppd;
