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
  lu_table_template (delay_hv_buf_4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 1.5");
    index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
  }
  power_lut_template (power_hv_buf_4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 1.5");
    index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
  }
  cell (hv_buf_4) {
    area : 47.1744;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 6.94241;
    leakage_power () {
      when : "!A";
      value : 6.94241;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 3.18198;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00772038;
      rise_capacitance : 0.0077202;
      fall_capacitance : 0.00772055;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.169;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.150672, 0.243391, 0.352898, 0.53073, 0.884977", \
            "0.191393, 0.283217, 0.392266, 0.569973, 0.924238", \
            "0.250296, 0.347224, 0.455886, 0.632488, 0.98608", \
            "0.304932, 0.410104, 0.519951, 0.695656, 1.04832", \
            "0.338554, 0.45062, 0.563187, 0.738889, 1.09074" \
          );
        }
        rise_transition (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.0334982, 0.127318, 0.272612, 0.523576, 1.02959", \
            "0.0337117, 0.12768, 0.272736, 0.523597, 1.02958", \
            "0.0445263, 0.135045, 0.275548, 0.524218, 1.0296", \
            "0.0575241, 0.147652, 0.282447, 0.527074, 1.03062", \
            "0.0682569, 0.159541, 0.291014, 0.531193, 1.03226" \
          );
        }
        cell_fall (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.161844, 0.256446, 0.359006, 0.520145, 0.840034", \
            "0.212789, 0.306654, 0.408991, 0.570089, 0.89", \
            "0.302478, 0.400016, 0.502401, 0.662602, 0.981813", \
            "0.411954, 0.516563, 0.62146, 0.781568, 1.09981", \
            "0.501754, 0.612723, 0.720954, 0.88109, 1.19866" \
          );
        }
        fall_transition (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.0344052, 0.117223, 0.234231, 0.440566, 0.86294", \
            "0.0344896, 0.117603, 0.234411, 0.440611, 0.862944", \
            "0.0443459, 0.125567, 0.238064, 0.441508, 0.863015", \
            "0.0570008, 0.139648, 0.247708, 0.446075, 0.864343", \
            "0.0679452, 0.153016, 0.258014, 0.451048, 0.866169" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.266833, 0.230863, 0.232426, 0.234779, 0.236633", \
            "0.282457, 0.240875, 0.23933, 0.241111, 0.24322", \
            "0.366802, 0.29658, 0.283515, 0.279226, 0.278309", \
            "0.501998, 0.400366, 0.373494, 0.359561, 0.352097", \
            "0.631736, 0.506929, 0.469246, 0.446813, 0.432505" \
          );
        }
        fall_power (power_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.350407, 0.308212, 0.305403, 0.304831, 0.304566", \
            "0.362363, 0.315713, 0.311311, 0.310719, 0.310801", \
            "0.441173, 0.370397, 0.355069, 0.348983, 0.346088", \
            "0.570524, 0.473057, 0.443334, 0.427977, 0.418907", \
            "0.696641, 0.579993, 0.538359, 0.514302, 0.498544" \
          );
        }
      }
    }
  }
}
