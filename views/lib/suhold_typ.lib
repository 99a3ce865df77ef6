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
    /* dont_use: its state is dynamic: S floats in hold and the stored value is lost after the retention time (stated per corner in the datasheet). Synthesis and placement leave it alone; a designer who wants it instantiates it by name, or takes it back with OpenROAD's unset_dont_use. */
    dont_use : true;
    /* Leakage with GATE low: the worst over a hold of up to 100 us, by transient from the written state. su_dynlat_1 retention at typ (mos_tt, 1.2 V, 25 C, pex netlist): 154 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 1.35563e+06;
    leakage_power () {
      value : 4197.92;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 7.92811e+06;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 195.466;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 34134.2;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 166982;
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
            "0.0694973, 0.0995278, 0.137706, 0.252272, 0.371299, 0.569554, 0.899865", \
            "0.0982616, 0.127975, 0.166141, 0.280938, 0.400068, 0.598392, 0.928743", \
            "0.122155, 0.153287, 0.191557, 0.306355, 0.425531, 0.623895, 0.954277", \
            "0.155877, 0.189289, 0.228182, 0.343664, 0.462794, 0.661149, 0.991539", \
            "0.201007, 0.239945, 0.279508, 0.394752, 0.514649, 0.713055, 1.04337", \
            "0.259769, 0.308351, 0.351547, 0.466668, 0.585927, 0.784739, 1.11589", \
            "0.334752, 0.396788, 0.44977, 0.569399, 0.689343, 0.888374, 1.21908" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198058, 0.053408, 0.1057, 0.270684, 0.443372, 0.731244, 1.21082", \
            "0.0202551, 0.0535805, 0.105741, 0.270683, 0.443371, 0.731245, 1.21082", \
            "0.023594, 0.0553342, 0.106355, 0.270697, 0.443373, 0.731242, 1.21082", \
            "0.0296696, 0.05876, 0.108883, 0.271794, 0.44364, 0.731237, 1.21082", \
            "0.0395411, 0.0662256, 0.112061, 0.273776, 0.445532, 0.732546, 1.211", \
            "0.0541096, 0.0820275, 0.121821, 0.275882, 0.447176, 0.734537, 1.21308", \
            "0.076018, 0.109852, 0.145945, 0.286507, 0.453416, 0.738437, 1.21605" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0861879, 0.115817, 0.148693, 0.24113, 0.336086, 0.494034, 0.757031", \
            "0.112451, 0.141789, 0.174707, 0.267286, 0.362298, 0.52028, 0.783304", \
            "0.13707, 0.167733, 0.200908, 0.293599, 0.388642, 0.546646, 0.809689", \
            "0.170572, 0.203625, 0.238389, 0.332948, 0.427923, 0.585873, 0.848894", \
            "0.214693, 0.252379, 0.288393, 0.383349, 0.47984, 0.638819, 0.901652", \
            "0.271379, 0.317095, 0.356965, 0.453078, 0.548757, 0.707777, 0.972703", \
            "0.342502, 0.399892, 0.448473, 0.551554, 0.648494, 0.807823, 1.07186" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216157, 0.0475502, 0.0850548, 0.205198, 0.332959, 0.546655, 0.902979", \
            "0.021773, 0.0477262, 0.085127, 0.205205, 0.332947, 0.54665, 0.902979", \
            "0.0250001, 0.0495172, 0.0858553, 0.205307, 0.332959, 0.546657, 0.90298", \
            "0.0305411, 0.0543168, 0.0906497, 0.207738, 0.333766, 0.546671, 0.902974", \
            "0.0399546, 0.0620684, 0.095147, 0.211486, 0.337896, 0.549808, 0.904138", \
            "0.0540521, 0.0770546, 0.106319, 0.215028, 0.339859, 0.553219, 0.908078", \
            "0.0755853, 0.102999, 0.130729, 0.22938, 0.348844, 0.557631, 0.911578" \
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
            "0.0758533, 0.105932, 0.144305, 0.259093, 0.378085, 0.576172, 0.906189", \
            "0.10532, 0.135212, 0.173545, 0.288439, 0.407503, 0.605651, 0.935708", \
            "0.130446, 0.16082, 0.199117, 0.314048, 0.433149, 0.631326, 0.961372", \
            "0.167214, 0.199547, 0.238196, 0.353095, 0.472162, 0.670286, 1.00028", \
            "0.212028, 0.248972, 0.288568, 0.40341, 0.522472, 0.720368, 1.05017", \
            "0.246758, 0.293485, 0.33668, 0.451629, 0.570288, 0.768036, 1.09759", \
            "0.219848, 0.282206, 0.336325, 0.455439, 0.573237, 0.770192, 1.09899" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198044, 0.0533874, 0.105682, 0.270686, 0.443374, 0.731245, 1.21082", \
            "0.0198804, 0.0534415, 0.105698, 0.270684, 0.443373, 0.731246, 1.21082", \
            "0.0214394, 0.054062, 0.105852, 0.270688, 0.443375, 0.731255, 1.21082", \
            "0.0253377, 0.0566397, 0.107157, 0.270922, 0.443398, 0.73124, 1.21082", \
            "0.0333149, 0.0627033, 0.110325, 0.271955, 0.443972, 0.731517, 1.21083", \
            "0.0474805, 0.0774837, 0.119554, 0.274318, 0.445299, 0.732452, 1.21148", \
            "0.0711539, 0.107836, 0.145618, 0.283372, 0.448843, 0.734247, 1.21288" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.117051, 0.146802, 0.179933, 0.272659, 0.367669, 0.525585, 0.788458", \
            "0.146131, 0.175864, 0.20899, 0.301726, 0.39675, 0.554688, 0.817593", \
            "0.164956, 0.194694, 0.227826, 0.320578, 0.415615, 0.573562, 0.836493", \
            "0.191585, 0.221321, 0.254474, 0.347271, 0.442326, 0.600296, 0.863254", \
            "0.228756, 0.258474, 0.291648, 0.384491, 0.479578, 0.637537, 0.900559", \
            "0.279953, 0.309847, 0.343117, 0.436066, 0.531192, 0.689213, 0.952262", \
            "0.348882, 0.379749, 0.413437, 0.506627, 0.601811, 0.759914, 1.02297" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0216152, 0.0474845, 0.0849679, 0.205173, 0.332931, 0.546657, 0.90298", \
            "0.0216154, 0.0474889, 0.084971, 0.205174, 0.33293, 0.546654, 0.902979", \
            "0.0216644, 0.047512, 0.0849812, 0.205179, 0.332955, 0.546657, 0.90298", \
            "0.0216803, 0.0475642, 0.0850098, 0.205204, 0.332964, 0.546647, 0.902979", \
            "0.0217776, 0.0476486, 0.0850705, 0.205199, 0.332892, 0.54657, 0.902961", \
            "0.0223252, 0.0480397, 0.0853025, 0.205268, 0.332958, 0.546616, 0.902795", \
            "0.0241549, 0.0495464, 0.0862895, 0.205564, 0.333101, 0.546732, 0.902947" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00149457, 0.00187171, 0.00203158, 0.00210102, 0.00210976, 0.00209275, 0.00210836", \
            "0.00557439, 0.00583375, 0.0060008, 0.00613713, 0.00616615, 0.00617701, 0.00620612", \
            "0.00555317, 0.00574873, 0.00589883, 0.00606124, 0.00610997, 0.00613663, 0.00617459", \
            "0.00583158, 0.00594771, 0.00607008, 0.00623109, 0.00629614, 0.00633992, 0.00639455", \
            "0.00672758, 0.00673151, 0.00681551, 0.00696246, 0.00701907, 0.00707818, 0.00715022", \
            "0.00891979, 0.00875917, 0.00877721, 0.00888201, 0.00895337, 0.0089944, 0.00907043", \
            "0.0138022, 0.0133472, 0.0132639, 0.013271, 0.0133195, 0.0133931, 0.0134624" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00842138, 0.00882288, 0.00899176, 0.00908625, 0.00910549, 0.00911618, 0.00912202", \
            "0.00802716, 0.00832564, 0.00850027, 0.00865279, 0.00869252, 0.0087169, 0.00873141", \
            "0.00806322, 0.00829212, 0.00846786, 0.00864413, 0.0086991, 0.00873478, 0.00875682", \
            "0.00839376, 0.00852988, 0.00868411, 0.00887653, 0.00894732, 0.00899699, 0.00902917", \
            "0.00932714, 0.00933416, 0.00944669, 0.00963259, 0.00971475, 0.00977871, 0.00982349", \
            "0.0115286, 0.0113405, 0.011386, 0.011534, 0.0116187, 0.0116924, 0.0117497", \
            "0.0163878, 0.0158724, 0.0158085, 0.0158723, 0.0159417, 0.0160154, 0.0160809" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00541115, 0.00581891, 0.00606205, 0.00625431, 0.00629405, 0.00630798, 0.00632626", \
            "0.00537556, 0.00572254, 0.00595407, 0.00617679, 0.00623604, 0.00626509, 0.00629527", \
            "0.00535543, 0.00564331, 0.00586083, 0.00610911, 0.00618843, 0.0062357, 0.00627615", \
            "0.00532796, 0.00554116, 0.00572407, 0.00598237, 0.00608853, 0.00615705, 0.00622249", \
            "0.00534306, 0.00544593, 0.00558769, 0.00582692, 0.00593578, 0.00603435, 0.00613039", \
            "0.00547978, 0.00541264, 0.00548064, 0.00566281, 0.00578388, 0.00587562, 0.00599271", \
            "0.00592444, 0.00553294, 0.00547652, 0.00553035, 0.0056105, 0.00572203, 0.00584764" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00911834, 0.00957339, 0.00984907, 0.0100766, 0.010139, 0.0101762, 0.0101925", \
            "0.00909487, 0.00954685, 0.00981818, 0.0100443, 0.0101076, 0.0101455, 0.0101645", \
            "0.00909724, 0.00954205, 0.00981411, 0.0100422, 0.0101064, 0.0101452, 0.0101645", \
            "0.00908022, 0.00951409, 0.00978487, 0.0100186, 0.0100843, 0.0101259, 0.0101459", \
            "0.00904281, 0.0094533, 0.00972263, 0.00996668, 0.0100388, 0.0100839, 0.0101082", \
            "0.00897124, 0.00934127, 0.00960614, 0.00986912, 0.00995194, 0.0100051, 0.0100343", \
            "0.00885618, 0.00916587, 0.00941775, 0.00970172, 0.00979957, 0.00986642, 0.00990648" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00307028;
      rise_capacitance : 0.0031033;
      fall_capacitance : 0.00303725;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0394531, -0.12938, -0.145762, -0.0824764", \
            "-0.140723, -0.187403, -0.184998, -0.104407", \
            "-0.215584, -0.265543, -0.275061, -0.216347", \
            "-0.297276, -0.361342, -0.387086, -0.347355" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0166016, 0.0316027, 0.0534158, 0.0691459", \
            "-0.110782, -0.0475779, -0.0199836, -0.00222222", \
            "-0.167182, -0.0955297, -0.0665291, -0.0450177", \
            "-0.219964, -0.133249, -0.105551, -0.0976338" \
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
            "0.0505859, 0.16016, 0.203079, 0.176995", \
            "0.174337, 0.236001, 0.256694, 0.211873", \
            "0.271942, 0.327872, 0.352921, 0.321098", \
            "0.383684, 0.446483, 0.482584, 0.468369" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0326172, -0.0133592, -0.0313862, -0.0422126", \
            "0.152318, 0.0927164, 0.0682831, 0.0530818", \
            "0.236197, 0.170801, 0.140879, 0.120965", \
            "0.324297, 0.248787, 0.219207, 0.20303" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0028955, -0.00203913, -0.00203974, -0.00204001, -0.00204095, -0.00204168, -0.00204243" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00209104, 0.00211142, 0.00212301, 0.00212868, 0.00213239, 0.00213387, 0.0021321" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00166844, -0.00164048, -0.00162416, -0.00161219, -0.0016044, -0.00161033, -0.00162942" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00138602, 0.00138524, 0.00138413, 0.0013821, 0.00137828, 0.00137202, 0.00136216" \
          );
        }
      }
      internal_power () {
        when : "GATE";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0028955, -0.00164048, -0.00162416, -0.00161219, -0.0016044, -0.00161033, -0.00162942" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00209104, 0.00211142, 0.00212301, 0.00212868, 0.00213239, 0.00213387, 0.0021321" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0057725;
      rise_capacitance : 0.00583744;
      fall_capacitance : 0.00570756;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0640625, 0.861256, 2.10605, 4.18513" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0019284, 0.0017641, 0.00191579, 0.00237069, 0.00347858, 0.00596237, 0.0112703" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00578329, 0.00554062, 0.00565368, 0.00606478, 0.00712901, 0.00957221, 0.0148416" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0019528, 0.0017778, 0.00191878, 0.00237958, 0.00350712, 0.00602896, 0.0113968" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00589629, 0.00564786, 0.00575635, 0.00615637, 0.00720251, 0.00962167, 0.0148646" \
          );
        }
      }
      internal_power () {
        when : "D&!Q|!D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0019528, 0.0017778, 0.00191878, 0.00237958, 0.00350712, 0.00602896, 0.0113968" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00589629, 0.00564786, 0.00575635, 0.00615637, 0.00720251, 0.00962167, 0.0148646" \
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
    area : 48.9888;
    cell_footprint : "su_sehlat";
    /* Leakage with GATE low: the worst over a hold of up to 100 us, by transient from the written state. su_sehlat_1 retention at typ (mos_tt, 1.2 V, 25 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 1473.98;
    leakage_power () {
      value : 619.506;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 5326.33;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 621.068;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 1074.97;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 488.202;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 713.79;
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
            "0.265961, 0.304705, 0.343101, 0.446467, 0.55342, 0.731943, 1.02995", \
            "0.298157, 0.336898, 0.375298, 0.478685, 0.58565, 0.764189, 1.06221", \
            "0.322312, 0.361031, 0.39943, 0.502838, 0.60982, 0.788378, 1.08642", \
            "0.357732, 0.39641, 0.434797, 0.538244, 0.645258, 0.823846, 1.12192", \
            "0.408632, 0.447211, 0.485569, 0.589077, 0.696144, 0.874792, 1.17292", \
            "0.482297, 0.520645, 0.55892, 0.662503, 0.769641, 0.948371, 1.24656", \
            "0.591345, 0.629282, 0.667405, 0.771102, 0.87834, 1.05717, 1.35552" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0443178, 0.0712876, 0.110459, 0.251582, 0.406737, 0.666934, 1.10107", \
            "0.0442984, 0.0712714, 0.110451, 0.25158, 0.406736, 0.666925, 1.10107", \
            "0.0442532, 0.0712299, 0.110426, 0.251576, 0.406737, 0.666932, 1.10107", \
            "0.0441589, 0.0711448, 0.110372, 0.251567, 0.406734, 0.666925, 1.10107", \
            "0.0439531, 0.0709552, 0.110252, 0.251541, 0.406727, 0.666931, 1.10107", \
            "0.0435205, 0.0705539, 0.110007, 0.2515, 0.406718, 0.666847, 1.10103", \
            "0.0428255, 0.0698514, 0.10956, 0.251408, 0.406691, 0.666918, 1.10106" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.245666, 0.279665, 0.316429, 0.422286, 0.532558, 0.716581, 1.02359", \
            "0.275892, 0.309895, 0.346664, 0.452534, 0.562817, 0.746847, 1.05387", \
            "0.296708, 0.3307, 0.367474, 0.473369, 0.583665, 0.767712, 1.07474", \
            "0.324436, 0.358407, 0.395186, 0.501115, 0.611434, 0.795507, 1.10256", \
            "0.360027, 0.393926, 0.430685, 0.53663, 0.64697, 0.831072, 1.13816", \
            "0.402825, 0.436668, 0.473448, 0.579416, 0.68975, 0.873864, 1.18097", \
            "0.448321, 0.481894, 0.518658, 0.624897, 0.735432, 0.919699, 1.22685" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.037968, 0.0631006, 0.102902, 0.241764, 0.391285, 0.641379, 1.05856", \
            "0.0379554, 0.063093, 0.102898, 0.24176, 0.391285, 0.641384, 1.05856", \
            "0.0379161, 0.0630656, 0.102883, 0.241758, 0.391286, 0.641378, 1.05855", \
            "0.0378527, 0.0630153, 0.102855, 0.241767, 0.391283, 0.641381, 1.05855", \
            "0.0377468, 0.0629406, 0.102818, 0.241728, 0.391275, 0.641373, 1.05855", \
            "0.0375109, 0.0627668, 0.102727, 0.241735, 0.391276, 0.641307, 1.05851", \
            "0.0370526, 0.0623783, 0.102503, 0.241695, 0.391261, 0.641371, 1.05854" \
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
            "0.211111, 0.249448, 0.28766, 0.39104, 0.498042, 0.676639, 0.974732", \
            "0.254346, 0.293182, 0.331686, 0.435285, 0.542383, 0.721064, 1.01924", \
            "0.307796, 0.347409, 0.386335, 0.490133, 0.597281, 0.775997, 1.07419", \
            "0.40836, 0.448555, 0.487776, 0.59174, 0.698919, 0.877606, 1.17572", \
            "0.60132, 0.642404, 0.682022, 0.786092, 0.893319, 1.07199, 1.36999", \
            "0.945151, 0.997861, 1.04444, 1.1502, 1.25711, 1.43546, 1.73304", \
            "1.46641, 1.54455, 1.61589, 1.74837, 1.85651, 2.03398, 2.3301" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0433985, 0.0704618, 0.109961, 0.2515, 0.406718, 0.666919, 1.10106", \
            "0.0443141, 0.0712958, 0.110467, 0.251586, 0.40674, 0.666934, 1.10107", \
            "0.0456598, 0.0725066, 0.111196, 0.251708, 0.406769, 0.666944, 1.10106", \
            "0.0468458, 0.0735403, 0.111804, 0.251802, 0.40679, 0.666949, 1.10108", \
            "0.0499487, 0.0761549, 0.113377, 0.252049, 0.406838, 0.666957, 1.10108", \
            "0.074272, 0.101674, 0.132216, 0.256481, 0.407653, 0.667132, 1.10114", \
            "0.126999, 0.168264, 0.204572, 0.300029, 0.427532, 0.67168, 1.10227" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.243974, 0.279313, 0.316788, 0.422969, 0.53315, 0.717005, 1.02382", \
            "0.276449, 0.311685, 0.349192, 0.455473, 0.565691, 0.749575, 1.05642", \
            "0.305672, 0.340872, 0.378405, 0.484824, 0.5951, 0.77902, 1.0859", \
            "0.350602, 0.385769, 0.423324, 0.529926, 0.640293, 0.824275, 1.1312", \
            "0.417997, 0.4535, 0.491197, 0.597983, 0.708464, 0.892517, 1.19948", \
            "0.53316, 0.568691, 0.606389, 0.713285, 0.823942, 1.00816, 1.31521", \
            "0.740231, 0.776619, 0.814625, 0.92158, 1.03234, 1.21671, 1.52389" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0395183, 0.0641146, 0.10333, 0.24184, 0.391312, 0.641394, 1.05855", \
            "0.0395469, 0.0641391, 0.103342, 0.241841, 0.391312, 0.641391, 1.05855", \
            "0.0395549, 0.0641469, 0.103338, 0.241836, 0.391311, 0.64139, 1.05855", \
            "0.0396494, 0.0641993, 0.10335, 0.241831, 0.391321, 0.64139, 1.05855", \
            "0.0401859, 0.0647573, 0.103682, 0.241919, 0.391363, 0.641403, 1.05855", \
            "0.0402905, 0.0648138, 0.10372, 0.241906, 0.391368, 0.641322, 1.05856", \
            "0.0419061, 0.0663194, 0.104628, 0.242095, 0.391433, 0.641468, 1.05859" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0246155, 0.0247497, 0.0248753, 0.0249881, 0.0250935, 0.0251988, 0.0253778", \
            "0.0246857, 0.0248187, 0.0249524, 0.0250546, 0.0251403, 0.0252645, 0.0254432", \
            "0.0247053, 0.0248387, 0.0249627, 0.0250723, 0.0251566, 0.0252801, 0.0254581", \
            "0.0247247, 0.0248577, 0.02498, 0.0250866, 0.0251686, 0.0252898, 0.0254665", \
            "0.0247662, 0.0248982, 0.025018, 0.0251162, 0.025197, 0.0253119, 0.0254853", \
            "0.0249083, 0.0250391, 0.0251554, 0.0252508, 0.0253187, 0.0254118, 0.0255819", \
            "0.0252303, 0.0253569, 0.0254687, 0.025555, 0.0256078, 0.0257125, 0.0258624" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0111915, 0.0113623, 0.0114541, 0.0115761, 0.0116976, 0.0118967, 0.0121307", \
            "0.011307, 0.0114769, 0.0115615, 0.011689, 0.0118232, 0.0120074, 0.0122407", \
            "0.0113528, 0.011522, 0.0116124, 0.0117301, 0.0118641, 0.0120474, 0.0122796", \
            "0.0113852, 0.0115533, 0.0116425, 0.0117565, 0.0118874, 0.0120683, 0.0122985", \
            "0.0114293, 0.011594, 0.0116812, 0.0117881, 0.0119137, 0.0120912, 0.0123172", \
            "0.0115361, 0.0116959, 0.0117803, 0.0118751, 0.0119942, 0.0121634, 0.0123818", \
            "0.0117831, 0.0119341, 0.0120184, 0.0120984, 0.012205, 0.0123638, 0.0125709" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0174678, 0.018195, 0.0183246, 0.0184683, 0.0185545, 0.0186659, 0.018835", \
            "0.0172167, 0.0173374, 0.0174752, 0.0176749, 0.0177768, 0.0179265, 0.0181128", \
            "0.0169105, 0.0170197, 0.0171726, 0.0173957, 0.0175167, 0.0176575, 0.0178473", \
            "0.0169642, 0.0170663, 0.0172296, 0.0174871, 0.0176202, 0.01776, 0.0179384", \
            "0.017821, 0.0178502, 0.0179737, 0.0182866, 0.018481, 0.0186346, 0.018796", \
            "0.0201927, 0.0200922, 0.0201522, 0.0204196, 0.0206393, 0.0208704, 0.0209288", \
            "0.0249592, 0.0246391, 0.0246066, 0.0248198, 0.0250964, 0.0254495, 0.0257945" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0121991, 0.012471, 0.0127444, 0.0130111, 0.0199377, 0.0131862, 0.0132855", \
            "0.0125186, 0.0127771, 0.0130495, 0.0133247, 0.013403, 0.0134765, 0.0135698", \
            "0.0130762, 0.0133297, 0.0136023, 0.0138985, 0.0139832, 0.0140449, 0.0141247", \
            "0.0141754, 0.0144113, 0.0146832, 0.0150118, 0.0151052, 0.0151668, 0.0152328", \
            "0.0164165, 0.0166427, 0.016905, 0.0172523, 0.0173638, 0.0174281, 0.017488", \
            "0.0208485, 0.0210723, 0.0213294, 0.0217044, 0.0218493, 0.0219372, 0.0219917", \
            "0.0292384, 0.0294444, 0.0296915, 0.0300871, 0.0302715, 0.0304127, 0.0305025" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0045028;
      rise_capacitance : 0.00450233;
      fall_capacitance : 0.00450328;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.115234, -0.35261, -0.610124, -0.969485", \
            "-0.241214, -0.470364, -0.711955, -1.04453", \
            "-0.336752, -0.550871, -0.77265, -1.07587", \
            "-0.45181, -0.646158, -0.848952, -1.12517" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.130859, -0.191419, -0.206842, -0.301948", \
            "-0.234964, -0.295985, -0.314815, -0.407999", \
            "-0.293036, -0.355163, -0.376914, -0.470833", \
            "-0.343531, -0.408193, -0.429944, -0.527956" \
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
            "0.11543, 0.352805, 0.6114, 0.970726", \
            "0.241814, 0.470954, 0.713589, 1.04609", \
            "0.337698, 0.551781, 0.773315, 1.07644", \
            "0.452418, 0.646714, 0.850612, 1.1267" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.131055, 0.191614, 0.206985, 0.302384", \
            "0.23516, 0.296181, 0.31496, 0.409076", \
            "0.293488, 0.355617, 0.377321, 0.471437", \
            "0.343696, 0.408995, 0.430699, 0.528916" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00711229, 0.00659565, 0.00661766, 0.00694443, 0.00790778, 0.0102288, 0.0153712" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0159325, 0.0154469, 0.0154539, 0.0157583, 0.0167162, 0.0190448, 0.0241986" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00721624, 0.00666812, 0.00667832, 0.00699071, 0.00795449, 0.0102664, 0.0153963" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0158513, 0.0153911, 0.0154132, 0.0157309, 0.0166966, 0.0190279, 0.024186" \
          );
        }
      }
      internal_power () {
        when : "GATE";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00721624, 0.00666812, 0.00667832, 0.00699071, 0.00795449, 0.0102664, 0.0153963" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0159325, 0.0154469, 0.0154539, 0.0157583, 0.0167162, 0.0190448, 0.0241986" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0216648;
      rise_capacitance : 0.021664;
      fall_capacitance : 0.0216655;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.143359, 0.861336, 2.10742, 4.18452" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00524835, -0.00575418, -0.00523438, -0.00380411, -0.000391796, 0.00724098, 0.023699" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0265914, 0.0261335, 0.0266037, 0.0280097, 0.0314758, 0.039273, 0.0559415" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00886707, -0.00916312, -0.00862284, -0.00719914, -0.00387159, 0.00371497, 0.020234" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0278514, 0.0272815, 0.0277766, 0.0292987, 0.0330164, 0.041098, 0.0580364" \
          );
        }
      }
      internal_power () {
        when : "D&!Q|!D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00524835, -0.00575418, -0.00523438, -0.00380411, -0.000391796, 0.00724098, 0.023699" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0278514, 0.0272815, 0.0277766, 0.0292987, 0.0330164, 0.041098, 0.0580364" \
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
