/* A made-up table that names a template the library lacks. */
library (nokit_fd_sc_tables) {
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 0.3, 0.7") ;
    index_2 ("0.01, 0.02, 0.05, 0.1") ;
  }
  cell (nokit_fd_sc_tables__inv_1) {
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_3x4) {
          values ("1.0, 1.5, 2.5, 4.0", "1.4, 2.1, 3.3, 5.0", "2.0, 2.9, 4.6, 7.2") ;
        }
        cell_fall (delay_9x9) {
          values ("1.0, 1.5, 2.5, 4.0", "1.4, 2.1, 3.3, 5.0", "2.0, 2.9, 4.6, 7.2") ;
        }
      }
    }
  }
}
