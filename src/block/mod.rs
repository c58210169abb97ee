pub mod delay;
pub mod ring;
