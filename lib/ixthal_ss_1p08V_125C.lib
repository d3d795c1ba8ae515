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
    area : 38.7072;
    cell_footprint : "TH22";
    cell_leakage_power : 916.598;
    leakage_power () {
      value : 547.051;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 636.888;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 1551.86;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 627.512;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 1406.73;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 729.546;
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
      capacitance : 0.00713098;
      rise_capacitance : 0.00718568;
      rise_capacitance_range (0.0055241, 0.00993071);
      fall_capacitance : 0.00707629;
      fall_capacitance_range (0.00521889, 0.0100715);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0077231;
      rise_capacitance : 0.00768543;
      rise_capacitance_range (0.00642752, 0.00973361);
      fall_capacitance : 0.00776076;
      fall_capacitance_range (0.00612392, 0.0101633);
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
            "0.301315, 0.436854, 0.510005, 0.624529, 0.812126, 1.12301, 1.64059", \
            "0.338983, 0.474748, 0.547757, 0.662393, 0.850057, 1.16092, 1.6784", \
            "0.376944, 0.513992, 0.587233, 0.70181, 0.889196, 1.20042, 1.71792", \
            "0.444231, 0.586547, 0.660671, 0.775917, 0.963582, 1.27461, 1.79169", \
            "0.552124, 0.707774, 0.783636, 0.900032, 1.08884, 1.40001, 1.9177", \
            "0.714942, 0.895325, 0.97493, 1.09337, 1.28305, 1.59546, 2.11354", \
            "0.949709, 1.17194, 1.26017, 1.3836, 1.57476, 1.88703, 2.40609" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0994285, 0.219318, 0.307675, 0.459499, 0.720918, 1.1631, 1.90366", \
            "0.100439, 0.219768, 0.307891, 0.45959, 0.720848, 1.16294, 1.90341", \
            "0.103302, 0.220866, 0.308578, 0.45994, 0.721091, 1.163, 1.90335", \
            "0.111646, 0.225548, 0.311735, 0.461739, 0.721835, 1.1634, 1.90364", \
            "0.127853, 0.237496, 0.320111, 0.467262, 0.725159, 1.16507, 1.90444", \
            "0.156355, 0.262944, 0.33833, 0.478742, 0.731782, 1.16913, 1.90717", \
            "0.203801, 0.311516, 0.37622, 0.503731, 0.745115, 1.17555, 1.91164" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.305618, 0.469982, 0.563361, 0.711362, 0.955077, 1.35951, 2.03313", \
            "0.339173, 0.503488, 0.597046, 0.745052, 0.988935, 1.39343, 2.06694", \
            "0.373328, 0.538083, 0.631645, 0.78004, 1.02407, 1.42868, 2.10224", \
            "0.434167, 0.601723, 0.696001, 0.844863, 1.08906, 1.49423, 2.16802", \
            "0.528498, 0.704003, 0.799833, 0.949965, 1.19538, 1.601, 2.27478", \
            "0.66016, 0.850767, 0.948909, 1.10084, 1.34794, 1.75513, 2.43055", \
            "0.827929, 1.04551, 1.14795, 1.3019, 1.54947, 1.95759, 2.63497" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.106205, 0.260708, 0.372044, 0.561187, 0.884335, 1.4286, 2.33866", \
            "0.106728, 0.260923, 0.372161, 0.561188, 0.884282, 1.42848, 2.3385", \
            "0.108512, 0.261571, 0.372506, 0.561392, 0.884396, 1.42823, 2.33833", \
            "0.115648, 0.264644, 0.374608, 0.562567, 0.88486, 1.4284, 2.33818", \
            "0.132475, 0.273488, 0.381367, 0.567286, 0.887733, 1.43006, 2.33862", \
            "0.161306, 0.290492, 0.394145, 0.576781, 0.894778, 1.43502, 2.34167", \
            "0.208648, 0.323084, 0.418189, 0.59207, 0.904, 1.44215, 2.34888" \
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
            "0.296973, 0.432799, 0.505893, 0.620349, 0.807883, 1.11871, 1.63624", \
            "0.334747, 0.470979, 0.543986, 0.658614, 0.846209, 1.15704, 1.67448", \
            "0.369557, 0.507117, 0.58034, 0.694921, 0.882255, 1.19347, 1.71093", \
            "0.430999, 0.573529, 0.647628, 0.762827, 0.950485, 1.2614, 1.77856", \
            "0.532764, 0.686631, 0.762484, 0.878864, 1.06765, 1.37876, 1.89642", \
            "0.693059, 0.866365, 0.945676, 1.06429, 1.25413, 1.5665, 2.08448", \
            "0.931746, 1.13954, 1.22597, 1.34926, 1.54103, 1.85372, 2.37274" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.100754, 0.219656, 0.307829, 0.459521, 0.720846, 1.16297, 1.9035", \
            "0.101768, 0.220058, 0.308077, 0.459651, 0.720846, 1.16287, 1.90332", \
            "0.10424, 0.22114, 0.30877, 0.459968, 0.720996, 1.16298, 1.90334", \
            "0.110636, 0.225221, 0.311549, 0.461693, 0.721876, 1.16318, 1.90362", \
            "0.121923, 0.23535, 0.318944, 0.466563, 0.724724, 1.1648, 1.90442", \
            "0.143491, 0.255753, 0.334132, 0.476642, 0.73074, 1.16841, 1.90674", \
            "0.18462, 0.295266, 0.36508, 0.497807, 0.742895, 1.17458, 1.91038" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.310242, 0.474462, 0.567778, 0.715717, 0.959373, 1.36376, 2.03731", \
            "0.344846, 0.509204, 0.60271, 0.750704, 0.994529, 1.39898, 2.07246", \
            "0.375094, 0.539901, 0.63341, 0.781724, 1.02571, 1.43029, 2.10381", \
            "0.42805, 0.595624, 0.689808, 0.838551, 1.08264, 1.4877, 2.16148", \
            "0.511986, 0.687212, 0.783002, 0.933013, 1.17825, 1.58375, 2.25743", \
            "0.633719, 0.822369, 0.920794, 1.07288, 1.31985, 1.72678, 2.40198", \
            "0.793042, 1.0052, 1.10827, 1.26323, 1.51141, 1.91944, 2.59629" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.106441, 0.260732, 0.372027, 0.561136, 0.884248, 1.42847, 2.33851", \
            "0.106906, 0.260963, 0.372153, 0.561225, 0.884131, 1.42835, 2.33838", \
            "0.108413, 0.261466, 0.372411, 0.561342, 0.884363, 1.42819, 2.33831", \
            "0.114499, 0.264181, 0.374245, 0.562344, 0.884712, 1.42864, 2.3384", \
            "0.127699, 0.272073, 0.380441, 0.566627, 0.887257, 1.42972, 2.33895", \
            "0.149249, 0.286855, 0.392064, 0.575273, 0.893593, 1.43416, 2.34125", \
            "0.189211, 0.315008, 0.41388, 0.590159, 0.902786, 1.44056, 2.34727" \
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
