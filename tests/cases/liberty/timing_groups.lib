/* Made-up timing groups, one from a bus and one naming no pin. */
library (nokit_fd_sc_tables) {
  cell (nokit_fd_sc_tables__bus) {
    pin (Z) {
      direction : output ;
      timing () {
        related_bus_pins : "D" ;
        timing_type : combinational ;
      }
    }
  }
  cell (nokit_fd_sc_tables__unrelated) {
    pin (Z) {
      direction : output ;
      timing () {
        timing_type : combinational ;
      }
    }
  }
}
