library (nokit_fd_sc_test) {
  time_unit : "1ps" ;
  cell (nokit_fd_sc_test__buf_1) {
    pin (A) {
      direction : input ;
    }
    pin (X) {
      direction : output ;
