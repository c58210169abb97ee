pub mod guard;
pub mod inverter_pair;
pub mod mirror;
pub mod mos;
pub mod rpair;
pub mod rppd;
pub mod tap;
