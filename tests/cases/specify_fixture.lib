/* Liberty fixture of the specify tests
   The figures are made up, with no simulation or kit figure behind them, and the file was written
   once by isophase.liberty.write. */
library (isophase_fixture_typ_1p20V_25C) {
  comment : "test fixture: made-up figures, not characterised";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  in_place_swap_mode : match_footprint;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.5, 1");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  power_lut_template (power_5) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.1, 0.2, 0.5, 1");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.5, 1");
    index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
  }
  cell (isq_buf_p0) {
    area : 105.235;
    cell_leakage_power : 42.25;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "A&!AB";
      value : 41;
    }
    leakage_power () {
      when : "!A&AB";
      value : 43.5;
    }
    latch (IQ, IQN) {
      enable : "PHI";
      data_in : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      max_transition : 1;
      timing () {
        related_pin : "PHI";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.62");
        }
        fall_constraint (scalar) {
          values ("0.71");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.18");
        }
        fall_constraint (scalar) {
          values ("-0.24");
        }
      }
      internal_power () {
        rise_power (power_5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          values ("0.000808, 0.000816, 0.000832, 0.00088, 0.00096");
        }
        fall_power (power_5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          values ("0.000707, 0.000714, 0.000728, 0.00077, 0.00084");
        }
      }
    }
    pin (AB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      max_transition : 1;
    }
    pin (PHI) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0065;
      max_transition : 1;
      min_pulse_width_high : 2.5;
    }
    pin (PHIB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0065;
      max_transition : 1;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.235, 1.275, 1.415, 1.815, 3.215", \
            "1.25, 1.29, 1.43, 1.83, 3.23", \
            "1.28, 1.32, 1.46, 1.86, 3.26", \
            "1.37, 1.41, 1.55, 1.95, 3.35", \
            "1.52, 1.56, 1.7, 2.1, 3.5" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.835, 0.895, 1.105, 1.705, 3.805", \
            "0.84, 0.9, 1.11, 1.71, 3.81", \
            "0.85, 0.91, 1.12, 1.72, 3.82", \
            "0.88, 0.94, 1.15, 1.75, 3.85", \
            "0.93, 0.99, 1.2, 1.8, 3.9" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.9275, 0.9575, 1.0625, 1.3625, 2.4125", \
            "0.94, 0.97, 1.075, 1.375, 2.425", \
            "0.965, 0.995, 1.1, 1.4, 2.45", \
            "1.04, 1.07, 1.175, 1.475, 2.525", \
            "1.165, 1.195, 1.3, 1.6, 2.65" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.63, 0.68, 0.855, 1.355, 3.105", \
            "0.635, 0.685, 0.86, 1.36, 3.11", \
            "0.645, 0.695, 0.87, 1.37, 3.12", \
            "0.675, 0.725, 0.9, 1.4, 3.15", \
            "0.725, 0.775, 0.95, 1.45, 3.2" \
          );
        }
      }
      timing () {
        related_pin : "PHI";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.54, 1.58, 1.72, 2.12, 3.52", \
            "1.56, 1.6, 1.74, 2.14, 3.54", \
            "1.6, 1.64, 1.78, 2.18, 3.58", \
            "1.72, 1.76, 1.9, 2.3, 3.7", \
            "1.92, 1.96, 2.1, 2.5, 3.9" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.835, 0.895, 1.105, 1.705, 3.805", \
            "0.84, 0.9, 1.11, 1.71, 3.81", \
            "0.85, 0.91, 1.12, 1.72, 3.82", \
            "0.88, 0.94, 1.15, 1.75, 3.85", \
            "0.93, 0.99, 1.2, 1.8, 3.9" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.1325, 1.1625, 1.2675, 1.5675, 2.6175", \
            "1.15, 1.18, 1.285, 1.585, 2.635", \
            "1.185, 1.215, 1.32, 1.62, 2.67", \
            "1.29, 1.32, 1.425, 1.725, 2.775", \
            "1.465, 1.495, 1.6, 1.9, 2.95" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.63, 0.68, 0.855, 1.355, 3.105", \
            "0.635, 0.685, 0.86, 1.36, 3.11", \
            "0.645, 0.695, 0.87, 1.37, 3.12", \
            "0.675, 0.725, 0.9, 1.4, 3.15", \
            "0.725, 0.775, 0.95, 1.45, 3.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00401, 0.00403, 0.0041, 0.0043, 0.005", \
            "0.00401, 0.00403, 0.0041, 0.0043, 0.005", \
            "0.00401, 0.00403, 0.0041, 0.0043, 0.005", \
            "0.00401, 0.00403, 0.0041, 0.0043, 0.005", \
            "0.00401, 0.00403, 0.0041, 0.0043, 0.005" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.00301, 0.00303, 0.0031, 0.0033, 0.004", \
            "0.00301, 0.00303, 0.0031, 0.0033, 0.004", \
            "0.00301, 0.00303, 0.0031, 0.0033, 0.004", \
            "0.00301, 0.00303, 0.0031, 0.0033, 0.004", \
            "0.00301, 0.00303, 0.0031, 0.0033, 0.004" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      function : "IQN";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.285, 1.325, 1.465, 1.865, 3.265", \
            "1.3, 1.34, 1.48, 1.88, 3.28", \
            "1.33, 1.37, 1.51, 1.91, 3.31", \
            "1.42, 1.46, 1.6, 2, 3.4", \
            "1.57, 1.61, 1.75, 2.15, 3.55" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.835, 0.895, 1.105, 1.705, 3.805", \
            "0.84, 0.9, 1.11, 1.71, 3.81", \
            "0.85, 0.91, 1.12, 1.72, 3.82", \
            "0.88, 0.94, 1.15, 1.75, 3.85", \
            "0.93, 0.99, 1.2, 1.8, 3.9" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.9775, 1.0075, 1.1125, 1.4125, 2.4625", \
            "0.99, 1.02, 1.125, 1.425, 2.475", \
            "1.015, 1.045, 1.15, 1.45, 2.5", \
            "1.09, 1.12, 1.225, 1.525, 2.575", \
            "1.215, 1.245, 1.35, 1.65, 2.7" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.63, 0.68, 0.855, 1.355, 3.105", \
            "0.635, 0.685, 0.86, 1.36, 3.11", \
            "0.645, 0.695, 0.87, 1.37, 3.12", \
            "0.675, 0.725, 0.9, 1.4, 3.15", \
            "0.725, 0.775, 0.95, 1.45, 3.2" \
          );
        }
      }
      timing () {
        related_pin : "PHI";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.59, 1.63, 1.77, 2.17, 3.57", \
            "1.61, 1.65, 1.79, 2.19, 3.59", \
            "1.65, 1.69, 1.83, 2.23, 3.63", \
            "1.77, 1.81, 1.95, 2.35, 3.75", \
            "1.97, 2.01, 2.15, 2.55, 3.95" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.835, 0.895, 1.105, 1.705, 3.805", \
            "0.84, 0.9, 1.11, 1.71, 3.81", \
            "0.85, 0.91, 1.12, 1.72, 3.82", \
            "0.88, 0.94, 1.15, 1.75, 3.85", \
            "0.93, 0.99, 1.2, 1.8, 3.9" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.1825, 1.2125, 1.3175, 1.6175, 2.6675", \
            "1.2, 1.23, 1.335, 1.635, 2.685", \
            "1.235, 1.265, 1.37, 1.67, 2.72", \
            "1.34, 1.37, 1.475, 1.775, 2.825", \
            "1.515, 1.545, 1.65, 1.95, 3" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.63, 0.68, 0.855, 1.355, 3.105", \
            "0.635, 0.685, 0.86, 1.36, 3.11", \
            "0.645, 0.695, 0.87, 1.37, 3.12", \
            "0.675, 0.725, 0.9, 1.4, 3.15", \
            "0.725, 0.775, 0.95, 1.45, 3.2" \
          );
        }
      }
    }
  }
  cell (isq_buf_p1) {
    area : 105.235;
    cell_leakage_power : 43.5175;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "A&!AB";
      value : 42.23;
    }
    leakage_power () {
      when : "!A&AB";
      value : 44.805;
    }
    latch (IQ, IQN) {
      enable : "PHI";
      data_in : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      max_transition : 1;
      timing () {
        related_pin : "PHI";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("0.6386");
        }
        fall_constraint (scalar) {
          values ("0.7313");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-0.1854");
        }
        fall_constraint (scalar) {
          values ("-0.2472");
        }
      }
      internal_power () {
        rise_power (power_5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          values ("0.000808, 0.000816, 0.000832, 0.00088, 0.00096");
        }
        fall_power (power_5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          values ("0.000707, 0.000714, 0.000728, 0.00077, 0.00084");
        }
      }
    }
    pin (AB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      max_transition : 1;
    }
    pin (PHI) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0065;
      max_transition : 1;
      min_pulse_width_high : 2.575;
    }
    pin (PHIB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0065;
      max_transition : 1;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      function : "IQ";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.2716, 1.3128, 1.457, 1.869, 3.311", \
            "1.2866, 1.3278, 1.472, 1.884, 3.326", \
            "1.3166, 1.3578, 1.502, 1.914, 3.356", \
            "1.4066, 1.4478, 1.592, 2.004, 3.446", \
            "1.5566, 1.5978, 1.742, 2.154, 3.596" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.8599, 0.9217, 1.138, 1.756, 3.919", \
            "0.8649, 0.9267, 1.143, 1.761, 3.924", \
            "0.8749, 0.9367, 1.153, 1.771, 3.934", \
            "0.9049, 0.9667, 1.183, 1.801, 3.964", \
            "0.9549, 1.0167, 1.233, 1.851, 4.014" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.95495, 0.98585, 1.094, 1.403, 2.4845", \
            "0.96745, 0.99835, 1.1065, 1.4155, 2.497", \
            "0.99245, 1.02335, 1.1315, 1.4405, 2.522", \
            "1.06745, 1.09835, 1.2065, 1.5155, 2.597", \
            "1.19245, 1.22335, 1.3315, 1.6405, 2.722" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.64875, 0.70025, 0.8805, 1.3955, 3.198", \
            "0.65375, 0.70525, 0.8855, 1.4005, 3.203", \
            "0.66375, 0.71525, 0.8955, 1.4105, 3.213", \
            "0.69375, 0.74525, 0.9255, 1.4405, 3.243", \
            "0.74375, 0.79525, 0.9755, 1.4905, 3.293" \
          );
        }
      }
      timing () {
        related_pin : "PHI";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.5856, 1.6268, 1.771, 2.183, 3.625", \
            "1.6056, 1.6468, 1.791, 2.203, 3.645", \
            "1.6456, 1.6868, 1.831, 2.243, 3.685", \
            "1.7656, 1.8068, 1.951, 2.363, 3.805", \
            "1.9656, 2.0068, 2.151, 2.563, 4.005" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.8599, 0.9217, 1.138, 1.756, 3.919", \
            "0.8649, 0.9267, 1.143, 1.761, 3.924", \
            "0.8749, 0.9367, 1.153, 1.771, 3.934", \
            "0.9049, 0.9667, 1.183, 1.801, 3.964", \
            "0.9549, 1.0167, 1.233, 1.851, 4.014" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.16595, 1.19685, 1.305, 1.614, 2.6955", \
            "1.18345, 1.21435, 1.3225, 1.6315, 2.713", \
            "1.21845, 1.24935, 1.3575, 1.6665, 2.748", \
            "1.32345, 1.35435, 1.4625, 1.7715, 2.853", \
            "1.49845, 1.52935, 1.6375, 1.9465, 3.028" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.64875, 0.70025, 0.8805, 1.3955, 3.198", \
            "0.65375, 0.70525, 0.8855, 1.4005, 3.203", \
            "0.66375, 0.71525, 0.8955, 1.4105, 3.213", \
            "0.69375, 0.74525, 0.9255, 1.4405, 3.243", \
            "0.74375, 0.79525, 0.9755, 1.4905, 3.293" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0041303, 0.0041509, 0.004223, 0.004429, 0.00515", \
            "0.0041303, 0.0041509, 0.004223, 0.004429, 0.00515", \
            "0.0041303, 0.0041509, 0.004223, 0.004429, 0.00515", \
            "0.0041303, 0.0041509, 0.004223, 0.004429, 0.00515", \
            "0.0041303, 0.0041509, 0.004223, 0.004429, 0.00515" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.0031003, 0.0031209, 0.003193, 0.003399, 0.00412", \
            "0.0031003, 0.0031209, 0.003193, 0.003399, 0.00412", \
            "0.0031003, 0.0031209, 0.003193, 0.003399, 0.00412", \
            "0.0031003, 0.0031209, 0.003193, 0.003399, 0.00412", \
            "0.0031003, 0.0031209, 0.003193, 0.003399, 0.00412" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      function : "IQN";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.3231, 1.3643, 1.5085, 1.9205, 3.3625", \
            "1.3381, 1.3793, 1.5235, 1.9355, 3.3775", \
            "1.3681, 1.4093, 1.5535, 1.9655, 3.4075", \
            "1.4581, 1.4993, 1.6435, 2.0555, 3.4975", \
            "1.6081, 1.6493, 1.7935, 2.2055, 3.6475" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.8599, 0.9217, 1.138, 1.756, 3.919", \
            "0.8649, 0.9267, 1.143, 1.761, 3.924", \
            "0.8749, 0.9367, 1.153, 1.771, 3.934", \
            "0.9049, 0.9667, 1.183, 1.801, 3.964", \
            "0.9549, 1.0167, 1.233, 1.851, 4.014" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.00645, 1.03735, 1.1455, 1.4545, 2.536", \
            "1.01895, 1.04985, 1.158, 1.467, 2.5485", \
            "1.04395, 1.07485, 1.183, 1.492, 2.5735", \
            "1.11895, 1.14985, 1.258, 1.567, 2.6485", \
            "1.24395, 1.27485, 1.383, 1.692, 2.7735" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.64875, 0.70025, 0.8805, 1.3955, 3.198", \
            "0.65375, 0.70525, 0.8855, 1.4005, 3.203", \
            "0.66375, 0.71525, 0.8955, 1.4105, 3.213", \
            "0.69375, 0.74525, 0.9255, 1.4405, 3.243", \
            "0.74375, 0.79525, 0.9755, 1.4905, 3.293" \
          );
        }
      }
      timing () {
        related_pin : "PHI";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.6371, 1.6783, 1.8225, 2.2345, 3.6765", \
            "1.6571, 1.6983, 1.8425, 2.2545, 3.6965", \
            "1.6971, 1.7383, 1.8825, 2.2945, 3.7365", \
            "1.8171, 1.8583, 2.0025, 2.4145, 3.8565", \
            "2.0171, 2.0583, 2.2025, 2.6145, 4.0565" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.8599, 0.9217, 1.138, 1.756, 3.919", \
            "0.8649, 0.9267, 1.143, 1.761, 3.924", \
            "0.8749, 0.9367, 1.153, 1.771, 3.934", \
            "0.9049, 0.9667, 1.183, 1.801, 3.964", \
            "0.9549, 1.0167, 1.233, 1.851, 4.014" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "1.21745, 1.24835, 1.3565, 1.6655, 2.747", \
            "1.23495, 1.26585, 1.374, 1.683, 2.7645", \
            "1.26995, 1.30085, 1.409, 1.718, 2.7995", \
            "1.37495, 1.40585, 1.514, 1.823, 2.9045", \
            "1.54995, 1.58085, 1.689, 1.998, 3.0795" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.5, 1");
          index_2 ("0.001, 0.003, 0.01, 0.03, 0.1");
          values ( \
            "0.64875, 0.70025, 0.8805, 1.3955, 3.198", \
            "0.65375, 0.70525, 0.8855, 1.4005, 3.203", \
            "0.66375, 0.71525, 0.8955, 1.4105, 3.213", \
            "0.69375, 0.74525, 0.9255, 1.4405, 3.243", \
            "0.74375, 0.79525, 0.9755, 1.4905, 3.293" \
          );
        }
      }
    }
  }
}
