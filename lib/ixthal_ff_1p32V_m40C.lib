/* Ixthal cells at corner ff: mos_ff, 1.32 V, -40 C.
   Written by views/liberty.tcl from the characteriser's ngspice runs (char/characterise.tcl);
   regenerate with 'make liberty', do not edit the file itself.
   TH22 characterised from build/TH22/ext/TH22.pex.spice.
*/
library (ixthal_ff_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ixthal_ff_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : ixthal_ff_1p32V_m40C;
  lu_table_template (ixthal_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (TH22) {
    area : 24.192;
    cell_footprint : "TH22";
    cell_leakage_power : 526.236;
    leakage_power () {
      value : 504.031;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 498.135;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 498.266;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 374.135;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 572.975;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 709.871;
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
      capacitance : 0.00998944;
      rise_capacitance : 0.0101705;
      rise_capacitance_range (0.00643326, 0.0124564);
      fall_capacitance : 0.00980839;
      fall_capacitance_range (0.00622902, 0.0122565);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00981178;
      rise_capacitance : 0.00989508;
      rise_capacitance_range (0.00732612, 0.0113596);
      fall_capacitance : 0.00972847;
      fall_capacitance_range (0.00707845, 0.0114893);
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
            "0.10055, 0.148495, 0.176939, 0.222608, 0.298285, 0.424057, 0.633502", \
            "0.130111, 0.17899, 0.207633, 0.253475, 0.329284, 0.455108, 0.664595", \
            "0.151712, 0.202093, 0.231041, 0.277427, 0.353559, 0.479502, 0.68899", \
            "0.183899, 0.237083, 0.266477, 0.313031, 0.389275, 0.515966, 0.726106", \
            "0.229877, 0.28813, 0.31823, 0.364953, 0.441343, 0.568291, 0.779272", \
            "0.293313, 0.360596, 0.392887, 0.440686, 0.517473, 0.64414, 0.855035", \
            "0.377636, 0.458416, 0.495957, 0.54797, 0.627031, 0.755242, 0.967159" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0337323, 0.0855188, 0.123647, 0.188208, 0.297941, 0.482024, 0.789322", \
            "0.0365185, 0.0871684, 0.124771, 0.189, 0.298221, 0.48216, 0.789334", \
            "0.0399757, 0.088873, 0.126272, 0.190065, 0.299065, 0.48251, 0.789625", \
            "0.0458361, 0.0923308, 0.128483, 0.191717, 0.30042, 0.483855, 0.790941", \
            "0.0551966, 0.099112, 0.133218, 0.194543, 0.301858, 0.484645, 0.791857", \
            "0.0693028, 0.112532, 0.144207, 0.201531, 0.305691, 0.486921, 0.793351", \
            "0.0881654, 0.135277, 0.165379, 0.218814, 0.317875, 0.494768, 0.798248" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.118201, 0.166498, 0.192561, 0.232543, 0.296853, 0.402481, 0.577874", \
            "0.145422, 0.19468, 0.220986, 0.261112, 0.32556, 0.431266, 0.606698", \
            "0.166617, 0.217801, 0.244668, 0.285503, 0.350229, 0.45606, 0.631564", \
            "0.197992, 0.252413, 0.280141, 0.321751, 0.387314, 0.494248, 0.670343", \
            "0.24251, 0.30162, 0.330517, 0.372941, 0.439336, 0.546778, 0.724077", \
            "0.303476, 0.3702, 0.40149, 0.445826, 0.51309, 0.620648, 0.798018", \
            "0.382599, 0.46101, 0.497198, 0.546389, 0.617381, 0.727237, 0.905894" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366433, 0.07833, 0.107512, 0.156997, 0.242059, 0.386599, 0.629851", \
            "0.0392322, 0.0799211, 0.1089, 0.157803, 0.242463, 0.386841, 0.629871", \
            "0.042767, 0.0824602, 0.11112, 0.159822, 0.244184, 0.387758, 0.630279", \
            "0.0484517, 0.0871533, 0.11455, 0.162685, 0.246444, 0.390081, 0.631708", \
            "0.057107, 0.0943759, 0.120805, 0.167262, 0.24989, 0.392187, 0.634098", \
            "0.0707931, 0.107456, 0.132266, 0.175964, 0.25553, 0.39581, 0.636385", \
            "0.0892663, 0.128696, 0.153014, 0.194416, 0.270034, 0.406025, 0.642705" \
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
            "0.0970067, 0.144836, 0.173243, 0.218893, 0.29457, 0.42035, 0.629795", \
            "0.120981, 0.169854, 0.198457, 0.244382, 0.32011, 0.445969, 0.655451", \
            "0.139137, 0.189407, 0.218343, 0.264696, 0.340723, 0.466697, 0.676271", \
            "0.167448, 0.220061, 0.249515, 0.296076, 0.372359, 0.498984, 0.708911", \
            "0.208987, 0.265997, 0.296197, 0.343105, 0.419604, 0.546415, 0.756907", \
            "0.265872, 0.331127, 0.363434, 0.411736, 0.488966, 0.615679, 0.826302", \
            "0.338994, 0.416949, 0.453838, 0.506015, 0.586031, 0.715197, 0.927604" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336801, 0.0854844, 0.123603, 0.188168, 0.297904, 0.481987, 0.789273", \
            "0.0361369, 0.0869989, 0.124768, 0.18874, 0.298272, 0.482077, 0.78927", \
            "0.0385949, 0.0885781, 0.125997, 0.189807, 0.299101, 0.482708, 0.789459", \
            "0.0429726, 0.0913953, 0.127959, 0.191327, 0.29979, 0.483775, 0.790299", \
            "0.0511968, 0.0972336, 0.132288, 0.194064, 0.30159, 0.484696, 0.791917", \
            "0.064334, 0.109307, 0.142272, 0.201157, 0.305747, 0.486693, 0.792404", \
            "0.0821496, 0.129611, 0.160903, 0.216591, 0.3173, 0.495452, 0.798376" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11633, 0.164544, 0.19059, 0.230564, 0.294882, 0.400509, 0.575897", \
            "0.13756, 0.186856, 0.213195, 0.25335, 0.317783, 0.423478, 0.598918", \
            "0.153522, 0.204662, 0.231544, 0.272353, 0.337189, 0.443062, 0.618533", \
            "0.178405, 0.232323, 0.260059, 0.30165, 0.367254, 0.474263, 0.650058", \
            "0.21544, 0.273307, 0.302217, 0.344771, 0.411257, 0.518447, 0.695634", \
            "0.265664, 0.330567, 0.361815, 0.406505, 0.474328, 0.582339, 0.759595", \
            "0.325981, 0.4019, 0.437662, 0.48691, 0.559034, 0.670406, 0.850137" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366626, 0.0783008, 0.107482, 0.156962, 0.242031, 0.386575, 0.62982", \
            "0.0389353, 0.0798435, 0.108717, 0.158042, 0.242593, 0.386732, 0.629889", \
            "0.0416913, 0.0821395, 0.110817, 0.159735, 0.24389, 0.387401, 0.630259", \
            "0.0454864, 0.0859666, 0.11417, 0.162331, 0.246104, 0.389592, 0.632066", \
            "0.0526629, 0.0920709, 0.119274, 0.166618, 0.249295, 0.391997, 0.634282", \
            "0.0648693, 0.103561, 0.129583, 0.174911, 0.255123, 0.395692, 0.636342", \
            "0.0820173, 0.12272, 0.148348, 0.191907, 0.269851, 0.406169, 0.643396" \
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
