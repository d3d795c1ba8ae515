/* Ixthal cells at corner tt: mos_tt, 1.2 V, 27 C.
   Written by views/liberty.tcl from the characteriser's ngspice runs (char/characterise.tcl);
   regenerate with 'make liberty', do not edit the file itself.
   TH22 characterised from build/TH22/ext/TH22.pex.spice.
*/
library (ixthal_tt_1p20V_27C) {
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ixthal_tt_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : ixthal_tt_1p20V_27C;
  lu_table_template (ixthal_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (TH22) {
    area : 24.192;
    cell_footprint : "TH22";
    cell_leakage_power : 214.205;
    leakage_power () {
      value : 204.578;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 216.214;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 220.471;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 189.09;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 251.943;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 202.935;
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
      capacitance : 0.00895724;
      rise_capacitance : 0.00921206;
      rise_capacitance_range (0.00600672, 0.0117666);
      fall_capacitance : 0.00870242;
      fall_capacitance_range (0.005831, 0.0116492);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00888714;
      rise_capacitance : 0.00902079;
      rise_capacitance_range (0.00678965, 0.0107772);
      fall_capacitance : 0.00875348;
      fall_capacitance_range (0.00654739, 0.0108126);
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
            "0.145009, 0.217766, 0.262024, 0.333708, 0.452946, 0.65131, 0.981744", \
            "0.17998, 0.253149, 0.297484, 0.369204, 0.488557, 0.686998, 1.0175", \
            "0.20875, 0.283268, 0.327814, 0.399991, 0.519214, 0.71764, 1.04824", \
            "0.253736, 0.331127, 0.376259, 0.448764, 0.568758, 0.767594, 1.09835", \
            "0.318718, 0.402217, 0.44787, 0.520608, 0.640949, 0.840717, 1.17198", \
            "0.407528, 0.502985, 0.550176, 0.623192, 0.743296, 0.942831, 1.27519", \
            "0.525092, 0.641018, 0.693117, 0.768525, 0.888812, 1.08778, 1.41942" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0483109, 0.129983, 0.190199, 0.29182, 0.463889, 0.751798, 1.23199", \
            "0.0501718, 0.13085, 0.190791, 0.292137, 0.46396, 0.751767, 1.2319", \
            "0.0536234, 0.13235, 0.191883, 0.292745, 0.464351, 0.752008, 1.23197", \
            "0.0605885, 0.135578, 0.194164, 0.294369, 0.465684, 0.752657, 1.23229", \
            "0.0728636, 0.142291, 0.198499, 0.297015, 0.467442, 0.754298, 1.23392", \
            "0.0925852, 0.156273, 0.208167, 0.302542, 0.469832, 0.756111, 1.23598", \
            "0.121154, 0.18402, 0.230499, 0.317046, 0.477484, 0.759222, 1.23727" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181114, 0.254518, 0.293711, 0.353742, 0.450249, 0.608746, 0.872046", \
            "0.210406, 0.283904, 0.323127, 0.383405, 0.480024, 0.6386, 0.901904", \
            "0.238898, 0.314024, 0.353797, 0.414183, 0.510981, 0.669916, 0.933266", \
            "0.284316, 0.363534, 0.404317, 0.465831, 0.56343, 0.722505, 0.98653", \
            "0.349821, 0.43611, 0.478439, 0.541303, 0.640293, 0.800659, 1.06598", \
            "0.438887, 0.536396, 0.581325, 0.646021, 0.745916, 0.907118, 1.17332", \
            "0.556329, 0.67179, 0.722227, 0.791223, 0.893375, 1.05478, 1.32044" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0547746, 0.115925, 0.158483, 0.230648, 0.354823, 0.566008, 0.921572", \
            "0.0559714, 0.116621, 0.159012, 0.231024, 0.355023, 0.566052, 0.921504", \
            "0.0592448, 0.118505, 0.160472, 0.231845, 0.355726, 0.566447, 0.921672", \
            "0.0665507, 0.123455, 0.164544, 0.235175, 0.358112, 0.568133, 0.922545", \
            "0.078396, 0.13266, 0.172233, 0.241358, 0.362944, 0.571727, 0.9254", \
            "0.0976174, 0.148748, 0.185298, 0.250898, 0.368918, 0.576215, 0.929637", \
            "0.125997, 0.176468, 0.209926, 0.270194, 0.381599, 0.58288, 0.932908" \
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
            "0.140988, 0.213556, 0.25775, 0.329404, 0.448641, 0.647011, 0.977443", \
            "0.172126, 0.245236, 0.289566, 0.361218, 0.480574, 0.67902, 1.00952", \
            "0.197634, 0.27204, 0.316576, 0.388642, 0.507975, 0.706401, 1.0369", \
            "0.239139, 0.316102, 0.361236, 0.433656, 0.553522, 0.752308, 1.08296", \
            "0.30158, 0.383664, 0.429439, 0.502235, 0.622467, 0.821964, 1.15315", \
            "0.389327, 0.48155, 0.528859, 0.60222, 0.722462, 0.921962, 1.25399", \
            "0.506947, 0.617753, 0.669328, 0.745158, 0.866155, 1.0655, 1.39707" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0481761, 0.129937, 0.19014, 0.291765, 0.463833, 0.751728, 1.2319", \
            "0.0499003, 0.130708, 0.190566, 0.292011, 0.463967, 0.751752, 1.23189", \
            "0.0525829, 0.132096, 0.191642, 0.292699, 0.464473, 0.752037, 1.23196", \
            "0.0576892, 0.134942, 0.193724, 0.294088, 0.465264, 0.75283, 1.23255", \
            "0.06738, 0.140496, 0.197551, 0.296429, 0.466847, 0.754087, 1.23356", \
            "0.0847842, 0.152372, 0.205991, 0.301537, 0.469195, 0.755326, 1.2349", \
            "0.111435, 0.176774, 0.225392, 0.314715, 0.476798, 0.758778, 1.23703" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178623, 0.251864, 0.291037, 0.351055, 0.447554, 0.60604, 0.869316", \
            "0.205046, 0.278539, 0.317769, 0.378051, 0.474657, 0.633224, 0.896532", \
            "0.22803, 0.303132, 0.34287, 0.403247, 0.500073, 0.658972, 0.922301", \
            "0.265235, 0.344112, 0.384859, 0.446146, 0.543892, 0.703013, 0.966945", \
            "0.321597, 0.406282, 0.448585, 0.511469, 0.610387, 0.770558, 1.0356", \
            "0.401494, 0.495462, 0.540277, 0.6052, 0.705346, 0.866518, 1.13221", \
            "0.50767, 0.617947, 0.667672, 0.736912, 0.839997, 1.00221, 1.26796" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0547407, 0.115888, 0.158439, 0.230596, 0.354762, 0.565939, 0.921488", \
            "0.0558477, 0.116547, 0.159024, 0.230961, 0.354934, 0.566025, 0.921462", \
            "0.05862, 0.118272, 0.160267, 0.232015, 0.355543, 0.566263, 0.921612", \
            "0.0639301, 0.122555, 0.164094, 0.23484, 0.357822, 0.567584, 0.922638", \
            "0.0723349, 0.130121, 0.170504, 0.240334, 0.362166, 0.571238, 0.924987", \
            "0.088117, 0.143343, 0.181692, 0.249058, 0.368185, 0.575206, 0.928467", \
            "0.113809, 0.167527, 0.203332, 0.266547, 0.380346, 0.582486, 0.932184" \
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
