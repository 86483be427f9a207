/* Constant delays for the tests of flow/block_timing.tcl, so the register figures can be worked by hand */
library (cml_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.2;
  nom_temperature : 27.0;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  voltage_map (VCC, 3.2);
  voltage_map (VEE, 0);
  cell (cml_bias_1) {
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VB) { direction : input; capacitance : 1.0; }
  }
  cell (cml_buf_1) {
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VB) { direction : input; capacitance : 1.0; }
    pin (A) { direction : input; capacitance : 5.0; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; capacitance : 5.0; complementary_pin : "A"; }
    pin (Y) {
      direction : output;
      function : "A";
        timing () {
          related_pin : "A";
          timing_sense : positive_unate;
          cell_rise (scalar) { values ("0.021"); }
          cell_fall (scalar) { values ("0.022"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "A_N";
          timing_sense : negative_unate;
          cell_rise (scalar) { values ("0.021"); }
          cell_fall (scalar) { values ("0.022"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
        timing () {
          related_pin : "A_N";
          timing_sense : positive_unate;
          cell_rise (scalar) { values ("0.023"); }
          cell_fall (scalar) { values ("0.024"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "A";
          timing_sense : negative_unate;
          cell_rise (scalar) { values ("0.023"); }
          cell_fall (scalar) { values ("0.024"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
    }
  }
  cell (cml_bufef_1) {
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VB) { direction : input; capacitance : 1.0; }
    pin (A) { direction : input; capacitance : 5.0; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; capacitance : 5.0; complementary_pin : "A"; }
    pin (Y) {
      direction : output;
      function : "A";
        timing () {
          related_pin : "A";
          timing_sense : positive_unate;
          cell_rise (scalar) { values ("0.030"); }
          cell_fall (scalar) { values ("0.026"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "A_N";
          timing_sense : negative_unate;
          cell_rise (scalar) { values ("0.030"); }
          cell_fall (scalar) { values ("0.026"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
        timing () {
          related_pin : "A_N";
          timing_sense : positive_unate;
          cell_rise (scalar) { values ("0.034"); }
          cell_fall (scalar) { values ("0.028"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "A";
          timing_sense : negative_unate;
          cell_rise (scalar) { values ("0.034"); }
          cell_fall (scalar) { values ("0.028"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
    }
  }
  cell (cml_latch_1) {
    pg_pin (VCC) { voltage_name : VCC; pg_type : primary_power; }
    pg_pin (VEE) { voltage_name : VEE; pg_type : primary_ground; }
    pin (VB) { direction : input; capacitance : 1.0; }
    pin (D) {
      direction : input;
      capacitance : 6.5;
      complementary_pin : "D_N";
        timing () {
          related_pin : "CLK";
          timing_type : setup_falling;
          rise_constraint (scalar) { values ("0.013"); }
          fall_constraint (scalar) { values ("0.009"); }
        }
        timing () {
          related_pin : "CLK";
          timing_type : hold_falling;
          rise_constraint (scalar) { values ("0.004"); }
          fall_constraint (scalar) { values ("0.006"); }
        }
    }
    pin (D_N) {
      direction : input;
      capacitance : 6.5;
      complementary_pin : "D";
        timing () {
          related_pin : "CLK";
          timing_type : setup_falling;
          rise_constraint (scalar) { values ("0.013"); }
          fall_constraint (scalar) { values ("0.009"); }
        }
        timing () {
          related_pin : "CLK";
          timing_type : hold_falling;
          rise_constraint (scalar) { values ("0.004"); }
          fall_constraint (scalar) { values ("0.006"); }
        }
    }
    pin (CLK) { direction : input; capacitance : 6.5; complementary_pin : "CLK_N"; }
    pin (CLK_N) { direction : input; capacitance : 6.5; complementary_pin : "CLK"; }
    latch (IQ, IQN) {
      enable : "CLK";
      data_in : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
        timing () {
          related_pin : "D";
          timing_sense : positive_unate;
          cell_rise (scalar) { values ("0.017"); }
          cell_fall (scalar) { values ("0.018"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "D_N";
          timing_sense : negative_unate;
          cell_rise (scalar) { values ("0.017"); }
          cell_fall (scalar) { values ("0.018"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "CLK";
          timing_sense : non_unate;
          timing_type : rising_edge;
          cell_rise (scalar) { values ("0.041"); }
          cell_fall (scalar) { values ("0.04703"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "CLK_N";
          timing_sense : non_unate;
          timing_type : falling_edge;
          cell_rise (scalar) { values ("0.041"); }
          cell_fall (scalar) { values ("0.04703"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
        timing () {
          related_pin : "D_N";
          timing_sense : positive_unate;
          cell_rise (scalar) { values ("0.017"); }
          cell_fall (scalar) { values ("0.018"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "D";
          timing_sense : negative_unate;
          cell_rise (scalar) { values ("0.017"); }
          cell_fall (scalar) { values ("0.018"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "CLK";
          timing_sense : non_unate;
          timing_type : rising_edge;
          cell_rise (scalar) { values ("0.041"); }
          cell_fall (scalar) { values ("0.04703"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
        timing () {
          related_pin : "CLK_N";
          timing_sense : non_unate;
          timing_type : falling_edge;
          cell_rise (scalar) { values ("0.041"); }
          cell_fall (scalar) { values ("0.04703"); }
          rise_transition (scalar) { values ("0.012"); }
          fall_transition (scalar) { values ("0.012"); }
        }
    }
  }
}
