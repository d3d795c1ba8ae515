/* Ixthal cells at corner ff: mos_ff, 1.32 V, -40 C.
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
    cell_leakage_power : 114.961;
    leakage_power () {
      value : 75.5548;
      when : "!A&Y";
    }
    leakage_power () {
      value : 154.367;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00447256;
      rise_capacitance : 0.00451436;
      rise_capacitance_range (0.00360105, 0.00567912);
      fall_capacitance : 0.00443077;
      fall_capacitance_range (0.00355067, 0.00566946);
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
            "0.0181121, 0.0600207, 0.0874065, 0.132543, 0.208029, 0.333772, 0.543318", \
            "0.0320059, 0.0953907, 0.126418, 0.173555, 0.249766, 0.375746, 0.585378", \
            "0.0391036, 0.120342, 0.157364, 0.210093, 0.289751, 0.41696, 0.626833", \
            "0.0479758, 0.156145, 0.204075, 0.269002, 0.360864, 0.496775, 0.709683", \
            "0.0579528, 0.203417, 0.268216, 0.35438, 0.47099, 0.632149, 0.865793", \
            "0.0670082, 0.262636, 0.350592, 0.467939, 0.625126, 0.834742, 1.12004", \
            "0.0708675, 0.332949, 0.452012, 0.611568, 0.826171, 1.11139, 1.48977" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0124993, 0.0671158, 0.106886, 0.172912, 0.283554, 0.467966, 0.775332", \
            "0.0270555, 0.082073, 0.117861, 0.179472, 0.286233, 0.468706, 0.775467", \
            "0.0369884, 0.100519, 0.135998, 0.194841, 0.297072, 0.473748, 0.777063", \
            "0.0533075, 0.133439, 0.172517, 0.232097, 0.330086, 0.498029, 0.789896", \
            "0.0799689, 0.186533, 0.23513, 0.303283, 0.404926, 0.567756, 0.843923", \
            "0.124604, 0.268719, 0.333093, 0.420359, 0.541496, 0.717094, 0.990775", \
            "0.202898, 0.398023, 0.485362, 0.602123, 0.760532, 0.976761, 1.2821" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175858, 0.0538186, 0.0767565, 0.114532, 0.177711, 0.28296, 0.458351", \
            "0.0325367, 0.0902532, 0.117916, 0.158813, 0.223614, 0.329355, 0.504823", \
            "0.0411972, 0.115692, 0.149262, 0.196514, 0.266319, 0.374718, 0.551096", \
            "0.0530604, 0.153106, 0.196932, 0.256045, 0.338717, 0.458494, 0.64142", \
            "0.0691081, 0.205222, 0.264763, 0.343695, 0.450052, 0.595924, 0.804387", \
            "0.0903038, 0.275678, 0.357464, 0.465669, 0.609918, 0.801449, 1.06067", \
            "0.118448, 0.369529, 0.481804, 0.630822, 0.829371, 1.09151, 1.43788" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106415, 0.0537544, 0.0850849, 0.137407, 0.225235, 0.371664, 0.615745", \
            "0.0238944, 0.0703431, 0.0990396, 0.147129, 0.230353, 0.373568, 0.616161", \
            "0.0335966, 0.0879475, 0.117312, 0.165036, 0.244584, 0.382216, 0.619897", \
            "0.0495022, 0.118449, 0.15178, 0.201873, 0.281302, 0.413424, 0.640275", \
            "0.0759393, 0.168277, 0.209951, 0.268246, 0.354493, 0.488309, 0.707284", \
            "0.120394, 0.247718, 0.302874, 0.377482, 0.481133, 0.630766, 0.857378", \
            "0.198041, 0.375306, 0.451152, 0.551357, 0.686649, 0.871771, 1.1327" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00281701, 0.00343502, 0.0035092, 0.00355644, 0.0035851, 0.003602, 0.003612", \
            "0.00311311, 0.00313612, 0.0032378, 0.00335144, 0.0034424, 0.003513, 0.003563", \
            "0.00378715, 0.00330582, 0.003298, 0.00333944, 0.0034309, 0.003506, 0.00356", \
            "0.00536717, 0.00409112, 0.0038576, 0.00369134, 0.0036071, 0.003607, 0.00366", \
            "0.00881977, 0.00636522, 0.0057239, 0.00512754, 0.0046244, 0.004256, 0.004043", \
            "0.0160649, 0.0119939, 0.0106735, 0.00929914, 0.0079554, 0.006758, 0.00579", \
            "0.0309446, 0.0248543, 0.0225193, 0.0198648, 0.0170164, 0.014174, 0.011541" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00271484, 0.00335882, 0.0034226, 0.00346334, 0.0034883, 0.003504, 0.003513", \
            "0.002814, 0.00302192, 0.0031508, 0.00328284, 0.003373, 0.003439, 0.003485", \
            "0.00341661, 0.00309792, 0.003143, 0.00322774, 0.0033484, 0.003436, 0.003492", \
            "0.00490277, 0.00370612, 0.0035453, 0.00345604, 0.0034398, 0.003493, 0.003592", \
            "0.00824252, 0.00567392, 0.0050972, 0.00460424, 0.0042227, 0.003969, 0.003853", \
            "0.0153402, 0.0108492, 0.0095015, 0.00819104, 0.0069984, 0.006003, 0.00524", \
            "0.0300001, 0.0231237, 0.0205689, 0.0177726, 0.0149484, 0.012321, 0.010031" \
          );
        }
      }
    }
  }
  cell (TH12) {
    area : 14.5152;
    cell_footprint : "TH12";
    cell_leakage_power : 288.907;
    leakage_power () {
      value : 305.476;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 222.995;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 297.705;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 329.453;
      when : "A&B&Z";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00540988;
      rise_capacitance : 0.00558665;
      rise_capacitance_range (0.00403446, 0.00603981);
      fall_capacitance : 0.00523312;
      fall_capacitance_range (0.00360958, 0.00601539);
      internal_power () {
        when : "B&Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00160109, 0.00160104, 0.00160117, 0.00160142, 0.00160179, 0.00160231, 0.00160379" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0015972, -0.00160036, -0.00160053, -0.0016004, -0.0016, -0.00159952, -0.00159813" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00160109, 0.00160104, 0.00160117, 0.00160142, 0.00160179, 0.00160231, 0.00160379" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0015972, -0.00160036, -0.00160053, -0.0016004, -0.0016, -0.00159952, -0.00159813" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00556146;
      rise_capacitance : 0.00557008;
      rise_capacitance_range (0.00401556, 0.00611686);
      fall_capacitance : 0.00555284;
      fall_capacitance_range (0.00410765, 0.00616186);
      internal_power () {
        when : "A&Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000261462, 0.000138783, 0.000117691, 0.000100564, 8.69464e-05, 7.61092e-05, 6.86374e-05" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000163603, -0.000116791, -0.000101026, -8.62132e-05, -7.25736e-05, -6.00072e-05, -4.69649e-05" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000261462, 0.000138783, 0.000117691, 0.000100564, 8.69464e-05, 7.61092e-05, 6.86374e-05" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000163603, -0.000116791, -0.000101026, -8.62132e-05, -7.25736e-05, -6.00072e-05, -4.69649e-05" \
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
            "0.0415464, 0.0832597, 0.110679, 0.15583, 0.231318, 0.357064, 0.566607", \
            "0.0663975, 0.109249, 0.136744, 0.182098, 0.257542, 0.383284, 0.592797", \
            "0.0813657, 0.125504, 0.153073, 0.198549, 0.274308, 0.400203, 0.609637", \
            "0.101981, 0.148992, 0.17653, 0.221965, 0.297699, 0.42359, 0.633236", \
            "0.128338, 0.181357, 0.209059, 0.254489, 0.330227, 0.456536, 0.666469", \
            "0.159686, 0.223314, 0.252444, 0.298487, 0.374944, 0.501657, 0.712063", \
            "0.19323, 0.272666, 0.306302, 0.354851, 0.43345, 0.562643, 0.77562" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123499, 0.0677215, 0.107583, 0.173629, 0.284264, 0.468674, 0.776038", \
            "0.015634, 0.0686104, 0.10798, 0.174133, 0.284493, 0.468788, 0.776013", \
            "0.0183351, 0.0691391, 0.108533, 0.17452, 0.285123, 0.46902, 0.776303", \
            "0.0227672, 0.0710182, 0.109458, 0.174636, 0.285241, 0.469945, 0.776988", \
            "0.0296936, 0.0756567, 0.112029, 0.176077, 0.285899, 0.469974, 0.777006", \
            "0.0403083, 0.0865063, 0.120069, 0.181676, 0.289904, 0.472672, 0.77852", \
            "0.0565309, 0.10826, 0.138459, 0.195541, 0.301033, 0.482762, 0.786963" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0644584, 0.10712, 0.130974, 0.16922, 0.232629, 0.338004, 0.51346", \
            "0.0897712, 0.13387, 0.158032, 0.196394, 0.259851, 0.365216, 0.540664", \
            "0.106549, 0.152072, 0.176535, 0.215389, 0.279113, 0.384567, 0.559983", \
            "0.130566, 0.1787, 0.203459, 0.242453, 0.306537, 0.412935, 0.588432", \
            "0.164299, 0.217469, 0.242791, 0.281976, 0.346051, 0.45258, 0.629594", \
            "0.211015, 0.273123, 0.300351, 0.340822, 0.405713, 0.512362, 0.689106", \
            "0.275632, 0.351336, 0.383054, 0.4272, 0.495114, 0.604804, 0.78447" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016547, 0.0597488, 0.0901347, 0.141488, 0.228732, 0.374967, 0.618991", \
            "0.0189561, 0.0613996, 0.091476, 0.142527, 0.229251, 0.375141, 0.619101", \
            "0.0214954, 0.0630543, 0.0929426, 0.143289, 0.230172, 0.375831, 0.619473", \
            "0.0254992, 0.0656025, 0.0946903, 0.144975, 0.231592, 0.377371, 0.621064", \
            "0.0322283, 0.070642, 0.0981901, 0.147274, 0.232696, 0.378749, 0.623042", \
            "0.0425735, 0.0816816, 0.107441, 0.1539, 0.237381, 0.381171, 0.624469", \
            "0.0589232, 0.102483, 0.126728, 0.170384, 0.2514, 0.393286, 0.632864" \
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
            "0.0449792, 0.0869741, 0.114468, 0.15969, 0.235234, 0.361029, 0.570614", \
            "0.0724173, 0.115362, 0.142998, 0.188332, 0.263911, 0.389697, 0.599281", \
            "0.089586, 0.133686, 0.161377, 0.206956, 0.28291, 0.408305, 0.61791", \
            "0.113698, 0.16033, 0.187936, 0.233357, 0.309165, 0.435895, 0.644123", \
            "0.145932, 0.197648, 0.225345, 0.270741, 0.346687, 0.473004, 0.684649", \
            "0.187936, 0.248769, 0.277301, 0.323072, 0.399208, 0.525958, 0.736971", \
            "0.242054, 0.316908, 0.34864, 0.395934, 0.473464, 0.601817, 0.814198" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0127561, 0.0679548, 0.107768, 0.173787, 0.284399, 0.468789, 0.776136", \
            "0.0154651, 0.0685998, 0.108375, 0.174065, 0.284699, 0.468868, 0.776122", \
            "0.0181577, 0.0692194, 0.108752, 0.174373, 0.284959, 0.469346, 0.776431", \
            "0.0224132, 0.0709486, 0.10953, 0.175078, 0.285593, 0.469994, 0.77689", \
            "0.0289324, 0.0747042, 0.111722, 0.175966, 0.286361, 0.470748, 0.777932", \
            "0.0383889, 0.0833605, 0.117444, 0.179925, 0.288742, 0.472438, 0.779201", \
            "0.0527578, 0.101085, 0.13169, 0.190293, 0.296925, 0.479394, 0.784366" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0684698, 0.111138, 0.134971, 0.173201, 0.236597, 0.341967, 0.517426", \
            "0.088899, 0.132984, 0.157108, 0.195446, 0.258856, 0.364193, 0.539622", \
            "0.102555, 0.148206, 0.172665, 0.211435, 0.275109, 0.3807, 0.556099", \
            "0.122555, 0.171017, 0.195915, 0.235, 0.298988, 0.405125, 0.58082", \
            "0.151037, 0.20479, 0.230646, 0.270199, 0.334464, 0.44053, 0.616592", \
            "0.189224, 0.251841, 0.279996, 0.321468, 0.387056, 0.493865, 0.670539", \
            "0.237062, 0.312776, 0.345429, 0.391189, 0.460831, 0.571971, 0.752198" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0164541, 0.059742, 0.0901186, 0.141479, 0.228721, 0.374956, 0.618989", \
            "0.0183885, 0.0611127, 0.0911452, 0.14236, 0.229154, 0.375068, 0.619063", \
            "0.0200881, 0.062601, 0.0924579, 0.143276, 0.230039, 0.375749, 0.619422", \
            "0.0237379, 0.0654741, 0.0945152, 0.144767, 0.231293, 0.37648, 0.620506", \
            "0.0295235, 0.0706168, 0.0986072, 0.147246, 0.232892, 0.37798, 0.62213", \
            "0.0385811, 0.0811982, 0.108016, 0.15506, 0.23845, 0.381252, 0.623451", \
            "0.0525216, 0.099808, 0.126344, 0.17209, 0.253852, 0.395724, 0.634825" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106903, 0.0113487, 0.0114156, 0.0114519, 0.0114714, 0.01148, 0.011485", \
            "0.0103118, 0.0108544, 0.0109236, 0.0111761, 0.0112304, 0.011267, 0.011292", \
            "0.0106659, 0.0110172, 0.0111557, 0.0111802, 0.0110504, 0.010954, 0.010981", \
            "0.0118515, 0.0119901, 0.0121268, 0.0121489, 0.0120964, 0.011978, 0.011032", \
            "0.0148189, 0.0146408, 0.0146938, 0.0147902, 0.0149834, 0.014563, 0.014564", \
            "0.0214219, 0.02072, 0.0207031, 0.0207348, 0.0207754, 0.020986, 0.020685", \
            "0.0353313, 0.0337497, 0.0335903, 0.033497, 0.0334734, 0.033525, 0.033316" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103671, 0.0109987, 0.0110997, 0.0111675, 0.0112114, 0.011236, 0.01125", \
            "0.0103298, 0.0107913, 0.0109418, 0.0109858, 0.0110594, 0.011108, 0.011136", \
            "0.0108569, 0.0111578, 0.0112917, 0.0114684, 0.0116344, 0.011864, 0.011908", \
            "0.0122264, 0.0122793, 0.0123969, 0.0125027, 0.0127114, 0.013109, 0.012124", \
            "0.0153363, 0.0150301, 0.0151084, 0.0152145, 0.0153544, 0.015461, 0.016225", \
            "0.0221051, 0.021197, 0.0211966, 0.0212458, 0.0213434, 0.021401, 0.021053", \
            "0.0362505, 0.03437, 0.0342241, 0.0341604, 0.0341604, 0.034221, 0.034452" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.012042, 0.0126751, 0.0127605, 0.0128182, 0.0128604, 0.012891, 0.012917", \
            "0.0117279, 0.0122044, 0.0122446, 0.0126502, 0.0127344, 0.01279, 0.012822", \
            "0.0120855, 0.0123944, 0.0124829, 0.0125054, 0.0127684, 0.012443, 0.012504", \
            "0.0132762, 0.0133853, 0.0134849, 0.0136243, 0.0134774, 0.013849, 0.012641", \
            "0.01622, 0.0160051, 0.016084, 0.0161942, 0.0164024, 0.016175, 0.016723", \
            "0.022734, 0.0220233, 0.0219954, 0.022019, 0.0220544, 0.022045, 0.022688", \
            "0.0363485, 0.0348419, 0.0346655, 0.0345582, 0.0345134, 0.034459, 0.034681" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0117819, 0.0124243, 0.0125168, 0.0125747, 0.0126094, 0.012629, 0.01264", \
            "0.0114842, 0.0120171, 0.0121501, 0.0121858, 0.0122454, 0.01228, 0.012297", \
            "0.0117376, 0.0121284, 0.0122702, 0.0124198, 0.0126574, 0.012854, 0.012883", \
            "0.0127272, 0.0129195, 0.0130463, 0.0131731, 0.0133614, 0.013855, 0.012744", \
            "0.015528, 0.0153956, 0.0154979, 0.0156043, 0.0156864, 0.016002, 0.016902", \
            "0.0219485, 0.0212964, 0.0213247, 0.0213959, 0.0214914, 0.021648, 0.021621", \
            "0.0355093, 0.0340301, 0.0339358, 0.0339116, 0.0339384, 0.034023, 0.033973" \
          );
        }
      }
    }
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
      capacitance : 0.00957439;
      rise_capacitance : 0.00974266;
      rise_capacitance_range (0.00637447, 0.0118138);
      fall_capacitance : 0.00940613;
      fall_capacitance_range (0.00615758, 0.0116498);
      internal_power () {
        when : "!B&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00169739, -0.00165838, -0.00163272, -0.00159743, -0.00155361, -0.00150424, -0.00145006" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003489, 0.00349163, 0.00349454, 0.00349796, 0.00350133, 0.00350452, 0.00350864" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00169739, -0.00165838, -0.00163272, -0.00159743, -0.00155361, -0.00150424, -0.00145006" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.003489, 0.00349163, 0.00349454, 0.00349796, 0.00350133, 0.00350452, 0.00350864" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0104312;
      rise_capacitance : 0.0105247;
      rise_capacitance_range (0.00769609, 0.0121695);
      fall_capacitance : 0.0103377;
      fall_capacitance_range (0.00745133, 0.0122844);
      internal_power () {
        when : "!A&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00104025, -0.00101115, -0.000994318, -0.000970576, -0.000941118, -0.000907792, -0.00087038" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00260449, 0.00254458, 0.00253427, 0.00252564, 0.00251869, 0.00251304, 0.00250995" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00104025, -0.00101115, -0.000994318, -0.000970576, -0.000941118, -0.000907792, -0.00087038" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00260449, 0.00254458, 0.00253427, 0.00252564, 0.00251869, 0.00251304, 0.00250995" \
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
            "0.0992541, 0.147069, 0.175496, 0.221158, 0.296843, 0.422619, 0.632045", \
            "0.128987, 0.177747, 0.206371, 0.252196, 0.327987, 0.45381, 0.663289", \
            "0.150624, 0.200875, 0.229798, 0.276133, 0.352244, 0.478185, 0.687672", \
            "0.182808, 0.235859, 0.265224, 0.311726, 0.38792, 0.514571, 0.724672", \
            "0.228728, 0.286873, 0.316948, 0.363634, 0.440001, 0.566854, 0.777824", \
            "0.292009, 0.359213, 0.391478, 0.43926, 0.51604, 0.642684, 0.853474", \
            "0.376065, 0.4568, 0.494316, 0.54633, 0.625423, 0.753646, 0.965558" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0338125, 0.0855741, 0.12368, 0.188252, 0.297991, 0.482081, 0.789376", \
            "0.0366767, 0.0871883, 0.124713, 0.189029, 0.298219, 0.482208, 0.789377", \
            "0.039982, 0.0889474, 0.126258, 0.190056, 0.299122, 0.482489, 0.789666", \
            "0.0458055, 0.0923155, 0.128339, 0.191687, 0.300388, 0.483878, 0.790945", \
            "0.0550558, 0.098999, 0.13314, 0.194503, 0.301759, 0.484636, 0.79184", \
            "0.0690191, 0.112362, 0.144121, 0.201427, 0.30567, 0.486828, 0.793235", \
            "0.0877933, 0.134871, 0.165097, 0.218721, 0.317695, 0.494668, 0.798201" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116242, 0.164308, 0.190328, 0.230278, 0.294572, 0.400175, 0.575528", \
            "0.143614, 0.192672, 0.218932, 0.259037, 0.323465, 0.429138, 0.604538", \
            "0.164814, 0.215731, 0.242548, 0.283337, 0.34804, 0.453826, 0.629319", \
            "0.196117, 0.250266, 0.27791, 0.319426, 0.38496, 0.491809, 0.667896", \
            "0.240494, 0.299336, 0.328119, 0.370475, 0.436789, 0.544168, 0.721404", \
            "0.30105, 0.36755, 0.398847, 0.443084, 0.510302, 0.617748, 0.795109", \
            "0.379584, 0.457816, 0.493999, 0.543117, 0.614127, 0.723943, 0.902595" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0365267, 0.0781759, 0.107374, 0.156877, 0.241966, 0.386539, 0.629806", \
            "0.0389961, 0.0798132, 0.108736, 0.157741, 0.24246, 0.386778, 0.629818", \
            "0.042532, 0.0823507, 0.110919, 0.159502, 0.24412, 0.387663, 0.630185", \
            "0.0479841, 0.0868855, 0.114485, 0.162641, 0.246377, 0.389839, 0.631706", \
            "0.0566188, 0.0941557, 0.120516, 0.166885, 0.249538, 0.392036, 0.633688", \
            "0.0700655, 0.107153, 0.131924, 0.175716, 0.255331, 0.395518, 0.63594", \
            "0.0884163, 0.128137, 0.152671, 0.194112, 0.269895, 0.405648, 0.642626" \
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
            "0.0979725, 0.145659, 0.174008, 0.21959, 0.2952, 0.420924, 0.630336", \
            "0.121658, 0.170413, 0.198996, 0.244877, 0.320543, 0.446355, 0.655799", \
            "0.139707, 0.189877, 0.218801, 0.26512, 0.341114, 0.467062, 0.676594", \
            "0.167918, 0.220447, 0.249893, 0.296446, 0.372711, 0.499207, 0.709206", \
            "0.20935, 0.266271, 0.296464, 0.343377, 0.419884, 0.546698, 0.757188", \
            "0.266072, 0.331242, 0.363546, 0.411856, 0.489103, 0.615836, 0.826484", \
            "0.338922, 0.416823, 0.453706, 0.505896, 0.585943, 0.715153, 0.9276" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336863, 0.0855397, 0.123678, 0.188234, 0.297961, 0.482038, 0.789327", \
            "0.0362601, 0.0870654, 0.124844, 0.188793, 0.298332, 0.482124, 0.789323", \
            "0.0386625, 0.0886583, 0.126084, 0.189888, 0.299188, 0.482775, 0.789513", \
            "0.0430079, 0.0914607, 0.128009, 0.191406, 0.299866, 0.483863, 0.790392", \
            "0.0511204, 0.0972615, 0.13234, 0.194134, 0.301669, 0.484796, 0.792021", \
            "0.0641173, 0.109216, 0.142233, 0.201163, 0.305785, 0.48676, 0.79249", \
            "0.0817697, 0.129385, 0.160716, 0.216493, 0.317277, 0.495475, 0.798439" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117102, 0.165074, 0.191037, 0.230928, 0.295177, 0.400758, 0.576122", \
            "0.137981, 0.187053, 0.213334, 0.253424, 0.317794, 0.423443, 0.598853", \
            "0.153809, 0.204742, 0.231584, 0.272353, 0.337147, 0.442981, 0.618425", \
            "0.178513, 0.232234, 0.259935, 0.301506, 0.367097, 0.474103, 0.649895", \
            "0.215303, 0.272975, 0.30185, 0.344386, 0.41087, 0.518087, 0.695299", \
            "0.265146, 0.329863, 0.3611, 0.405759, 0.473587, 0.581611, 0.758917", \
            "0.324858, 0.400656, 0.436385, 0.48564, 0.557771, 0.669179, 0.848965" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0364752, 0.0781913, 0.107379, 0.156877, 0.241964, 0.386523, 0.62978", \
            "0.0387626, 0.0797636, 0.108642, 0.157971, 0.242534, 0.386683, 0.629817", \
            "0.0414788, 0.0820649, 0.110762, 0.1597, 0.243861, 0.387372, 0.630234", \
            "0.0452151, 0.0858715, 0.114108, 0.162327, 0.246122, 0.389635, 0.632093", \
            "0.0522865, 0.0919147, 0.119157, 0.166554, 0.249283, 0.392042, 0.634381", \
            "0.0643388, 0.10331, 0.129446, 0.174844, 0.254994, 0.395715, 0.636436", \
            "0.0813387, 0.122304, 0.147938, 0.19176, 0.269738, 0.40615, 0.643522" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215719, 0.0221473, 0.0222471, 0.0222872, 0.0222854, 0.02226, 0.022211", \
            "0.0205559, 0.0209715, 0.0211146, 0.0212352, 0.0212824, 0.021303, 0.021304", \
            "0.0205493, 0.0208208, 0.0209566, 0.0210328, 0.0211514, 0.021311, 0.021342", \
            "0.0212885, 0.021364, 0.0214378, 0.0215556, 0.0215964, 0.021866, 0.021741", \
            "0.0237341, 0.0235161, 0.023498, 0.0235067, 0.0236004, 0.023594, 0.024149", \
            "0.0289451, 0.028687, 0.0287097, 0.02872, 0.0286844, 0.028691, 0.028578", \
            "0.0383515, 0.0381796, 0.0383758, 0.0387233, 0.0392464, 0.039804, 0.039899" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220302, 0.0225879, 0.0226827, 0.0227278, 0.0227334, 0.022701, 0.022625", \
            "0.0211307, 0.0215399, 0.0216713, 0.0217834, 0.0218444, 0.021873, 0.021841", \
            "0.0212934, 0.0215761, 0.0217044, 0.0218359, 0.0219564, 0.022031, 0.022042", \
            "0.0222622, 0.022342, 0.0224483, 0.0225612, 0.0226944, 0.022766, 0.023247", \
            "0.024952, 0.0246886, 0.0247257, 0.0248004, 0.0248964, 0.025061, 0.024913", \
            "0.0307559, 0.030259, 0.0302489, 0.0302608, 0.0302714, 0.030366, 0.030619", \
            "0.041401, 0.0408771, 0.0409414, 0.0411473, 0.0414824, 0.041855, 0.04207" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211934, 0.0217099, 0.0217667, 0.0217601, 0.0217164, 0.021659, 0.021593", \
            "0.0202209, 0.0206164, 0.0207145, 0.0208664, 0.0208744, 0.020856, 0.020822", \
            "0.0201683, 0.0204894, 0.0205729, 0.0206523, 0.0208374, 0.020943, 0.02094", \
            "0.020791, 0.0209206, 0.0210011, 0.0210751, 0.0211864, 0.021536, 0.021017", \
            "0.0230382, 0.0229453, 0.0229408, 0.0229396, 0.0229924, 0.023146, 0.02378", \
            "0.027775, 0.0277596, 0.0278574, 0.0279471, 0.0279784, 0.028028, 0.028133", \
            "0.0362496, 0.0363885, 0.0367026, 0.0371968, 0.0378764, 0.038605, 0.038946" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223041, 0.0228151, 0.022875, 0.0228803, 0.0228494, 0.022791, 0.022705", \
            "0.021419, 0.0218381, 0.0219452, 0.0220029, 0.0220244, 0.022017, 0.021968", \
            "0.0214246, 0.0217615, 0.0218765, 0.0219951, 0.0220784, 0.022128, 0.022109", \
            "0.0221152, 0.0222956, 0.0224056, 0.0225093, 0.0226184, 0.022696, 0.023023", \
            "0.0245062, 0.0243916, 0.0244505, 0.0245288, 0.0246094, 0.024705, 0.024766", \
            "0.0297781, 0.029584, 0.0296557, 0.0297438, 0.0297934, 0.029841, 0.029876", \
            "0.0393061, 0.039192, 0.0394111, 0.0397865, 0.0403054, 0.040881, 0.041298" \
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
