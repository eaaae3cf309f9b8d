pub mod compare;
pub mod effort;
pub mod fit;
pub mod taper;
