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
