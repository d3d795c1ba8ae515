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
   INV_X1 characterised from build/INV_X1/ext/INV_X1.pex.spice.
   TH12 characterised from build/TH12/ext/TH12.pex.spice.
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
  cell (INV_X1) {
    area : 9.6768;
    cell_footprint : "INV_X1";
    cell_leakage_power : 304.164;
    leakage_power () {
      value : 132.957;
      when : "!A&Y";
    }
    leakage_power () {
      value : 475.371;
      when : "A&!Y";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00366403;
      rise_capacitance : 0.00370557;
      rise_capacitance_range (0.00313644, 0.00514856);
      fall_capacitance : 0.0036225;
      fall_capacitance_range (0.00308628, 0.00514165);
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
            "0.035209, 0.134202, 0.20153, 0.312799, 0.499093, 0.809586, 1.32709", \
            "0.0649565, 0.178253, 0.246329, 0.35779, 0.544307, 0.854982, 1.37258", \
            "0.0836845, 0.219242, 0.290093, 0.402799, 0.589402, 0.899998, 1.41769", \
            "0.109136, 0.289138, 0.370194, 0.489992, 0.67984, 0.990729, 1.50867", \
            "0.141092, 0.395967, 0.500914, 0.643487, 0.850827, 1.17103, 1.69114", \
            "0.17854, 0.545819, 0.694332, 0.885814, 1.14252, 1.50359, 2.04779", \
            "0.218391, 0.741054, 0.957902, 1.2336, 1.58826, 2.05181, 2.68725" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0239326, 0.161594, 0.25794, 0.417286, 0.684103, 1.12882, 1.87002", \
            "0.0404315, 0.165917, 0.259733, 0.417715, 0.684179, 1.12885, 1.87004", \
            "0.0565003, 0.17913, 0.268077, 0.421569, 0.685196, 1.129, 1.87012", \
            "0.0833974, 0.214888, 0.297975, 0.441883, 0.69548, 1.13231, 1.87074", \
            "0.125923, 0.289181, 0.372275, 0.507857, 0.743567, 1.15892, 1.88059", \
            "0.192155, 0.420705, 0.517914, 0.659176, 0.885057, 1.27026, 1.94854", \
            "0.298967, 0.632301, 0.765267, 0.939924, 1.18683, 1.56603, 2.19799" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0340929, 0.118337, 0.175539, 0.270091, 0.428393, 0.692227, 1.13195", \
            "0.0631559, 0.167062, 0.225691, 0.320825, 0.479309, 0.743227, 1.18302", \
            "0.0820877, 0.209267, 0.272846, 0.370906, 0.529551, 0.793963, 1.23377", \
            "0.109073, 0.278324, 0.353997, 0.462793, 0.629378, 0.895482, 1.3346", \
            "0.145472, 0.383588, 0.482788, 0.616797, 0.807336, 1.09156, 1.53864", \
            "0.192734, 0.534963, 0.674333, 0.855091, 1.0973, 1.43255, 1.92177", \
            "0.252871, 0.742101, 0.944016, 1.202, 1.536, 1.97405, 2.56877" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199348, 0.128977, 0.205747, 0.332752, 0.545415, 0.899875, 1.49064", \
            "0.0362303, 0.137487, 0.210392, 0.334481, 0.5458, 0.899961, 1.49068", \
            "0.0511045, 0.154914, 0.224195, 0.343203, 0.549533, 0.900901, 1.49077", \
            "0.0763309, 0.192989, 0.26104, 0.373909, 0.570166, 0.910558, 1.49377", \
            "0.117262, 0.264795, 0.337655, 0.450744, 0.637997, 0.959417, 1.51944", \
            "0.182134, 0.388353, 0.476342, 0.601901, 0.79407, 1.10508, 1.6324", \
            "0.287054, 0.589461, 0.709208, 0.867239, 1.08886, 1.41749, 1.93713" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00205858, 0.00237252, 0.0023784, 0.00237394, 0.0023545, 0.002303, 0.002195", \
            "0.00181461, 0.00214422, 0.0022149, 0.00226884, 0.0022991, 0.002294, 0.002225", \
            "0.00181936, 0.00205152, 0.0021297, 0.00220064, 0.0022569, 0.002281, 0.002246", \
            "0.00193068, 0.00199042, 0.0020513, 0.00212144, 0.0021902, 0.002245, 0.002261", \
            "0.00227556, 0.00205462, 0.0020585, 0.00208804, 0.0021374, 0.002194, 0.002242", \
            "0.00313158, 0.00244682, 0.0023323, 0.00225274, 0.0022136, 0.002212, 0.002236", \
            "0.00508342, 0.00362692, 0.0032901, 0.00298374, 0.0027279, 0.002541, 0.002425" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00208933, 0.00235002, 0.0023536, 0.00235354, 0.0023528, 0.002352, 0.00235", \
            "0.00176897, 0.00215472, 0.0022215, 0.00226994, 0.0023012, 0.002321, 0.002334", \
            "0.00175753, 0.00205752, 0.0021401, 0.00220914, 0.0022635, 0.002299, 0.002322", \
            "0.00186269, 0.00198112, 0.0020562, 0.00213334, 0.0022019, 0.002259, 0.002304", \
            "0.00221308, 0.00203092, 0.002051, 0.00209544, 0.0021535, 0.002211, 0.002264", \
            "0.00308132, 0.00242922, 0.0023246, 0.00225814, 0.0022323, 0.002239, 0.002264", \
            "0.00503596, 0.00365732, 0.0033223, 0.00301904, 0.0027698, 0.002591, 0.00248" \
          );
        }
      }
    }
  }
  cell (TH12) {
    area : 14.5152;
    cell_footprint : "TH12";
    cell_leakage_power : 624.358;
    leakage_power () {
      value : 741.037;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 759.649;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 614.536;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 382.208;
      when : "A&B&Z";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00450057;
      rise_capacitance : 0.00470415;
      rise_capacitance_range (0.00338427, 0.00547497);
      fall_capacitance : 0.004297;
      fall_capacitance_range (0.00316035, 0.00542289);
      internal_power () {
        when : "B&Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000956767, 0.000957991, 0.000958308, 0.000958824, 0.000959767, 0.000961481, 0.000965272" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000955082, -0.000956615, -0.000956453, -0.000955863, -0.000954592, -0.000952212, -0.000947023" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000956767, 0.000957991, 0.000958308, 0.000958824, 0.000959767, 0.000961481, 0.000965272" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000955082, -0.000956615, -0.000956453, -0.000955863, -0.000954592, -0.000952212, -0.000947023" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00462999;
      rise_capacitance : 0.00466724;
      rise_capacitance_range (0.00343182, 0.00548031);
      fall_capacitance : 0.00459274;
      fall_capacitance_range (0.00341127, 0.0055711);
      internal_power () {
        when : "A&Z";
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000229439, 0.000129995, 0.000112211, 9.82287e-05, 8.76841e-05, 8.09185e-05, 7.78297e-05" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000138128, -0.000100586, -8.72062e-05, -7.37068e-05, -5.99773e-05, -4.53449e-05, -2.82501e-05" \
          );
        }
      }
      internal_power () {
        rise_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000229439, 0.000129995, 0.000112211, 9.82287e-05, 8.76841e-05, 8.09185e-05, 7.78297e-05" \
          );
        }
        fall_power (ixthal_passive_power_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.000138128, -0.000100586, -8.72062e-05, -7.37068e-05, -5.99773e-05, -4.53449e-05, -2.82501e-05" \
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
            "0.0888964, 0.190349, 0.257905, 0.369313, 0.555688, 0.86623, 1.38376", \
            "0.129523, 0.231433, 0.299003, 0.410655, 0.597087, 0.907656, 1.42519", \
            "0.159893, 0.26264, 0.330396, 0.442013, 0.628385, 0.939239, 1.45679", \
            "0.205948, 0.310905, 0.378851, 0.49063, 0.677095, 0.987964, 1.505", \
            "0.270941, 0.381836, 0.449614, 0.561431, 0.74822, 1.05889, 1.57651", \
            "0.356404, 0.481459, 0.549102, 0.660564, 0.847187, 1.15808, 1.67624", \
            "0.463347, 0.616817, 0.686096, 0.79746, 0.98379, 1.29444, 1.81223" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0277094, 0.163314, 0.259574, 0.418897, 0.685705, 1.13041, 1.87159", \
            "0.0298654, 0.163591, 0.259775, 0.418974, 0.685724, 1.13041, 1.87152", \
            "0.0327653, 0.164155, 0.260106, 0.419225, 0.685813, 1.13049, 1.87166", \
            "0.0389419, 0.165398, 0.260908, 0.41981, 0.686329, 1.13072, 1.87172", \
            "0.0508002, 0.16841, 0.26258, 0.42101, 0.687185, 1.13127, 1.87226", \
            "0.069949, 0.176805, 0.266895, 0.423254, 0.688924, 1.13285, 1.87325", \
            "0.0985909, 0.199539, 0.28079, 0.430348, 0.692905, 1.13564, 1.8751" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.151687, 0.255337, 0.314432, 0.409927, 0.568711, 0.832807, 1.27267", \
            "0.183866, 0.287583, 0.346779, 0.442135, 0.600966, 0.865085, 1.30497", \
            "0.214577, 0.319493, 0.378772, 0.474487, 0.633352, 0.897518, 1.33741", \
            "0.263719, 0.371822, 0.431864, 0.528093, 0.687081, 0.951586, 1.39167", \
            "0.333839, 0.448306, 0.509053, 0.605937, 0.765993, 1.03095, 1.47094", \
            "0.426018, 0.553669, 0.615355, 0.712374, 0.872548, 1.13825, 1.57981", \
            "0.543823, 0.695861, 0.760746, 0.858818, 1.01864, 1.28386, 1.72553" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03944, 0.143678, 0.217641, 0.342569, 0.554235, 0.908412, 1.49911", \
            "0.0401708, 0.144095, 0.217829, 0.34269, 0.554297, 0.908467, 1.49913", \
            "0.042333, 0.145073, 0.218543, 0.343097, 0.554564, 0.90852, 1.49916", \
            "0.047659, 0.148234, 0.221076, 0.344855, 0.555531, 0.908954, 1.49928", \
            "0.0588086, 0.154019, 0.225463, 0.348492, 0.558328, 0.91112, 1.50068", \
            "0.0776031, 0.165382, 0.233114, 0.353204, 0.562096, 0.914858, 1.504", \
            "0.105666, 0.190131, 0.250888, 0.363775, 0.567627, 0.91851, 1.50818" \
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
            "0.0964064, 0.198387, 0.266127, 0.377719, 0.564265, 0.874964, 1.39264", \
            "0.139147, 0.241461, 0.309177, 0.420955, 0.607584, 0.918291, 1.43597", \
            "0.172084, 0.275125, 0.342989, 0.454757, 0.641292, 0.952317, 1.46995", \
            "0.222864, 0.327741, 0.395813, 0.507786, 0.694464, 1.0056, 1.52325", \
            "0.295938, 0.405814, 0.473801, 0.585792, 0.772811, 1.08361, 1.60189", \
            "0.394194, 0.516209, 0.583987, 0.695714, 0.882574, 1.19382, 1.71218", \
            "0.520422, 0.666887, 0.735567, 0.846954, 1.03359, 1.34463, 1.86292" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0285006, 0.163824, 0.26006, 0.419349, 0.686129, 1.13081, 1.87197", \
            "0.0302714, 0.164042, 0.260182, 0.419489, 0.686216, 1.13084, 1.8719", \
            "0.0327647, 0.164482, 0.260545, 0.419722, 0.686432, 1.13099, 1.87184", \
            "0.0382018, 0.165634, 0.261271, 0.42021, 0.686774, 1.1313, 1.87227", \
            "0.0488264, 0.168225, 0.262748, 0.421222, 0.687546, 1.13197, 1.8728", \
            "0.0666138, 0.175296, 0.266418, 0.42334, 0.689304, 1.13321, 1.87386", \
            "0.0929415, 0.193693, 0.277213, 0.428966, 0.692631, 1.13603, 1.87589" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.161213, 0.264822, 0.323885, 0.419354, 0.578125, 0.842224, 1.2821", \
            "0.192686, 0.296365, 0.355525, 0.450849, 0.609637, 0.873755, 1.31364", \
            "0.220161, 0.324886, 0.384062, 0.479705, 0.638533, 0.902673, 1.34256", \
            "0.265086, 0.373058, 0.432944, 0.528977, 0.687839, 0.952244, 1.39234", \
            "0.331362, 0.446017, 0.506893, 0.603599, 0.763326, 1.028, 1.46786", \
            "0.419876, 0.547786, 0.610366, 0.707878, 0.867949, 1.13317, 1.57419", \
            "0.533363, 0.685648, 0.752424, 0.852212, 1.01286, 1.27808, 1.71926" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0394103, 0.143658, 0.217628, 0.342563, 0.554233, 0.908411, 1.49911", \
            "0.039929, 0.143978, 0.217832, 0.342717, 0.554213, 0.908274, 1.49904", \
            "0.0414615, 0.144762, 0.218318, 0.342997, 0.554544, 0.90838, 1.49892", \
            "0.0453177, 0.147459, 0.220366, 0.344293, 0.555189, 0.908815, 1.49927", \
            "0.0536832, 0.153155, 0.224698, 0.347448, 0.557333, 0.910378, 1.50032", \
            "0.0695287, 0.164664, 0.233028, 0.352846, 0.561021, 0.913117, 1.50268", \
            "0.0952377, 0.188545, 0.251507, 0.36505, 0.567816, 0.917235, 1.50616" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00714077, 0.00753252, 0.007556, 0.00756144, 0.0075455, 0.007494, 0.007385", \
            "0.00671126, 0.00708772, 0.0071468, 0.00720734, 0.0072197, 0.007197, 0.007115", \
            "0.00658012, 0.00692362, 0.0069903, 0.00705164, 0.0070132, 0.007015, 0.006965", \
            "0.00655453, 0.00684662, 0.0069238, 0.00698744, 0.007061, 0.006938, 0.007267", \
            "0.00677696, 0.00699512, 0.0070695, 0.00714334, 0.0072127, 0.007313, 0.007061", \
            "0.0075119, 0.00762512, 0.0076892, 0.00775954, 0.0078306, 0.00787, 0.008008", \
            "0.00931073, 0.00926782, 0.0093108, 0.00936804, 0.0094334, 0.009501, 0.009586" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00694404, 0.00738192, 0.0074342, 0.00746634, 0.0074846, 0.007493, 0.007496", \
            "0.00660691, 0.00699662, 0.0070636, 0.00711454, 0.0071444, 0.007162, 0.007171", \
            "0.0065482, 0.00690392, 0.00698, 0.00704054, 0.0070765, 0.007129, 0.007142", \
            "0.00658635, 0.00688492, 0.0069681, 0.00703964, 0.0070938, 0.007147, 0.007062", \
            "0.00684833, 0.00705842, 0.0071417, 0.00722124, 0.0072849, 0.007347, 0.007456", \
            "0.00758974, 0.00766962, 0.0077423, 0.00782124, 0.0078945, 0.007955, 0.008057", \
            "0.00936439, 0.00925322, 0.0093006, 0.00936634, 0.0094374, 0.009507, 0.009579" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00798673, 0.00838812, 0.0084313, 0.00845864, 0.0084654, 0.008437, 0.00835", \
            "0.00762383, 0.00799702, 0.008077, 0.00812414, 0.0081521, 0.008149, 0.008088", \
            "0.00751571, 0.00785552, 0.0079308, 0.00801904, 0.0080447, 0.007975, 0.00794", \
            "0.00750157, 0.00778932, 0.007868, 0.00795084, 0.0080437, 0.007997, 0.008237", \
            "0.0077232, 0.00793462, 0.0080112, 0.00808584, 0.0081483, 0.008262, 0.008166", \
            "0.00844546, 0.00855012, 0.0086135, 0.00868534, 0.0087561, 0.008833, 0.008852", \
            "0.0101986, 0.0101486, 0.0101882, 0.0102435, 0.0103093, 0.010373, 0.010455" \
          );
        }
        fall_power (ixthal_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00773029, 0.00816732, 0.0082151, 0.00824214, 0.0082566, 0.008264, 0.008266", \
            "0.00744542, 0.00785072, 0.0079065, 0.00795204, 0.0079728, 0.007984, 0.007991", \
            "0.00737506, 0.00775712, 0.0078244, 0.00787044, 0.0078918, 0.007933, 0.007941", \
            "0.00734401, 0.00768492, 0.0077618, 0.00782114, 0.0078556, 0.007904, 0.007791", \
            "0.00743945, 0.00770592, 0.0077899, 0.00786264, 0.0079159, 0.007946, 0.008084", \
            "0.00791671, 0.00806152, 0.0081405, 0.00821984, 0.0082867, 0.008337, 0.008403", \
            "0.00938881, 0.00935832, 0.009415, 0.00948544, 0.0095552, 0.009619, 0.009686" \
          );
        }
      }
    }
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
