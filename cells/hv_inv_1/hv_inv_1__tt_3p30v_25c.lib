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
    cell_leakage_power : 1.63807;
    leakage_power () {
      when : "!A";
      value : 0.393148;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 1.63807;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00653971;
      rise_capacitance : 0.00653937;
      fall_capacitance : 0.00654004;
      max_transition : 1.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.2842;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0322972, 0.103648, 0.210606, 0.387555, 0.740654", \
            "0.0563204, 0.154341, 0.25993, 0.435823, 0.788374", \
            "0.0903839, 0.229066, 0.363174, 0.539473, 0.88868", \
            "0.135783, 0.321573, 0.493417, 0.711266, 1.06372", \
            "0.175871, 0.397371, 0.599389, 0.850231, 1.24306" \
          );
        }
        rise_transition (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0224954, 0.111219, 0.262624, 0.514968, 1.01966", \
            "0.0430206, 0.12877, 0.264566, 0.51497, 1.01966", \
            "0.0742992, 0.186522, 0.31011, 0.529816, 1.01966", \
            "0.116206, 0.26331, 0.409138, 0.612094, 1.05082", \
            "0.15301, 0.330219, 0.493175, 0.714999, 1.12427" \
          );
        }
        cell_fall (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.02832, 0.0939469, 0.190469, 0.350234, 0.669146", \
            "0.0344003, 0.131282, 0.229269, 0.387973, 0.706229", \
            "0.0325256, 0.170839, 0.303403, 0.470354, 0.785201", \
            "0.0187677, 0.202366, 0.374992, 0.590188, 0.924813", \
            "6.8957e-05, 0.217302, 0.420314, 0.670841, 1.05878" \
          );
        }
        fall_transition (delay_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0178847, 0.0917339, 0.218461, 0.429682, 0.852128", \
            "0.0400446, 0.115306, 0.223408, 0.429683, 0.852131", \
            "0.0740247, 0.179898, 0.284331, 0.456415, 0.852832", \
            "0.120335, 0.265787, 0.395246, 0.5659, 0.908582", \
            "0.161333, 0.3395, 0.490414, 0.68241, 1.00861" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "0.0536677, 0.0565025, 0.0583097, 0.0592215, 0.0597584", \
            "0.0739889, 0.0649955, 0.0622301, 0.0611767, 0.0607091", \
            "0.119147, 0.0991855, 0.0870104, 0.0781793, 0.07125", \
            "0.196349, 0.166825, 0.144073, 0.12374, 0.103896", \
            "0.274202, 0.238879, 0.20849, 0.179088, 0.147306" \
          );
        }
        fall_power (power_hv_inv_1) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.02, 0.05, 0.1, 0.2");
          values ( \
            "-0.0219805, -0.0183937, -0.0168033, -0.0160585, -0.0156307", \
            "-0.00253379, -0.0103465, -0.012594, -0.0136302, -0.0142825", \
            "0.0424594, 0.0233207, 0.011666, 0.00341144, -0.0032745", \
            "0.119668, 0.0913542, 0.0684885, 0.0484785, 0.0293671", \
            "0.197567, 0.163872, 0.133399, 0.103691, 0.0724731" \
          );
        }
      }
    }
  }
}
