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
