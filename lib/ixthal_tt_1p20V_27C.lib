/* Ixthal cells at corner tt: mos_tt, 1.2 V, 27 C.
   Written by views/liberty.tcl from the characteriser's ngspice runs (char/characterise.tcl);
   regenerate with 'make liberty', do not edit the file itself.
   Power follows the convention of the kit's Liberty (sg13g2_stdcell), found by running
   char/char.tcl's bench on the kit's sg13g2_inv_1 and comparing with its rise_power and
   fall_power (README.md, Power): internal_power values are energies per transition in pJ
   (capacitive_load_unit 1 pF times voltage_unit 1 V squared). The energy of an edge is the mean
   of the energy drawn from VDD and the energy returned into VSS (VDD times each supply's charge
   over the edge; the window's leakage, about 0.04 fJ at most, is not taken off). An output
   arc's rise_power and fall_power are that energy less C_load*VDD^2/2: half of the load's
   C_load*VDD^2 per cycle is switching energy of each edge, left to the tool. An input pin's
   rise_power and fall_power (7x1 on input transition) are that energy while the input rises or
   falls and the output holds (the `when` state; a group without `when` repeats it, as the kit
   writes such a pin).
   INV_X1 characterised from build/INV_X1/ext/INV_X1.pex.spice.
   TH12 characterised from build/TH12/ext/TH12.pex.spice.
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
  power_lut_template (ixthal_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (ixthal_passive_power_7x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (INV_X1) {
    area : 9.6768;
    cell_footprint : "INV_X1";
    cell_leakage_power : 64.1863;
    leakage_power () {
      value : 42.9266;
      when : "!A&Y";
    }
    leakage_power () {
      value : 85.4459;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0040439;
      rise_capacitance : 0.004095;
      rise_capacitance_range (0.00338747, 0.00540194);
      fall_capacitance : 0.0039928;
      fall_capacitance_range (0.00335035, 0.00539272);
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251204, 0.0891158, 0.132236, 0.203398, 0.322463, 0.520871, 0.851529", \
            "0.0467887, 0.129976, 0.174692, 0.246608, 0.365937, 0.564471, 0.895239", \
            "0.0587514, 0.164026, 0.213776, 0.288823, 0.40898, 0.608084, 0.938887", \
            "0.0743551, 0.21693, 0.278477, 0.364348, 0.492688, 0.694373, 1.02597", \
            "0.0932566, 0.291908, 0.375535, 0.48582, 0.637936, 0.858512, 1.19894", \
            "0.114238, 0.389962, 0.508036, 0.661122, 0.862555, 1.13321, 1.51623", \
            "0.133756, 0.511942, 0.67786, 0.894832, 1.17816, 1.54551, 2.03112" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0165162, 0.104545, 0.166957, 0.2702, 0.443074, 0.731206, 1.21145", \
            "0.0333596, 0.113849, 0.172138, 0.272274, 0.443626, 0.73128, 1.2115", \
            "0.0464978, 0.131214, 0.186254, 0.281398, 0.447769, 0.732509, 1.21161", \
            "0.0670904, 0.168173, 0.222468, 0.312446, 0.469306, 0.743562, 1.21494", \
            "0.0997045, 0.234414, 0.295541, 0.386895, 0.536447, 0.793269, 1.24298", \
            "0.151959, 0.340305, 0.420251, 0.528333, 0.686235, 0.935153, 1.35606", \
            "0.239438, 0.502977, 0.615371, 0.761656, 0.957181, 1.23171, 1.65084" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238013, 0.0756995, 0.110015, 0.16667, 0.261476, 0.419461, 0.682752", \
            "0.0453337, 0.119588, 0.157396, 0.215566, 0.310952, 0.469056, 0.732379", \
            "0.0582428, 0.153455, 0.197167, 0.260862, 0.358817, 0.51772, 0.781191", \
            "0.0760874, 0.205536, 0.261073, 0.337278, 0.447571, 0.614066, 0.87927", \
            "0.0998235, 0.281371, 0.357239, 0.457077, 0.593128, 0.785294, 1.06976", \
            "0.130545, 0.385488, 0.492913, 0.631868, 0.814495, 1.05816, 1.39564", \
            "0.169624, 0.524168, 0.676608, 0.874501, 1.13193, 1.46524, 1.90407" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135043, 0.0780007, 0.124219, 0.200899, 0.329332, 0.543414, 0.900218", \
            "0.0286867, 0.0918598, 0.134222, 0.206493, 0.331463, 0.543895, 0.900322", \
            "0.0407293, 0.110463, 0.151888, 0.221254, 0.341012, 0.548329, 0.901445", \
            "0.0602754, 0.145677, 0.189487, 0.258321, 0.372902, 0.570298, 0.912422", \
            "0.0917943, 0.206556, 0.258029, 0.332829, 0.44917, 0.639499, 0.964271", \
            "0.142925, 0.305165, 0.372879, 0.464157, 0.59506, 0.792626, 1.10969", \
            "0.228667, 0.460639, 0.556087, 0.679861, 0.845455, 1.07502, 1.41362" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00239389, 0.0028764, 0.0029123, 0.0029313, 0.0029404, 0.002944, 0.002944", \
            "0.00225317, 0.0025537, 0.0026582, 0.0027527, 0.0028228, 0.002871, 0.002902", \
            "0.00240203, 0.0024804, 0.0025625, 0.0026563, 0.002753, 0.002826, 0.002874", \
            "0.00284023, 0.0025587, 0.002568, 0.0026113, 0.0026798, 0.002762, 0.002845", \
            "0.00391063, 0.0030503, 0.0029067, 0.00281, 0.0027671, 0.002773, 0.002815", \
            "0.00631472, 0.0045328, 0.0041077, 0.0037206, 0.0034005, 0.003172, 0.003035", \
            "0.0114512, 0.0082937, 0.0073722, 0.0064422, 0.0055511, 0.004768, 0.004141" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.002391, 0.002838, 0.0028634, 0.0028776, 0.0028854, 0.00289, 0.002893", \
            "0.00213727, 0.002546, 0.0026518, 0.0027408, 0.0027996, 0.002839, 0.002865", \
            "0.0022469, 0.0024453, 0.0025481, 0.0026493, 0.0027432, 0.00281, 0.00285", \
            "0.00264363, 0.0024688, 0.0025139, 0.0025856, 0.0026689, 0.002754, 0.00284", \
            "0.00365956, 0.0028756, 0.0027741, 0.0027232, 0.0027204, 0.002752, 0.002805", \
            "0.0059781, 0.0042272, 0.0038406, 0.0035084, 0.0032522, 0.003083, 0.002991", \
            "0.010964, 0.007785, 0.0068792, 0.0059942, 0.0051805, 0.004494, 0.003965" \
          );
        }
      }
    }
  }
  cell (TH12) {
    area : 14.5152;
    cell_footprint : "TH12";
    cell_leakage_power : 137.046;
    leakage_power () {
      value : 171.299;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 118.312;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 149.785;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 108.79;
      when : "A&B&Z";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00495233;
      rise_capacitance : 0.00516555;
      rise_capacitance_range (0.00367249, 0.00583564);
      fall_capacitance : 0.00473911;
      fall_capacitance_range (0.00335304, 0.00568128);
      internal_power () {
        when : "B&Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00125163, 0.00125209, 0.00125222, 0.00125235, 0.00125251, 0.00125263, 0.00125323" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00124928, -0.00125172, -0.00125188, -0.00125181, -0.00125154, -0.00125131, -0.00125053" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00125163, 0.00125209, 0.00125222, 0.00125235, 0.00125251, 0.00125263, 0.00125323" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00124928, -0.00125172, -0.00125188, -0.00125181, -0.00125154, -0.00125131, -0.00125053" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00508688;
      rise_capacitance : 0.0051265;
      rise_capacitance_range (0.00368792, 0.00579215);
      fall_capacitance : 0.00504726;
      fall_capacitance_range (0.00370875, 0.00583256);
      internal_power () {
        when : "A&Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0002485, 0.000138746, 0.000119414, 0.000103641, 9.09264e-05, 8.0883e-05, 7.32564e-05" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000161914, -0.000116388, -0.000101881, -8.82636e-05, -7.56408e-05, -6.38286e-05, -5.19042e-05" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0002485, 0.000138746, 0.000119414, 0.000103641, 9.09264e-05, 8.0883e-05, 7.32564e-05" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000161914, -0.000116388, -0.000101881, -8.82636e-05, -7.56408e-05, -6.38286e-05, -5.19042e-05" \
          );
        }
      }
    }
    pin (Z) {
      direction : "output";
      function : "(A|B)";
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
            "0.0586928, 0.123716, 0.16692, 0.238126, 0.357216, 0.555633, 0.886295", \
            "0.0918454, 0.157555, 0.200938, 0.272159, 0.391295, 0.589722, 0.920381", \
            "0.113953, 0.180726, 0.224035, 0.295546, 0.414747, 0.613025, 0.943565", \
            "0.145769, 0.21499, 0.258429, 0.329972, 0.449335, 0.648206, 0.978379", \
            "0.188269, 0.263543, 0.306794, 0.378181, 0.497572, 0.696563, 1.02809", \
            "0.241812, 0.329817, 0.373384, 0.444572, 0.563818, 0.762558, 1.09411", \
            "0.305794, 0.41607, 0.462719, 0.534873, 0.654749, 0.853892, 1.18516" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0179156, 0.105531, 0.167903, 0.271126, 0.443993, 0.732124, 1.21235", \
            "0.020774, 0.106048, 0.16822, 0.271285, 0.44415, 0.732147, 1.2123", \
            "0.0236696, 0.106563, 0.168659, 0.271731, 0.444513, 0.732308, 1.21238", \
            "0.0292715, 0.107838, 0.169362, 0.272161, 0.444954, 0.732807, 1.21291", \
            "0.0385153, 0.111207, 0.171006, 0.273182, 0.445681, 0.733402, 1.2135", \
            "0.0524714, 0.120442, 0.176297, 0.275691, 0.447134, 0.734333, 1.21452", \
            "0.0731192, 0.142885, 0.192128, 0.285497, 0.453006, 0.738509, 1.21676" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0977664, 0.161949, 0.197717, 0.255113, 0.350284, 0.508466, 0.771861", \
            "0.128283, 0.193143, 0.228986, 0.286586, 0.381788, 0.539985, 0.803382", \
            "0.152279, 0.21884, 0.255211, 0.312918, 0.408323, 0.566765, 0.830144", \
            "0.187585, 0.257204, 0.294019, 0.352197, 0.448237, 0.606883, 0.87069", \
            "0.235469, 0.311145, 0.348456, 0.40698, 0.503244, 0.662755, 0.927318", \
            "0.299128, 0.38612, 0.424811, 0.48373, 0.579762, 0.739022, 1.00404", \
            "0.383523, 0.489757, 0.532705, 0.594291, 0.691567, 0.851119, 1.11598" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248833, 0.0881551, 0.132547, 0.207635, 0.335181, 0.548972, 0.905708", \
            "0.0263769, 0.089086, 0.133154, 0.208084, 0.335306, 0.549017, 0.905761", \
            "0.0290718, 0.0907592, 0.134596, 0.208943, 0.33602, 0.549441, 0.90589", \
            "0.0342653, 0.093772, 0.137071, 0.211142, 0.337668, 0.550825, 0.906898", \
            "0.0432307, 0.0992123, 0.140903, 0.213863, 0.339861, 0.553005, 0.908503", \
            "0.0568387, 0.110419, 0.148739, 0.218301, 0.342525, 0.554514, 0.911396", \
            "0.0773135, 0.133788, 0.168186, 0.232468, 0.351288, 0.559854, 0.913969" \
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
            "0.0633403, 0.128709, 0.172017, 0.243324, 0.362508, 0.561005, 0.891737", \
            "0.0990637, 0.165012, 0.208418, 0.279734, 0.398966, 0.597492, 0.9282", \
            "0.123627, 0.190443, 0.233825, 0.305479, 0.424701, 0.623156, 0.953789", \
            "0.159587, 0.22849, 0.27206, 0.343652, 0.463214, 0.66209, 0.991977", \
            "0.208787, 0.282909, 0.326271, 0.397763, 0.517339, 0.716686, 1.04827", \
            "0.272791, 0.357714, 0.40113, 0.472435, 0.591861, 0.790905, 1.12278", \
            "0.354248, 0.458129, 0.503431, 0.575049, 0.694651, 0.893821, 1.22529" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0183977, 0.105836, 0.168158, 0.271353, 0.444201, 0.732313, 1.21253", \
            "0.0209421, 0.106196, 0.168503, 0.271645, 0.444263, 0.732364, 1.21247", \
            "0.0235298, 0.106724, 0.168879, 0.271832, 0.444483, 0.732582, 1.21246", \
            "0.0286553, 0.107937, 0.169467, 0.272439, 0.444929, 0.732991, 1.21296", \
            "0.0371551, 0.110702, 0.170884, 0.273299, 0.445862, 0.733742, 1.21345", \
            "0.0499311, 0.118209, 0.175065, 0.27532, 0.447137, 0.734783, 1.21429", \
            "0.0683756, 0.135966, 0.186758, 0.2821, 0.451241, 0.737738, 1.21646" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.104307, 0.168476, 0.204223, 0.261599, 0.356757, 0.514936, 0.778336", \
            "0.131229, 0.195955, 0.231759, 0.289305, 0.384483, 0.542666, 0.806052", \
            "0.151882, 0.21834, 0.254605, 0.312214, 0.407554, 0.565971, 0.829339", \
            "0.183106, 0.252871, 0.289717, 0.347775, 0.44361, 0.602117, 0.866149", \
            "0.226416, 0.302366, 0.340103, 0.398798, 0.494881, 0.653808, 0.918458", \
            "0.284568, 0.371888, 0.411559, 0.471306, 0.567623, 0.726765, 0.991342", \
            "0.360714, 0.466726, 0.511066, 0.574438, 0.673075, 0.83324, 1.09804" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0248615, 0.0881379, 0.132533, 0.20763, 0.335179, 0.548971, 0.905707", \
            "0.0260756, 0.0889433, 0.133058, 0.207913, 0.335299, 0.54893, 0.905606", \
            "0.0278393, 0.0903163, 0.134163, 0.208665, 0.33581, 0.549384, 0.905907", \
            "0.0316821, 0.0932373, 0.136604, 0.210409, 0.337193, 0.550454, 0.906755", \
            "0.0391445, 0.0986908, 0.140459, 0.213198, 0.339143, 0.552124, 0.90801", \
            "0.0512125, 0.109691, 0.149123, 0.219042, 0.342159, 0.554028, 0.910147", \
            "0.0693966, 0.131316, 0.168006, 0.233845, 0.352819, 0.560123, 0.913308" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00880885, 0.0093353, 0.0093772, 0.0093971, 0.0094052, 0.009407, 0.009406", \
            "0.00827052, 0.0087421, 0.0088659, 0.008861, 0.0088947, 0.008914, 0.008925", \
            "0.00821927, 0.0086114, 0.0087313, 0.0088772, 0.0090855, 0.0091, 0.009115", \
            "0.00843799, 0.0087345, 0.0088332, 0.0089025, 0.0091237, 0.009397, 0.008598", \
            "0.00924877, 0.0094062, 0.0094974, 0.0095914, 0.0097094, 0.009854, 0.010284", \
            "0.0113057, 0.011262, 0.0113226, 0.0114033, 0.0115004, 0.011585, 0.011529", \
            "0.015959, 0.0155801, 0.0155916, 0.0156337, 0.0157011, 0.015795, 0.015811" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00851418, 0.0090645, 0.0091383, 0.0091848, 0.0092129, 0.009228, 0.009235", \
            "0.00818527, 0.0086489, 0.0087523, 0.0088326, 0.0088824, 0.008913, 0.008929", \
            "0.0082398, 0.008636, 0.00874, 0.0088415, 0.0089018, 0.008892, 0.008912", \
            "0.00856579, 0.0088492, 0.0089579, 0.009056, 0.0091648, 0.009133, 0.009606", \
            "0.009466, 0.0095879, 0.0096859, 0.0097887, 0.0098871, 0.010037, 0.009783", \
            "0.0116044, 0.0114811, 0.0115511, 0.0116412, 0.0117335, 0.011797, 0.011972", \
            "0.0163664, 0.0158479, 0.0158669, 0.015922, 0.0159968, 0.016082, 0.016216" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0098665, 0.0103867, 0.0104475, 0.0104893, 0.01052, 0.010545, 0.010565", \
            "0.009409, 0.0098732, 0.0100003, 0.0099569, 0.010005, 0.010043, 0.010075", \
            "0.0093678, 0.0097558, 0.0098415, 0.0100071, 0.0101812, 0.010322, 0.010348", \
            "0.0095856, 0.0098705, 0.0099683, 0.0100758, 0.0102034, 0.010471, 0.009948", \
            "0.010384, 0.0105264, 0.0106139, 0.0107011, 0.0108574, 0.010814, 0.011254", \
            "0.0124025, 0.0123409, 0.0123969, 0.012472, 0.0125551, 0.012574, 0.012385", \
            "0.0169061, 0.0165272, 0.0165303, 0.0165657, 0.0166269, 0.016709, 0.016897" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0095885, 0.0101408, 0.0102088, 0.0102479, 0.0102704, 0.010282, 0.010288", \
            "0.00924907, 0.0097406, 0.0098365, 0.0098891, 0.0099241, 0.009945, 0.009957", \
            "0.00920014, 0.0096479, 0.0097436, 0.0098315, 0.0098568, 0.009836, 0.009849", \
            "0.0093076, 0.0096667, 0.0097737, 0.0098618, 0.009947, 0.009867, 0.010378", \
            "0.0098946, 0.0101046, 0.0102097, 0.0103103, 0.0103965, 0.010522, 0.010197", \
            "0.0116999, 0.0116903, 0.0117725, 0.0118683, 0.0119568, 0.012037, 0.012271", \
            "0.0160475, 0.0157012, 0.0157399, 0.0158083, 0.0158887, 0.015973, 0.016088" \
          );
        }
      }
    }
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
      capacitance : 0.00859268;
      rise_capacitance : 0.00882878;
      rise_capacitance_range (0.00596592, 0.0111276);
      fall_capacitance : 0.00835659;
      fall_capacitance_range (0.00577621, 0.0110431);
      internal_power () {
        when : "!B&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00132565, -0.0012813, -0.00125305, -0.00121448, -0.00116698, -0.00111333, -0.00105531" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00272239, 0.00272261, 0.00272567, 0.00272915, 0.00273236, 0.00273488, 0.00273749" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00132565, -0.0012813, -0.00125305, -0.00121448, -0.00116698, -0.00111333, -0.00105531" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00272239, 0.00272261, 0.00272567, 0.00272915, 0.00273236, 0.00273488, 0.00273749" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00947736;
      rise_capacitance : 0.00962405;
      rise_capacitance_range (0.00715132, 0.0115856);
      fall_capacitance : 0.00933068;
      fall_capacitance_range (0.00691779, 0.0115962);
      internal_power () {
        when : "!A&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000824173, -0.000796392, -0.000777383, -0.0007512, -0.000719235, -0.000683198, -0.00064405" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00207449, 0.00201794, 0.00200937, 0.00200236, 0.00199649, 0.00199133, 0.00198745" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000824173, -0.000796392, -0.000777383, -0.0007512, -0.000719235, -0.000683198, -0.00064405" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00207449, 0.00201794, 0.00200937, 0.00200236, 0.00199649, 0.00199133, 0.00198745" \
          );
        }
      }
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
            "0.142939, 0.215492, 0.259722, 0.331404, 0.450653, 0.649016, 0.979409", \
            "0.178231, 0.251247, 0.295511, 0.367221, 0.486593, 0.685027, 1.01551", \
            "0.207052, 0.281381, 0.325883, 0.398054, 0.517278, 0.715697, 1.04628", \
            "0.252058, 0.32927, 0.37434, 0.446815, 0.566748, 0.765582, 1.0963", \
            "0.316972, 0.400304, 0.445913, 0.518585, 0.638853, 0.838568, 1.1698", \
            "0.405654, 0.500919, 0.548074, 0.621062, 0.74112, 0.940545, 1.27286", \
            "0.522887, 0.638656, 0.690736, 0.766146, 0.886421, 1.08534, 1.41692" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0483854, 0.130077, 0.190277, 0.291899, 0.463978, 0.751891, 1.23208", \
            "0.0502814, 0.13089, 0.190857, 0.292224, 0.464011, 0.751843, 1.23196", \
            "0.0537075, 0.132463, 0.191936, 0.292857, 0.464473, 0.752114, 1.23209", \
            "0.0605667, 0.135539, 0.194204, 0.294343, 0.465678, 0.752759, 1.23239", \
            "0.0727898, 0.142286, 0.198402, 0.297002, 0.467364, 0.754307, 1.23387", \
            "0.0923331, 0.156137, 0.208139, 0.302416, 0.469762, 0.75602, 1.23586", \
            "0.120604, 0.183763, 0.230239, 0.316906, 0.477325, 0.759117, 1.23714" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.177801, 0.250826, 0.289952, 0.349928, 0.446385, 0.604822, 0.868048", \
            "0.207536, 0.280689, 0.319844, 0.38008, 0.476658, 0.635186, 0.898434", \
            "0.236003, 0.310796, 0.350499, 0.410813, 0.507566, 0.666511, 0.929805", \
            "0.281364, 0.360153, 0.400837, 0.46206, 0.559792, 0.718829, 0.982848", \
            "0.346684, 0.432463, 0.474655, 0.537404, 0.636255, 0.796557, 1.0618", \
            "0.435344, 0.53231, 0.577161, 0.641712, 0.74148, 0.902549, 1.1686", \
            "0.552084, 0.667056, 0.717368, 0.786293, 0.88835, 1.04962, 1.3152" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0544861, 0.115679, 0.158249, 0.230423, 0.354642, 0.565866, 0.921457", \
            "0.0556294, 0.116448, 0.158819, 0.230728, 0.354825, 0.565918, 0.921396", \
            "0.0589082, 0.118278, 0.160228, 0.231759, 0.355515, 0.566298, 0.921522", \
            "0.0659386, 0.123211, 0.164275, 0.235069, 0.357869, 0.567959, 0.922489", \
            "0.0776543, 0.132198, 0.171724, 0.240925, 0.362571, 0.571208, 0.925012", \
            "0.0965037, 0.148011, 0.184695, 0.250427, 0.368624, 0.575519, 0.929067", \
            "0.124419, 0.175594, 0.209141, 0.269592, 0.380973, 0.582387, 0.932306" \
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
            "0.142546, 0.214914, 0.259024, 0.330571, 0.449697, 0.64798, 0.978361", \
            "0.173277, 0.246214, 0.290474, 0.362043, 0.481319, 0.679686, 1.01011", \
            "0.198628, 0.272883, 0.317372, 0.389392, 0.508648, 0.706988, 1.03744", \
            "0.239987, 0.316823, 0.361933, 0.434328, 0.554148, 0.752882, 1.08348", \
            "0.302352, 0.3843, 0.43006, 0.502845, 0.623071, 0.822564, 1.1537", \
            "0.389962, 0.482037, 0.529342, 0.602708, 0.722975, 0.92249, 1.25454", \
            "0.507345, 0.617963, 0.66955, 0.7454, 0.866436, 1.06583, 1.39745" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0483062, 0.130029, 0.190247, 0.291862, 0.46392, 0.751816, 1.232", \
            "0.0499945, 0.13084, 0.190649, 0.292137, 0.464053, 0.751854, 1.23198", \
            "0.0526568, 0.132199, 0.191742, 0.292829, 0.464576, 0.75213, 1.23202", \
            "0.0577891, 0.135048, 0.193844, 0.294229, 0.465378, 0.752943, 1.23264", \
            "0.0673262, 0.14058, 0.197644, 0.296533, 0.466973, 0.754232, 1.23369", \
            "0.0845672, 0.152349, 0.206049, 0.30163, 0.469325, 0.755478, 1.23507", \
            "0.110975, 0.176543, 0.225278, 0.31469, 0.476836, 0.75888, 1.23716" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.180037, 0.252894, 0.291933, 0.35182, 0.448212, 0.606632, 0.869875", \
            "0.205889, 0.278993, 0.318108, 0.378272, 0.474774, 0.633271, 0.896541", \
            "0.228696, 0.303442, 0.343085, 0.403365, 0.500098, 0.658928, 0.922215", \
            "0.265681, 0.344216, 0.384903, 0.446287, 0.543818, 0.702902, 0.966788", \
            "0.32176, 0.40608, 0.448333, 0.511192, 0.610101, 0.770292, 1.03535", \
            "0.401247, 0.494801, 0.539565, 0.60445, 0.704596, 0.865824, 1.13162", \
            "0.506739, 0.616613, 0.666245, 0.735458, 0.838537, 1.00079, 1.26663" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0544528, 0.115673, 0.158253, 0.230426, 0.35461, 0.565813, 0.921382", \
            "0.0555243, 0.116363, 0.158837, 0.230785, 0.354788, 0.565901, 0.921332", \
            "0.058326, 0.118088, 0.160101, 0.231866, 0.355411, 0.566143, 0.921511", \
            "0.0635341, 0.122403, 0.163976, 0.234737, 0.35776, 0.567512, 0.92256", \
            "0.0717816, 0.129911, 0.170357, 0.240274, 0.362174, 0.571286, 0.925031", \
            "0.08729, 0.142964, 0.181466, 0.248885, 0.368114, 0.57524, 0.928614", \
            "0.112596, 0.166937, 0.202871, 0.26628, 0.38013, 0.582396, 0.932268" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0174991, 0.0180069, 0.0180841, 0.0181093, 0.0180996, 0.018069, 0.018013", \
            "0.0166778, 0.0170966, 0.0172142, 0.0173082, 0.0173357, 0.01734, 0.017319", \
            "0.0163995, 0.0167567, 0.0168679, 0.0169309, 0.0170565, 0.017093, 0.017105", \
            "0.016348, 0.0166202, 0.0167118, 0.0168145, 0.0168905, 0.017033, 0.01728", \
            "0.0168665, 0.0170229, 0.0170948, 0.0171753, 0.0172705, 0.017381, 0.017355", \
            "0.0185846, 0.01859, 0.0186135, 0.0186381, 0.0186957, 0.018772, 0.018911", \
            "0.022315, 0.0222775, 0.0223406, 0.0223991, 0.022444, 0.022485, 0.022514" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017795, 0.0183063, 0.0183808, 0.0184139, 0.0184077, 0.01836, 0.018282", \
            "0.0169364, 0.0173841, 0.0174891, 0.0175629, 0.0176002, 0.017592, 0.017531", \
            "0.0167483, 0.01714, 0.0172553, 0.0173546, 0.0174511, 0.017481, 0.017446", \
            "0.0168331, 0.0171358, 0.0172545, 0.0173685, 0.0174863, 0.017577, 0.017549", \
            "0.0175103, 0.0176737, 0.0177778, 0.0178956, 0.0180113, 0.018154, 0.018298", \
            "0.0193931, 0.0193393, 0.0194013, 0.0194939, 0.0196087, 0.019727, 0.01991", \
            "0.0235135, 0.0232866, 0.0233254, 0.0233992, 0.023482, 0.023578, 0.023704" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172529, 0.0177167, 0.0177597, 0.0177466, 0.0177008, 0.017643, 0.017575", \
            "0.0164841, 0.0168939, 0.0169735, 0.0170265, 0.0170182, 0.016988, 0.01694", \
            "0.0162206, 0.0165798, 0.0166847, 0.0167197, 0.0167886, 0.016784, 0.016763", \
            "0.0161304, 0.0164205, 0.016513, 0.0166089, 0.0166614, 0.016684, 0.01699", \
            "0.0165145, 0.0166981, 0.0167714, 0.0168465, 0.0169436, 0.017028, 0.016859", \
            "0.017976, 0.0180393, 0.0180696, 0.0180985, 0.0181551, 0.018223, 0.01838", \
            "0.0212305, 0.021305, 0.0213937, 0.021479, 0.02154, 0.021575, 0.021575" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180242, 0.0184945, 0.0185389, 0.0185377, 0.0185019, 0.018436, 0.018353", \
            "0.0172973, 0.0177286, 0.0178107, 0.0178409, 0.0178429, 0.01781, 0.017739", \
            "0.0170913, 0.0174909, 0.0175885, 0.017662, 0.0176942, 0.017681, 0.017629", \
            "0.0170519, 0.0173921, 0.0175018, 0.017601, 0.0176908, 0.017715, 0.017673", \
            "0.0174764, 0.0177056, 0.0178144, 0.0179252, 0.0180276, 0.018121, 0.018218", \
            "0.0190388, 0.0190841, 0.0191594, 0.0192544, 0.0193595, 0.01947, 0.019542", \
            "0.0226732, 0.0226332, 0.0227158, 0.0228253, 0.022932, 0.023016, 0.023082" \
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
