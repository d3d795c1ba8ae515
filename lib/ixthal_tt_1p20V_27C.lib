/* Ixthal cells at corner tt: mos_tt, 1.2 V, 27 C.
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
      capacitance : 0.00859109;
      rise_capacitance : 0.00882659;
      rise_capacitance_range (0.00596529, 0.0111268);
      fall_capacitance : 0.00835558;
      fall_capacitance_range (0.00577604, 0.0110432);
      internal_power () {
        when : "!B&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00121631, -0.00120058, -0.00118785, -0.00116696, -0.00113591, -0.00109487, -0.00104519" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00270989, 0.00271115, 0.00271416, 0.0027186, 0.00272408, 0.0027294, 0.00273434" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00121631, -0.00120058, -0.00118785, -0.00116696, -0.00113591, -0.00109487, -0.00104519" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00270989, 0.00271115, 0.00271416, 0.0027186, 0.00272408, 0.0027294, 0.00273434" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00947583;
      rise_capacitance : 0.00962206;
      rise_capacitance_range (0.00714953, 0.0115869);
      fall_capacitance : 0.00932959;
      fall_capacitance_range (0.00691735, 0.0115962);
      internal_power () {
        when : "!A&!Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000748581, -0.000741283, -0.00073304, -0.00071897, -0.000698185, -0.00067067, -0.000637147" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0020775, 0.00201252, 0.00200314, 0.00199631, 0.00199165, 0.00198816, 0.00198571" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000748581, -0.000741283, -0.00073304, -0.00071897, -0.000698185, -0.00067067, -0.000637147" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0020775, 0.00201252, 0.00200314, 0.00199631, 0.00199165, 0.00198816, 0.00198571" \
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
            "0.142547, 0.215045, 0.259268, 0.330946, 0.450196, 0.648559, 0.978952", \
            "0.178061, 0.251036, 0.295283, 0.366996, 0.486367, 0.684802, 1.01529", \
            "0.206951, 0.28125, 0.325744, 0.397906, 0.517124, 0.715548, 1.04613", \
            "0.252022, 0.329212, 0.374275, 0.446751, 0.566669, 0.765527, 1.09623", \
            "0.316993, 0.400301, 0.445908, 0.518579, 0.638844, 0.838571, 1.16979", \
            "0.405595, 0.50084, 0.547992, 0.620968, 0.74103, 0.940458, 1.27278", \
            "0.522797, 0.638527, 0.690598, 0.766001, 0.886273, 1.08519, 1.41677" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0482945, 0.130018, 0.190246, 0.291886, 0.463974, 0.751892, 1.23209", \
            "0.0502107, 0.13084, 0.190817, 0.292198, 0.463999, 0.751841, 1.23196", \
            "0.0536638, 0.132424, 0.191907, 0.292831, 0.464456, 0.752107, 1.23207", \
            "0.0605237, 0.135476, 0.194178, 0.29431, 0.465672, 0.752739, 1.23237", \
            "0.0727195, 0.142266, 0.198423, 0.296976, 0.467365, 0.754278, 1.23389", \
            "0.0922974, 0.156096, 0.208102, 0.302421, 0.469745, 0.756007, 1.23586", \
            "0.120579, 0.183685, 0.230215, 0.316878, 0.477319, 0.759103, 1.23712" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1776, 0.25059, 0.289705, 0.349675, 0.446126, 0.604562, 0.867789", \
            "0.207447, 0.280565, 0.319709, 0.379935, 0.476506, 0.635033, 0.898281", \
            "0.235944, 0.310712, 0.350407, 0.41071, 0.507461, 0.666403, 0.929698", \
            "0.281333, 0.360109, 0.400788, 0.462003, 0.559726, 0.718758, 0.982781", \
            "0.34667, 0.432428, 0.474621, 0.537364, 0.636213, 0.796524, 1.06176", \
            "0.435332, 0.532282, 0.577124, 0.641679, 0.741443, 0.902509, 1.16856", \
            "0.55203, 0.666978, 0.717293, 0.786204, 0.888257, 1.04953, 1.3151" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0544367, 0.115633, 0.158211, 0.230397, 0.354624, 0.565859, 0.921457", \
            "0.0555844, 0.116404, 0.15878, 0.230691, 0.354801, 0.565906, 0.9214", \
            "0.0588737, 0.118246, 0.160193, 0.231726, 0.35549, 0.566284, 0.921518", \
            "0.0659172, 0.123187, 0.164239, 0.23504, 0.35785, 0.567945, 0.922479", \
            "0.0776406, 0.13216, 0.1717, 0.240911, 0.362556, 0.571221, 0.925023", \
            "0.096479, 0.147986, 0.184662, 0.250413, 0.368583, 0.575543, 0.929077", \
            "0.124419, 0.175548, 0.209088, 0.269575, 0.380923, 0.582376, 0.932301" \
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
            "0.142342, 0.214685, 0.258788, 0.330333, 0.44946, 0.647741, 0.978122", \
            "0.17318, 0.246089, 0.290337, 0.361908, 0.481184, 0.679552, 1.00998", \
            "0.198568, 0.2728, 0.317279, 0.389295, 0.508543, 0.706889, 1.03734", \
            "0.239967, 0.316792, 0.361892, 0.434299, 0.554092, 0.75286, 1.08344", \
            "0.302371, 0.384297, 0.430053, 0.502831, 0.62305, 0.822567, 1.1537", \
            "0.389912, 0.481967, 0.529264, 0.602622, 0.722906, 0.922401, 1.25447", \
            "0.507276, 0.617856, 0.669436, 0.745279, 0.866307, 1.0657, 1.39731" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0482451, 0.129994, 0.190224, 0.291851, 0.463918, 0.751816, 1.232", \
            "0.0499563, 0.130807, 0.190621, 0.292121, 0.464045, 0.751848, 1.23197", \
            "0.0526086, 0.132163, 0.191711, 0.292816, 0.464566, 0.752127, 1.23206", \
            "0.0577769, 0.135012, 0.193819, 0.294222, 0.465356, 0.752933, 1.23263", \
            "0.067268, 0.140564, 0.197614, 0.296498, 0.466952, 0.754225, 1.23367", \
            "0.0845566, 0.152363, 0.206054, 0.301633, 0.469341, 0.755488, 1.23508", \
            "0.110954, 0.176504, 0.225252, 0.31467, 0.476812, 0.758883, 1.23715" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.179935, 0.252777, 0.291803, 0.351684, 0.448073, 0.606492, 0.869736", \
            "0.205844, 0.278922, 0.318029, 0.378188, 0.474686, 0.633181, 0.896451", \
            "0.228658, 0.303388, 0.343026, 0.403296, 0.50003, 0.658859, 0.922147", \
            "0.26566, 0.344188, 0.384869, 0.446088, 0.543781, 0.702855, 0.966745", \
            "0.321741, 0.406057, 0.448308, 0.511161, 0.610069, 0.770266, 1.03532", \
            "0.401217, 0.494767, 0.539522, 0.604407, 0.704552, 0.865774, 1.13156", \
            "0.506698, 0.616537, 0.666177, 0.735378, 0.83845, 1.0007, 1.26654" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0544175, 0.115649, 0.158227, 0.230407, 0.354598, 0.565808, 0.921381", \
            "0.0554905, 0.116335, 0.158809, 0.23076, 0.354773, 0.565894, 0.921331", \
            "0.0583101, 0.118061, 0.160074, 0.231844, 0.355389, 0.566136, 0.921506", \
            "0.0635254, 0.122388, 0.163954, 0.234726, 0.357744, 0.567514, 0.922557", \
            "0.0717778, 0.129887, 0.170338, 0.240252, 0.36216, 0.571281, 0.925016", \
            "0.0872815, 0.142959, 0.181415, 0.248874, 0.368115, 0.575252, 0.928601", \
            "0.112575, 0.166926, 0.202846, 0.266236, 0.38012, 0.582398, 0.932259" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0175238, 0.0180298, 0.0181051, 0.0181286, 0.0181179, 0.018088, 0.018034", \
            "0.0166825, 0.0171025, 0.01722, 0.0173128, 0.0173488, 0.017352, 0.017334", \
            "0.0164021, 0.0167601, 0.0168707, 0.0169334, 0.01706, 0.017101, 0.017113", \
            "0.0163508, 0.016624, 0.0167153, 0.0168168, 0.0168926, 0.017039, 0.017287", \
            "0.0168697, 0.0170286, 0.0171003, 0.0171803, 0.0172739, 0.017385, 0.017363", \
            "0.0185854, 0.0185926, 0.0186171, 0.0186428, 0.0187002, 0.018776, 0.018911", \
            "0.0223141, 0.0222766, 0.0223398, 0.0223985, 0.022445, 0.022488, 0.022518" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178073, 0.0183187, 0.0183929, 0.0184257, 0.0184193, 0.018372, 0.018294", \
            "0.0169373, 0.0173857, 0.0174906, 0.0175648, 0.0176023, 0.017595, 0.017534", \
            "0.0167487, 0.0171408, 0.0172562, 0.0173564, 0.0174527, 0.017481, 0.017449", \
            "0.0168335, 0.0171365, 0.0172554, 0.0173698, 0.0174873, 0.017577, 0.017554", \
            "0.0175111, 0.0176751, 0.0177794, 0.0178974, 0.0180129, 0.018156, 0.018304", \
            "0.0193942, 0.0193412, 0.0194035, 0.0194966, 0.0196116, 0.01973, 0.019914", \
            "0.0235135, 0.0232866, 0.0233254, 0.0233995, 0.023483, 0.02358, 0.023707" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172647, 0.0177292, 0.0177721, 0.017759, 0.0177141, 0.017658, 0.017594", \
            "0.0164871, 0.0168976, 0.0169773, 0.0170289, 0.0170269, 0.016995, 0.01695", \
            "0.0162235, 0.0165832, 0.0166878, 0.0167227, 0.0167915, 0.016792, 0.016769", \
            "0.0161337, 0.0164249, 0.0165162, 0.0166129, 0.0166642, 0.01669, 0.016998", \
            "0.0165178, 0.0167038, 0.0167771, 0.0168518, 0.0169478, 0.017035, 0.01686", \
            "0.0179769, 0.0180419, 0.0180734, 0.0181033, 0.0181605, 0.018228, 0.018382", \
            "0.0212303, 0.0213049, 0.0213936, 0.0214794, 0.0215418, 0.021579, 0.021581" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0180268, 0.018498, 0.0185424, 0.0185416, 0.0185063, 0.018441, 0.01836", \
            "0.0172978, 0.0177293, 0.0178118, 0.0178419, 0.0178455, 0.017812, 0.017741", \
            "0.0170916, 0.0174916, 0.0175894, 0.0176635, 0.0176958, 0.01768, 0.017631", \
            "0.0170522, 0.0173928, 0.0175027, 0.0176021, 0.017692, 0.017716, 0.017677", \
            "0.017477, 0.0177069, 0.0178159, 0.0179266, 0.0180292, 0.018125, 0.018219", \
            "0.0190394, 0.0190855, 0.0191612, 0.0192568, 0.0193623, 0.019472, 0.019542", \
            "0.0226733, 0.0226332, 0.022716, 0.0228256, 0.022933, 0.023018, 0.023085" \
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
