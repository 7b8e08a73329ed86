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
    area : 79.8336;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 1054.18;
    leakage_power () {
      when : "!A";
      value : 1054.18;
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
      capacitance : 0.0138501;
      rise_capacitance : 0.0138496;
      fall_capacitance : 0.0138505;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.592;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.230102, 0.377266, 0.539174, 0.796654, 1.30808", \
            "0.274882, 0.421742, 0.583564, 0.841081, 1.35257", \
            "0.369011, 0.516527, 0.677478, 0.934484, 1.44575", \
            "0.478962, 0.637637, 0.800889, 1.05722, 1.5675", \
            "0.563112, 0.730403, 0.896516, 1.15287, 1.66256" \
          );
        }
        rise_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0533552, 0.194752, 0.404108, 0.767714, 1.50524", \
            "0.0533583, 0.194861, 0.404151, 0.76772, 1.50524", \
            "0.0605241, 0.198095, 0.405217, 0.767944, 1.50525", \
            "0.0763888, 0.213705, 0.41319, 0.770429, 1.50543", \
            "0.0890501, 0.227237, 0.42187, 0.774229, 1.50673" \
          );
        }
        cell_fall (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.228867, 0.375937, 0.537394, 0.793572, 1.30216", \
            "0.276126, 0.422712, 0.584145, 0.840392, 1.34907", \
            "0.366794, 0.513846, 0.674317, 0.930023, 1.43847", \
            "0.467945, 0.623525, 0.785553, 1.04083, 1.5482", \
            "0.543068, 0.705963, 0.869279, 1.12412, 1.63133" \
          );
        }
        fall_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0481259, 0.183179, 0.377347, 0.715707, 1.40358", \
            "0.0481563, 0.183333, 0.377405, 0.715717, 1.40359", \
            "0.0549546, 0.187074, 0.378663, 0.716008, 1.40361", \
            "0.0685228, 0.201073, 0.386605, 0.71907, 1.40392", \
            "0.0799689, 0.213396, 0.393667, 0.722857, 1.40594" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.433841, 0.373394, 0.374475, 0.376683, 0.378147", \
            "0.435444, 0.372999, 0.373614, 0.376143, 0.378117", \
            "0.495361, 0.409617, 0.401136, 0.400404, 0.401388", \
            "0.624621, 0.4954, 0.47151, 0.462426, 0.458919", \
            "0.745893, 0.585967, 0.549564, 0.532383, 0.523743" \
          );
        }
        fall_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.508763, 0.462357, 0.465639, 0.468781, 0.471046", \
            "0.511344, 0.461753, 0.464451, 0.468359, 0.471401", \
            "0.567916, 0.494715, 0.488125, 0.488881, 0.491041", \
            "0.683292, 0.574373, 0.552235, 0.544801, 0.542654", \
            "0.796123, 0.66169, 0.626518, 0.61073, 0.603275" \
          );
        }
      }
    }
  }
}
