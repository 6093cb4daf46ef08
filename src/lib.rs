pub mod ibis;
