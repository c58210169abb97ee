pub mod guard;
pub mod mos;
pub mod rpair;
pub mod rppd;
