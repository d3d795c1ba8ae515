/* Ixthal cells at corner tt: mos_tt, 1.2 V, 27 C.
   Written by views/liberty.tcl from the characteriser's ngspice runs (char/characterise.tcl);
   regenerate with 'make liberty', do not edit the file itself.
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
  cell (TH22) {
    area : 38.7072;
    cell_footprint : "TH22";
    cell_leakage_power : 178.715;
    leakage_power () {
      value : 190.25;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 179.581;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 181.706;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 163.572;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 213.179;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 143.999;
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
      capacitance : 0.00798444;
      rise_capacitance : 0.00805612;
      rise_capacitance_range (0.00580001, 0.0104382);
      fall_capacitance : 0.00791277;
      fall_capacitance_range (0.0054465, 0.0105714);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0085053;
      rise_capacitance : 0.00846005;
      rise_capacitance_range (0.00679528, 0.0102039);
      fall_capacitance : 0.00855055;
      fall_capacitance_range (0.00645075, 0.0106408);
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
            "0.185828, 0.271198, 0.317789, 0.390905, 0.510776, 0.709411, 1.04005", \
            "0.221989, 0.308047, 0.354654, 0.427648, 0.547615, 0.746274, 1.0769", \
            "0.254064, 0.342487, 0.389377, 0.462896, 0.582577, 0.78112, 1.11178", \
            "0.306118, 0.400557, 0.448496, 0.522577, 0.643004, 0.841802, 1.1722", \
            "0.385353, 0.491241, 0.540797, 0.615807, 0.736895, 0.936741, 1.26777", \
            "0.50082, 0.625455, 0.678575, 0.755518, 0.877081, 1.07687, 1.40906", \
            "0.667464, 0.820999, 0.881825, 0.963905, 1.08722, 1.28658, 1.61809" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0630173, 0.140641, 0.198165, 0.296859, 0.46647, 0.753067, 1.2329", \
            "0.0649089, 0.141601, 0.198762, 0.297215, 0.466531, 0.753034, 1.23276", \
            "0.0690099, 0.143676, 0.200258, 0.298131, 0.467144, 0.75313, 1.23274", \
            "0.0769989, 0.1493, 0.204233, 0.300685, 0.468621, 0.754129, 1.23356", \
            "0.0908992, 0.160906, 0.212359, 0.305935, 0.471641, 0.756217, 1.23503", \
            "0.114106, 0.182817, 0.228937, 0.316414, 0.477306, 0.758946, 1.23729", \
            "0.149082, 0.221064, 0.261183, 0.339268, 0.490456, 0.764894, 1.23941" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19471, 0.295425, 0.3518, 0.440432, 0.585627, 0.826053, 1.22624", \
            "0.226593, 0.327385, 0.383775, 0.472648, 0.617996, 0.858539, 1.25875", \
            "0.255546, 0.357781, 0.414635, 0.503518, 0.649001, 0.889939, 1.29022", \
            "0.301313, 0.407574, 0.465312, 0.554922, 0.70114, 0.942033, 1.34288", \
            "0.366253, 0.4799, 0.538985, 0.630011, 0.777281, 1.01911, 1.4208", \
            "0.451157, 0.576934, 0.638065, 0.730215, 0.878062, 1.12106, 1.52386", \
            "0.552642, 0.69853, 0.764432, 0.859362, 1.00773, 1.25014, 1.65292" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0672278, 0.159678, 0.225967, 0.338599, 0.531368, 0.856743, 1.40152", \
            "0.0683706, 0.160236, 0.226326, 0.338862, 0.531424, 0.856635, 1.40138", \
            "0.071784, 0.161772, 0.227458, 0.339491, 0.531788, 0.856936, 1.40134", \
            "0.0801456, 0.166442, 0.231044, 0.342009, 0.533337, 0.857647, 1.4018", \
            "0.0938397, 0.175085, 0.237887, 0.347339, 0.537383, 0.860578, 1.40366", \
            "0.115667, 0.190597, 0.249421, 0.355066, 0.5426, 0.864825, 1.40765", \
            "0.148713, 0.219258, 0.272614, 0.370927, 0.55126, 0.868972, 1.41105" \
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
            "0.182652, 0.268189, 0.314748, 0.387829, 0.507664, 0.706261, 1.03686", \
            "0.215246, 0.301585, 0.348205, 0.421252, 0.541124, 0.739798, 1.0704", \
            "0.24301, 0.331703, 0.37862, 0.452103, 0.571753, 0.770362, 1.10102", \
            "0.289595, 0.383592, 0.431545, 0.50562, 0.626037, 0.824781, 1.15534", \
            "0.364055, 0.467103, 0.516632, 0.591771, 0.7129, 0.912679, 1.24372", \
            "0.476365, 0.594661, 0.647262, 0.724332, 0.846238, 1.04608, 1.37815", \
            "0.641143, 0.785347, 0.844306, 0.925915, 1.04986, 1.24984, 1.58152" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.063837, 0.140831, 0.198254, 0.296868, 0.466424, 0.752985, 1.23279", \
            "0.0655615, 0.141723, 0.19888, 0.29719, 0.466594, 0.752987, 1.23279", \
            "0.0687882, 0.14359, 0.200182, 0.298016, 0.466977, 0.753283, 1.2329", \
            "0.0743249, 0.148438, 0.203732, 0.300451, 0.468475, 0.754188, 1.23317", \
            "0.084532, 0.157885, 0.210683, 0.304882, 0.471306, 0.755889, 1.2347", \
            "0.10426, 0.175593, 0.224334, 0.314148, 0.476558, 0.758594, 1.23624", \
            "0.136551, 0.208666, 0.251631, 0.333873, 0.488322, 0.7642, 1.23935" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.19787, 0.298523, 0.35487, 0.443472, 0.588637, 0.829033, 1.22919", \
            "0.226634, 0.327475, 0.383858, 0.472706, 0.618013, 0.858529, 1.25872", \
            "0.250464, 0.352749, 0.409547, 0.498378, 0.643837, 0.884694, 1.28494", \
            "0.28862, 0.394899, 0.452602, 0.542163, 0.688246, 0.929093, 1.3299", \
            "0.345023, 0.457951, 0.51715, 0.608208, 0.755382, 0.997162, 1.39876", \
            "0.421238, 0.544569, 0.606036, 0.698647, 0.846716, 1.08958, 1.49212", \
            "0.512431, 0.654195, 0.720281, 0.816186, 0.965664, 1.20856, 1.61118" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0673903, 0.159707, 0.225971, 0.338581, 0.53133, 0.856685, 1.40144", \
            "0.0683864, 0.160198, 0.226302, 0.338848, 0.531414, 0.856697, 1.40143", \
            "0.0713968, 0.161612, 0.227199, 0.339259, 0.531598, 0.856917, 1.40128", \
            "0.07807, 0.165773, 0.230571, 0.341737, 0.533127, 0.857676, 1.40181", \
            "0.0879637, 0.17332, 0.236724, 0.34659, 0.536822, 0.859936, 1.40344", \
            "0.105667, 0.186479, 0.247132, 0.3539, 0.541765, 0.863911, 1.40666", \
            "0.135927, 0.211685, 0.267991, 0.369153, 0.550929, 0.868503, 1.40959" \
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
