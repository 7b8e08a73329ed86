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
    cell_leakage_power : 498.508;
    leakage_power () {
      when : "!A";
      value : 498.508;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "A";
      value : 223.001;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00741383;
      rise_capacitance : 0.00741358;
      fall_capacitance : 0.00741407;
      max_transition : 1.5;
    }
    pin (X) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.7409;
      max_transition : 1.5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.204635, 0.348604, 0.518847, 0.795149, 1.34541", \
            "0.249695, 0.393156, 0.563268, 0.839629, 1.38998", \
            "0.334351, 0.479945, 0.648915, 0.92463, 1.47475", \
            "0.422727, 0.578581, 0.748816, 1.02365, 1.57277", \
            "0.485091, 0.649395, 0.821586, 1.09581, 1.64434" \
          );
        }
        rise_transition (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.0475879, 0.196364, 0.425965, 0.820646, 1.61554", \
            "0.0476078, 0.19651, 0.426007, 0.82065, 1.61554", \
            "0.0564535, 0.200916, 0.427087, 0.820795, 1.61554", \
            "0.0714544, 0.214838, 0.433684, 0.822784, 1.61568", \
            "0.0836596, 0.227506, 0.440746, 0.825694, 1.6169" \
          );
        }
        cell_fall (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.239913, 0.380832, 0.529676, 0.760456, 1.21632", \
            "0.287077, 0.427543, 0.576377, 0.807212, 1.26315", \
            "0.383336, 0.523908, 0.672076, 0.902509, 1.35824", \
            "0.498933, 0.648456, 0.799188, 1.02961, 1.48437", \
            "0.590398, 0.747008, 0.899887, 1.13045, 1.58529" \
          );
        }
        fall_transition (delay_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.0515271, 0.174862, 0.346015, 0.645719, 1.25975", \
            "0.0515429, 0.17501, 0.346079, 0.645728, 1.25975", \
            "0.0578928, 0.178374, 0.347453, 0.646121, 1.25979", \
            "0.0718292, 0.193438, 0.356631, 0.649819, 1.26029", \
            "0.0832689, 0.206099, 0.364861, 0.654463, 1.26255" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.199689, 0.182102, 0.185034, 0.187209, 0.188493", \
            "0.201437, 0.182141, 0.184713, 0.187155, 0.188805", \
            "0.235789, 0.201405, 0.198875, 0.19962, 0.200892", \
            "0.300429, 0.245027, 0.234889, 0.231522, 0.230757", \
            "0.362656, 0.291932, 0.275596, 0.268173, 0.264819" \
          );
        }
        fall_power (power_hv_buf_4) {
          index_1 ("0.05, 0.2, 0.5, 1, 1.5");
          index_2 ("0.001, 0.08, 0.2, 0.4, 0.8");
          values ( \
            "0.270028, 0.242488, 0.242318, 0.242829, 0.243219", \
            "0.270919, 0.242006, 0.241586, 0.242436, 0.243181", \
            "0.298891, 0.259556, 0.254896, 0.254238, 0.254497", \
            "0.359411, 0.302339, 0.290054, 0.285372, 0.283374", \
            "0.417849, 0.34836, 0.329687, 0.321013, 0.316431" \
          );
        }
      }
    }
  }
}
