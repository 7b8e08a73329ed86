/* unleak_hv_ss_3p00v_125c: written by signoff.charlib; regenerate, do not edit. */
library (unleak_hv_ss_3p00v_125c) {
  comment : "unleak 3.3 V thick-oxide cells at mos_ss 3 V 125 C (kit cornerMOShv), characterised with ngspice by signoff.charlib. Units: time ns, capacitance pF, voltage V, current mA, leakage pW, internal power pJ per transition. Internal power: supply energy per output edge, less C*VDD^2 on a rising output. cell_leakage_power: the state that leaks most.";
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
    cell_leakage_power : 498.393;
    leakage_power () {
      when : "!A";
      value : 498.393;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 222.952;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00623331;
      rise_capacitance : 0.00623299;
      fall_capacitance : 0.00623363;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.745;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.175763, 0.316794, 0.485337, 0.76079, 1.30996", \
            "0.221554, 0.361901, 0.53028, 0.805789, 1.35505", \
            "0.300339, 0.444702, 0.612061, 0.886921, 1.43592", \
            "0.380333, 0.535379, 0.703645, 0.977734, 1.52583", \
            "0.436265, 0.600301, 0.770395, 1.04383, 1.59145" \
          );
        }
        rise_transition (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.0387871, 0.187659, 0.41875, 0.813734, 1.60729", \
            "0.0388158, 0.187842, 0.418795, 0.813738, 1.60729", \
            "0.0483226, 0.192782, 0.419925, 0.813859, 1.6073", \
            "0.0615728, 0.205277, 0.425461, 0.815533, 1.60749", \
            "0.0724282, 0.217089, 0.431653, 0.818013, 1.6085" \
          );
        }
        cell_fall (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.208236, 0.345404, 0.490772, 0.71976, 1.17412", \
            "0.25619, 0.392849, 0.538184, 0.767233, 1.22166", \
            "0.348552, 0.487086, 0.631839, 0.860416, 1.31458", \
            "0.456918, 0.604653, 0.751622, 0.980323, 1.4336", \
            "0.542833, 0.698289, 0.847255, 1.07562, 1.52909" \
          );
        }
        fall_transition (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.0412993, 0.163457, 0.335448, 0.636307, 1.24956", \
            "0.041336, 0.163636, 0.335513, 0.636319, 1.24956", \
            "0.0485637, 0.168116, 0.337054, 0.636699, 1.24959", \
            "0.0607863, 0.181743, 0.345186, 0.640026, 1.25007", \
            "0.0709108, 0.193805, 0.352199, 0.643733, 1.25205" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.173729, 0.158288, 0.161048, 0.162894, 0.16392", \
            "0.177063, 0.15927, 0.16166, 0.163791, 0.16518", \
            "0.213944, 0.179663, 0.177108, 0.177579, 0.178548", \
            "0.277594, 0.223357, 0.213693, 0.210369, 0.209448", \
            "0.338789, 0.270016, 0.254509, 0.247413, 0.244077" \
          );
        }
        fall_power (power_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.226152, 0.202925, 0.203349, 0.203998, 0.204439", \
            "0.228167, 0.203245, 0.203467, 0.204456, 0.205249", \
            "0.259417, 0.222371, 0.218242, 0.217644, 0.217847", \
            "0.318553, 0.264852, 0.253678, 0.249402, 0.24756", \
            "0.37618, 0.310632, 0.293455, 0.285436, 0.281179" \
          );
        }
      }
    }
  }
}
