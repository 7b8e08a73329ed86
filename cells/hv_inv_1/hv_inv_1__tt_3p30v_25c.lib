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
    cell_leakage_power : 1.63812;
    leakage_power () {
      when : "!A";
      value : 0.393166;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.63812;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00763303;
      rise_capacitance : 0.0076328;
      fall_capacitance : 0.00763326;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2827;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0376076, 0.108135, 0.215456, 0.392792, 0.746513", \
            "0.0637812, 0.158768, 0.264402, 0.440787, 0.794067", \
            "0.100892, 0.234385, 0.367751, 0.54411, 0.894094", \
            "0.149636, 0.328075, 0.498652, 0.716077, 1.06884", \
            "0.192159, 0.404839, 0.605167, 0.855423, 1.24804" \
          );
        }
        rise_transition (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0248068, 0.115413, 0.267107, 0.519909, 1.02554", \
            "0.0481656, 0.13219, 0.268796, 0.519916, 1.02554", \
            "0.0819864, 0.190519, 0.313817, 0.53432, 1.02554", \
            "0.126987, 0.267935, 0.413256, 0.616224, 1.05621", \
            "0.16606, 0.335635, 0.49761, 0.719238, 1.1294" \
          );
        }
        cell_fall (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0333034, 0.098154, 0.194996, 0.355145, 0.674722", \
            "0.0419255, 0.135693, 0.233537, 0.392708, 0.711705", \
            "0.0430168, 0.176329, 0.308063, 0.474854, 0.790498", \
            "0.0324287, 0.20919, 0.380498, 0.595225, 0.929911", \
            "0.0160795, 0.225161, 0.426531, 0.676391, 1.06416" \
          );
        }
        fall_transition (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0205355, 0.0952515, 0.222326, 0.434094, 0.857654", \
            "0.0449689, 0.1179, 0.226916, 0.434095, 0.857658", \
            "0.0817279, 0.183176, 0.287183, 0.460248, 0.858253", \
            "0.131355, 0.269938, 0.398606, 0.569194, 0.913427", \
            "0.175001, 0.3445, 0.49417, 0.686018, 1.01305" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0635633, 0.0673287, 0.069466, 0.070553, 0.0711968", \
            "0.0829561, 0.0750023, 0.0727168, 0.0720314, 0.0718572", \
            "0.127482, 0.108638, 0.0969141, 0.0884779, 0.0819581", \
            "0.204164, 0.175798, 0.153508, 0.133537, 0.114113", \
            "0.281671, 0.24752, 0.217614, 0.188562, 0.157177" \
          );
        }
        fall_power (power_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.0232044, -0.0189434, -0.0170244, -0.0161499, -0.0156458", \
            "-0.00471436, -0.0115802, -0.0133875, -0.0141428, -0.0145858", \
            "0.0396607, 0.0215145, 0.0103248, 0.00243417, -0.00392008", \
            "0.116373, 0.0890787, 0.0666752, 0.0470472, 0.0283292", \
            "0.193944, 0.161288, 0.131279, 0.101952, 0.0711416" \
          );
        }
      }
    }
  }
}
