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
    area : 79.8336;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 14.6667;
    leakage_power () {
      when : "!A";
      value : 14.6667;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 6.28979;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.01444;
      rise_capacitance : 0.0144398;
      fall_capacitance : 0.0144402;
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
            "0.169746, 0.265293, 0.36981, 0.535672, 0.865136", \
            "0.211318, 0.306397, 0.410644, 0.576439, 0.905922", \
            "0.284115, 0.383461, 0.487602, 0.652474, 0.98132", \
            "0.362681, 0.470434, 0.576844, 0.741313, 1.06925", \
            "0.420746, 0.535505, 0.64512, 0.809833, 1.13705" \
          );
        }
        rise_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0380956, 0.127718, 0.260019, 0.491087, 0.960897", \
            "0.0380807, 0.127934, 0.260139, 0.491115, 0.960897", \
            "0.0482229, 0.135123, 0.263211, 0.491816, 0.960938", \
            "0.0614845, 0.148612, 0.271716, 0.495528, 0.962009", \
            "0.0724382, 0.161018, 0.281156, 0.500193, 0.963657" \
          );
        }
        cell_fall (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.155774, 0.254927, 0.366652, 0.545827, 0.902626", \
            "0.205824, 0.304048, 0.415457, 0.594576, 0.951412", \
            "0.287223, 0.389291, 0.500258, 0.67823, 1.03431", \
            "0.379349, 0.488669, 0.601057, 0.778313, 1.1332", \
            "0.449795, 0.565674, 0.680997, 0.857788, 1.21183" \
          );
        }
        fall_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0321246, 0.12323, 0.256274, 0.489074, 0.961785", \
            "0.0322516, 0.123651, 0.256441, 0.489101, 0.961789", \
            "0.0422541, 0.13153, 0.259665, 0.489777, 0.961823", \
            "0.0550374, 0.145158, 0.268005, 0.493521, 0.962956", \
            "0.06582, 0.158418, 0.277735, 0.497923, 0.964586" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.587541, 0.479741, 0.474761, 0.475207, 0.476253", \
            "0.609692, 0.496073, 0.486994, 0.486846, 0.48842", \
            "0.769836, 0.604578, 0.573121, 0.560997, 0.556205", \
            "1.03133, 0.804253, 0.745051, 0.714041, 0.696326", \
            "1.28041, 1.00816, 0.92665, 0.878919, 0.847819" \
          );
        }
        fall_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.66225, 0.588651, 0.587778, 0.589524, 0.591026", \
            "0.687277, 0.602996, 0.59812, 0.599709, 0.602001", \
            "0.840479, 0.705448, 0.677799, 0.668039, 0.664504", \
            "1.09074, 0.900957, 0.843815, 0.814563, 0.798167", \
            "1.33406, 1.10477, 1.02393, 0.976656, 0.946304" \
          );
        }
      }
    }
  }
}
