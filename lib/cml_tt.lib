/* charlib wrote this file from the netlists of signoff extract at corner tt (3.2 V, 27 C) */
library (cml_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.2;
  nom_temperature : 27;
  operating_conditions (tt) {
    process : 1;
    voltage : 3.2;
    temperature : 27;
  }
  default_operating_conditions : tt;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  voltage_map (VCC, 3.2);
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
    area : 1451.52;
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
    cell_leakage_power : 3229096.4;
    leakage_power () {
      when : "!A & A_N";
      value : 3229096.4;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 3229096.4;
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
      capacitance : 8.17536;
      complementary_pin : "A_N";
    }
    pin (A_N) {
      direction : input;
      capacitance : 8.32715;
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
            "0.00242, 0.00362, 0.00518, 0.00802", \
            "0.00283, 0.00416, 0.00575, 0.00846", \
            "0.00361, 0.00516, 0.00701, 0.00994", \
            "0.0045, 0.00639, 0.0087, 0.01234" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00477, 0.00667, 0.00952, 0.01495", \
            "0.00662, 0.00805, 0.01056, 0.01564", \
            "0.01081, 0.01202, 0.01404, 0.01829", \
            "0.02167, 0.0225, 0.02396, 0.0271" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00302, 0.00401, 0.00534, 0.00794", \
            "0.00347, 0.00472, 0.00617, 0.00863", \
            "0.00404, 0.00564, 0.00751, 0.01038", \
            "0.0047, 0.00661, 0.00896, 0.01263" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00277, 0.00441, 0.00723, 0.01308", \
            "0.00443, 0.00577, 0.00795, 0.01286", \
            "0.00889, 0.01002, 0.01182, 0.01551", \
            "0.02006, 0.02073, 0.02203, 0.02501" );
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
            "0.00242, 0.00362, 0.00518, 0.00802", \
            "0.00283, 0.00416, 0.00575, 0.00846", \
            "0.00361, 0.00516, 0.00701, 0.00994", \
            "0.0045, 0.00639, 0.0087, 0.01234" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00477, 0.00667, 0.00952, 0.01495", \
            "0.00662, 0.00805, 0.01056, 0.01564", \
            "0.01081, 0.01202, 0.01404, 0.01829", \
            "0.02167, 0.0225, 0.02396, 0.0271" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00302, 0.00401, 0.00534, 0.00794", \
            "0.00347, 0.00472, 0.00617, 0.00863", \
            "0.00404, 0.00564, 0.00751, 0.01038", \
            "0.0047, 0.00661, 0.00896, 0.01263" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00277, 0.00441, 0.00723, 0.01308", \
            "0.00443, 0.00577, 0.00795, 0.01286", \
            "0.00889, 0.01002, 0.01182, 0.01551", \
            "0.02006, 0.02073, 0.02203, 0.02501" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.05337, -0.04636, -0.0431, -0.04437", \
            "-0.0163, -0.01401, -0.01605, -0.02446", \
            "-0.00393, 0.01482, 0.02826, 0.03753", \
            "-0.0102, -0.00894, -0.01237, -0.02189" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.19694, -0.18976, -0.1867, -0.18821", \
            "-0.16056, -0.15804, -0.16004, -0.16847", \
            "-0.14781, -0.12921, -0.11577, -0.10653", \
            "-0.15417, -0.15299, -0.15647, -0.166" );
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
            "0.00239, 0.00358, 0.00515, 0.00799", \
            "0.0028, 0.00412, 0.00572, 0.00843", \
            "0.00358, 0.00513, 0.00698, 0.00991", \
            "0.00447, 0.00635, 0.00867, 0.01231" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00476, 0.00666, 0.0095, 0.01492", \
            "0.00663, 0.00805, 0.01055, 0.01562", \
            "0.01082, 0.01201, 0.01403, 0.01827", \
            "0.02168, 0.0225, 0.02396, 0.0271" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.003, 0.00399, 0.00531, 0.00791", \
            "0.00344, 0.0047, 0.00614, 0.0086", \
            "0.00401, 0.00561, 0.00748, 0.01036", \
            "0.00467, 0.00658, 0.00893, 0.0126" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00275, 0.00437, 0.00717, 0.01303", \
            "0.00441, 0.00573, 0.00791, 0.0128", \
            "0.00888, 0.01, 0.01179, 0.01546", \
            "0.02004, 0.02072, 0.02201, 0.02499" );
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
            "0.00239, 0.00358, 0.00515, 0.00799", \
            "0.0028, 0.00412, 0.00572, 0.00843", \
            "0.00358, 0.00513, 0.00698, 0.00991", \
            "0.00447, 0.00635, 0.00867, 0.01231" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00476, 0.00666, 0.0095, 0.01492", \
            "0.00663, 0.00805, 0.01055, 0.01562", \
            "0.01082, 0.01201, 0.01403, 0.01827", \
            "0.02168, 0.0225, 0.02396, 0.0271" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.003, 0.00399, 0.00531, 0.00791", \
            "0.00344, 0.0047, 0.00614, 0.0086", \
            "0.00401, 0.00561, 0.00748, 0.01036", \
            "0.00467, 0.00658, 0.00893, 0.0126" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00275, 0.00437, 0.00717, 0.01303", \
            "0.00441, 0.00573, 0.00791, 0.0128", \
            "0.00888, 0.01, 0.01179, 0.01546", \
            "0.02004, 0.02072, 0.02201, 0.02499" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.19694, -0.18976, -0.1867, -0.18821", \
            "-0.16056, -0.15804, -0.16004, -0.16847", \
            "-0.14781, -0.12921, -0.11577, -0.10653", \
            "-0.15417, -0.15299, -0.15647, -0.166" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.05337, -0.04636, -0.0431, -0.04437", \
            "-0.0163, -0.01401, -0.01605, -0.02446", \
            "-0.00393, 0.01482, 0.02826, 0.03753", \
            "-0.0102, -0.00894, -0.01237, -0.02189" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 11.17045;
    }
  }
  cell (cml_bufef_1) {
    area : 1132.1856;
    cell_leakage_power : 7738844.4;
    leakage_power () {
      when : "!A & A_N";
      value : 7738844.4;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 7738844.4;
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
      capacitance : 9.64222;
      complementary_pin : "A_N";
    }
    pin (A_N) {
      direction : input;
      capacitance : 9.66683;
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
            "0.0032, 0.00368, 0.00424, 0.00509", \
            "0.00361, 0.00409, 0.00468, 0.00555", \
            "0.00435, 0.00483, 0.00545, 0.00639", \
            "0.00519, 0.00564, 0.00623, 0.00724" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0048, 0.00496, 0.00515, 0.00576", \
            "0.00658, 0.00659, 0.0068, 0.00719", \
            "0.01079, 0.01077, 0.01076, 0.01108", \
            "0.02168, 0.02162, 0.02154, 0.02154" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00391, 0.00474, 0.006, 0.00856", \
            "0.00435, 0.00513, 0.00623, 0.0085", \
            "0.00481, 0.00545, 0.0064, 0.00825", \
            "0.00541, 0.00591, 0.00666, 0.00818" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00307, 0.00376, 0.00537, 0.00891", \
            "0.00458, 0.00496, 0.00599, 0.00901", \
            "0.00892, 0.00896, 0.00931, 0.01082", \
            "0.01999, 0.01995, 0.01996, 0.02012" );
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
            "0.0032, 0.00368, 0.00424, 0.00509", \
            "0.00361, 0.00409, 0.00468, 0.00555", \
            "0.00435, 0.00483, 0.00545, 0.00639", \
            "0.00519, 0.00564, 0.00623, 0.00724" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0048, 0.00496, 0.00515, 0.00576", \
            "0.00658, 0.00659, 0.0068, 0.00719", \
            "0.01079, 0.01077, 0.01076, 0.01108", \
            "0.02168, 0.02162, 0.02154, 0.02154" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00391, 0.00474, 0.006, 0.00856", \
            "0.00435, 0.00513, 0.00623, 0.0085", \
            "0.00481, 0.00545, 0.0064, 0.00825", \
            "0.00541, 0.00591, 0.00666, 0.00818" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00307, 0.00376, 0.00537, 0.00891", \
            "0.00458, 0.00496, 0.00599, 0.00901", \
            "0.00892, 0.00896, 0.00931, 0.01082", \
            "0.01999, 0.01995, 0.01996, 0.02012" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.10065, -0.03885, 0.20136, 0.39588", \
            "-0.0768, -0.01772, 0.02312, 0.25065", \
            "-0.05481, -0.01993, 0.04905, 0.26089", \
            "-0.07596, -0.0671, -0.05341, -0.01282" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.09061, -0.02888, 0.20969, 0.40391", \
            "-0.06693, -0.00824, 0.03266, 0.25919", \
            "-0.04574, -0.01102, 0.05781, 0.26917", \
            "-0.06648, -0.05763, -0.04399, -0.0035" );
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
            "0.00317, 0.00366, 0.00422, 0.00507", \
            "0.00359, 0.00408, 0.00465, 0.00553", \
            "0.00434, 0.00482, 0.00543, 0.00637", \
            "0.00517, 0.00562, 0.00622, 0.00723" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00481, 0.00496, 0.00515, 0.00576", \
            "0.0066, 0.00661, 0.00682, 0.0072", \
            "0.0108, 0.01078, 0.01078, 0.01109", \
            "0.02169, 0.02163, 0.02154, 0.02154" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0039, 0.00473, 0.00599, 0.00856", \
            "0.00434, 0.00512, 0.00622, 0.0085", \
            "0.0048, 0.00544, 0.00639, 0.00824", \
            "0.00539, 0.0059, 0.00665, 0.00817" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00306, 0.00376, 0.00537, 0.00891", \
            "0.00457, 0.00495, 0.00599, 0.00901", \
            "0.00891, 0.00895, 0.0093, 0.01081", \
            "0.01999, 0.01994, 0.01995, 0.02011" );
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
            "0.00317, 0.00366, 0.00422, 0.00507", \
            "0.00359, 0.00408, 0.00465, 0.00553", \
            "0.00434, 0.00482, 0.00543, 0.00637", \
            "0.00517, 0.00562, 0.00622, 0.00723" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00481, 0.00496, 0.00515, 0.00576", \
            "0.0066, 0.00661, 0.00682, 0.0072", \
            "0.0108, 0.01078, 0.01078, 0.01109", \
            "0.02169, 0.02163, 0.02154, 0.02154" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0039, 0.00473, 0.00599, 0.00856", \
            "0.00434, 0.00512, 0.00622, 0.0085", \
            "0.0048, 0.00544, 0.00639, 0.00824", \
            "0.00539, 0.0059, 0.00665, 0.00817" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00306, 0.00376, 0.00537, 0.00891", \
            "0.00457, 0.00495, 0.00599, 0.00901", \
            "0.00891, 0.00895, 0.0093, 0.01081", \
            "0.01999, 0.01994, 0.01995, 0.02011" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.09061, -0.02888, 0.20969, 0.40391", \
            "-0.06693, -0.00824, 0.03266, 0.25919", \
            "-0.04574, -0.01102, 0.05781, 0.26917", \
            "-0.06648, -0.05763, -0.04399, -0.0035" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.10065, -0.03885, 0.20136, 0.39588", \
            "-0.0768, -0.01772, 0.02312, 0.25065", \
            "-0.05481, -0.01993, 0.04905, 0.26089", \
            "-0.07596, -0.0671, -0.05341, -0.01282" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 12.83818;
    }
  }
  cell (cml_latch_1) {
    area : 841.8816;
    cell_leakage_power : 3233780.9;
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 3234102.2;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 3233459.4;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 3234102.5;
    }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 3233459.4;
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
      capacitance : 6.66298;
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00367, 0.00719", \
            "0.00211, 0.00406" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.0068, 0.01227", \
            "0.01109, 0.02203" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00289, 0.0068", \
            "0.01617, 0.01383" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00328, 0.00484", \
            "0.01969, 0.01305" );
        }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 8.71793;
      complementary_pin : "D";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.0068, 0.01227", \
            "0.01109, 0.02203" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00367, 0.00719", \
            "0.00211, 0.00406" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00328, 0.00484", \
            "0.01969, 0.01305" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00289, 0.0068", \
            "0.01617, 0.01383" );
        }
      }
    }
    pin (CLK) {
      direction : input;
      capacitance : 7.62616;
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 8.54412;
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
            "0.00665, 0.00787, 0.00947, 0.01232", \
            "0.00668, 0.008, 0.00965, 0.0125", \
            "0.00701, 0.00831, 0.01001, 0.01291", \
            "0.00596, 0.00765, 0.0098, 0.0133" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01221, 0.01412, 0.01691, 0.0223", \
            "0.01306, 0.01484, 0.01752, 0.02262", \
            "0.01467, 0.01636, 0.01887, 0.02372", \
            "0.01763, 0.01956, 0.02226, 0.02723" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00789, 0.00918, 0.01091, 0.01392", \
            "0.00845, 0.00958, 0.01121, 0.01407", \
            "0.0091, 0.01046, 0.01214, 0.0149", \
            "0.00774, 0.00965, 0.01196, 0.01559" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00767, 0.01056, 0.0143, 0.02046", \
            "0.00706, 0.00964, 0.01309, 0.0194", \
            "0.00844, 0.01038, 0.01329, 0.01871", \
            "0.01204, 0.01433, 0.0173, 0.02237" );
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
            "0.00665, 0.00787, 0.00947, 0.01232", \
            "0.00668, 0.008, 0.00965, 0.0125", \
            "0.00701, 0.00831, 0.01001, 0.01291", \
            "0.00596, 0.00765, 0.0098, 0.0133" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01221, 0.01412, 0.01691, 0.0223", \
            "0.01306, 0.01484, 0.01752, 0.02262", \
            "0.01467, 0.01636, 0.01887, 0.02372", \
            "0.01763, 0.01956, 0.02226, 0.02723" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00789, 0.00918, 0.01091, 0.01392", \
            "0.00845, 0.00958, 0.01121, 0.01407", \
            "0.0091, 0.01046, 0.01214, 0.0149", \
            "0.00774, 0.00965, 0.01196, 0.01559" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00767, 0.01056, 0.0143, 0.02046", \
            "0.00706, 0.00964, 0.01309, 0.0194", \
            "0.00844, 0.01038, 0.01329, 0.01871", \
            "0.01204, 0.01433, 0.0173, 0.02237" );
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
            "0.00606, 0.00712, 0.00863, 0.01141", \
            "0.00662, 0.0077, 0.00919, 0.01193", \
            "0.00785, 0.00907, 0.01067, 0.01342", \
            "0.0095, 0.01108, 0.01306, 0.01629" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01109, 0.01311, 0.01609, 0.02163", \
            "0.01194, 0.01397, 0.01683, 0.02217", \
            "0.01477, 0.01658, 0.01914, 0.02403", \
            "0.02413, 0.02547, 0.02749, 0.03135" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00501, 0.00619, 0.00783, 0.01072", \
            "0.00598, 0.00706, 0.00856, 0.01125", \
            "0.0076, 0.00888, 0.0105, 0.01317", \
            "0.00937, 0.01097, 0.01299, 0.01626" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00766, 0.01056, 0.01435, 0.02057", \
            "0.0082, 0.01066, 0.01382, 0.01983", \
            "0.01226, 0.01372, 0.01624, 0.02103", \
            "0.0227, 0.02392, 0.0257, 0.0292" );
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
            "0.00606, 0.00712, 0.00863, 0.01141", \
            "0.00662, 0.0077, 0.00919, 0.01193", \
            "0.00785, 0.00907, 0.01067, 0.01342", \
            "0.0095, 0.01108, 0.01306, 0.01629" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01109, 0.01311, 0.01609, 0.02163", \
            "0.01194, 0.01397, 0.01683, 0.02217", \
            "0.01477, 0.01658, 0.01914, 0.02403", \
            "0.02413, 0.02547, 0.02749, 0.03135" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00501, 0.00619, 0.00783, 0.01072", \
            "0.00598, 0.00706, 0.00856, 0.01125", \
            "0.0076, 0.00888, 0.0105, 0.01317", \
            "0.00937, 0.01097, 0.01299, 0.01626" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00766, 0.01056, 0.01435, 0.02057", \
            "0.0082, 0.01066, 0.01382, 0.01983", \
            "0.01226, 0.01372, 0.01624, 0.02103", \
            "0.0227, 0.02392, 0.0257, 0.0292" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-3.23302, -3.25082, -3.27877, -3.33805", \
            "-3.27795, -3.26914, -3.27886, -3.32137", \
            "-3.30241, -3.30077, -3.29839, -3.30713", \
            "-3.22863, -3.2308, -3.2407, -3.2647" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-2.72305, -2.74013, -2.7676, -2.82759", \
            "-2.76832, -2.75858, -2.76776, -2.81037", \
            "-2.79007, -2.78923, -2.78727, -2.79609", \
            "-2.71767, -2.71955, -2.72947, -2.75371" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.25586, -0.24913, -0.24423, -0.24059", \
            "-0.25338, -0.24839, -0.24473, -0.24164", \
            "-0.2511, -0.24547, -0.24202, -0.23949", \
            "-0.23857, -0.23516, -0.23296, -0.23155" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.06711, 0.07471, 0.08037, 0.08393", \
            "0.07079, 0.0757, 0.0795, 0.08256", \
            "0.07443, 0.0797, 0.0829, 0.08525", \
            "0.08593, 0.08948, 0.09174, 0.09318" );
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
            "0.00693, 0.00808, 0.00965, 0.01249", \
            "0.00695, 0.00821, 0.00983, 0.01267", \
            "0.00721, 0.00848, 0.01017, 0.01306", \
            "0.00613, 0.00782, 0.00996, 0.01346" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0124, 0.01434, 0.01715, 0.02252", \
            "0.01325, 0.01503, 0.01773, 0.02284", \
            "0.0148, 0.0165, 0.01904, 0.02391", \
            "0.01767, 0.01967, 0.02239, 0.0274" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00798, 0.0093, 0.01103, 0.01402", \
            "0.00854, 0.00969, 0.01132, 0.01417", \
            "0.00923, 0.01057, 0.01225, 0.01499", \
            "0.00788, 0.00977, 0.01208, 0.0157" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00787, 0.01078, 0.01451, 0.02066", \
            "0.00726, 0.00982, 0.01331, 0.01963", \
            "0.00856, 0.01054, 0.01348, 0.0189", \
            "0.01214, 0.01441, 0.0174, 0.02249" );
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
            "0.00693, 0.00808, 0.00965, 0.01249", \
            "0.00695, 0.00821, 0.00983, 0.01267", \
            "0.00721, 0.00848, 0.01017, 0.01306", \
            "0.00613, 0.00782, 0.00996, 0.01346" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0124, 0.01434, 0.01715, 0.02252", \
            "0.01325, 0.01503, 0.01773, 0.02284", \
            "0.0148, 0.0165, 0.01904, 0.02391", \
            "0.01767, 0.01967, 0.02239, 0.0274" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00798, 0.0093, 0.01103, 0.01402", \
            "0.00854, 0.00969, 0.01132, 0.01417", \
            "0.00923, 0.01057, 0.01225, 0.01499", \
            "0.00788, 0.00977, 0.01208, 0.0157" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00787, 0.01078, 0.01451, 0.02066", \
            "0.00726, 0.00982, 0.01331, 0.01963", \
            "0.00856, 0.01054, 0.01348, 0.0189", \
            "0.01214, 0.01441, 0.0174, 0.02249" );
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
            "0.00618, 0.00722, 0.00872, 0.01149", \
            "0.00674, 0.00781, 0.00929, 0.01201", \
            "0.00798, 0.00919, 0.01077, 0.01352", \
            "0.00964, 0.01122, 0.01319, 0.0164" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01127, 0.01329, 0.0163, 0.02187", \
            "0.01209, 0.01413, 0.01701, 0.02237", \
            "0.01487, 0.01673, 0.01928, 0.02419", \
            "0.02419, 0.02556, 0.0276, 0.03148" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0051, 0.00628, 0.00791, 0.0108", \
            "0.00607, 0.00715, 0.00863, 0.01133", \
            "0.00772, 0.00899, 0.0106, 0.01326", \
            "0.00952, 0.01111, 0.01312, 0.01637" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00788, 0.01082, 0.01457, 0.02078", \
            "0.00842, 0.01085, 0.01402, 0.02003", \
            "0.01235, 0.01387, 0.01639, 0.02121", \
            "0.02277, 0.024, 0.0258, 0.02932" );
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
            "0.00618, 0.00722, 0.00872, 0.01149", \
            "0.00674, 0.00781, 0.00929, 0.01201", \
            "0.00798, 0.00919, 0.01077, 0.01352", \
            "0.00964, 0.01122, 0.01319, 0.0164" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.01127, 0.01329, 0.0163, 0.02187", \
            "0.01209, 0.01413, 0.01701, 0.02237", \
            "0.01487, 0.01673, 0.01928, 0.02419", \
            "0.02419, 0.02556, 0.0276, 0.03148" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0051, 0.00628, 0.00791, 0.0108", \
            "0.00607, 0.00715, 0.00863, 0.01133", \
            "0.00772, 0.00899, 0.0106, 0.01326", \
            "0.00952, 0.01111, 0.01312, 0.01637" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00788, 0.01082, 0.01457, 0.02078", \
            "0.00842, 0.01085, 0.01402, 0.02003", \
            "0.01235, 0.01387, 0.01639, 0.02121", \
            "0.02277, 0.024, 0.0258, 0.02932" );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-2.72305, -2.74013, -2.7676, -2.82759", \
            "-2.76832, -2.75858, -2.76776, -2.81037", \
            "-2.79007, -2.78923, -2.78727, -2.79609", \
            "-2.71767, -2.71955, -2.72947, -2.75371" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-3.23302, -3.25082, -3.27877, -3.33805", \
            "-3.27795, -3.26914, -3.27886, -3.32137", \
            "-3.30241, -3.30077, -3.29839, -3.30713", \
            "-3.22863, -3.2308, -3.2407, -3.2647" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.06711, 0.07471, 0.08037, 0.08393", \
            "0.07079, 0.0757, 0.0795, 0.08256", \
            "0.07443, 0.0797, 0.0829, 0.08525", \
            "0.08593, 0.08948, 0.09174, 0.09318" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.25586, -0.24913, -0.24423, -0.24059", \
            "-0.25338, -0.24839, -0.24473, -0.24164", \
            "-0.2511, -0.24547, -0.24202, -0.23949", \
            "-0.23857, -0.23516, -0.23296, -0.23155" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 6.68473;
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
