/* unleak_hv_tt_3p30v_25c: written by signoff.charlib; regenerate, do not edit. */
library (unleak_hv_tt_3p30v_25c) {
  comment : "unleak 3.3 V thick-oxide cells at mos_tt 3.3 V 25 C (kit cornerMOShv), characterised with ngspice by signoff.charlib on the extracted netlist of each built cell (klayout-pex 2.5D, R and C). Units: time ns, capacitance pF, voltage V, current mA, leakage pW, internal power pJ per transition. Internal power: supply energy per output edge, less C*VDD^2 on a rising output. cell_leakage_power: the state that leaks most.";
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
    cell_leakage_power : 14.7428;
    leakage_power () {
      when : "!A";
      value : 14.7428;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 6.28987;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0149956;
      rise_capacitance : 0.0149954;
      fall_capacitance : 0.0149958;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 2.504;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.15489, 0.24765, 0.351095, 0.51673, 0.846163", \
            "0.196424, 0.288444, 0.391561, 0.557114, 0.886564", \
            "0.26162, 0.358846, 0.462015, 0.626654, 0.955478", \
            "0.328177, 0.433996, 0.539142, 0.703296, 1.03135", \
            "0.374482, 0.48744, 0.595782, 0.760246, 1.08759" \
          );
        }
        rise_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0349677, 0.123977, 0.257488, 0.489637, 0.959891", \
            "0.0349827, 0.124302, 0.257622, 0.489664, 0.959891", \
            "0.0460653, 0.132059, 0.260871, 0.490436, 0.959926", \
            "0.0592224, 0.145402, 0.268854, 0.493898, 0.961055", \
            "0.0699301, 0.157786, 0.278183, 0.498486, 0.962797" \
          );
        }
        cell_fall (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.156184, 0.255334, 0.367054, 0.546223, 0.903014", \
            "0.206698, 0.304945, 0.416352, 0.595467, 0.952295", \
            "0.290764, 0.392708, 0.503663, 0.68167, 1.03777", \
            "0.389225, 0.498141, 0.61043, 0.787777, 1.14272", \
            "0.466943, 0.582243, 0.697323, 0.874141, 1.22834" \
          );
        }
        fall_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0321236, 0.123219, 0.256256, 0.489059, 0.961762", \
            "0.0322229, 0.123619, 0.256421, 0.489088, 0.961765", \
            "0.0419868, 0.131236, 0.259504, 0.489727, 0.961796", \
            "0.0542742, 0.144329, 0.267517, 0.493329, 0.962886", \
            "0.0647888, 0.157167, 0.276797, 0.497494, 0.96444" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.558426, 0.470208, 0.469679, 0.471936, 0.473923", \
            "0.586908, 0.489507, 0.484018, 0.485539, 0.488034", \
            "0.754724, 0.601047, 0.57323, 0.563211, 0.559736", \
            "1.02289, 0.80667, 0.751387, 0.722931, 0.707022", \
            "1.27944, 1.01729, 0.939919, 0.894967, 0.866042" \
          );
        }
        fall_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.664152, 0.590478, 0.589569, 0.591272, 0.592733", \
            "0.690211, 0.606104, 0.601291, 0.602874, 0.605143", \
            "0.845853, 0.712224, 0.685285, 0.675908, 0.672592", \
            "1.10044, 0.913473, 0.857974, 0.82985, 0.81425", \
            "1.34899, 1.12326, 1.04465, 0.999108, 0.970116" \
          );
        }
      }
    }
  }
}
