pub mod guard;
pub mod mos;
pub mod rpair;
pub mod rppd;
pub mod tap;
pub mod inverter_pair;
pub mod mirror;
