library (synth_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_rise : 50.0;
  input_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_rise : 80.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0.0);

  cell (synth_case_inv) {
    area : 3.0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.04"); }
        cell_fall (scalar) { values ("0.03"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.04"); }
      }
    }
  }

  cell (synth_case_latch) {
    area : 10.0;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    latch (IQ, IQ_N) {
      enable : "SLEEP_B";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0017;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (SLEEP_B) {
      direction : input;
      capacitance : 0.0018;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.2;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("0.32"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.04"); }
      }
      timing () {
        related_pin : "SLEEP_B";
        timing_type : rising_edge;
        cell_rise (scalar) { values ("0.35"); }
        cell_fall (scalar) { values ("0.37"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.04"); }
      }
    }
  }
}
