/* Ixthal cells at corner ss: mos_ss, 1.08 V, 125 C.
   Written by views/liberty.tcl from the characteriser's ngspice runs (char/characterise.tcl);
   regenerate with 'make liberty', do not edit the file itself.
   TH22 characterised from build/TH22/ext/TH22.pex.spice.
*/
library (ixthal_ss_1p08V_125C) {
  comment : "Ixthal NCL threshold gates with hysteresis, ihp-sg13g2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ixthal_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ixthal_ss_1p08V_125C;
  lu_table_template (ixthal_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (TH22) {
    area : 24.192;
    cell_footprint : "TH22";
    cell_leakage_power : 983.923;
    leakage_power () {
      value : 574.924;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 740.274;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 1609.61;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 723.542;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 1464.49;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 790.7;
      when : "A&B&Z";
    }
    /* hysteresis: IQ' = (A&B) | (IQ & (A|B)); Z = IQ */
    statetable ("A B", "IQ") {
      table : "L L : - : L, \
               L H : - : N, \
               H L : - : N, \
               H H : - : H";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00798967;
      rise_capacitance : 0.00822614;
      rise_capacitance_range (0.00566824, 0.0111465);
      fall_capacitance : 0.00775321;
      fall_capacitance_range (0.00553022, 0.0111535);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00804052;
      rise_capacitance : 0.00816689;
      rise_capacitance_range (0.00633309, 0.0102012);
      fall_capacitance : 0.00791416;
      fall_capacitance_range (0.00614185, 0.0103704);
    }
    pin (Z) {
      direction : "output";
      state_function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.229712, 0.343618, 0.412793, 0.524918, 0.711473, 1.02184, 1.53895", \
            "0.266906, 0.380774, 0.449878, 0.562217, 0.748902, 1.05936, 1.5765", \
            "0.302215, 0.416967, 0.48632, 0.598665, 0.785201, 1.09607, 1.61328", \
            "0.361836, 0.479455, 0.549421, 0.662373, 0.84928, 1.16018, 1.67721", \
            "0.453678, 0.577785, 0.648502, 0.762012, 0.949873, 1.26104, 1.77882", \
            "0.584194, 0.722402, 0.794492, 0.908391, 1.09648, 1.40871, 1.92719", \
            "0.759807, 0.925636, 1.00208, 1.11739, 1.30517, 1.617, 2.13618" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0743905, 0.200468, 0.293345, 0.450195, 0.715804, 1.16019, 1.90133", \
            "0.0752347, 0.200761, 0.293542, 0.450269, 0.715759, 1.16005, 1.90115", \
            "0.0778579, 0.201889, 0.294111, 0.450591, 0.715962, 1.16003, 1.90107", \
            "0.0849896, 0.205043, 0.296401, 0.452046, 0.716711, 1.16062, 1.90143", \
            "0.0996381, 0.211977, 0.301214, 0.455277, 0.719022, 1.16221, 1.9024", \
            "0.12559, 0.226837, 0.310958, 0.460915, 0.722425, 1.16508, 1.90479", \
            "0.166688, 0.258922, 0.334193, 0.474486, 0.728853, 1.16852, 1.90826" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.282371, 0.400561, 0.464496, 0.563332, 0.723503, 0.987774, 1.42744", \
            "0.311213, 0.4293, 0.493373, 0.592163, 0.752454, 1.01677, 1.45635", \
            "0.344147, 0.462846, 0.526943, 0.626129, 0.786508, 1.05089, 1.4905", \
            "0.403681, 0.525631, 0.590642, 0.690475, 0.85113, 1.11603, 1.55582", \
            "0.496264, 0.626447, 0.693275, 0.794749, 0.95709, 1.22284, 1.66269", \
            "0.626816, 0.771879, 0.841583, 0.945257, 1.10937, 1.37693, 1.81915", \
            "0.799277, 0.969738, 1.04518, 1.15266, 1.31825, 1.58622, 2.02967" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0858391, 0.186375, 0.257087, 0.377264, 0.583973, 0.934808, 1.52425", \
            "0.0863226, 0.186653, 0.257309, 0.377352, 0.583926, 0.934681, 1.52404", \
            "0.0882066, 0.187475, 0.257827, 0.377697, 0.584204, 0.934769, 1.52393", \
            "0.0951679, 0.191273, 0.260651, 0.379575, 0.585136, 0.935269, 1.52433", \
            "0.11001, 0.201112, 0.268762, 0.385829, 0.5897, 0.937992, 1.52573", \
            "0.135511, 0.219761, 0.283466, 0.396868, 0.597946, 0.944492, 1.53071", \
            "0.176556, 0.254137, 0.311394, 0.416604, 0.610031, 0.951968, 1.53709" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.223948, 0.337531, 0.406607, 0.518682, 0.70523, 1.01561, 1.53272", \
            "0.260163, 0.373872, 0.442914, 0.555233, 0.741884, 1.05235, 1.56949", \
            "0.292552, 0.407165, 0.476453, 0.588749, 0.775246, 1.08609, 1.60332", \
            "0.348216, 0.465495, 0.535394, 0.648241, 0.835041, 1.1459, 1.66297", \
            "0.437282, 0.560174, 0.630902, 0.744342, 0.932073, 1.243, 1.76078", \
            "0.569074, 0.703437, 0.775684, 0.889767, 1.07783, 1.38977, 1.90784", \
            "0.751912, 0.909552, 0.98571, 1.10156, 1.28976, 1.6016, 2.1205" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0741952, 0.200373, 0.293257, 0.450102, 0.715705, 1.16008, 1.90121", \
            "0.0749881, 0.200727, 0.29344, 0.450103, 0.715645, 1.15998, 1.90106", \
            "0.0771747, 0.201655, 0.294029, 0.450465, 0.715816, 1.16011, 1.90104", \
            "0.0827169, 0.204439, 0.295976, 0.451671, 0.716514, 1.16039, 1.90136", \
            "0.0934795, 0.210324, 0.300126, 0.454519, 0.718425, 1.16161, 1.90217", \
            "0.114271, 0.222626, 0.308751, 0.459673, 0.72149, 1.16406, 1.90415", \
            "0.150792, 0.24944, 0.328396, 0.471883, 0.727597, 1.16714, 1.90655" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.277904, 0.395799, 0.459675, 0.558476, 0.718621, 0.982856, 1.42247", \
            "0.308374, 0.426398, 0.490442, 0.58926, 0.749539, 1.01383, 1.4534", \
            "0.337174, 0.455832, 0.5199, 0.619026, 0.779442, 1.04382, 1.48342", \
            "0.388052, 0.509849, 0.574784, 0.674528, 0.835139, 1.10002, 1.53978", \
            "0.469098, 0.59827, 0.665032, 0.766394, 0.928592, 1.19418, 1.63403", \
            "0.58839, 0.729801, 0.7995, 0.903319, 1.06736, 1.3346, 1.7765", \
            "0.751136, 0.914084, 0.98916, 1.09715, 1.26347, 1.53156, 1.9745" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0857677, 0.186324, 0.257007, 0.377147, 0.583838, 0.934647, 1.52406", \
            "0.0862372, 0.18664, 0.257273, 0.377264, 0.583817, 0.934514, 1.52392", \
            "0.0878822, 0.187321, 0.25759, 0.377452, 0.584103, 0.934732, 1.52394", \
            "0.0936299, 0.190703, 0.260171, 0.379313, 0.585068, 0.935158, 1.5242", \
            "0.104388, 0.199128, 0.267399, 0.384857, 0.58902, 0.937307, 1.52529", \
            "0.123348, 0.214499, 0.280246, 0.394768, 0.596475, 0.943057, 1.52922", \
            "0.158595, 0.243465, 0.304527, 0.413056, 0.608326, 0.950502, 1.53512" \
          );
        }
      }
    }
  }
  cell (FILL_1) {
    area : 2.4192;
    cell_footprint : "fill";
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
}
