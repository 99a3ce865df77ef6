/* Suhold cells at typ: ngspice on the Magic-extracted netlists, mos_tt, 1.2 V, 25 C.
   Written by python -m suhold char; do not edit. */
library (suhold_typ_1p20V_25C) {
  comment : "Suhold standard cells for IHP SG13G2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (suhold_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : suhold_typ_1p20V_25C;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (constraint_template_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_constraint_template_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (power_template_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_power_template_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (su_dynlat_1) {
    area : 12.7008;
    cell_footprint : "su_dynlat";
    /* The hold states' leakage is valid up to the retention time. su_dynlat_1 retention at typ (mos_tt, 1.2 V, 25 C, pex netlist): 154 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 145.285;
    leakage_power () {
      value : 146.185;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 127.373;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 195.466;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 137.312;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 95.3441;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 170.032;
      when : "D&GATE&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0694972, 0.0995276, 0.137706, 0.252272, 0.371297, 0.569554, 0.899865", \
            "0.0982616, 0.127975, 0.166141, 0.280938, 0.400068, 0.598392, 0.928743", \
            "0.122155, 0.153287, 0.191557, 0.306355, 0.425531, 0.623894, 0.954277", \
            "0.155877, 0.189289, 0.228181, 0.343664, 0.462794, 0.661143, 0.991539", \
            "0.201007, 0.239944, 0.279508, 0.394751, 0.514649, 0.713055, 1.04337", \
            "0.259769, 0.308351, 0.351545, 0.466668, 0.585927, 0.784739, 1.11589", \
            "0.334752, 0.396788, 0.44977, 0.569399, 0.689343, 0.888373, 1.21908" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198053, 0.053408, 0.1057, 0.270683, 0.44337, 0.731243, 1.21082", \
            "0.0202551, 0.0535801, 0.105741, 0.270683, 0.44337, 0.731245, 1.21082", \
            "0.0235939, 0.0553342, 0.106355, 0.270697, 0.443373, 0.731242, 1.21082", \
            "0.0296696, 0.05876, 0.108883, 0.271794, 0.44364, 0.731231, 1.21082", \
            "0.0395411, 0.0662256, 0.112061, 0.273776, 0.445532, 0.732546, 1.211", \
            "0.0541096, 0.0820275, 0.121819, 0.275882, 0.447176, 0.734537, 1.21308", \
            "0.076018, 0.109852, 0.145944, 0.286505, 0.453416, 0.738437, 1.21605" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0861875, 0.115817, 0.148693, 0.24113, 0.336085, 0.494034, 0.757032", \
            "0.112451, 0.141789, 0.174707, 0.267286, 0.362297, 0.520278, 0.783304", \
            "0.13707, 0.167733, 0.200908, 0.2936, 0.388639, 0.546647, 0.809689", \
            "0.170572, 0.203625, 0.238389, 0.332948, 0.427922, 0.585874, 0.848893", \
            "0.214693, 0.252379, 0.288393, 0.383349, 0.479838, 0.638818, 0.901652", \
            "0.271378, 0.317094, 0.356964, 0.453075, 0.548757, 0.707781, 0.972703", \
            "0.342501, 0.399891, 0.448473, 0.551553, 0.648493, 0.807824, 1.07186" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216158, 0.0475501, 0.0850548, 0.205197, 0.332932, 0.546655, 0.90298", \
            "0.021773, 0.0477263, 0.085127, 0.205204, 0.332934, 0.546629, 0.902939", \
            "0.0249998, 0.0495173, 0.085852, 0.20531, 0.332951, 0.546652, 0.902979", \
            "0.0305411, 0.0543159, 0.0906487, 0.207737, 0.333768, 0.54669, 0.902974", \
            "0.0399547, 0.0620672, 0.0951466, 0.21147, 0.337903, 0.549809, 0.904094", \
            "0.0540512, 0.0770545, 0.106318, 0.215027, 0.339895, 0.553231, 0.908078", \
            "0.0755831, 0.102999, 0.130727, 0.229379, 0.348822, 0.557605, 0.911579" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0758534, 0.105933, 0.144304, 0.259091, 0.378084, 0.57617, 0.906189", \
            "0.10532, 0.135212, 0.173545, 0.288439, 0.407502, 0.605648, 0.935709", \
            "0.130446, 0.160819, 0.199117, 0.314047, 0.433148, 0.631326, 0.961372", \
            "0.167213, 0.199548, 0.238195, 0.353095, 0.472163, 0.670285, 1.00028", \
            "0.212028, 0.248972, 0.288567, 0.40341, 0.52247, 0.720368, 1.05016", \
            "0.246758, 0.293485, 0.33668, 0.451629, 0.570287, 0.768035, 1.09758", \
            "0.219848, 0.282206, 0.336324, 0.455444, 0.573237, 0.770184, 1.09899" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198046, 0.0533875, 0.105682, 0.270684, 0.443372, 0.731245, 1.21082", \
            "0.0198799, 0.053442, 0.105698, 0.270683, 0.443372, 0.731243, 1.21082", \
            "0.0214396, 0.0540627, 0.105852, 0.270686, 0.443374, 0.731255, 1.21082", \
            "0.0253376, 0.0566397, 0.107157, 0.270925, 0.443397, 0.731238, 1.21082", \
            "0.0333141, 0.0627032, 0.110326, 0.271951, 0.443965, 0.731518, 1.21083", \
            "0.0474794, 0.0774838, 0.119553, 0.274314, 0.445299, 0.732441, 1.21147", \
            "0.0711537, 0.107835, 0.145619, 0.283372, 0.448842, 0.734245, 1.21288" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.11705, 0.146802, 0.179933, 0.272659, 0.367671, 0.52558, 0.788459", \
            "0.146131, 0.175864, 0.208989, 0.301725, 0.396749, 0.554683, 0.817592", \
            "0.164956, 0.194694, 0.227825, 0.320577, 0.415615, 0.573564, 0.836492", \
            "0.191586, 0.221322, 0.254474, 0.34727, 0.442326, 0.600296, 0.863254", \
            "0.228756, 0.258474, 0.291649, 0.38449, 0.479577, 0.637536, 0.900558", \
            "0.279953, 0.309846, 0.343116, 0.436066, 0.531192, 0.689212, 0.952263", \
            "0.348882, 0.379748, 0.413436, 0.506626, 0.601812, 0.759914, 1.02297" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216145, 0.0474839, 0.0849643, 0.205172, 0.332953, 0.546649, 0.902979", \
            "0.0216163, 0.0474887, 0.0849706, 0.205174, 0.332926, 0.546648, 0.902978", \
            "0.0216645, 0.0475113, 0.0849762, 0.205175, 0.332954, 0.54665, 0.90298", \
            "0.0216787, 0.0475639, 0.0850097, 0.205204, 0.332952, 0.546648, 0.902937", \
            "0.0217778, 0.0476483, 0.0850707, 0.2052, 0.33289, 0.546568, 0.902919", \
            "0.0223256, 0.048039, 0.0853028, 0.205267, 0.332958, 0.546614, 0.902797", \
            "0.0241547, 0.0495466, 0.0862896, 0.205564, 0.333099, 0.546724, 0.902904" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00439007, 0.0047642, 0.00492707, 0.00499638, 0.00500525, 0.00498825, 0.00500386", \
            "0.00393382, 0.00419317, 0.00436033, 0.00449665, 0.00452567, 0.00453653, 0.00456564", \
            "0.00392901, 0.00412453, 0.00427437, 0.00443708, 0.00448581, 0.00451247, 0.00455044", \
            "0.00421936, 0.00433552, 0.00445642, 0.00461756, 0.00468395, 0.00472773, 0.00478237", \
            "0.00512319, 0.00512707, 0.00521095, 0.00535678, 0.00541467, 0.00547378, 0.00554582", \
            "0.00730928, 0.00714868, 0.00716681, 0.00727168, 0.00734304, 0.00738407, 0.0074601", \
            "0.0121727, 0.0117177, 0.0116345, 0.0116413, 0.0116901, 0.011761, 0.011833" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0105117, 0.0109138, 0.0110825, 0.00784398, 0.0111966, 0.0112072, 0.0112125", \
            "0.0101386, 0.0104369, 0.0106162, 0.010764, 0.0108034, 0.0108282, 0.0108427", \
            "0.0101862, 0.0104152, 0.0105907, 0.0107673, 0.0108222, 0.0108577, 0.01088", \
            "0.0105224, 0.0106582, 0.0108126, 0.011004, 0.0110757, 0.0111251, 0.0111579", \
            "0.0114595, 0.0114665, 0.011579, 0.011765, 0.0118475, 0.0119111, 0.0119558", \
            "0.0136625, 0.0134742, 0.0135197, 0.013668, 0.0137526, 0.0138262, 0.0138835", \
            "0.0185199, 0.0180045, 0.0179406, 0.0180047, 0.0180738, 0.0181472, 0.0182129" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00736386, 0.00777207, 0.00801468, 0.00820644, 0.00824733, 0.00832376, 0.00827961", \
            "0.00715354, 0.00750011, 0.00773249, 0.00795454, 0.00801404, 0.00804308, 0.00807308", \
            "0.00727277, 0.00756178, 0.00777945, 0.00802705, 0.00810695, 0.00815416, 0.00819493", \
            "0.00770693, 0.00792162, 0.00810367, 0.00836138, 0.00846791, 0.00853676, 0.00860194", \
            "0.00885018, 0.00895307, 0.00909491, 0.00933255, 0.00944188, 0.00953972, 0.00963807", \
            "0.0115082, 0.0114429, 0.01151, 0.0116912, 0.0118122, 0.0119036, 0.0120198", \
            "0.0173217, 0.0169296, 0.0168729, 0.0169272, 0.017007, 0.0171181, 0.0172445" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0110745, 0.0115261, 0.0118015, 0.0120287, 0.012095, 0.0121284, 0.0121453", \
            "0.0108727, 0.011323, 0.0115959, 0.0118222, 0.0118854, 0.0119232, 0.0119416", \
            "0.0110155, 0.011466, 0.0117329, 0.0119607, 0.0120252, 0.0120642, 0.0120832", \
            "0.0114598, 0.0118942, 0.0121642, 0.0123978, 0.0124637, 0.0125048, 0.0125254", \
            "0.01255, 0.0129603, 0.0132296, 0.0134739, 0.0135461, 0.0135908, 0.0136147", \
            "0.0150001, 0.01537, 0.015635, 0.0158982, 0.0159807, 0.0160337, 0.0160632", \
            "0.0202536, 0.0205624, 0.0208145, 0.0210984, 0.0211965, 0.0212635, 0.0213031" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00307042;
      rise_capacitance : 0.00310356;
      fall_capacitance : 0.00303727;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0205078, -0.0495722, 0.00230005, 0.143597", \
            "-0.0596991, -0.064076, -0.00079751, 0.171454", \
            "-0.0794227, -0.113175, -0.0686461, 0.146828", \
            "-0.0884326, -0.155976, -0.131299, 0.120425" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.00449219, 0.0697098, 0.102747, 0.131918", \
            "0.0117836, 0.0859074, 0.118944, 0.146033", \
            "0.0481895, 0.15098, 0.160153, 0.166762", \
            "0.117541, 0.269907, 0.255532, 0.201111" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.096875, 0.218398, 0.308965, 0.353914", \
            "0.267008, 0.329037, 0.388789, 0.412051", \
            "0.459379, 0.472527, 0.508159, 0.524779", \
            "0.922591, 0.900648, 0.757802, 0.70182" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0867188, 0.0447932, 0.028311, 0.0230283", \
            "0.24713, 0.191096, 0.170249, 0.159038", \
            "0.3841, 0.327554, 0.296643, 0.279188", \
            "0.560714, 0.522287, 0.513641, 0.478354" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00067477, -0.00203982, -0.00203975, -0.00204014, -0.00204097, -0.00204177, -0.00204243" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00209092, 0.00211142, 0.00212301, 0.00212868, 0.00213239, 0.00213387, 0.00213208" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00166951, -0.00164048, -0.00162517, -0.00161233, -0.0016044, -0.00161049, -0.00162984" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0013858, 0.00138524, 0.00138413, 0.0013821, 0.00137825, 0.00137202, 0.00136204" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00577361;
      rise_capacitance : 0.00583965;
      fall_capacitance : 0.00570757;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.118359, 0.473699, 1.06895, 2.10022" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0019284, 0.00176349, 0.00191579, 0.00237069, 0.00347858, 0.00596092, 0.0112699" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00578329, 0.00554062, 0.00565368, 0.00606473, 0.00712901, 0.00957221, 0.0148416" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00195246, 0.00176674, 0.00191875, 0.00237957, 0.00350712, 0.00602896, 0.0113968" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00589626, 0.00564773, 0.00575556, 0.0061556, 0.00720222, 0.00962164, 0.0148645" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (su_sehlat_1) {
    area : 39.9168;
    cell_footprint : "su_sehlat";
    /* The hold states' leakage is valid up to the retention time. su_sehlat_1 retention at typ (mos_tt, 1.2 V, 25 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 416.109;
    leakage_power () {
      value : 328.586;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 584.39;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 327.602;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 487.22;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 348.53;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 420.325;
      when : "D&GATE&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.251049, 0.288345, 0.326134, 0.429697, 0.53702, 0.716061, 1.0147", \
            "0.283351, 0.320643, 0.358432, 0.461996, 0.569319, 0.748359, 1.04699", \
            "0.307646, 0.344904, 0.382678, 0.486242, 0.593568, 0.772609, 1.07125", \
            "0.343377, 0.380565, 0.418315, 0.521883, 0.629209, 0.80825, 1.10688", \
            "0.394819, 0.431847, 0.469533, 0.573094, 0.680433, 0.859478, 1.15811", \
            "0.469634, 0.50633, 0.543881, 0.647467, 0.754806, 0.933856, 1.23245", \
            "0.581009, 0.617227, 0.65459, 0.75822, 0.865574, 1.04464, 1.34328" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0415396, 0.0687394, 0.108898, 0.251265, 0.406648, 0.666894, 1.10106", \
            "0.0415368, 0.0687361, 0.108897, 0.251265, 0.406647, 0.666895, 1.10105", \
            "0.0414795, 0.0686832, 0.108864, 0.25126, 0.406645, 0.666904, 1.10105", \
            "0.0413754, 0.0685798, 0.108801, 0.251247, 0.406642, 0.666893, 1.10106", \
            "0.0411177, 0.0683299, 0.108649, 0.251203, 0.406628, 0.666891, 1.10106", \
            "0.0405918, 0.0678147, 0.108332, 0.251151, 0.406607, 0.666819, 1.10102", \
            "0.0399081, 0.0670694, 0.107859, 0.251051, 0.40656, 0.666867, 1.10105" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.244971, 0.279061, 0.315845, 0.421681, 0.531931, 0.715931, 1.02292", \
            "0.275189, 0.309279, 0.346066, 0.451916, 0.562175, 0.746183, 1.05318", \
            "0.295938, 0.330009, 0.366796, 0.472663, 0.582939, 0.766966, 1.07398", \
            "0.323589, 0.357633, 0.394425, 0.500326, 0.610627, 0.794677, 1.10171", \
            "0.358937, 0.392918, 0.429702, 0.53565, 0.645981, 0.830076, 1.13715", \
            "0.401273, 0.43511, 0.471873, 0.577891, 0.688286, 0.872449, 1.17958", \
            "0.44627, 0.479821, 0.516529, 0.622651, 0.733126, 0.917383, 1.22465" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0381312, 0.0632304, 0.102972, 0.241774, 0.391291, 0.641381, 1.05854", \
            "0.0381203, 0.0632228, 0.102969, 0.241774, 0.391291, 0.641397, 1.05854", \
            "0.0380779, 0.063194, 0.102955, 0.241771, 0.39129, 0.64138, 1.05854", \
            "0.0380117, 0.0631429, 0.102926, 0.241766, 0.391287, 0.64138, 1.05855", \
            "0.037884, 0.0630507, 0.102879, 0.241728, 0.391269, 0.641374, 1.05854", \
            "0.0376097, 0.0628451, 0.102767, 0.241741, 0.391279, 0.641294, 1.05851", \
            "0.0371233, 0.0624392, 0.102534, 0.241704, 0.391261, 0.641373, 1.05855" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.209684, 0.248475, 0.2869, 0.390292, 0.497271, 0.675841, 0.973902", \
            "0.259618, 0.299136, 0.337992, 0.441683, 0.548771, 0.727435, 1.0256", \
            "0.314154, 0.354148, 0.393291, 0.49721, 0.604374, 0.783088, 1.08129", \
            "0.41618, 0.456487, 0.495794, 0.599908, 0.707151, 0.885872, 1.18401", \
            "0.612594, 0.65345, 0.692972, 0.797113, 0.904443, 1.08323, 1.3813", \
            "0.972027, 1.02197, 1.06652, 1.17161, 1.27869, 1.45728, 1.75514", \
            "1.54284, 1.61449, 1.67962, 1.80399, 1.91153, 2.08941, 2.38616" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0442207, 0.0712277, 0.110439, 0.251586, 0.406739, 0.666928, 1.10107", \
            "0.0454743, 0.0723503, 0.111105, 0.251698, 0.406767, 0.666943, 1.10106", \
            "0.0463196, 0.0730871, 0.111529, 0.251761, 0.40678, 0.666941, 1.10108", \
            "0.0470264, 0.0736922, 0.111884, 0.251809, 0.40679, 0.66695, 1.10106", \
            "0.048591, 0.0750621, 0.112738, 0.251942, 0.406817, 0.666951, 1.10108", \
            "0.0651934, 0.0915262, 0.123952, 0.254153, 0.407219, 0.667061, 1.10111", \
            "0.10271, 0.14002, 0.174735, 0.280504, 0.417482, 0.669326, 1.10185" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.22567, 0.260928, 0.298287, 0.404308, 0.514457, 0.698295, 1.00509", \
            "0.254694, 0.289894, 0.327316, 0.433458, 0.543657, 0.727551, 1.0344", \
            "0.274424, 0.309582, 0.347034, 0.453292, 0.563545, 0.747489, 1.05441", \
            "0.301746, 0.337028, 0.374536, 0.480938, 0.591256, 0.775257, 1.08224", \
            "0.337051, 0.372413, 0.410029, 0.516626, 0.627043, 0.811101, 1.11814", \
            "0.386413, 0.421891, 0.459564, 0.566367, 0.676933, 0.861108, 1.1682", \
            "0.452313, 0.488594, 0.526586, 0.633521, 0.744234, 0.928596, 1.23585" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0394806, 0.0640971, 0.103338, 0.241838, 0.391312, 0.641391, 1.05855", \
            "0.0395079, 0.0641201, 0.103344, 0.241842, 0.391311, 0.64139, 1.05855", \
            "0.0394883, 0.0641124, 0.103334, 0.241837, 0.39131, 0.641391, 1.05855", \
            "0.0399638, 0.0643124, 0.103383, 0.241831, 0.391307, 0.641388, 1.05856", \
            "0.0398946, 0.0644784, 0.103537, 0.241855, 0.391332, 0.641405, 1.05855", \
            "0.0401418, 0.0646723, 0.103635, 0.24189, 0.391333, 0.641347, 1.05853", \
            "0.0415914, 0.0660695, 0.104499, 0.242073, 0.391414, 0.641454, 1.05859" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0310082, 0.031142, 0.0312673, 0.0313824, 0.0314896, 0.0315943, 0.0317748", \
            "0.0305276, 0.0306602, 0.0307939, 0.030898, 0.0309856, 0.0311089, 0.0312876", \
            "0.0305578, 0.030691, 0.0308144, 0.0309262, 0.0310129, 0.0311365, 0.0313134", \
            "0.0308923, 0.0310249, 0.0311469, 0.031255, 0.0313392, 0.0314599, 0.0316365", \
            "0.0319033, 0.032035, 0.032155, 0.0322544, 0.0323369, 0.0324513, 0.0326247", \
            "0.0343667, 0.0344975, 0.0346131, 0.0347092, 0.0347792, 0.0348725, 0.035043", \
            "0.0398305, 0.0399571, 0.0400687, 0.0401554, 0.0402104, 0.0403132, 0.0404651" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264349, 0.0266247, 0.0267693, 0.0269806, 0.0271332, 0.0273281, 0.0275672", \
            "0.0260718, 0.0262606, 0.0264035, 0.0266117, 0.0267621, 0.0269508, 0.027195", \
            "0.0261169, 0.0263043, 0.0264454, 0.0266508, 0.0267999, 0.0269919, 0.0272303", \
            "0.0264517, 0.0266347, 0.026772, 0.0269731, 0.0271195, 0.0273082, 0.0275445", \
            "0.027441, 0.0276186, 0.027751, 0.0279455, 0.0280867, 0.0282698, 0.0285011", \
            "0.0298294, 0.0299965, 0.0301203, 0.0303053, 0.0304411, 0.0306169, 0.0308416", \
            "0.0351166, 0.0352656, 0.0353799, 0.0355561, 0.0356865, 0.0358538, 0.0360676" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206739, 0.0208006, 0.0209562, 0.0211548, 0.0212677, 0.0214105, 0.0216113", \
            "0.0198502, 0.0199734, 0.0201422, 0.0204045, 0.0205031, 0.0206475, 0.0208436", \
            "0.019992, 0.0201119, 0.0202907, 0.0205589, 0.0206892, 0.0208263, 0.021012", \
            "0.0209294, 0.0210362, 0.0212114, 0.0215215, 0.0216736, 0.0218152, 0.0219811", \
            "0.023808, 0.0238632, 0.0239951, 0.0242983, 0.0244904, 0.0246716, 0.0248522", \
            "0.0306437, 0.0305689, 0.0306325, 0.0308677, 0.03106, 0.0312771, 0.0315018", \
            "0.0448054, 0.044552, 0.044555, 0.0447795, 0.0450211, 0.0453183, 0.0456351" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0154163, 0.0156878, 0.0159431, 0.0161882, 0.0162825, 0.0163916, 0.0165328", \
            "0.0151814, 0.0154419, 0.0156974, 0.0159473, 0.0160349, 0.0161316, 0.0162605", \
            "0.0154826, 0.0157349, 0.0159937, 0.0162594, 0.0163485, 0.0164416, 0.0165604", \
            "0.0164036, 0.0166427, 0.0169074, 0.0171901, 0.0172822, 0.0173697, 0.0174788", \
            "0.0187566, 0.0189913, 0.0192504, 0.0195526, 0.0196441, 0.0197229, 0.0198123", \
            "0.0240252, 0.0242529, 0.0245083, 0.0248507, 0.0249697, 0.0250479, 0.0251216", \
            "0.0349119, 0.0351246, 0.0353752, 0.0357633, 0.0359353, 0.036063, 0.0361571" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00450078;
      rise_capacitance : 0.00449873;
      fall_capacitance : 0.00450282;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0970703, -0.323104, -0.587662, -0.928947", \
            "-0.223455, -0.448084, -0.689258, -0.996729", \
            "-0.319777, -0.535899, -0.751576, -1.0243", \
            "-0.433032, -0.637997, -0.830998, -1.0744" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.117773, -0.132964, -0.0357737, 0.138042", \
            "-0.221879, -0.237439, -0.142879, 0.0324994", \
            "-0.279392, -0.297258, -0.205547, -0.0276692", \
            "-0.327756, -0.350482, -0.262815, -0.0818117" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.122461, 0.365103, 0.623123, 0.965942", \
            "0.24601, 0.481016, 0.720561, 1.03015", \
            "0.339001, 0.55876, 0.775852, 1.05322", \
            "0.453078, 0.65076, 0.846156, 1.09368" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.134375, 0.187643, 0.140879, -0.020186", \
            "0.23686, 0.291941, 0.24556, 0.0843389", \
            "0.294161, 0.351425, 0.304567, 0.144242", \
            "0.344608, 0.403755, 0.358013, 0.198306" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00705559, 0.00655295, 0.00657022, 0.00689983, 0.0078722, 0.0102023, 0.0153634" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0149466, 0.0144664, 0.0144796, 0.0147944, 0.0157629, 0.0181004, 0.0232715" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00715529, 0.00661977, 0.00663268, 0.00694961, 0.00791194, 0.0102389, 0.0153944" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0148728, 0.014416, 0.0144419, 0.0147678, 0.0157427, 0.0180845, 0.0232582" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00940498;
      rise_capacitance : 0.00939995;
      fall_capacitance : 0.00941002;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.123047, 0.721577, 1.53114, 2.7094" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00324502, 0.00293602, 0.0031047, 0.00368295, 0.00513448, 0.00840499, 0.0154557" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00977542, 0.00954543, 0.00970034, 0.0101897, 0.0114529, 0.0144504, 0.0211731" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000326978, 0.000205118, 0.00039514, 0.000963596, 0.00237693, 0.0056004, 0.0126235" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0104227, 0.0100777, 0.0102335, 0.0107743, 0.0121772, 0.0154393, 0.0224966" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
