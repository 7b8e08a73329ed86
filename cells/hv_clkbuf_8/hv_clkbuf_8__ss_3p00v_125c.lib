/* unleak_hv_ss_3p00v_125c: written by signoff.charlib; regenerate, do not edit. */
library (unleak_hv_ss_3p00v_125c) {
  comment : "unleak 3.3 V thick-oxide cells at mos_ss 3 V 125 C (kit cornerMOShv), characterised with ngspice by signoff.charlib on the extracted netlist of each built cell (klayout-pex 2.5D, R and C). Units: time ns, capacitance pF, voltage V, current mA, leakage pW, internal power pJ per transition. Internal power: supply energy per output edge, less C*VDD^2 on a rising output. cell_leakage_power: the state that leaks most.";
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
  nom_voltage : 3;
  nom_temperature : 125;
  voltage_map (VDD, 3);
  voltage_map (VSS, 0);
  operating_conditions (ss_3p00v_125c) {
    process : 1;
    voltage : 3;
    temperature : 125;
  }
  default_operating_conditions : ss_3p00v_125c;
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
    cell_leakage_power : 1058.61;
    leakage_power () {
      when : "!A";
      value : 1058.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 442.798;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0143797;
      rise_capacitance : 0.0143792;
      fall_capacitance : 0.0143801;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.594;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.209867, 0.352816, 0.513085, 0.770172, 1.28151", \
            "0.25501, 0.397546, 0.557729, 0.814869, 1.32628", \
            "0.343895, 0.48843, 0.647783, 0.904386, 1.41556", \
            "0.442093, 0.597689, 0.759217, 1.01526, 1.5255", \
            "0.515189, 0.679557, 0.843764, 1.0996, 1.60939" \
          );
        }
        rise_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0491103, 0.189591, 0.400688, 0.765772, 1.5039", \
            "0.0491172, 0.189731, 0.400731, 0.765779, 1.5039", \
            "0.0578101, 0.194055, 0.401966, 0.766001, 1.50391", \
            "0.0733256, 0.209169, 0.40969, 0.768446, 1.50411", \
            "0.0857707, 0.222524, 0.417787, 0.771943, 1.50544" \
          );
        }
        cell_fall (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.229568, 0.376654, 0.538115, 0.794284, 1.30286", \
            "0.276926, 0.423513, 0.584939, 0.841177, 1.34984", \
            "0.369213, 0.516188, 0.676665, 0.932377, 1.44082", \
            "0.474978, 0.630286, 0.792315, 1.04761, 1.55502", \
            "0.555835, 0.718228, 0.881438, 1.13638, 1.64363" \
          );
        }
        fall_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0481172, 0.183163, 0.377329, 0.71569, 1.40356", \
            "0.0481228, 0.18332, 0.377386, 0.715696, 1.40356", \
            "0.0546842, 0.186903, 0.378608, 0.715977, 1.40358", \
            "0.0680125, 0.200576, 0.386351, 0.718954, 1.40387", \
            "0.0791567, 0.212442, 0.393121, 0.722647, 1.40586" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.415153, 0.368519, 0.372033, 0.375021, 0.37686", \
            "0.418084, 0.368613, 0.371604, 0.37506, 0.377493", \
            "0.485306, 0.407382, 0.400911, 0.401133, 0.402621", \
            "0.615858, 0.494867, 0.473472, 0.465798, 0.463191", \
            "0.739922, 0.588084, 0.554376, 0.538878, 0.531357" \
          );
        }
        fall_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.510502, 0.464077, 0.46731, 0.470454, 0.472704", \
            "0.51319, 0.463567, 0.46624, 0.470125, 0.473147", \
            "0.570955, 0.498215, 0.491806, 0.492626, 0.494808", \
            "0.688494, 0.580819, 0.559305, 0.552219, 0.550276", \
            "0.803564, 0.670989, 0.636823, 0.621682, 0.614657" \
          );
        }
      }
    }
  }
}
