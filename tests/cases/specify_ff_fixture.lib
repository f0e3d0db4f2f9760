/* Liberty fixture of the flip-flop specify tests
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("12, 47, 190");
    index_2 ("0.001, 0.005, 0.02");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("12, 47, 190");
    index_2 ("0.001, 0.005, 0.02");
  }
  cell (isq_srff_p0) {
    area : 250;
    cell_leakage_power : 0.17;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "PHI & S & !R & !RST & Q";
      value : 0.15;
    }
    leakage_power () {
      when : "PHI & !S & !R & RST & !Q";
      value : 0.16;
    }
    leakage_power () {
      when : "!PHI & S & !R & !RST & Q";
      value : 0.2;
    }
    ff (IQ, IQN) {
      clocked_on : "!PHI";
      next_state : "!RST & (S | (!R & IQ))";
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001;
      timing () {
        related_pin : "PHI";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("70");
        }
        fall_constraint (scalar) {
          values ("71.5");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-50");
        }
        fall_constraint (scalar) {
          values ("-52.5");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0011;
    }
    pin (R) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012;
      timing () {
        related_pin : "PHI";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("72");
        }
        fall_constraint (scalar) {
          values ("73.5");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-52");
        }
        fall_constraint (scalar) {
          values ("-54.5");
        }
      }
    }
    pin (RB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0013;
    }
    pin (RST) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0014;
      timing () {
        related_pin : "PHI";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("74");
        }
        fall_constraint (scalar) {
          values ("75.5");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-54");
        }
        fall_constraint (scalar) {
          values ("-56.5");
        }
      }
    }
    pin (RSTB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015;
    }
    pin (PHI) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.026;
    }
    pin (PHIB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.025;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.02;
      function : "IQ";
      timing () {
        related_pin : "PHI";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "53, 57, 72", \
            "88, 92, 107", \
            "231, 235, 250" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "69.2, 81.2, 126.2", \
            "72.7, 84.7, 129.7", \
            "87, 99, 144" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "16.1, 16.5, 18", \
            "33.6, 34, 35.5", \
            "105.1, 105.5, 107" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "47.4, 48.2, 51.2", \
            "68.4, 69.2, 72.2", \
            "154.2, 155, 158" \
          );
        }
      }
      internal_power () {
        related_pin : "PHI";
        rise_power (power_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.003, 0.0031, 0.0032", \
            "0.003, 0.0031, 0.0032", \
            "0.003, 0.0031, 0.0032" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.002, 0.0021, 0.0022", \
            "0.002, 0.0021, 0.0022", \
            "0.002, 0.0021, 0.0022" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.02;
      function : "IQN";
      timing () {
        related_pin : "PHI";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "55, 59, 74", \
            "90, 94, 109", \
            "233, 237, 252" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "69.2, 81.2, 126.2", \
            "72.7, 84.7, 129.7", \
            "87, 99, 144" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "17.1, 17.5, 19", \
            "34.6, 35, 36.5", \
            "106.1, 106.5, 108" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "47.4, 48.2, 51.2", \
            "68.4, 69.2, 72.2", \
            "154.2, 155, 158" \
          );
        }
      }
      internal_power () {
        related_pin : "PHI";
        rise_power (power_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.003, 0.0031, 0.0032", \
            "0.003, 0.0031, 0.0032", \
            "0.003, 0.0031, 0.0032" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.002, 0.0021, 0.0022", \
            "0.002, 0.0021, 0.0022", \
            "0.002, 0.0021, 0.0022" \
          );
        }
      }
    }
  }
  cell (isq_srff_p1) {
    area : 250;
    cell_leakage_power : 0.17;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      when : "PHI & S & !R & !RST & Q";
      value : 0.15;
    }
    leakage_power () {
      when : "PHI & !S & !R & RST & !Q";
      value : 0.16;
    }
    leakage_power () {
      when : "!PHI & S & !R & !RST & Q";
      value : 0.2;
    }
    ff (IQ, IQN) {
      clocked_on : "!PHI";
      next_state : "!RST & (S | (!R & IQ))";
    }
    pin (S) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001;
      timing () {
        related_pin : "PHI";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("70");
        }
        fall_constraint (scalar) {
          values ("71.5");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-50");
        }
        fall_constraint (scalar) {
          values ("-52.5");
        }
      }
    }
    pin (SB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0011;
    }
    pin (R) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012;
      timing () {
        related_pin : "PHI";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("72");
        }
        fall_constraint (scalar) {
          values ("73.5");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-52");
        }
        fall_constraint (scalar) {
          values ("-54.5");
        }
      }
    }
    pin (RB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0013;
    }
    pin (RST) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0014;
      timing () {
        related_pin : "PHI";
        timing_type : setup_falling;
        rise_constraint (scalar) {
          values ("74");
        }
        fall_constraint (scalar) {
          values ("75.5");
        }
      }
      timing () {
        related_pin : "PHI";
        timing_type : hold_falling;
        rise_constraint (scalar) {
          values ("-54");
        }
        fall_constraint (scalar) {
          values ("-56.5");
        }
      }
    }
    pin (RSTB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015;
    }
    pin (PHI) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.026;
    }
    pin (PHIB) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.025;
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.02;
      function : "IQ";
      timing () {
        related_pin : "PHI";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "53, 57, 72", \
            "88, 92, 107", \
            "231, 235, 250" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "69.2, 81.2, 126.2", \
            "72.7, 84.7, 129.7", \
            "87, 99, 144" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "16.1, 16.5, 18", \
            "33.6, 34, 35.5", \
            "105.1, 105.5, 107" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "47.4, 48.2, 51.2", \
            "68.4, 69.2, 72.2", \
            "154.2, 155, 158" \
          );
        }
      }
      internal_power () {
        related_pin : "PHI";
        rise_power (power_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.003, 0.0031, 0.0032", \
            "0.003, 0.0031, 0.0032", \
            "0.003, 0.0031, 0.0032" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.002, 0.0021, 0.0022", \
            "0.002, 0.0021, 0.0022", \
            "0.002, 0.0021, 0.0022" \
          );
        }
      }
    }
    pin (QB) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.02;
      function : "IQN";
      timing () {
        related_pin : "PHI";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "55, 59, 74", \
            "90, 94, 109", \
            "233, 237, 252" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "69.2, 81.2, 126.2", \
            "72.7, 84.7, 129.7", \
            "87, 99, 144" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "17.1, 17.5, 19", \
            "34.6, 35, 36.5", \
            "106.1, 106.5, 108" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "47.4, 48.2, 51.2", \
            "68.4, 69.2, 72.2", \
            "154.2, 155, 158" \
          );
        }
      }
      internal_power () {
        related_pin : "PHI";
        rise_power (power_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.003, 0.0031, 0.0032", \
            "0.003, 0.0031, 0.0032", \
            "0.003, 0.0031, 0.0032" \
          );
        }
        fall_power (power_3x3) {
          index_1 ("12, 47, 190");
          index_2 ("0.001, 0.005, 0.02");
          values ( \
            "0.002, 0.0021, 0.0022", \
            "0.002, 0.0021, 0.0022", \
            "0.002, 0.0021, 0.0022" \
          );
        }
      }
    }
  }
}
