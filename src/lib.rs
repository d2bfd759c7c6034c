pub mod kit;
pub mod model;
pub mod net;
pub mod reduce;
pub mod sim;
