library (small) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  cell (small_inv) {
    area : 1.0;
    pin (Y) {
      direction : "output";
      function : "!A";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
    }
  }
  cell (small_or2) {
    area : 2.0;
    pin (X) {
      direction : "output";
      function : "(A+B)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0015;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0025;
    }
  }
  cell (small_dff) {
    area : 4.0;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.004;
    }
  }
}
