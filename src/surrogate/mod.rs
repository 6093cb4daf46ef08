pub mod classes;
pub mod command;
pub mod design;
pub mod fit;
pub mod judge;
pub mod report;
pub mod runs;
pub mod surface;
