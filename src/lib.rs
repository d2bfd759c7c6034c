pub mod benches;
pub mod kit;
pub mod model;
pub mod net;
pub mod pending;
pub mod playback;
pub mod reduce;
pub mod sim;
