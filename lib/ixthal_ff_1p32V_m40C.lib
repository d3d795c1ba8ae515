/* Ixthal cells at corner ff: mos_ff, 1.32 V, -40 C.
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
      capacitance : 0.00957265;
      rise_capacitance : 0.00974035;
      rise_capacitance_range (0.00637235, 0.0118152);
      fall_capacitance : 0.00940496;
      fall_capacitance_range (0.00615763, 0.0116498);
      internal_power () {
        when : "!B&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00159687, -0.00158374, -0.00157228, -0.0015532, -0.00152453, -0.00148683, -0.00144031" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0034816, 0.00348315, 0.00348576, 0.00348976, 0.00349484, 0.00350027, 0.00350628" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00159687, -0.00158374, -0.00157228, -0.0015532, -0.00152453, -0.00148683, -0.00144031" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0034816, 0.00348315, 0.00348576, 0.00348976, 0.00349484, 0.00350027, 0.00350628" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0104295;
      rise_capacitance : 0.0105225;
      rise_capacitance_range (0.0076916, 0.0121709);
      fall_capacitance : 0.0103365;
      fall_capacitance_range (0.00745034, 0.0122828);
      internal_power () {
        when : "!A&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000970987, -0.000960143, -0.000953131, -0.000940491, -0.000921324, -0.000895885, -0.000863638" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00261087, 0.00254071, 0.00252947, 0.00252085, 0.00251483, 0.00251054, 0.00250865" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000970987, -0.000960143, -0.000953131, -0.000940491, -0.000921324, -0.000895885, -0.000863638" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00261087, 0.00254071, 0.00252947, 0.00252085, 0.00251483, 0.00251054, 0.00250865" \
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
            "0.099057, 0.146833, 0.175253, 0.220911, 0.296595, 0.422371, 0.631798", \
            "0.12892, 0.17766, 0.206286, 0.25209, 0.327879, 0.453702, 0.66318", \
            "0.15059, 0.200827, 0.229846, 0.276027, 0.352175, 0.478136, 0.687622", \
            "0.182797, 0.235845, 0.265205, 0.311698, 0.387925, 0.514578, 0.724679", \
            "0.228715, 0.286846, 0.316918, 0.363599, 0.439957, 0.566826, 0.777808", \
            "0.291959, 0.35914, 0.391405, 0.439179, 0.515957, 0.642593, 0.85339", \
            "0.375992, 0.45671, 0.494221, 0.546227, 0.625312, 0.753531, 0.965442" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.033746, 0.085534, 0.123653, 0.188236, 0.297985, 0.48208, 0.789377", \
            "0.0366355, 0.0871661, 0.1247, 0.189011, 0.298211, 0.482204, 0.789376", \
            "0.0399551, 0.0889181, 0.126259, 0.190041, 0.299105, 0.482494, 0.789665", \
            "0.0457914, 0.092304, 0.128376, 0.191678, 0.30038, 0.483857, 0.790945", \
            "0.0550564, 0.0990149, 0.133119, 0.194491, 0.301769, 0.484605, 0.791817", \
            "0.0690172, 0.112351, 0.144096, 0.20142, 0.305646, 0.486827, 0.793238", \
            "0.0877601, 0.134872, 0.165079, 0.218678, 0.317693, 0.494661, 0.798186" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.116122, 0.164163, 0.190174, 0.230117, 0.294407, 0.400009, 0.575362", \
            "0.143574, 0.192615, 0.218834, 0.258966, 0.323388, 0.429059, 0.604458", \
            "0.16479, 0.2157, 0.242515, 0.283299, 0.347995, 0.453782, 0.629274", \
            "0.196102, 0.250245, 0.27789, 0.319405, 0.384941, 0.491795, 0.667886", \
            "0.240484, 0.299326, 0.328113, 0.370469, 0.436783, 0.544152, 0.721385", \
            "0.301018, 0.367517, 0.398796, 0.443037, 0.510249, 0.617697, 0.795052", \
            "0.37954, 0.45776, 0.493934, 0.54305, 0.61405, 0.723858, 0.902511" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0364843, 0.0781396, 0.107344, 0.156854, 0.241951, 0.386533, 0.629805", \
            "0.0389721, 0.0797857, 0.108735, 0.157718, 0.24244, 0.386767, 0.629821", \
            "0.0425131, 0.0823328, 0.110908, 0.159499, 0.244102, 0.387654, 0.630183", \
            "0.0479954, 0.0868824, 0.114447, 0.16261, 0.246351, 0.389845, 0.631688", \
            "0.0565869, 0.0941294, 0.120501, 0.166863, 0.249551, 0.392011, 0.633721", \
            "0.0700552, 0.107128, 0.13188, 0.175657, 0.25531, 0.395515, 0.635961", \
            "0.0884111, 0.128094, 0.152642, 0.194054, 0.26986, 0.405652, 0.6426" \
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
            "0.0978915, 0.145553, 0.173896, 0.219476, 0.295085, 0.420809, 0.630221", \
            "0.121624, 0.17036, 0.198953, 0.244811, 0.320481, 0.446293, 0.655738", \
            "0.139695, 0.189844, 0.218789, 0.265099, 0.341068, 0.467044, 0.676574", \
            "0.167918, 0.220441, 0.249888, 0.296427, 0.372693, 0.499323, 0.709215", \
            "0.209339, 0.266239, 0.296426, 0.343338, 0.419849, 0.546651, 0.757166", \
            "0.266032, 0.331182, 0.363482, 0.411786, 0.489028, 0.615757, 0.826398", \
            "0.33887, 0.41675, 0.453629, 0.505812, 0.585855, 0.715054, 0.927509" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0336497, 0.0855138, 0.123658, 0.188222, 0.297956, 0.482037, 0.789327", \
            "0.0362526, 0.0870417, 0.124825, 0.188774, 0.298323, 0.482117, 0.789318", \
            "0.0386645, 0.08864, 0.126069, 0.189875, 0.299185, 0.48277, 0.789506", \
            "0.0430266, 0.0914509, 0.127957, 0.191383, 0.299831, 0.483877, 0.790414", \
            "0.0511237, 0.0972784, 0.132352, 0.194134, 0.30166, 0.484798, 0.792017", \
            "0.064092, 0.109185, 0.142219, 0.201152, 0.305762, 0.486737, 0.792471", \
            "0.0817573, 0.129339, 0.160705, 0.216469, 0.317234, 0.495463, 0.798446" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117053, 0.165009, 0.190966, 0.230854, 0.2951, 0.40068, 0.576043", \
            "0.137959, 0.187022, 0.213255, 0.253382, 0.317747, 0.423394, 0.598805", \
            "0.153801, 0.204721, 0.231563, 0.272327, 0.337119, 0.442951, 0.618394", \
            "0.178509, 0.232217, 0.25992, 0.301488, 0.36709, 0.474103, 0.649896", \
            "0.215288, 0.272955, 0.30183, 0.344364, 0.410849, 0.51806, 0.695287", \
            "0.265118, 0.329831, 0.361052, 0.405711, 0.47353, 0.581556, 0.758865", \
            "0.324822, 0.400612, 0.43634, 0.48558, 0.557704, 0.669104, 0.848888" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0364466, 0.0781687, 0.107359, 0.156862, 0.241955, 0.386518, 0.629778", \
            "0.0387474, 0.0797543, 0.108687, 0.157954, 0.242522, 0.386678, 0.629815", \
            "0.0414662, 0.0820554, 0.110747, 0.159686, 0.243861, 0.387374, 0.630227", \
            "0.0452145, 0.0858553, 0.114103, 0.162296, 0.246119, 0.389618, 0.632087", \
            "0.0522682, 0.0919018, 0.119143, 0.166552, 0.249289, 0.392051, 0.634368", \
            "0.0643301, 0.103297, 0.12939, 0.174795, 0.255016, 0.3957, 0.636424", \
            "0.0813125, 0.122277, 0.147952, 0.191717, 0.269713, 0.406127, 0.643483" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215964, 0.0221704, 0.0222683, 0.0223063, 0.0223024, 0.022277, 0.022227", \
            "0.0205586, 0.0209764, 0.0211195, 0.0212364, 0.0212984, 0.021314, 0.021315", \
            "0.0205525, 0.0208241, 0.020962, 0.0210413, 0.0211514, 0.021313, 0.021345", \
            "0.0212926, 0.0213717, 0.021445, 0.0215603, 0.0216004, 0.021864, 0.021742", \
            "0.0237359, 0.0235209, 0.0235045, 0.0235136, 0.0236064, 0.023602, 0.02415", \
            "0.0289441, 0.0286858, 0.0287086, 0.0287195, 0.0286854, 0.028691, 0.028571", \
            "0.0383491, 0.0381768, 0.0383727, 0.0387197, 0.0392424, 0.0398, 0.0399" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0220392, 0.0225974, 0.0226922, 0.0227369, 0.0227424, 0.02271, 0.022635", \
            "0.0211305, 0.0215409, 0.0216717, 0.0217857, 0.0218394, 0.021871, 0.021839", \
            "0.021294, 0.0215771, 0.0217051, 0.0218361, 0.0219584, 0.022029, 0.022044", \
            "0.0222635, 0.0223436, 0.0224504, 0.0225633, 0.0226964, 0.022767, 0.023251", \
            "0.0249547, 0.024692, 0.0247294, 0.0248044, 0.0249014, 0.025069, 0.024927", \
            "0.0307566, 0.0302595, 0.0302495, 0.0302614, 0.0302734, 0.030369, 0.030615", \
            "0.0414001, 0.040876, 0.0409401, 0.041146, 0.0414804, 0.041853, 0.042069" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0212017, 0.0217197, 0.0217765, 0.0217702, 0.0217274, 0.021671, 0.021606", \
            "0.0202241, 0.0206213, 0.0207191, 0.0208683, 0.0208814, 0.020862, 0.020828", \
            "0.0201725, 0.0204953, 0.0205773, 0.0206597, 0.0208374, 0.02095, 0.020945", \
            "0.0207956, 0.0209281, 0.0210077, 0.0210803, 0.0211914, 0.021539, 0.021028", \
            "0.0230399, 0.0229493, 0.0229472, 0.0229486, 0.0230014, 0.023151, 0.023789", \
            "0.0277747, 0.0277592, 0.0278571, 0.0279471, 0.0279804, 0.028034, 0.028131", \
            "0.0362483, 0.0363869, 0.0367008, 0.0371946, 0.0378744, 0.038603, 0.038947" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223045, 0.0228161, 0.0228762, 0.0228818, 0.0228524, 0.022794, 0.022708", \
            "0.02142, 0.0218383, 0.0219431, 0.0220044, 0.0220214, 0.022016, 0.021968", \
            "0.0214251, 0.0217622, 0.0218776, 0.0219964, 0.0220794, 0.022126, 0.02211", \
            "0.022116, 0.0222971, 0.0224072, 0.0225113, 0.0226204, 0.022694, 0.023036", \
            "0.0245075, 0.0243937, 0.0244529, 0.0245323, 0.0246124, 0.024704, 0.024768", \
            "0.0297782, 0.0295839, 0.0296556, 0.0297438, 0.0297934, 0.029843, 0.029881", \
            "0.0393056, 0.0391911, 0.0394101, 0.0397852, 0.0403044, 0.040879, 0.041297" \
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
