/* charlib wrote this file from the netlists of signoff extract at corner slow (3.04 V, 125 C) */
library (cml_slow) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.04;
  nom_temperature : 125;
  operating_conditions (slow) {
    process : 1;
    voltage : 3.04;
    temperature : 125;
  }
  default_operating_conditions : slow;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VCC, 3.04);
  voltage_map (VEE, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.025, 0.06");
    index_2 ("2, 8, 16, 30");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.025, 0.06");
    index_2 ("2, 8, 16, 30");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.005, 0.06");
    index_2 ("0.005, 0.06");
  }
  cell (cml_bias_1) {
    area : 1843.4304;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      direction : output;
    }
  }
  cell (cml_buf_1) {
    area : 435.456;
    cell_leakage_power : 2699356.3;
    leakage_power () {
      when : "!A & A_N";
      value : 2699356.3;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 2699356.3;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 9.42806;
      complementary_pin : "A_N";
    }
    pin (A_N) {
      direction : input;
      capacitance : 9.57994;
      complementary_pin : "A";
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 30;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00306, 0.0044, 0.00616, 0.00926", \
            "0.00347, 0.00495, 0.00672, 0.00973", \
            "0.00423, 0.00597, 0.00806, 0.01136", \
            "0.00505, 0.00713, 0.00971, 0.01379" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0054, 0.00746, 0.01063, 0.01656", \
            "0.00754, 0.00919, 0.01199, 0.01748", \
            "0.01328, 0.01449, 0.01657, 0.0211", \
            "0.02684, 0.02765, 0.02915, 0.03245" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00371, 0.00482, 0.00631, 0.00909", \
            "0.00424, 0.00561, 0.00716, 0.00986", \
            "0.00482, 0.0066, 0.00868, 0.01187", \
            "0.0054, 0.0075, 0.0101, 0.0142" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00326, 0.00509, 0.00816, 0.01462", \
            "0.00512, 0.00654, 0.00901, 0.01435", \
            "0.01067, 0.01185, 0.01368, 0.01772", \
            "0.02428, 0.02503, 0.02642, 0.02953" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00306, 0.0044, 0.00616, 0.00926", \
            "0.00347, 0.00495, 0.00672, 0.00973", \
            "0.00423, 0.00597, 0.00806, 0.01136", \
            "0.00505, 0.00713, 0.00971, 0.01379" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0054, 0.00746, 0.01063, 0.01656", \
            "0.00754, 0.00919, 0.01199, 0.01748", \
            "0.01328, 0.01449, 0.01657, 0.0211", \
            "0.02684, 0.02765, 0.02915, 0.03245" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00371, 0.00482, 0.00631, 0.00909", \
            "0.00424, 0.00561, 0.00716, 0.00986", \
            "0.00482, 0.0066, 0.00868, 0.01187", \
            "0.0054, 0.0075, 0.0101, 0.0142" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00326, 0.00509, 0.00816, 0.01462", \
            "0.00512, 0.00654, 0.00901, 0.01435", \
            "0.01067, 0.01185, 0.01368, 0.01772", \
            "0.02428, 0.02503, 0.02642, 0.02953" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.022, -0.01426, -0.01009, -0.00837", \
            "-0.01922, -0.01518, -0.01189, -0.0098", \
            "-0.01047, -0.00541, -0.00335, -0.00245", \
            "0.00904, 0.01246, 0.01436, 0.01521" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.15483, -0.14712, -0.14319, -0.14169", \
            "-0.15268, -0.14853, -0.14523, -0.14318", \
            "-0.14392, -0.13892, -0.13683, -0.13592", \
            "-0.12436, -0.12098, -0.1191, -0.11827" );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
      max_capacitance : 30;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00302, 0.00437, 0.00612, 0.00922", \
            "0.00343, 0.00491, 0.00668, 0.00969", \
            "0.00419, 0.00594, 0.00803, 0.01133", \
            "0.00501, 0.00709, 0.00967, 0.01375" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00538, 0.00743, 0.01061, 0.01652", \
            "0.00756, 0.00918, 0.01197, 0.01745", \
            "0.01328, 0.01449, 0.01656, 0.02109", \
            "0.02684, 0.02765, 0.02915, 0.03244" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00368, 0.00479, 0.00627, 0.00905", \
            "0.00421, 0.00558, 0.00713, 0.00983", \
            "0.00478, 0.00657, 0.00865, 0.01184", \
            "0.00537, 0.00746, 0.01007, 0.01417" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00323, 0.00505, 0.0081, 0.01456", \
            "0.0051, 0.0065, 0.00897, 0.0143", \
            "0.01065, 0.01182, 0.01364, 0.01768", \
            "0.02427, 0.02501, 0.0264, 0.02949" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00302, 0.00437, 0.00612, 0.00922", \
            "0.00343, 0.00491, 0.00668, 0.00969", \
            "0.00419, 0.00594, 0.00803, 0.01133", \
            "0.00501, 0.00709, 0.00967, 0.01375" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00538, 0.00743, 0.01061, 0.01652", \
            "0.00756, 0.00918, 0.01197, 0.01745", \
            "0.01328, 0.01449, 0.01656, 0.02109", \
            "0.02684, 0.02765, 0.02915, 0.03244" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00368, 0.00479, 0.00627, 0.00905", \
            "0.00421, 0.00558, 0.00713, 0.00983", \
            "0.00478, 0.00657, 0.00865, 0.01184", \
            "0.00537, 0.00746, 0.01007, 0.01417" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00323, 0.00505, 0.0081, 0.01456", \
            "0.0051, 0.0065, 0.00897, 0.0143", \
            "0.01065, 0.01182, 0.01364, 0.01768", \
            "0.02427, 0.02501, 0.0264, 0.02949" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.15483, -0.14712, -0.14319, -0.14169", \
            "-0.15268, -0.14853, -0.14523, -0.14318", \
            "-0.14392, -0.13892, -0.13683, -0.13592", \
            "-0.12436, -0.12098, -0.1191, -0.11827" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.022, -0.01426, -0.01009, -0.00837", \
            "-0.01922, -0.01518, -0.01189, -0.0098", \
            "-0.01047, -0.00541, -0.00335, -0.00245", \
            "0.00904, 0.01246, 0.01436, 0.01521" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 11.88378;
    }
  }
  cell (cml_bufef_1) {
    area : 1132.1856;
    cell_leakage_power : 6388716.1;
    leakage_power () {
      when : "!A & A_N";
      value : 6388716.1;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 6388716.1;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 10.88183;
      complementary_pin : "A_N";
    }
    pin (A_N) {
      direction : input;
      capacitance : 10.90793;
      complementary_pin : "A";
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 30;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00414, 0.00481, 0.00558, 0.00672", \
            "0.00455, 0.00523, 0.006, 0.00713", \
            "0.00529, 0.00595, 0.00676, 0.00803", \
            "0.00609, 0.0067, 0.00754, 0.00892" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00559, 0.00577, 0.00611, 0.00696", \
            "0.00767, 0.00767, 0.00799, 0.00862", \
            "0.0133, 0.01322, 0.01329, 0.01362", \
            "0.02683, 0.02674, 0.02672, 0.02674" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00495, 0.00598, 0.00745, 0.01026", \
            "0.00548, 0.00643, 0.00775, 0.01031", \
            "0.00596, 0.00681, 0.00806, 0.01035", \
            "0.00644, 0.00713, 0.0082, 0.01022" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00376, 0.00471, 0.0065, 0.01045", \
            "0.00542, 0.00594, 0.00728, 0.01052", \
            "0.01073, 0.01081, 0.01137, 0.01319", \
            "0.0243, 0.02423, 0.02426, 0.02466" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00414, 0.00481, 0.00558, 0.00672", \
            "0.00455, 0.00523, 0.006, 0.00713", \
            "0.00529, 0.00595, 0.00676, 0.00803", \
            "0.00609, 0.0067, 0.00754, 0.00892" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00559, 0.00577, 0.00611, 0.00696", \
            "0.00767, 0.00767, 0.00799, 0.00862", \
            "0.0133, 0.01322, 0.01329, 0.01362", \
            "0.02683, 0.02674, 0.02672, 0.02674" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00495, 0.00598, 0.00745, 0.01026", \
            "0.00548, 0.00643, 0.00775, 0.01031", \
            "0.00596, 0.00681, 0.00806, 0.01035", \
            "0.00644, 0.00713, 0.0082, 0.01022" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00376, 0.00471, 0.0065, 0.01045", \
            "0.00542, 0.00594, 0.00728, 0.01052", \
            "0.01073, 0.01081, 0.01137, 0.01319", \
            "0.0243, 0.02423, 0.02426, 0.02466" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.06572, 0.02582, 0.13815, 0.32111", \
            "-0.0655, -0.03339, 0.03112, 0.29972", \
            "-0.06954, -0.04858, 0.00336, 0.1638", \
            "-0.05422, -0.04461, -0.02631, 0.02751" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.05866, 0.03226, 0.14385, 0.32601", \
            "-0.05844, -0.02633, 0.03809, 0.30574", \
            "-0.06272, -0.04181, 0.01001, 0.17002", \
            "-0.04719, -0.0376, -0.01935, 0.03438" );
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "A_N";
      max_capacitance : 30;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00412, 0.00479, 0.00555, 0.0067", \
            "0.00453, 0.0052, 0.00598, 0.00711", \
            "0.00527, 0.00593, 0.00674, 0.00801", \
            "0.00608, 0.00669, 0.00752, 0.00891" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00558, 0.00577, 0.00611, 0.00696", \
            "0.00768, 0.00769, 0.008, 0.00863", \
            "0.01332, 0.01324, 0.0133, 0.01364", \
            "0.02685, 0.02675, 0.02673, 0.02676" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00493, 0.00596, 0.00744, 0.01025", \
            "0.00546, 0.00642, 0.00774, 0.0103", \
            "0.00594, 0.0068, 0.00805, 0.01033", \
            "0.00643, 0.00712, 0.00818, 0.0102" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00373, 0.0047, 0.0065, 0.01044", \
            "0.0054, 0.00592, 0.00727, 0.01052", \
            "0.01071, 0.0108, 0.01136, 0.01319", \
            "0.02429, 0.02422, 0.02425, 0.02465" );
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00412, 0.00479, 0.00555, 0.0067", \
            "0.00453, 0.0052, 0.00598, 0.00711", \
            "0.00527, 0.00593, 0.00674, 0.00801", \
            "0.00608, 0.00669, 0.00752, 0.00891" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00558, 0.00577, 0.00611, 0.00696", \
            "0.00768, 0.00769, 0.008, 0.00863", \
            "0.01332, 0.01324, 0.0133, 0.01364", \
            "0.02685, 0.02675, 0.02673, 0.02676" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00493, 0.00596, 0.00744, 0.01025", \
            "0.00546, 0.00642, 0.00774, 0.0103", \
            "0.00594, 0.0068, 0.00805, 0.01033", \
            "0.00643, 0.00712, 0.00818, 0.0102" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00373, 0.0047, 0.0065, 0.01044", \
            "0.0054, 0.00592, 0.00727, 0.01052", \
            "0.01071, 0.0108, 0.01136, 0.01319", \
            "0.02429, 0.02422, 0.02425, 0.02465" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.05866, 0.03226, 0.14385, 0.32601", \
            "-0.05844, -0.02633, 0.03809, 0.30574", \
            "-0.06272, -0.04181, 0.01001, 0.17002", \
            "-0.04719, -0.0376, -0.01935, 0.03438" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.06572, 0.02582, 0.13815, 0.32111", \
            "-0.0655, -0.03339, 0.03112, 0.29972", \
            "-0.06954, -0.04858, 0.00336, 0.1638", \
            "-0.05422, -0.04461, -0.02631, 0.02751" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 13.42554;
    }
  }
  cell (cml_latch_1) {
    area : 841.8816;
    cell_leakage_power : 2699145.2;
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 2699527.2;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 2698762.8;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 2699527.9;
    }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 2698762.8;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 7.55644;
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.01031, 0.01539", \
            "0.0107, 0.01305" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.01305, 0.0193", \
            "0.02555, 0.03258" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00289, 0.01031", \
            "0.02008, 0.01813" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00406, 0.0068", \
            "0.02359, 0.01734" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 9.61178;
      complementary_pin : "D";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.01305, 0.0193", \
            "0.02555, 0.03258" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.01031, 0.01539", \
            "0.0107, 0.01305" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00406, 0.0068", \
            "0.02359, 0.01734" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00289, 0.01031", \
            "0.02008, 0.01813" );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 8.78682;
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 9.59561;
      complementary_pin : "CLK";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 30;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00825, 0.00981, 0.01166, 0.01482", \
            "0.00845, 0.01, 0.01188, 0.01506", \
            "0.00909, 0.01054, 0.01244, 0.01567", \
            "0.00807, 0.00988, 0.01221, 0.01607" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01488, 0.0169, 0.01994, 0.02571", \
            "0.01607, 0.0179, 0.02071, 0.02615", \
            "0.01846, 0.02014, 0.02272, 0.0278", \
            "0.02237, 0.0244, 0.02727, 0.03247" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01059, 0.01201, 0.014, 0.01733", \
            "0.01103, 0.01236, 0.01418, 0.01735", \
            "0.01199, 0.01344, 0.01526, 0.01833", \
            "0.01037, 0.01244, 0.01499, 0.01902" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00934, 0.01249, 0.01646, 0.02329", \
            "0.00837, 0.01132, 0.01522, 0.02227", \
            "0.00982, 0.01208, 0.01524, 0.02139", \
            "0.01463, 0.01706, 0.02027, 0.02571" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00825, 0.00981, 0.01166, 0.01482", \
            "0.00845, 0.01, 0.01188, 0.01506", \
            "0.00909, 0.01054, 0.01244, 0.01567", \
            "0.00807, 0.00988, 0.01221, 0.01607" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01488, 0.0169, 0.01994, 0.02571", \
            "0.01607, 0.0179, 0.02071, 0.02615", \
            "0.01846, 0.02014, 0.02272, 0.0278", \
            "0.02237, 0.0244, 0.02727, 0.03247" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01059, 0.01201, 0.014, 0.01733", \
            "0.01103, 0.01236, 0.01418, 0.01735", \
            "0.01199, 0.01344, 0.01526, 0.01833", \
            "0.01037, 0.01244, 0.01499, 0.01902" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00934, 0.01249, 0.01646, 0.02329", \
            "0.00837, 0.01132, 0.01522, 0.02227", \
            "0.00982, 0.01208, 0.01524, 0.02139", \
            "0.01463, 0.01706, 0.02027, 0.02571" );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00748, 0.00864, 0.0103, 0.01332", \
            "0.00807, 0.00924, 0.01088, 0.01388", \
            "0.00945, 0.0108, 0.01258, 0.0156", \
            "0.01115, 0.0129, 0.01509, 0.01869" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01301, 0.01526, 0.01855, 0.02461", \
            "0.01426, 0.01644, 0.0195, 0.02522", \
            "0.01801, 0.01993, 0.02269, 0.02785", \
            "0.02961, 0.0311, 0.03323, 0.03736" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00621, 0.00748, 0.0092, 0.01246", \
            "0.00716, 0.00839, 0.00998, 0.01301", \
            "0.00904, 0.01047, 0.01225, 0.01517", \
            "0.01094, 0.01272, 0.01495, 0.01859" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0094, 0.0127, 0.01673, 0.02354", \
            "0.00984, 0.01242, 0.01602, 0.02279", \
            "0.01447, 0.01628, 0.01897, 0.02439", \
            "0.02741, 0.0287, 0.03063, 0.03434" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00748, 0.00864, 0.0103, 0.01332", \
            "0.00807, 0.00924, 0.01088, 0.01388", \
            "0.00945, 0.0108, 0.01258, 0.0156", \
            "0.01115, 0.0129, 0.01509, 0.01869" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01301, 0.01526, 0.01855, 0.02461", \
            "0.01426, 0.01644, 0.0195, 0.02522", \
            "0.01801, 0.01993, 0.02269, 0.02785", \
            "0.02961, 0.0311, 0.03323, 0.03736" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00621, 0.00748, 0.0092, 0.01246", \
            "0.00716, 0.00839, 0.00998, 0.01301", \
            "0.00904, 0.01047, 0.01225, 0.01517", \
            "0.01094, 0.01272, 0.01495, 0.01859" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0094, 0.0127, 0.01673, 0.02354", \
            "0.00984, 0.01242, 0.01602, 0.02279", \
            "0.01447, 0.01628, 0.01897, 0.02439", \
            "0.02741, 0.0287, 0.03063, 0.03434" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-4.25227, -4.25936, -4.28026, -4.33358", \
            "-4.23481, -4.24623, -4.2667, -4.31514", \
            "-4.28178, -4.28209, -4.28665, -4.30835", \
            "-4.27469, -4.27209, -4.27155, -4.27541" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-3.79287, -3.79925, -3.82, -3.87569", \
            "-3.77418, -3.78552, -3.80605, -3.85578", \
            "-3.82038, -3.82102, -3.82575, -3.8477", \
            "-3.81378, -3.81128, -3.81096, -3.81508" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.20944, -0.20601, -0.20471, -0.20506", \
            "-0.20726, -0.20525, -0.20483, -0.20576", \
            "-0.19806, -0.19676, -0.19714, -0.19961", \
            "-0.18556, -0.18451, -0.18478, -0.1871" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.07583, 0.08018, 0.08212, 0.08103", \
            "0.07842, 0.08067, 0.08146, 0.08032", \
            "0.08824, 0.08953, 0.08925, 0.08696", \
            "0.0999, 0.10112, 0.10103, 0.09904" );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 30;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00862, 0.01008, 0.01187, 0.01501", \
            "0.00877, 0.01026, 0.0121, 0.01525", \
            "0.00934, 0.01076, 0.01264, 0.01585", \
            "0.00826, 0.01007, 0.01239, 0.01625" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0151, 0.01713, 0.02019, 0.02597", \
            "0.01623, 0.0181, 0.02092, 0.02639", \
            "0.01859, 0.02029, 0.02291, 0.02799", \
            "0.02241, 0.0245, 0.02738, 0.03264" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01069, 0.01213, 0.01412, 0.01744", \
            "0.01115, 0.01246, 0.01428, 0.01746", \
            "0.01211, 0.01356, 0.01536, 0.01843", \
            "0.01052, 0.01257, 0.01511, 0.01913" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00955, 0.01269, 0.01668, 0.0235", \
            "0.00859, 0.01154, 0.01543, 0.02249", \
            "0.00995, 0.01224, 0.01542, 0.02159", \
            "0.01474, 0.01718, 0.02039, 0.02584" );
        }
      }
      timing () {
        related_pin : "CLK_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00862, 0.01008, 0.01187, 0.01501", \
            "0.00877, 0.01026, 0.0121, 0.01525", \
            "0.00934, 0.01076, 0.01264, 0.01585", \
            "0.00826, 0.01007, 0.01239, 0.01625" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0151, 0.01713, 0.02019, 0.02597", \
            "0.01623, 0.0181, 0.02092, 0.02639", \
            "0.01859, 0.02029, 0.02291, 0.02799", \
            "0.02241, 0.0245, 0.02738, 0.03264" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01069, 0.01213, 0.01412, 0.01744", \
            "0.01115, 0.01246, 0.01428, 0.01746", \
            "0.01211, 0.01356, 0.01536, 0.01843", \
            "0.01052, 0.01257, 0.01511, 0.01913" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00955, 0.01269, 0.01668, 0.0235", \
            "0.00859, 0.01154, 0.01543, 0.02249", \
            "0.00995, 0.01224, 0.01542, 0.02159", \
            "0.01474, 0.01718, 0.02039, 0.02584" );
        }
      }
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00761, 0.00875, 0.0104, 0.01341", \
            "0.0082, 0.00936, 0.01099, 0.01397", \
            "0.00959, 0.01093, 0.01269, 0.0157", \
            "0.01131, 0.01304, 0.01523, 0.01881" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01319, 0.0155, 0.0188, 0.02487", \
            "0.0144, 0.01663, 0.01971, 0.02545", \
            "0.01811, 0.02007, 0.02286, 0.02803", \
            "0.0297, 0.0312, 0.03336, 0.03751" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0063, 0.00757, 0.00929, 0.01254", \
            "0.00725, 0.00848, 0.01007, 0.0131", \
            "0.00918, 0.01059, 0.01236, 0.01526", \
            "0.0111, 0.01286, 0.01509, 0.01871" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00967, 0.01295, 0.01696, 0.02377", \
            "0.01007, 0.01264, 0.01625, 0.02301", \
            "0.0146, 0.01643, 0.01913, 0.02459", \
            "0.02748, 0.02879, 0.03074, 0.03449" );
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00761, 0.00875, 0.0104, 0.01341", \
            "0.0082, 0.00936, 0.01099, 0.01397", \
            "0.00959, 0.01093, 0.01269, 0.0157", \
            "0.01131, 0.01304, 0.01523, 0.01881" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01319, 0.0155, 0.0188, 0.02487", \
            "0.0144, 0.01663, 0.01971, 0.02545", \
            "0.01811, 0.02007, 0.02286, 0.02803", \
            "0.0297, 0.0312, 0.03336, 0.03751" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0063, 0.00757, 0.00929, 0.01254", \
            "0.00725, 0.00848, 0.01007, 0.0131", \
            "0.00918, 0.01059, 0.01236, 0.01526", \
            "0.0111, 0.01286, 0.01509, 0.01871" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00967, 0.01295, 0.01696, 0.02377", \
            "0.01007, 0.01264, 0.01625, 0.02301", \
            "0.0146, 0.01643, 0.01913, 0.02459", \
            "0.02748, 0.02879, 0.03074, 0.03449" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-3.79287, -3.79925, -3.82, -3.87569", \
            "-3.77418, -3.78552, -3.80605, -3.85578", \
            "-3.82038, -3.82102, -3.82575, -3.8477", \
            "-3.81378, -3.81128, -3.81096, -3.81508" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-4.25227, -4.25936, -4.28026, -4.33358", \
            "-4.23481, -4.24623, -4.2667, -4.31514", \
            "-4.28178, -4.28209, -4.28665, -4.30835", \
            "-4.27469, -4.27209, -4.27155, -4.27541" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.07583, 0.08018, 0.08212, 0.08103", \
            "0.07842, 0.08067, 0.08146, 0.08032", \
            "0.08824, 0.08953, 0.08925, 0.08696", \
            "0.0999, 0.10112, 0.10103, 0.09904" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.20944, -0.20601, -0.20471, -0.20506", \
            "-0.20726, -0.20525, -0.20483, -0.20576", \
            "-0.19806, -0.19676, -0.19714, -0.19961", \
            "-0.18556, -0.18451, -0.18478, -0.1871" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 7.0146;
    }
  }
  cell (cml_fill_4) {
    area : 58.0608;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.17042;
    }
  }
  cell (cml_fill_5) {
    area : 72.576;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.20519;
    }
  }
  cell (cml_fill_6) {
    area : 87.0912;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.23995;
    }
  }
  cell (cml_fill_7) {
    area : 101.6064;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.27472;
    }
  }
  cell (cml_fill_8) {
    area : 116.1216;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.30949;
    }
  }
  cell (cml_fill_16) {
    area : 232.2432;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VEE) {
      voltage_name : VEE;
      pg_type : primary_ground;
    }
    pin (VB) {
      direction : input;
      capacitance : 0.58762;
    }
  }
}
