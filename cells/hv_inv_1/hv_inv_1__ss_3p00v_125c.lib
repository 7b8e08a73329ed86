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
    cell_leakage_power : 118.904;
    leakage_power () {
      when : "!A";
      value : 26.2132;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 118.904;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00623303;
      rise_capacitance : 0.00623275;
      fall_capacitance : 0.00623331;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1793;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0433152, 0.152121, 0.318074, 0.592924, 1.14176", \
            "0.0669819, 0.199769, 0.364754, 0.639488, 1.18838", \
            "0.0978887, 0.283417, 0.465014, 0.737366, 1.28443", \
            "0.135355, 0.378831, 0.612645, 0.90694, 1.44997", \
            "0.166035, 0.454081, 0.725171, 1.06744, 1.61942" \
          );
        }
        rise_transition (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0281158, 0.175199, 0.413311, 0.810167, 1.60391", \
            "0.0533765, 0.18386, 0.413312, 0.810177, 1.6039", \
            "0.0879305, 0.244153, 0.439818, 0.811373, 1.60391", \
            "0.134755, 0.329603, 0.536855, 0.866231, 1.60714", \
            "0.175171, 0.40391, 0.634967, 0.956573, 1.64896" \
          );
        }
        cell_fall (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0396856, 0.130474, 0.267828, 0.495237, 0.94931", \
            "0.0558111, 0.175752, 0.312212, 0.539417, 0.993433", \
            "0.0683418, 0.243684, 0.40754, 0.632489, 1.08458", \
            "0.0749955, 0.309206, 0.527236, 0.793354, 1.24206", \
            "0.0749364, 0.353238, 0.610657, 0.92545, 1.40373" \
          );
        }
        fall_transition (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0204554, 0.134182, 0.318836, 0.626608, 1.24217", \
            "0.0462425, 0.146211, 0.318826, 0.626612, 1.24216", \
            "0.0824954, 0.21479, 0.357423, 0.632758, 1.24217", \
            "0.131206, 0.309247, 0.474537, 0.709669, 1.25671", \
            "0.173514, 0.389547, 0.580566, 0.824289, 1.32129" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0417111, 0.045597, 0.0467904, 0.0472815, 0.0475194", \
            "0.0496761, 0.0467252, 0.0468222, 0.047151, 0.0474105", \
            "0.0697846, 0.0590009, 0.0542373, 0.0516108, 0.0499296", \
            "0.10508, 0.0869129, 0.0754386, 0.0668019, 0.0597399", \
            "0.140972, 0.118027, 0.10138, 0.0872694, 0.0742371" \
          );
        }
        fall_power (power_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.017757, -0.013529, -0.0123159, -0.0118064, -0.0115279", \
            "-0.0105158, -0.0124208, -0.0121065, -0.0117742, -0.0115348", \
            "0.00957064, -8.17207e-05, -0.00434834, -0.0068073, -0.00855212", \
            "0.044986, 0.0285035, 0.0174892, 0.00920774, 0.00221721", \
            "0.080987, 0.0603825, 0.0442606, 0.0305086, 0.0176908" \
          );
        }
      }
    }
  }
}
