/* Ixthal cells at corner ss: mos_ss, 1.08 V, 125 C.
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
      capacitance : 0.00768164;
      rise_capacitance : 0.00790064;
      rise_capacitance_range (0.00563466, 0.0105153);
      fall_capacitance : 0.00746263;
      fall_capacitance_range (0.00548489, 0.0105301);
      internal_power () {
        when : "!B&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000981308, -0.000930318, -0.000898359, -0.000855083, -0.000801922, -0.000741221, -0.000674517" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00209209, 0.00208423, 0.00208629, 0.00208914, 0.00209242, 0.00209618, 0.00210198" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000981308, -0.000930318, -0.000898359, -0.000855083, -0.000801922, -0.000741221, -0.000674517" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00209209, 0.00208423, 0.00208629, 0.00208914, 0.00209242, 0.00209618, 0.00210198" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00859464;
      rise_capacitance : 0.00873105;
      rise_capacitance_range (0.00669301, 0.0109967);
      fall_capacitance : 0.00845823;
      fall_capacitance_range (0.00651085, 0.0111485);
      internal_power () {
        when : "!A&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000626244, -0.000590457, -0.000568371, -0.000538696, -0.000502546, -0.00046096, -0.00041432" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163052, 0.00157073, 0.00156228, 0.00155613, 0.00155194, 0.00154974, 0.00155101" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000626244, -0.000590457, -0.000568371, -0.000538696, -0.000502546, -0.00046096, -0.00041432" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163052, 0.00157073, 0.00156228, 0.00155613, 0.00155194, 0.00154974, 0.00155101" \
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
            "0.226084, 0.339656, 0.408786, 0.520903, 0.707461, 1.01778, 1.5348", \
            "0.263887, 0.377475, 0.446524, 0.558856, 0.745531, 1.05599, 1.57305", \
            "0.29934, 0.413837, 0.483103, 0.595418, 0.781962, 1.09283, 1.60997", \
            "0.35903, 0.476362, 0.546268, 0.65916, 0.846046, 1.15694, 1.67395", \
            "0.450833, 0.574667, 0.645293, 0.758715, 0.946505, 1.25762, 1.77538", \
            "0.581183, 0.719104, 0.791122, 0.904935, 1.09293, 1.40505, 1.92345", \
            "0.756425, 0.921939, 0.998365, 1.11362, 1.30133, 1.61304, 2.1321" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0745122, 0.200582, 0.293443, 0.450293, 0.71591, 1.16031, 1.90145", \
            "0.075379, 0.200908, 0.293556, 0.450337, 0.715822, 1.16013, 1.90123", \
            "0.0780631, 0.201887, 0.294225, 0.450631, 0.716049, 1.16017, 1.90117", \
            "0.0851191, 0.205135, 0.296486, 0.452092, 0.716802, 1.16071, 1.90154", \
            "0.0995769, 0.211856, 0.301126, 0.455212, 0.718917, 1.16216, 1.90247", \
            "0.125422, 0.226698, 0.310871, 0.460782, 0.722185, 1.16494, 1.90474", \
            "0.1661, 0.258584, 0.333845, 0.47429, 0.728651, 1.16823, 1.9079" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.276778, 0.39435, 0.458175, 0.55692, 0.716996, 0.981154, 1.4207", \
            "0.306433, 0.423955, 0.487919, 0.586645, 0.746863, 1.01107, 1.45054", \
            "0.339515, 0.457683, 0.521671, 0.620774, 0.781116, 1.0454, 1.48491", \
            "0.398994, 0.520399, 0.585293, 0.685022, 0.84563, 1.11051, 1.55018", \
            "0.491368, 0.620849, 0.687522, 0.788848, 0.951085, 1.21675, 1.65657", \
            "0.621427, 0.765638, 0.83516, 0.93865, 1.10255, 1.36996, 1.81209", \
            "0.793026, 0.962511, 1.03781, 1.14509, 1.31051, 1.57825, 2.02145" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0853911, 0.186004, 0.256725, 0.376938, 0.583706, 0.934595, 1.52407", \
            "0.0858693, 0.186302, 0.256934, 0.376991, 0.583621, 0.93447, 1.52388", \
            "0.0877513, 0.187091, 0.257405, 0.377282, 0.583919, 0.934567, 1.52377", \
            "0.0945618, 0.190895, 0.260277, 0.379105, 0.584755, 0.934947, 1.52408", \
            "0.109036, 0.20058, 0.26811, 0.385301, 0.589256, 0.93773, 1.52554", \
            "0.134088, 0.218905, 0.282642, 0.396028, 0.597152, 0.943705, 1.53027", \
            "0.174433, 0.252933, 0.310318, 0.415796, 0.609317, 0.951216, 1.53608" \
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
            "0.226705, 0.339954, 0.408894, 0.520794, 0.707169, 1.01741, 1.53446", \
            "0.262298, 0.37572, 0.444656, 0.556825, 0.743309, 1.05365, 1.5707", \
            "0.294441, 0.408786, 0.477982, 0.590154, 0.776515, 1.08723, 1.60436", \
            "0.349852, 0.466903, 0.536749, 0.649507, 0.836222, 1.14696, 1.66393", \
            "0.438731, 0.561406, 0.632106, 0.745517, 0.933208, 1.24406, 1.76177", \
            "0.570423, 0.704555, 0.776785, 0.890871, 1.07895, 1.3909, 1.90892", \
            "0.753099, 0.910443, 0.9866, 1.10248, 1.29073, 1.60263, 2.12159" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.074378, 0.200516, 0.293382, 0.450216, 0.715811, 1.16019, 1.90133", \
            "0.0751901, 0.20088, 0.293525, 0.450263, 0.715768, 1.16007, 1.90118", \
            "0.0774517, 0.201827, 0.294192, 0.450564, 0.715955, 1.16019, 1.90114", \
            "0.0828536, 0.204621, 0.296115, 0.451798, 0.716669, 1.16054, 1.90152", \
            "0.0935815, 0.210462, 0.300299, 0.454691, 0.718605, 1.16176, 1.90233", \
            "0.114093, 0.222647, 0.308844, 0.459818, 0.721684, 1.16429, 1.90436", \
            "0.150312, 0.249283, 0.328368, 0.471934, 0.727725, 1.16735, 1.90677" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.280423, 0.397695, 0.461365, 0.559963, 0.719946, 0.984081, 1.42364", \
            "0.309984, 0.427394, 0.491249, 0.589874, 0.749991, 1.01418, 1.45369", \
            "0.338513, 0.45656, 0.520456, 0.619406, 0.779664, 1.04393, 1.48348", \
            "0.389094, 0.510334, 0.575133, 0.674738, 0.835215, 1.09998, 1.53967", \
            "0.469777, 0.598389, 0.665065, 0.766359, 0.928499, 1.19403, 1.63382", \
            "0.588628, 0.72938, 0.799001, 0.902785, 1.06685, 1.33414, 1.77607", \
            "0.750657, 0.912811, 0.987791, 1.09573, 1.26206, 1.53024, 1.97333" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0853051, 0.185975, 0.256703, 0.376886, 0.583606, 0.93445, 1.52389", \
            "0.0857912, 0.18631, 0.256979, 0.377011, 0.583595, 0.934325, 1.52375", \
            "0.0874331, 0.187, 0.257296, 0.377207, 0.583883, 0.934544, 1.52379", \
            "0.0930605, 0.190422, 0.259923, 0.379098, 0.584875, 0.934986, 1.52405", \
            "0.103654, 0.198868, 0.267213, 0.38474, 0.588953, 0.937247, 1.52518", \
            "0.122279, 0.214058, 0.279963, 0.394663, 0.596487, 0.943153, 1.52933", \
            "0.156922, 0.242743, 0.303988, 0.412645, 0.608227, 0.950565, 1.53533" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0139614, 0.0143545, 0.014402, 0.0144016, 0.0143564, 0.014255, 0.014078", \
            "0.013456, 0.0138109, 0.0138856, 0.0139242, 0.0139223, 0.013868, 0.013726", \
            "0.0132019, 0.0135205, 0.0136032, 0.0136687, 0.0137169, 0.013699, 0.013602", \
            "0.0130063, 0.0132772, 0.0133583, 0.0134343, 0.0134839, 0.013552, 0.013571", \
            "0.0130495, 0.0132644, 0.0133343, 0.0134038, 0.0134958, 0.013556, 0.013561", \
            "0.0136053, 0.0137458, 0.0137985, 0.0138543, 0.0139329, 0.014026, 0.014082", \
            "0.0151427, 0.015202, 0.0152426, 0.0152768, 0.0153296, 0.015399, 0.015466" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142135, 0.0146235, 0.014681, 0.0147018, 0.0146836, 0.014631, 0.014565", \
            "0.0136249, 0.0140124, 0.0140874, 0.0141381, 0.0141482, 0.014113, 0.014044", \
            "0.0134122, 0.0137691, 0.0138578, 0.0139288, 0.013967, 0.013959, 0.013899", \
            "0.0132857, 0.0135964, 0.0136951, 0.0137882, 0.0138595, 0.013887, 0.013873", \
            "0.0134047, 0.0136436, 0.0137426, 0.0138492, 0.0139491, 0.014035, 0.014082", \
            "0.0140168, 0.0141477, 0.0142334, 0.014338, 0.0144464, 0.014549, 0.014651", \
            "0.0156129, 0.015594, 0.0156514, 0.0157352, 0.0158324, 0.015934, 0.016036" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138196, 0.01418, 0.0142014, 0.01417, 0.0140954, 0.013975, 0.013793", \
            "0.0133299, 0.0136674, 0.0137194, 0.0137375, 0.0137019, 0.013618, 0.01346", \
            "0.013103, 0.0134141, 0.0134838, 0.0135194, 0.0135327, 0.013474, 0.013356", \
            "0.012917, 0.0131918, 0.0132646, 0.013322, 0.0133344, 0.013352, 0.013319", \
            "0.0129064, 0.0131329, 0.0132007, 0.0132618, 0.0133261, 0.013363, 0.013363", \
            "0.0133075, 0.0134672, 0.0135219, 0.0135768, 0.0136403, 0.013709, 0.013761", \
            "0.0145615, 0.014663, 0.0147079, 0.0147463, 0.0147919, 0.014844, 0.014909" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143917, 0.0147678, 0.0147999, 0.0147922, 0.0147514, 0.014688, 0.014619", \
            "0.0139067, 0.0142768, 0.014328, 0.014352, 0.0143338, 0.01428, 0.014206", \
            "0.0137315, 0.0140819, 0.0141505, 0.0141893, 0.0142016, 0.014159, 0.014093", \
            "0.0135963, 0.0139194, 0.0140045, 0.0140712, 0.0141111, 0.014111, 0.014061", \
            "0.0136121, 0.0138824, 0.013977, 0.0140656, 0.0141377, 0.014191, 0.014196", \
            "0.0140033, 0.0141826, 0.014272, 0.0143699, 0.0144613, 0.014534, 0.014586", \
            "0.0152986, 0.015354, 0.015421, 0.0155062, 0.0155973, 0.015681, 0.015752" \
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
