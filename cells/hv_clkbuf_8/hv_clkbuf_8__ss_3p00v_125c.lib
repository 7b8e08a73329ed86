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
    cell_leakage_power : 1058.36;
    leakage_power () {
      when : "!A";
      value : 1058.36;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 442.681;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0122266;
      rise_capacitance : 0.0122255;
      fall_capacitance : 0.0122277;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 1.602;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.179699, 0.319287, 0.47729, 0.733259, 1.24326", \
            "0.225857, 0.364965, 0.522863, 0.778889, 1.28896", \
            "0.309908, 0.452999, 0.610171, 0.865627, 1.37544", \
            "0.400498, 0.555187, 0.71417, 0.969088, 1.47804", \
            "0.467708, 0.631766, 0.793307, 1.0479, 1.55644" \
          );
        }
        rise_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0404563, 0.180482, 0.392964, 0.758475, 1.49513", \
            "0.0404107, 0.180638, 0.393005, 0.75848, 1.49513", \
            "0.0499063, 0.185658, 0.394301, 0.758676, 1.49513", \
            "0.0638142, 0.199451, 0.400892, 0.760695, 1.49536", \
            "0.0748257, 0.21205, 0.408067, 0.763643, 1.49642" \
          );
        }
        cell_fall (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.200198, 0.343288, 0.501787, 0.7562, 1.26251", \
            "0.248179, 0.39073, 0.549177, 0.803669, 1.31008", \
            "0.336538, 0.481089, 0.638617, 0.892525, 1.39867", \
            "0.435717, 0.588867, 0.747468, 1.00111, 1.50629", \
            "0.511364, 0.672328, 0.831916, 1.08485, 1.59003" \
          );
        }
        fall_transition (delay_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.0384523, 0.172322, 0.367498, 0.705766, 1.39074", \
            "0.0384538, 0.172487, 0.367549, 0.705773, 1.39074", \
            "0.0456413, 0.176893, 0.368822, 0.706034, 1.39076", \
            "0.0574524, 0.18909, 0.375484, 0.708729, 1.39106", \
            "0.067424, 0.200353, 0.381137, 0.711724, 1.39286" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.369221, 0.323994, 0.326868, 0.329226, 0.33063", \
            "0.37459, 0.32595, 0.328422, 0.331317, 0.333333", \
            "0.447334, 0.367298, 0.360405, 0.359985, 0.360894", \
            "0.575407, 0.454865, 0.434001, 0.42621, 0.423264", \
            "0.697414, 0.547674, 0.515175, 0.500097, 0.492453" \
          );
        }
        fall_power (power_hv_clkbuf_8) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.16, 0.4, 0.8, 1.6");
          values ( \
            "0.43178, 0.391013, 0.394559, 0.397524, 0.399563", \
            "0.436027, 0.391579, 0.394743, 0.398512, 0.401367", \
            "0.498648, 0.428673, 0.422747, 0.423401, 0.425289", \
            "0.614023, 0.511274, 0.491189, 0.484486, 0.482544", \
            "0.727566, 0.601256, 0.569189, 0.554872, 0.548149" \
          );
        }
      }
    }
  }
}
