/* Made-up library for the NLDM table tests. Every number is invented, and
   the delay surfaces are not bilinear on purpose. */
library (nokit_fd_sc_tables) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage : 1.5 ;
  nom_temperature : 30 ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1.0 ;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3, 4") ;
  }
  lu_table_template (delay_4x3) {
    variable_1 : total_output_net_capacitance ;
    variable_2 : input_net_transition ;
    index_1 ("0.01, 0.02, 0.05, 0.1") ;
    index_2 ("0.1, 0.3, 0.7") ;
  }
  lu_table_template (load_4) {
    variable_1 : total_output_net_capacitance ;
    index_1 ("0.01, 0.02, 0.05, 0.1") ;
  }
  lu_table_template (slew_3) {
    variable_1 : input_net_transition ;
    index_1 ("0.1, 0.3, 0.7") ;
  }
  lu_table_template (hold_3x3) {
    variable_1 : related_pin_transition ;
    variable_2 : constrained_pin_transition ;
    index_1 ("1, 2, 3") ;
    index_2 ("1, 2, 3") ;
  }
  cell (nokit_fd_sc_tables__buf_1) {
    pg_pin (VPWR) {
      pg_type : primary_power ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.002 ;
    }
    pin (X) {
      direction : output ;
      function : "(A)" ;
      max_transition : 1.2 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_3x4) {
          index_1 ("0.1, 0.3, 0.7") ;
          index_2 ("0.01, 0.02, 0.05, 0.1") ;
          values ("1.0, 1.5, 2.5, 4.0", \
                  "1.4, 2.1, 3.3, 5.0", \
                  "2.0, 2.9, 4.6, 7.2") ;
        }
        cell_fall (delay_4x3) {
          values ("1.0, 1.4, 2.0", \
                  "1.5, 2.1, 2.9", \
                  "2.5, 3.3, 4.6", \
                  "4.0, 5.0, 7.2") ;
        }
        rise_transition (load_4) {
          values ("0.5, 0.7, 1.3, 2.3") ;
        }
        fall_transition (scalar) {
          values ("0.25") ;
        }
      }
    }
  }
  cell (nokit_fd_sc_tables__ebufn_1) {
    pin (A, TE_B) {
      direction : input ;
      capacitance : 0.003 ;
    }
    pin (Z) {
      direction : output ;
      function : "(A)" ;
      three_state : "(TE_B)" ;
      timing () {
        related_pin : "A TE_B" ;
        when : "!TE_B" ;
        timing_sense : positive_unate ;
        cell_rise (delay_3x4) {
          index_1 ("0.2") ;
          index_2 ("0.01, 0.02, 0.05, 0.1") ;
          values ("1.0, 1.5, 2.5, 4.0") ;
        }
        cell_fall (slew_3) {
          values ("0.3, 0.5, 0.9") ;
        }
        rise_transition (hold_3x3) {
          values ("1, 2, 3", "2, 3, 4", "3, 4, 6") ;
        }
      }
    }
  }
}
