pub mod corner;
pub mod kit;
pub mod logic;
pub mod netlist;
