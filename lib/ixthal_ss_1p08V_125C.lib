/* Ixthal cells at corner ss: mos_ss, 1.08 V, 125 C.
   Written by views/liberty.tcl from the characteriser's ngspice runs (char/characterise.tcl);
   regenerate with 'make liberty', do not edit the file itself.
   Power follows the convention of the kit's Liberty (sg13g2_stdcell), found by running
   char/char.tcl's bench on the kit's sg13g2_inv_1 and comparing with its rise_power and
   fall_power (README.md, Power): internal_power values are energies per transition in pJ
   (capacitive_load_unit 1 pF times voltage_unit 1 V squared). The energy of an edge is the mean
   of the energy drawn from VDD and the energy returned into VSS (VDD times each supply's charge
   over the edge; the window's leakage, about 0.11 fJ at most, is not taken off). An output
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
      capacitance : 0.00768026;
      rise_capacitance : 0.00789893;
      rise_capacitance_range (0.00563373, 0.0105154);
      fall_capacitance : 0.00746158;
      fall_capacitance_range (0.00548478, 0.01053);
      internal_power () {
        when : "!B&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000860015, -0.000841837, -0.000827304, -0.000803595, -0.000768377, -0.000721228, -0.000663271" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00207169, 0.00207033, 0.00207348, 0.00207828, 0.00208439, 0.00209113, 0.00209927" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000860015, -0.000841837, -0.000827304, -0.000803595, -0.000768377, -0.000721228, -0.000663271" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00207169, 0.00207033, 0.00207348, 0.00207828, 0.00208439, 0.00209113, 0.00209927" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00859331;
      rise_capacitance : 0.00872929;
      rise_capacitance_range (0.00669127, 0.0109967);
      fall_capacitance : 0.00845732;
      fall_capacitance_range (0.00651159, 0.0111485);
      internal_power () {
        when : "!A&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000541541, -0.000529587, -0.000519715, -0.000503521, -0.0004796, -0.000447195, -0.000406467" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163087, 0.0015656, 0.00155674, 0.00155112, 0.00154826, 0.00154761, 0.00155012" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000541541, -0.000529587, -0.000519715, -0.000503521, -0.0004796, -0.000447195, -0.000406467" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163087, 0.0015656, 0.00155674, 0.00155112, 0.00154826, 0.00154761, 0.00155012" \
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
            "0.225505, 0.338976, 0.408091, 0.520209, 0.706767, 1.01709, 1.53411", \
            "0.263523, 0.377028, 0.446058, 0.55839, 0.745064, 1.05552, 1.57258", \
            "0.299065, 0.413499, 0.482753, 0.595074, 0.781621, 1.09251, 1.60964", \
            "0.358873, 0.476155, 0.546046, 0.658936, 0.845835, 1.15671, 1.67376", \
            "0.450774, 0.574568, 0.645193, 0.758603, 0.946382, 1.25753, 1.77531", \
            "0.581178, 0.719074, 0.791081, 0.904892, 1.09288, 1.405, 1.92393", \
            "0.756325, 0.921793, 0.998199, 1.11345, 1.30116, 1.61287, 2.13193" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0743622, 0.200507, 0.293402, 0.450273, 0.715907, 1.16031, 1.90145", \
            "0.0752521, 0.200833, 0.293487, 0.4503, 0.715808, 1.16013, 1.90123", \
            "0.0779583, 0.201815, 0.294171, 0.450592, 0.716032, 1.1601, 1.90117", \
            "0.0850428, 0.205082, 0.296441, 0.45206, 0.716781, 1.1607, 1.90154", \
            "0.0995388, 0.211836, 0.301109, 0.455191, 0.718913, 1.16217, 1.90247", \
            "0.125378, 0.226695, 0.310805, 0.460749, 0.722196, 1.16492, 1.90469", \
            "0.166054, 0.258541, 0.33384, 0.474254, 0.728625, 1.16822, 1.90791" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.276445, 0.393965, 0.45778, 0.556514, 0.716585, 0.980743, 1.42029", \
            "0.306215, 0.423752, 0.487706, 0.586355, 0.746566, 1.01077, 1.45024", \
            "0.339356, 0.457471, 0.521444, 0.620533, 0.780867, 1.04515, 1.48466", \
            "0.398889, 0.520253, 0.585135, 0.684851, 0.845448, 1.11032, 1.55", \
            "0.491322, 0.62077, 0.687437, 0.788753, 0.950991, 1.21665, 1.65646", \
            "0.621405, 0.765602, 0.835117, 0.938601, 1.1025, 1.3699, 1.81203", \
            "0.792975, 0.962434, 1.03772, 1.145, 1.31041, 1.57815, 2.02135" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.085313, 0.185945, 0.256672, 0.376901, 0.583687, 0.934588, 1.52407", \
            "0.0857823, 0.186234, 0.256874, 0.376951, 0.583598, 0.934459, 1.52388", \
            "0.0876779, 0.187028, 0.257341, 0.377229, 0.583887, 0.934554, 1.52376", \
            "0.0945059, 0.190841, 0.260225, 0.37906, 0.58472, 0.93493, 1.52408", \
            "0.109016, 0.200548, 0.268093, 0.385263, 0.589234, 0.937709, 1.52553", \
            "0.13408, 0.218884, 0.282645, 0.395969, 0.597112, 0.943716, 1.53026", \
            "0.174399, 0.252873, 0.310323, 0.415745, 0.609289, 0.951196, 1.53609" \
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
            "0.226384, 0.33958, 0.408511, 0.520408, 0.706782, 1.01703, 1.53407", \
            "0.262093, 0.375454, 0.444377, 0.556547, 0.743031, 1.05337, 1.57042", \
            "0.294264, 0.408561, 0.477746, 0.589926, 0.776291, 1.08702, 1.60416", \
            "0.349734, 0.466747, 0.536581, 0.649336, 0.83607, 1.14679, 1.66379", \
            "0.438696, 0.561343, 0.632041, 0.745437, 0.933129, 1.24401, 1.76173", \
            "0.570416, 0.704523, 0.776738, 0.89082, 1.07891, 1.39085, 1.90893", \
            "0.753018, 0.910316, 0.986466, 1.10233, 1.29058, 1.60248, 2.12144" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0742977, 0.200468, 0.293354, 0.450201, 0.715808, 1.16019, 1.90132", \
            "0.0751063, 0.200823, 0.293487, 0.450238, 0.715737, 1.16007, 1.90118", \
            "0.0773845, 0.201774, 0.29415, 0.450537, 0.715944, 1.16021, 1.90114", \
            "0.0827872, 0.204578, 0.296073, 0.451767, 0.716659, 1.16054, 1.90152", \
            "0.0935478, 0.21041, 0.30029, 0.454661, 0.718588, 1.16174, 1.90233", \
            "0.114049, 0.222566, 0.308791, 0.459786, 0.721672, 1.16429, 1.90435", \
            "0.150281, 0.249221, 0.328339, 0.471902, 0.727706, 1.16736, 1.90677" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.280254, 0.397496, 0.461155, 0.559746, 0.719726, 0.983859, 1.42341", \
            "0.309862, 0.427299, 0.491148, 0.589705, 0.749818, 1.014, 1.45352", \
            "0.338415, 0.456423, 0.520308, 0.619251, 0.779503, 1.04377, 1.48332", \
            "0.389022, 0.510229, 0.57502, 0.674616, 0.835082, 1.09985, 1.53954", \
            "0.469746, 0.598332, 0.665005, 0.76629, 0.928424, 1.19395, 1.63374", \
            "0.58863, 0.729363, 0.798976, 0.902752, 1.06681, 1.3341, 1.77604", \
            "0.750606, 0.912733, 0.987703, 1.09563, 1.26196, 1.53014, 1.97322" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0852518, 0.185936, 0.256666, 0.37686, 0.583592, 0.934445, 1.52389", \
            "0.085735, 0.186261, 0.256937, 0.376979, 0.583577, 0.934319, 1.52375", \
            "0.087383, 0.186952, 0.257254, 0.377173, 0.583861, 0.934535, 1.52379", \
            "0.093017, 0.190378, 0.259888, 0.379065, 0.584849, 0.934971, 1.52404", \
            "0.103623, 0.198829, 0.26719, 0.384721, 0.588931, 0.937225, 1.52518", \
            "0.122268, 0.214076, 0.279945, 0.394601, 0.596471, 0.943161, 1.5293", \
            "0.156892, 0.242709, 0.303959, 0.412663, 0.608181, 0.950557, 1.53533" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0139887, 0.0143828, 0.0144343, 0.0144482, 0.0144378, 0.014406, 0.014355", \
            "0.0134686, 0.0138252, 0.0139006, 0.0139436, 0.0139589, 0.013953, 0.013918", \
            "0.0132101, 0.0135304, 0.0136133, 0.0136799, 0.0137356, 0.013749, 0.013735", \
            "0.0130122, 0.0132846, 0.0133658, 0.0134419, 0.0134931, 0.013572, 0.013633", \
            "0.0130546, 0.0132716, 0.0133415, 0.0134109, 0.0135033, 0.013565, 0.013579", \
            "0.0136094, 0.0137526, 0.0138059, 0.013862, 0.013941, 0.014035, 0.014092", \
            "0.0151443, 0.0152053, 0.0152466, 0.015282, 0.0153362, 0.015407, 0.015475" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142288, 0.0146386, 0.0146962, 0.0147171, 0.0146995, 0.014649, 0.014585", \
            "0.0136294, 0.0140175, 0.0140931, 0.014145, 0.0141568, 0.014123, 0.014058", \
            "0.0134147, 0.0137727, 0.013862, 0.0139335, 0.0139725, 0.013966, 0.01391", \
            "0.0132872, 0.0135989, 0.013698, 0.0137915, 0.0138636, 0.013893, 0.01388", \
            "0.0134061, 0.013646, 0.0137453, 0.0138523, 0.013953, 0.01404, 0.014089", \
            "0.0140186, 0.0141508, 0.0142369, 0.014342, 0.0144507, 0.014553, 0.014656", \
            "0.0156142, 0.0155963, 0.0156543, 0.0157389, 0.0158371, 0.015939, 0.016042" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0138391, 0.0142022, 0.0142289, 0.014213, 0.0141744, 0.014125, 0.014069", \
            "0.0133376, 0.0136766, 0.0137289, 0.0137512, 0.013733, 0.013698, 0.013647", \
            "0.0131095, 0.013422, 0.0134917, 0.0135283, 0.0135489, 0.013521, 0.013485", \
            "0.012923, 0.013199, 0.0132719, 0.0133294, 0.0133428, 0.013372, 0.013379", \
            "0.0129122, 0.0131405, 0.0132082, 0.0132692, 0.0133345, 0.013371, 0.01338", \
            "0.013312, 0.0134744, 0.0135297, 0.0135851, 0.0136493, 0.01372, 0.013774", \
            "0.0145637, 0.0146668, 0.0147128, 0.0147526, 0.0148, 0.014854, 0.014921" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143979, 0.0147753, 0.0148078, 0.0148011, 0.0147619, 0.014701, 0.014636", \
            "0.013909, 0.0142794, 0.0143311, 0.0143561, 0.0143385, 0.014287, 0.014216", \
            "0.0137334, 0.0140847, 0.0141537, 0.0141927, 0.014206, 0.014166, 0.014102", \
            "0.0135977, 0.0139218, 0.0140072, 0.0140744, 0.0141149, 0.014116, 0.014067", \
            "0.0136136, 0.0138848, 0.0139798, 0.0140689, 0.0141416, 0.014196, 0.014202", \
            "0.0140051, 0.0141858, 0.0142757, 0.014374, 0.0144659, 0.014539, 0.014593", \
            "0.0153, 0.0153564, 0.015424, 0.0155102, 0.0156025, 0.015687, 0.01576" \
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
