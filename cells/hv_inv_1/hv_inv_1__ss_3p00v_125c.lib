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
  lu_table_template (delay_hv_inv_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 1.5");
    index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
  }
  power_lut_template (power_hv_inv_1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.5, 1, 1.5");
    index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
  }
  cell (hv_inv_1) {
    area : 18.144;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 118.926;
    leakage_power () {
      when : "!A";
      value : 26.2132;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 118.926;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00732636;
      rise_capacitance : 0.00732616;
      fall_capacitance : 0.00732655;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1782;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0494794, 0.159187, 0.325515, 0.600743, 1.15018", \
            "0.0772331, 0.20626, 0.371781, 0.647045, 1.19666", \
            "0.111732, 0.29106, 0.471649, 0.744545, 1.29244", \
            "0.153364, 0.38781, 0.62013, 0.913809, 1.45765", \
            "0.187142, 0.464212, 0.733317, 1.07473, 1.62689" \
          );
        }
        rise_transition (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0323835, 0.181615, 0.420012, 0.817329, 1.61197", \
            "0.0607614, 0.189403, 0.420008, 0.817331, 1.61198", \
            "0.0976963, 0.249875, 0.445641, 0.818304, 1.61198", \
            "0.148098, 0.336106, 0.542307, 0.872482, 1.61498", \
            "0.19151, 0.411045, 0.64114, 0.962544, 1.65633" \
          );
        }
        cell_fall (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0454268, 0.13652, 0.27423, 0.502087, 0.95694", \
            "0.0655438, 0.181351, 0.318319, 0.546081, 1.00096", \
            "0.0818229, 0.250813, 0.413473, 0.638868, 1.09191", \
            "0.092632, 0.317958, 0.534316, 0.799669, 1.24914", \
            "0.0956616, 0.363284, 0.618577, 0.932461, 1.41063" \
          );
        }
        fall_transition (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0239072, 0.139244, 0.324299, 0.632719, 1.24958", \
            "0.052354, 0.15029, 0.324294, 0.632714, 1.24958", \
            "0.0917282, 0.218909, 0.361746, 0.638463, 1.24958", \
            "0.144309, 0.314393, 0.478721, 0.714527, 1.26364", \
            "0.189771, 0.395575, 0.585282, 0.828683, 1.32767" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0502912, 0.0547696, 0.0561474, 0.0567306, 0.0570144", \
            "0.0574571, 0.0553264, 0.0557856, 0.0563499, 0.0567738", \
            "0.077045, 0.0671615, 0.0627798, 0.0604632, 0.0590529", \
            "0.111931, 0.0947351, 0.0836346, 0.0753087, 0.068571", \
            "0.147569, 0.125627, 0.109367, 0.0955572, 0.0828558" \
          );
        }
        fall_power (power_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.0184588, -0.0138144, -0.0123792, -0.0118004, -0.0114793", \
            "-0.0120249, -0.0132093, -0.0125672, -0.012045, -0.0116711", \
            "0.00758248, -0.00130687, -0.00520372, -0.00738532, -0.00890003", \
            "0.0426425, 0.0269381, 0.0162906, 0.00831405, 0.0016196", \
            "0.0784292, 0.0586113, 0.0428535, 0.0294056, 0.0169045" \
          );
        }
      }
    }
  }
}
