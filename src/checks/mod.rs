pub mod bench;
pub mod kit_error;
pub mod lookup;
pub mod matched;
pub mod paths;
pub mod pending;
pub mod verify;
