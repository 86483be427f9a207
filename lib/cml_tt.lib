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
    cell_leakage_power : 3229092.1;
    leakage_power () {
      when : "!A & A_N";
      value : 3229092.1;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 3229092.1;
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
      capacitance : 8.17306;
      complementary_pin : "A_N";
    }
    pin (A_N) {
      direction : input;
      capacitance : 8.32486;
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
            "0.0045, 0.00638, 0.0087, 0.01233" );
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
            "0.00471, 0.00662, 0.00896, 0.01264" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00277, 0.00441, 0.00722, 0.01308", \
            "0.00443, 0.00577, 0.00795, 0.01286", \
            "0.00889, 0.01003, 0.01182, 0.01552", \
            "0.02007, 0.02075, 0.02205, 0.02504" );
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
            "0.0045, 0.00638, 0.0087, 0.01233" );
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
            "0.00471, 0.00662, 0.00896, 0.01264" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00277, 0.00441, 0.00722, 0.01308", \
            "0.00443, 0.00577, 0.00795, 0.01286", \
            "0.00889, 0.01003, 0.01182, 0.01552", \
            "0.02007, 0.02075, 0.02205, 0.02504" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.05796, -0.04759, -0.04005, -0.03557", \
            "-0.05514, -0.04806, -0.0427, -0.03824", \
            "-0.05293, -0.04281, -0.03793, -0.03453", \
            "-0.03889, -0.03306, -0.02952, -0.02694" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.20145, -0.19093, -0.18361, -0.1794", \
            "-0.19927, -0.19195, -0.18656, -0.18214", \
            "-0.19693, -0.18694, -0.182, -0.17856", \
            "-0.1828, -0.17704, -0.17354, -0.17098" );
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
            "0.0028, 0.00413, 0.00572, 0.00843", \
            "0.00358, 0.00513, 0.00698, 0.00991", \
            "0.00446, 0.00635, 0.00866, 0.0123" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00476, 0.00666, 0.0095, 0.01492", \
            "0.00663, 0.00805, 0.01055, 0.01562", \
            "0.01081, 0.01201, 0.01403, 0.01827", \
            "0.02168, 0.0225, 0.02395, 0.02709" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.003, 0.00399, 0.00531, 0.00791", \
            "0.00344, 0.0047, 0.00614, 0.0086", \
            "0.00401, 0.00561, 0.00749, 0.01036", \
            "0.00468, 0.00659, 0.00893, 0.01261" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00275, 0.00437, 0.00717, 0.01303", \
            "0.00441, 0.00573, 0.00791, 0.0128", \
            "0.00888, 0.01001, 0.01179, 0.01548", \
            "0.02006, 0.02073, 0.02203, 0.02501" );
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
            "0.0028, 0.00413, 0.00572, 0.00843", \
            "0.00358, 0.00513, 0.00698, 0.00991", \
            "0.00446, 0.00635, 0.00866, 0.0123" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00476, 0.00666, 0.0095, 0.01492", \
            "0.00663, 0.00805, 0.01055, 0.01562", \
            "0.01081, 0.01201, 0.01403, 0.01827", \
            "0.02168, 0.0225, 0.02395, 0.02709" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.003, 0.00399, 0.00531, 0.00791", \
            "0.00344, 0.0047, 0.00614, 0.0086", \
            "0.00401, 0.00561, 0.00749, 0.01036", \
            "0.00468, 0.00659, 0.00893, 0.01261" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00275, 0.00437, 0.00717, 0.01303", \
            "0.00441, 0.00573, 0.00791, 0.0128", \
            "0.00888, 0.01001, 0.01179, 0.01548", \
            "0.02006, 0.02073, 0.02203, 0.02501" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.20145, -0.19093, -0.18361, -0.1794", \
            "-0.19927, -0.19195, -0.18656, -0.18214", \
            "-0.19693, -0.18694, -0.182, -0.17856", \
            "-0.1828, -0.17704, -0.17354, -0.17098" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.05796, -0.04759, -0.04005, -0.03557", \
            "-0.05514, -0.04806, -0.0427, -0.03824", \
            "-0.05293, -0.04281, -0.03793, -0.03453", \
            "-0.03889, -0.03306, -0.02952, -0.02694" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 10.76806;
    }
  }
  cell (cml_bufef_1) {
    area : 1132.1856;
    cell_leakage_power : 7738840.5;
    leakage_power () {
      when : "!A & A_N";
      value : 7738840.5;
    }
    leakage_power () {
      when : "A & !A_N";
      value : 7738840.5;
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
      capacitance : 9.63977;
      complementary_pin : "A_N";
    }
    pin (A_N) {
      direction : input;
      capacitance : 9.66441;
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
            "0.00361, 0.0041, 0.00468, 0.00555", \
            "0.00435, 0.00483, 0.00545, 0.00639", \
            "0.00518, 0.00563, 0.00623, 0.00723" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0048, 0.00496, 0.00515, 0.00576", \
            "0.00658, 0.00659, 0.0068, 0.00719", \
            "0.01079, 0.01076, 0.01076, 0.01107", \
            "0.02168, 0.02162, 0.02153, 0.02153" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00391, 0.00474, 0.006, 0.00856", \
            "0.00435, 0.00513, 0.00623, 0.0085", \
            "0.00481, 0.00545, 0.0064, 0.00825", \
            "0.00541, 0.00592, 0.00667, 0.00819" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00307, 0.00376, 0.00537, 0.00891", \
            "0.00458, 0.00496, 0.00599, 0.00901", \
            "0.00892, 0.00897, 0.00932, 0.01082", \
            "0.02001, 0.01997, 0.01998, 0.02014" );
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
            "0.00361, 0.0041, 0.00468, 0.00555", \
            "0.00435, 0.00483, 0.00545, 0.00639", \
            "0.00518, 0.00563, 0.00623, 0.00723" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0048, 0.00496, 0.00515, 0.00576", \
            "0.00658, 0.00659, 0.0068, 0.00719", \
            "0.01079, 0.01076, 0.01076, 0.01107", \
            "0.02168, 0.02162, 0.02153, 0.02153" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00391, 0.00474, 0.006, 0.00856", \
            "0.00435, 0.00513, 0.00623, 0.0085", \
            "0.00481, 0.00545, 0.0064, 0.00825", \
            "0.00541, 0.00592, 0.00667, 0.00819" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00307, 0.00376, 0.00537, 0.00891", \
            "0.00458, 0.00496, 0.00599, 0.00901", \
            "0.00892, 0.00897, 0.00932, 0.01082", \
            "0.02001, 0.01997, 0.01998, 0.02014" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.10246, -0.03753, 0.20696, 0.40895", \
            "-0.10863, -0.04548, 0.0012, 0.24013", \
            "-0.10573, -0.07983, -0.02248, 0.17025", \
            "-0.0993, -0.08649, -0.06713, -0.01557" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.09243, -0.02758, 0.21526, 0.41693", \
            "-0.09873, -0.03598, 0.01075, 0.24868", \
            "-0.09655, -0.0708, -0.0136, 0.17868", \
            "-0.08984, -0.07705, -0.05772, -0.00626" );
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
            "0.0036, 0.00408, 0.00465, 0.00553", \
            "0.00434, 0.00482, 0.00543, 0.00637", \
            "0.00517, 0.00562, 0.00621, 0.00722" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00481, 0.00496, 0.00515, 0.00576", \
            "0.00659, 0.00661, 0.00682, 0.0072", \
            "0.0108, 0.01078, 0.01078, 0.01109", \
            "0.02169, 0.02163, 0.02154, 0.02154" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0039, 0.00472, 0.00599, 0.00856", \
            "0.00434, 0.00512, 0.00622, 0.00849", \
            "0.0048, 0.00544, 0.00639, 0.00824", \
            "0.0054, 0.00591, 0.00666, 0.00817" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00306, 0.00376, 0.00537, 0.00891", \
            "0.00457, 0.00495, 0.00598, 0.00901", \
            "0.00891, 0.00896, 0.00931, 0.01082", \
            "0.02, 0.01996, 0.01997, 0.02013" );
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
            "0.0036, 0.00408, 0.00465, 0.00553", \
            "0.00434, 0.00482, 0.00543, 0.00637", \
            "0.00517, 0.00562, 0.00621, 0.00722" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00481, 0.00496, 0.00515, 0.00576", \
            "0.00659, 0.00661, 0.00682, 0.0072", \
            "0.0108, 0.01078, 0.01078, 0.01109", \
            "0.02169, 0.02163, 0.02154, 0.02154" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0039, 0.00472, 0.00599, 0.00856", \
            "0.00434, 0.00512, 0.00622, 0.00849", \
            "0.0048, 0.00544, 0.00639, 0.00824", \
            "0.0054, 0.00591, 0.00666, 0.00817" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00306, 0.00376, 0.00537, 0.00891", \
            "0.00457, 0.00495, 0.00598, 0.00901", \
            "0.00891, 0.00896, 0.00931, 0.01082", \
            "0.02, 0.01996, 0.01997, 0.02013" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.09243, -0.02758, 0.21526, 0.41693", \
            "-0.09873, -0.03598, 0.01075, 0.24868", \
            "-0.09655, -0.0708, -0.0136, 0.17868", \
            "-0.08984, -0.07705, -0.05772, -0.00626" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.10246, -0.03753, 0.20696, 0.40895", \
            "-0.10863, -0.04548, 0.0012, 0.24013", \
            "-0.10573, -0.07983, -0.02248, 0.17025", \
            "-0.0993, -0.08649, -0.06713, -0.01557" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 12.3059;
    }
  }
  cell (cml_latch_1) {
    area : 841.8816;
    cell_leakage_power : 3233821.8;
    leakage_power () {
      when : "!CLK & CLK_N & !D & D_N";
      value : 3234188.5;
    }
    leakage_power () {
      when : "CLK & !CLK_N & !D & D_N";
      value : 3233455.0;
    }
    leakage_power () {
      when : "!CLK & CLK_N & D & !D_N";
      value : 3234188.8;
    }
    leakage_power () {
      when : "CLK & !CLK_N & D & !D_N";
      value : 3233455.0;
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
      capacitance : 6.66343;
      complementary_pin : "D_N";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00914, 0.01383", \
            "0.00875, 0.01109" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.01188, 0.01734", \
            "0.01969, 0.02711" );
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
      capacitance : 8.71839;
      complementary_pin : "D";
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.01188, 0.01734", \
            "0.01969, 0.02711" );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.005, 0.06");
          index_2 ("0.005, 0.06");
          values ( \
            "0.00914, 0.01383", \
            "0.00875, 0.01109" );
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
      capacitance : 7.62466;
      complementary_pin : "CLK_N";
    }
    pin (CLK_N) {
      direction : input;
      capacitance : 8.54357;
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
            "0.007, 0.0083, 0.01, 0.0129", \
            "0.00595, 0.00765, 0.00979, 0.01329" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0122, 0.01412, 0.01691, 0.0223", \
            "0.01306, 0.01483, 0.01751, 0.02262", \
            "0.01467, 0.01636, 0.01887, 0.02372", \
            "0.01764, 0.01957, 0.02227, 0.02724" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00788, 0.00918, 0.01092, 0.01392", \
            "0.00845, 0.00959, 0.01121, 0.01408", \
            "0.0091, 0.01047, 0.01215, 0.01491", \
            "0.00775, 0.00966, 0.01197, 0.0156" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00768, 0.01058, 0.01432, 0.02049", \
            "0.00707, 0.00966, 0.01312, 0.01944", \
            "0.00845, 0.0104, 0.01333, 0.01876", \
            "0.01205, 0.01434, 0.01732, 0.02239" );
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
            "0.007, 0.0083, 0.01, 0.0129", \
            "0.00595, 0.00765, 0.00979, 0.01329" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0122, 0.01412, 0.01691, 0.0223", \
            "0.01306, 0.01483, 0.01751, 0.02262", \
            "0.01467, 0.01636, 0.01887, 0.02372", \
            "0.01764, 0.01957, 0.02227, 0.02724" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00788, 0.00918, 0.01092, 0.01392", \
            "0.00845, 0.00959, 0.01121, 0.01408", \
            "0.0091, 0.01047, 0.01215, 0.01491", \
            "0.00775, 0.00966, 0.01197, 0.0156" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00768, 0.01058, 0.01432, 0.02049", \
            "0.00707, 0.00966, 0.01312, 0.01944", \
            "0.00845, 0.0104, 0.01333, 0.01876", \
            "0.01205, 0.01434, 0.01732, 0.02239" );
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
            "-3.25632, -3.27199, -3.29648, -3.3494", \
            "-3.32887, -3.31921, -3.32592, -3.36022", \
            "-3.28099, -3.29076, -3.30214, -3.32812", \
            "-3.27004, -3.26955, -3.27441, -3.28797" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-2.74656, -2.76153, -2.78555, -2.83913", \
            "-2.81941, -2.80891, -2.81517, -2.84957", \
            "-2.76784, -2.7785, -2.79046, -2.81682", \
            "-2.75915, -2.75846, -2.76341, -2.77725" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.25613, -0.24939, -0.24445, -0.24076", \
            "-0.25388, -0.24889, -0.24522, -0.24208", \
            "-0.2506, -0.24507, -0.24175, -0.2394", \
            "-0.23895, -0.23555, -0.23334, -0.23188" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.06687, 0.07448, 0.08016, 0.08377", \
            "0.07032, 0.07523, 0.07904, 0.08216", \
            "0.07493, 0.08011, 0.08318, 0.08536", \
            "0.08556, 0.0891, 0.09137, 0.09286" );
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
            "0.00612, 0.00781, 0.00996, 0.01345" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0124, 0.01433, 0.01715, 0.02252", \
            "0.01324, 0.01502, 0.01773, 0.02284", \
            "0.0148, 0.0165, 0.01903, 0.02391", \
            "0.01768, 0.01968, 0.0224, 0.02741" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00798, 0.0093, 0.01103, 0.01403", \
            "0.00854, 0.00969, 0.01132, 0.01417", \
            "0.00923, 0.01058, 0.01226, 0.015", \
            "0.00789, 0.00978, 0.01209, 0.01571" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00788, 0.0108, 0.01453, 0.02069", \
            "0.00728, 0.00984, 0.01334, 0.01967", \
            "0.00858, 0.01056, 0.01351, 0.01896", \
            "0.01215, 0.01442, 0.01741, 0.02252" );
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
            "0.00612, 0.00781, 0.00996, 0.01345" );
        }
        rise_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.0124, 0.01433, 0.01715, 0.02252", \
            "0.01324, 0.01502, 0.01773, 0.02284", \
            "0.0148, 0.0165, 0.01903, 0.02391", \
            "0.01768, 0.01968, 0.0224, 0.02741" );
        }
        cell_fall (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00798, 0.0093, 0.01103, 0.01403", \
            "0.00854, 0.00969, 0.01132, 0.01417", \
            "0.00923, 0.01058, 0.01226, 0.015", \
            "0.00789, 0.00978, 0.01209, 0.01571" );
        }
        fall_transition (delay_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.00788, 0.0108, 0.01453, 0.02069", \
            "0.00728, 0.00984, 0.01334, 0.01967", \
            "0.00858, 0.01056, 0.01351, 0.01896", \
            "0.01215, 0.01442, 0.01741, 0.02252" );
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
            "0.02419, 0.02556, 0.02761, 0.03148" );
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
            "0.02419, 0.02556, 0.02761, 0.03148" );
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
            "-2.74656, -2.76153, -2.78555, -2.83913", \
            "-2.81941, -2.80891, -2.81517, -2.84957", \
            "-2.76784, -2.7785, -2.79046, -2.81682", \
            "-2.75915, -2.75846, -2.76341, -2.77725" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-3.25632, -3.27199, -3.29648, -3.3494", \
            "-3.32887, -3.31921, -3.32592, -3.36022", \
            "-3.28099, -3.29076, -3.30214, -3.32812", \
            "-3.27004, -3.26955, -3.27441, -3.28797" );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "0.06687, 0.07448, 0.08016, 0.08377", \
            "0.07032, 0.07523, 0.07904, 0.08216", \
            "0.07493, 0.08011, 0.08318, 0.08536", \
            "0.08556, 0.0891, 0.09137, 0.09286" );
        }
        fall_power (energy_template) {
          index_1 ("0.005, 0.01, 0.025, 0.06");
          index_2 ("2, 8, 16, 30");
          values ( \
            "-0.25613, -0.24939, -0.24445, -0.24076", \
            "-0.25388, -0.24889, -0.24522, -0.24208", \
            "-0.2506, -0.24507, -0.24175, -0.2394", \
            "-0.23895, -0.23555, -0.23334, -0.23188" );
        }
      }
    }
    pin (VB) {
      direction : input;
      capacitance : 6.20247;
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
