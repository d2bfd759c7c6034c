library (nokit_fd_sc_test) {
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, ff) ;
  nom_voltage : 1.8x ;
  nom_temperature : 25 ;
}
