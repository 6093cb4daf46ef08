pub mod benches;
pub mod build;
pub mod ibis;
pub mod kit;
pub mod measure;
pub mod playback;
pub mod runner;
pub mod tables;
