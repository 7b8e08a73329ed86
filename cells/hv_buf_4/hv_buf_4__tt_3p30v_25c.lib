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
    cell_leakage_power : 6.9091;
    leakage_power () {
      when : "!A";
      value : 6.9091;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 3.14931;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00653984;
      rise_capacitance : 0.00653956;
      fall_capacitance : 0.00654012;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.176;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.130321, 0.221187, 0.329489, 0.506626, 0.859841", \
            "0.171258, 0.261174, 0.368937, 0.545921, 0.899131", \
            "0.224174, 0.320365, 0.427712, 0.603699, 0.956279", \
            "0.272341, 0.377415, 0.485817, 0.6609, 1.01265", \
            "0.300872, 0.413237, 0.524252, 0.699615, 1.05071" \
          );
        }
        rise_transition (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.0275875, 0.121313, 0.267539, 0.518499, 1.02307", \
            "0.0288409, 0.121808, 0.267668, 0.518515, 1.02307", \
            "0.0386334, 0.128906, 0.270168, 0.519103, 1.02308", \
            "0.0504021, 0.140763, 0.276218, 0.521507, 1.02398", \
            "0.0600114, 0.151921, 0.284204, 0.52555, 1.02569" \
          );
        }
        cell_fall (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.141894, 0.234152, 0.334564, 0.494657, 0.813444", \
            "0.19351, 0.284839, 0.384965, 0.544985, 0.863773", \
            "0.278398, 0.374748, 0.475093, 0.634213, 0.952301", \
            "0.38248, 0.486517, 0.588912, 0.747677, 1.06493", \
            "0.467775, 0.578532, 0.684394, 0.843269, 1.15976" \
          );
        }
        fall_transition (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.0277287, 0.109869, 0.227521, 0.434478, 0.85575", \
            "0.027957, 0.110368, 0.227717, 0.434519, 0.855753", \
            "0.0375026, 0.11858, 0.231282, 0.435356, 0.855805", \
            "0.0490509, 0.131853, 0.239589, 0.439097, 0.856991", \
            "0.0587243, 0.144706, 0.249413, 0.44356, 0.858585" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.234085, 0.201577, 0.203377, 0.205534, 0.207134", \
            "0.254297, 0.214003, 0.212345, 0.213767, 0.215497", \
            "0.338694, 0.269972, 0.25753, 0.253325, 0.252235", \
            "0.472057, 0.373247, 0.347703, 0.334425, 0.327202", \
            "0.59952, 0.478713, 0.442991, 0.421677, 0.408065" \
          );
        }
        fall_power (power_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.296703, 0.259985, 0.258215, 0.257999, 0.257931", \
            "0.312335, 0.269749, 0.266101, 0.265716, 0.265883", \
            "0.391969, 0.324932, 0.31087, 0.30528, 0.302613", \
            "0.519655, 0.427101, 0.399399, 0.385023, 0.376517", \
            "0.643767, 0.532914, 0.49405, 0.471454, 0.456647" \
          );
        }
      }
    }
  }
}
