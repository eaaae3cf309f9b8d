pub mod sweep;
pub mod table;
