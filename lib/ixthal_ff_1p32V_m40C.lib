/* Ixthal cells at corner ff: mos_ff, 1.32 V, -40 C.
   Written by views/liberty.tcl from the characteriser's ngspice runs (char/characterise.tcl);
   regenerate with 'make liberty', do not edit the file itself.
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
  cell (TH22) {
    area : 38.7072;
    cell_footprint : "TH22";
    cell_leakage_power : 392.585;
    leakage_power () {
      value : 448.718;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 388.128;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 339.844;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 316.649;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 414.553;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 447.617;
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
      capacitance : 0.00889984;
      rise_capacitance : 0.00891294;
      rise_capacitance_range (0.00613682, 0.0110257);
      fall_capacitance : 0.00888674;
      fall_capacitance_range (0.00575072, 0.011154);
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00935927;
      rise_capacitance : 0.00925094;
      rise_capacitance_range (0.00723348, 0.0107681);
      fall_capacitance : 0.0094676;
      fall_capacitance_range (0.0068933, 0.0112315);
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
            "0.126234, 0.183114, 0.213498, 0.260507, 0.336844, 0.462876, 0.672451", \
            "0.157536, 0.215797, 0.246368, 0.293488, 0.369858, 0.495925, 0.705497", \
            "0.182188, 0.243423, 0.274634, 0.322114, 0.398792, 0.524825, 0.73446", \
            "0.220778, 0.287342, 0.319392, 0.367729, 0.444734, 0.571658, 0.781725", \
            "0.279674, 0.354269, 0.387974, 0.437258, 0.514934, 0.641951, 0.852773", \
            "0.36884, 0.455738, 0.492855, 0.544375, 0.622974, 0.749986, 0.960505", \
            "0.503365, 0.608207, 0.652062, 0.709726, 0.792077, 0.920751, 1.13183" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0436107, 0.0934844, 0.129939, 0.192484, 0.300282, 0.483094, 0.789924", \
            "0.0464435, 0.0953505, 0.131214, 0.193089, 0.30065, 0.483148, 0.78986", \
            "0.0503935, 0.0982224, 0.13327, 0.194639, 0.301851, 0.483822, 0.790045", \
            "0.0569338, 0.103892, 0.137769, 0.197939, 0.303729, 0.485134, 0.791459", \
            "0.0681136, 0.114308, 0.145691, 0.203178, 0.306847, 0.487128, 0.792222", \
            "0.0863271, 0.132602, 0.16089, 0.213663, 0.312912, 0.48954, 0.793808", \
            "0.112775, 0.162521, 0.189064, 0.237386, 0.329992, 0.500308, 0.799204" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.126776, 0.192762, 0.229984, 0.288574, 0.384617, 0.543613, 0.808156", \
            "0.155274, 0.222068, 0.259484, 0.31816, 0.414308, 0.573399, 0.838021", \
            "0.176415, 0.245108, 0.28299, 0.342262, 0.438492, 0.597679, 0.86239", \
            "0.206853, 0.278938, 0.317623, 0.377567, 0.474626, 0.634726, 0.899526", \
            "0.247798, 0.324924, 0.364532, 0.425036, 0.522762, 0.683343, 0.949555", \
            "0.298319, 0.383679, 0.425319, 0.486934, 0.584733, 0.745278, 1.0118", \
            "0.350559, 0.449118, 0.495592, 0.561127, 0.661219, 0.822606, 1.08909" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0449184, 0.107428, 0.152451, 0.228939, 0.35975, 0.580418, 0.949821", \
            "0.0474552, 0.108825, 0.153476, 0.229424, 0.360032, 0.580419, 0.949707", \
            "0.0515787, 0.111113, 0.155308, 0.230932, 0.360985, 0.580862, 0.949997", \
            "0.0581568, 0.115351, 0.158768, 0.233694, 0.362988, 0.58258, 0.951135", \
            "0.06792, 0.122661, 0.164133, 0.237449, 0.365766, 0.584702, 0.953316", \
            "0.0833277, 0.136076, 0.174896, 0.244769, 0.369879, 0.586868, 0.955252", \
            "0.103826, 0.159249, 0.196206, 0.261765, 0.3815, 0.593917, 0.958777" \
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
            "0.123145, 0.18018, 0.210544, 0.257542, 0.333865, 0.459873, 0.669423", \
            "0.148326, 0.206934, 0.237532, 0.284706, 0.361117, 0.487155, 0.696729", \
            "0.168284, 0.229654, 0.260893, 0.308441, 0.385201, 0.511347, 0.720889", \
            "0.201547, 0.267138, 0.2992, 0.347567, 0.424644, 0.551407, 0.761615", \
            "0.254652, 0.326569, 0.360094, 0.409413, 0.487277, 0.614468, 0.825341", \
            "0.335863, 0.418739, 0.455237, 0.506794, 0.585728, 0.71319, 0.924047", \
            "0.456682, 0.556543, 0.598876, 0.655876, 0.738853, 0.868738, 1.08072" \
          );
        }
        rise_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0441704, 0.0936399, 0.130017, 0.192505, 0.300261, 0.483046, 0.789856", \
            "0.046701, 0.0954084, 0.131409, 0.193452, 0.300609, 0.483217, 0.7899", \
            "0.0492311, 0.0977357, 0.133179, 0.1947, 0.301514, 0.483667, 0.790188", \
            "0.0537307, 0.102607, 0.136793, 0.197524, 0.303288, 0.485154, 0.790826", \
            "0.0629347, 0.110988, 0.143596, 0.201828, 0.306324, 0.486451, 0.792789", \
            "0.0795089, 0.126755, 0.156707, 0.211589, 0.312588, 0.489678, 0.794299", \
            "0.103854, 0.153613, 0.181405, 0.232368, 0.328252, 0.500224, 0.800252" \
          );
        }
        cell_fall (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.128485, 0.194435, 0.231641, 0.290211, 0.386238, 0.545219, 0.809746", \
            "0.151112, 0.217973, 0.255381, 0.314044, 0.410174, 0.569266, 0.833861", \
            "0.167306, 0.236138, 0.274048, 0.333261, 0.429594, 0.588769, 0.853409", \
            "0.191507, 0.263543, 0.302294, 0.36226, 0.459301, 0.619329, 0.884274", \
            "0.225134, 0.301647, 0.341459, 0.402151, 0.499946, 0.660528, 0.926539", \
            "0.26557, 0.349805, 0.391759, 0.454034, 0.552366, 0.713142, 0.97957", \
            "0.30147, 0.39826, 0.444782, 0.511218, 0.612715, 0.775288, 1.0425" \
          );
        }
        fall_transition (ixthal_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0450002, 0.107427, 0.152449, 0.228926, 0.359725, 0.58039, 0.949785", \
            "0.0473016, 0.108592, 0.153402, 0.229513, 0.359993, 0.580424, 0.949697", \
            "0.0507074, 0.110817, 0.155093, 0.230694, 0.360836, 0.580869, 0.949874", \
            "0.0555453, 0.11472, 0.158286, 0.233377, 0.362655, 0.582026, 0.950648", \
            "0.0634262, 0.120946, 0.163294, 0.236772, 0.365439, 0.58445, 0.952453", \
            "0.0772403, 0.13302, 0.173303, 0.244155, 0.369895, 0.586759, 0.954721", \
            "0.0968918, 0.154031, 0.192715, 0.260489, 0.381974, 0.594803, 0.959283" \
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
