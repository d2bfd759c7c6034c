/* Made-up library for the Liberty reader tests. Its units, thresholds and
   values are invented and differ from sky130 on purpose. */
library (nokit_fd_sc_test) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  voltage_unit : "1mV" ;
  current_unit : "1uA" ;
  capacitive_load_unit (1, ff) ;
  define (made_up_flag, library, string) ;
  nom_process : 1.0 ;
  nom_voltage : 1200 ;
  nom_temperature : -5.5 ;
  input_threshold_pct_rise : 40 ;
  input_threshold_pct_fall : 60 ;
  output_threshold_pct_rise : 45 ;
  output_threshold_pct_fall : 55 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 0.8 ;
  default_max_transition : 900 ;
  lu_table_template (grid_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2") ;
    index_2 ("1, 2") ;
  }
  cell (nokit_fd_sc_test__buf_1) {
    area : 3.5 ;
    pg_pin (VPWR) {
      pg_type : primary_power ;
    }
    pin (A) {
      direction : input ;
      capacitance : 1.5 ;
      max_transition : 750 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (grid_2x2) {
          index_1 ("10, 20") ;
          index_2 ("1, 2") ;
          values ("11, 12", \
                  "13, 14") ;
        }
      }
    }
  }
}
