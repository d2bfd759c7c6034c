/* Made-up cells for the arc tests. The power pins carry a direction on
   purpose, because pg_pin groups must never be taken as inputs. */
library (nokit_fd_sc_arcs) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  capacitive_load_unit (1, pf) ;
  nom_voltage : 1.8 ;
  nom_temperature : 25 ;

  /* A follows under B=0 C=1 and under B=1 C=0 */
  cell (nokit_fd_sc_arcs__order_bc) {
    pg_pin (VGND) {
      pg_type : primary_ground ;
      direction : input ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      direction : input ;
    }
    pin (A) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (C) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "(A&B&!C) + (A B' C)" ;
      timing () {
        related_pin : "A" ;
      }
      timing () {
        related_pin : "B" ;
      }
      timing () {
        related_pin : "C" ;
      }
    }
  }

  /* The same cell with C declared before B */
  cell (nokit_fd_sc_arcs__order_cb) {
    pg_pin (VGND) {
      pg_type : primary_ground ;
      direction : input ;
    }
    pg_pin (VPWR) {
      pg_type : primary_power ;
      direction : input ;
    }
    pin (A) {
      direction : input ;
    }
    pin (C) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "(A&B&!C) + (A B' C)" ;
      timing () {
        related_pin : "A" ;
      }
      timing () {
        related_pin : "B" ;
      }
      timing () {
        related_pin : "C" ;
      }
    }
  }

  /* A has no arc, and one timing group names C and B */
  cell (nokit_fd_sc_arcs__timed_bc) {
    pin (A) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (C) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A & B & C)" ;
      timing () {
        related_pin : "C B" ;
      }
    }
  }

  cell (nokit_fd_sc_arcs__timed_cb) {
    pin (A) {
      direction : input ;
    }
    pin (C) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A & B & C)" ;
      timing () {
        related_pin : "C B" ;
      }
    }
  }

  /* The enable is active high, so the first assignment (OE=0) disables Z */
  cell (nokit_fd_sc_arcs__ebuf) {
    pin (A) {
      direction : input ;
    }
    pin (OE) {
      direction : input ;
    }
    pin (Z) {
      direction : output ;
      function : "A" ;
      three_state : "!OE" ;
      timing () {
        related_pin : "A" ;
      }
      timing () {
        related_pin : "OE" ;
        timing_type : three_state_enable ;
      }
    }
  }

  /* Z follows A only while EN=1, which is where three_state disables it */
  cell (nokit_fd_sc_arcs__ebuf_disabled) {
    pin (A) {
      direction : input ;
    }
    pin (EN) {
      direction : input ;
    }
    pin (Z) {
      direction : output ;
      function : "A&EN" ;
      three_state : "EN" ;
      timing () {
        related_pin : "A" ;
      }
    }
  }

  cell (nokit_fd_sc_arcs__two_outputs) {
    pin (A) {
      direction : input ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
      }
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
      }
    }
  }

  /* The function ignores A, the first timed input */
  cell (nokit_fd_sc_arcs__ignores_a) {
    pin (A) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "(B | 1) ^ B" ;
      timing () {
        related_pin : "A" ;
      }
      timing () {
        related_pin : "B" ;
      }
    }
  }

  cell (nokit_fd_sc_arcs__untimed) {
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
    }
  }

  cell (nokit_fd_sc_arcs__no_output) {
    pin (DIODE) {
      direction : input ;
    }
  }

  cell (nokit_fd_sc_arcs__no_function) {
    pin (A) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
      }
    }
  }

  cell (nokit_fd_sc_arcs__garbled) {
    pin (A) {
      direction : input ;
    }
    pin (B) {
      direction : input ;
    }
    pin (Y) {
      direction : output ;
      function : "(A & B" ;
      timing () {
        related_pin : "A" ;
      }
    }
  }

  cell (nokit_fd_sc_arcs__garbled_enable) {
    pin (A) {
      direction : input ;
    }
    pin (TE_B) {
      direction : input ;
    }
    pin (Z) {
      direction : output ;
      function : "A" ;
      three_state : "TE_B !" ;
      timing () {
        related_pin : "A" ;
      }
    }
  }

  /* IQ is internal state, not an input */
  cell (nokit_fd_sc_arcs__reads_state) {
    pin (A) {
      direction : input ;
    }
    pin (Q) {
      direction : output ;
      function : "A & IQ" ;
      timing () {
        related_pin : "A" ;
      }
    }
  }

  cell (nokit_fd_sc_arcs__no_direction) {
    pin (A) {
      capacitance : 0.002 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
      }
    }
  }

  cell (nokit_fd_sc_arcs__bad_direction) {
    pin (A) {
      direction : sideways ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
      }
    }
  }
}
