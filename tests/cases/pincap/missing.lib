library (case) {
  capacitive_load_unit (1, pf) ;
  input_voltage (levels) {
    vil : 2.6 ;
    vih : 2.8 ;
  }
  cell (pair) {
    pin (a) {
      direction : input ;
      capacitance : 0.040 ;
      rise_capacitance : 0.041 ;
      fall_capacitance : 0.039 ;
      input_voltage : levels ;
    }
    pin (b) {
      direction : input ;
      rise_capacitance : 0.041 ;
      fall_capacitance : 0.039 ;
      input_voltage : levels ;
    }
    pin (y) {
      direction : output ;
      function : "a" ;
    }
  }
}
