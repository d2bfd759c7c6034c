// Kit files and test inputs shared by the kit tests

use std::path::{Path, PathBuf};

use odrin::kit::pdk_root;

pub const SIX: [&str; 6] = ["inv_1", "clkbuf_8", "mux2_4", "a21oi_2", "ebufn_2", "buf_4"];

pub fn hd_tt() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

pub fn hdll_tt() -> PathBuf {
    pdk_root().join("sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz")
}

pub fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/liberty").join(name)
}
