library (mapcheck_mapping_flop) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25.0;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_upper_threshold_pct_fall : 80.0;
  lu_table_template (made_up_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 1.0");
    index_2 ("0.001, 0.1");
  }
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (made_up_2x2) { values ("0.02, 0.5", "0.2, 0.7"); }
        cell_fall (made_up_2x2) { values ("0.01, 0.3", "0.1, 0.4"); }
        rise_transition (made_up_2x2) { values ("0.03, 0.9", "0.3, 1.0"); }
        fall_transition (made_up_2x2) { values ("0.02, 0.6", "0.2, 0.7"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__nand2_1) {
    area : 3.75;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (made_up_2x2) { values ("0.03, 0.6", "0.2, 0.8"); }
        cell_fall (made_up_2x2) { values ("0.02, 0.4", "0.1, 0.5"); }
        rise_transition (made_up_2x2) { values ("0.04, 1.0", "0.3, 1.1"); }
        fall_transition (made_up_2x2) { values ("0.03, 0.7", "0.2, 0.8"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (made_up_2x2) { values ("0.03, 0.6", "0.2, 0.8"); }
        cell_fall (made_up_2x2) { values ("0.02, 0.4", "0.1, 0.5"); }
        rise_transition (made_up_2x2) { values ("0.04, 1.0", "0.3, 1.1"); }
        fall_transition (made_up_2x2) { values ("0.03, 0.7", "0.2, 0.8"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__clkbuf_8) {
    area : 17.52;
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (made_up_2x2) { values ("0.10, 0.15", "0.2, 0.25"); }
        cell_fall (made_up_2x2) { values ("0.10, 0.15", "0.2, 0.25"); }
        rise_transition (made_up_2x2) { values ("0.02, 0.08", "0.03, 0.09"); }
        fall_transition (made_up_2x2) { values ("0.02, 0.08", "0.03, 0.09"); }
      }
    }
  }
  cell (sky130_fd_sc_hd__dfxtp_1) {
    area : 20.0;
    ff (IQ, IQ_N) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (made_up_2x2) { values ("0.3, 0.5", "0.4, 0.7"); }
        cell_fall (made_up_2x2) { values ("0.3, 0.5", "0.4, 0.6"); }
        rise_transition (made_up_2x2) { values ("0.03, 0.9", "0.3, 1.0"); }
        fall_transition (made_up_2x2) { values ("0.02, 0.08", "0.03, 0.09"); }
      }
    }
  }
}
