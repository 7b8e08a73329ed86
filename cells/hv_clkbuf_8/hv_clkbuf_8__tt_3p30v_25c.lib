/* unleak_hv_tt_3p30v_25c: written by signoff.charlib; regenerate, do not edit. */
library (unleak_hv_tt_3p30v_25c) {
  comment : "unleak 3.3 V thick-oxide cells at mos_tt 3.3 V 25 C (kit cornerMOShv), characterised with ngspice by signoff.charlib. Units: time ns, capacitance pF, voltage V, current mA, leakage pW, internal power pJ per transition. Internal power: supply energy per output edge, less C*VDD^2 on a rising output. cell_leakage_power: the state that leaks most.";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 25;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  operating_conditions (tt_3p30v_25c) {
    process : 1;
    voltage : 3.3;
    temperature : 25;
  }
  default_operating_conditions : tt_3p30v_25c;
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_hv_clkbuf_8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 1.5");
    index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
  }
  power_lut_template (power_hv_clkbuf_8) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 1.5");
    index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
  }
  cell (hv_clkbuf_8) {
    area : 76.2048;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 14.6559;
    leakage_power () {
      when : "!A";
      value : 14.6559;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 6.20256;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0128427;
      rise_capacitance : 0.0128418;
      fall_capacitance : 0.0128435;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 2.527;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.133345, 0.223799, 0.325475, 0.490149, 0.818296", \
            "0.175676, 0.265256, 0.366544, 0.531116, 0.859263", \
            "0.235515, 0.331789, 0.433091, 0.596795, 0.924337", \
            "0.296197, 0.401808, 0.504933, 0.66803, 0.994828", \
            "0.337792, 0.450945, 0.557255, 0.720866, 1.04708" \
          );
        }
        rise_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0291846, 0.117522, 0.25188, 0.484151, 0.952792", \
            "0.0299149, 0.117931, 0.252008, 0.484172, 0.952793", \
            "0.0402336, 0.125584, 0.254928, 0.484879, 0.952823", \
            "0.0523109, 0.138352, 0.261966, 0.48769, 0.95375", \
            "0.0622153, 0.150156, 0.270752, 0.492086, 0.955473" \
          );
        }
        cell_fall (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.137274, 0.23371, 0.343509, 0.521491, 0.876473", \
            "0.188342, 0.28371, 0.39312, 0.571021, 0.926022", \
            "0.267948, 0.368237, 0.477205, 0.654001, 1.00828", \
            "0.361335, 0.46944, 0.579176, 0.755144, 1.10839", \
            "0.434912, 0.549804, 0.662335, 0.837956, 1.19037" \
          );
        }
        fall_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0257919, 0.115995, 0.249785, 0.482212, 0.952165", \
            "0.026005, 0.11646, 0.249935, 0.48224, 0.952167", \
            "0.0353698, 0.124118, 0.252786, 0.482825, 0.952193", \
            "0.0465511, 0.136512, 0.259455, 0.485821, 0.953212", \
            "0.0559662, 0.148851, 0.268307, 0.489666, 0.954633" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.502705, 0.41654, 0.415675, 0.417404, 0.418925", \
            "0.538413, 0.440359, 0.434108, 0.434838, 0.436659", \
            "0.706936, 0.552821, 0.525512, 0.515315, 0.511418", \
            "0.971701, 0.757712, 0.704289, 0.676583, 0.660881", \
            "1.22426, 0.966704, 0.892439, 0.849014, 0.821017" \
          );
        }
        fall_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.568464, 0.501601, 0.501583, 0.503398, 0.504853", \
            "0.600311, 0.520742, 0.516462, 0.517984, 0.520106", \
            "0.756652, 0.627896, 0.602516, 0.593612, 0.590402", \
            "1.0086, 0.829059, 0.776393, 0.749545, 0.734584", \
            "1.25331, 1.03748, 0.963033, 0.919613, 0.891906" \
          );
        }
      }
    }
  }
}
