/* Suhold cells at slow: ngspice on the Magic-extracted netlists, mos_ss, 1.08 V, 125 C.
   Written by python -m suhold char; do not edit. */
library (suhold_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (suhold_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : suhold_slow_1p08V_125C;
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
    /* The hold states' leakage is valid up to the retention time. su_dynlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): 10.4 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 821.596;
    leakage_power () {
      value : 646.156;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 888.446;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 1085.37;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 722.512;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 506.392;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 1080.7;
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
            "0.110163, 0.157061, 0.216769, 0.3962, 0.582701, 0.893338, 1.41085", \
            "0.138536, 0.185048, 0.244754, 0.42442, 0.611011, 0.921692, 1.43923", \
            "0.168915, 0.215353, 0.275046, 0.454869, 0.641542, 0.952292, 1.46987", \
            "0.217431, 0.266713, 0.327004, 0.506735, 0.693476, 1.00427, 1.5219", \
            "0.284701, 0.339443, 0.40052, 0.581795, 0.768312, 1.07903, 1.59663", \
            "0.372927, 0.43993, 0.503486, 0.68374, 0.871212, 1.18281, 1.70013", \
            "0.48604, 0.572962, 0.646107, 0.827808, 1.01451, 1.32568, 1.8443" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313036, 0.0831577, 0.163963, 0.418965, 0.685881, 1.1307, 1.87167", \
            "0.0313602, 0.0832371, 0.163983, 0.418968, 0.685884, 1.1307, 1.87167", \
            "0.0323421, 0.0834991, 0.164043, 0.418973, 0.68588, 1.13069, 1.87167", \
            "0.0391463, 0.0873533, 0.16571, 0.419008, 0.685895, 1.13069, 1.87167", \
            "0.0517625, 0.0945942, 0.170198, 0.421545, 0.687119, 1.13069, 1.87167", \
            "0.0718801, 0.111629, 0.178648, 0.42479, 0.69046, 1.13377, 1.87304", \
            "0.101332, 0.145475, 0.202445, 0.431727, 0.694227, 1.13773, 1.8768" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134429, 0.181987, 0.235859, 0.389749, 0.548472, 0.812556, 1.25233", \
            "0.159999, 0.207209, 0.261104, 0.415119, 0.573889, 0.838001, 1.27781", \
            "0.189185, 0.236252, 0.290207, 0.444372, 0.6032, 0.867362, 1.30721", \
            "0.23856, 0.288762, 0.34349, 0.497807, 0.656671, 0.920871, 1.36077", \
            "0.304811, 0.359627, 0.416669, 0.574612, 0.733394, 0.997426, 1.43725", \
            "0.389234, 0.454157, 0.514333, 0.671886, 0.832455, 1.0993, 1.53873", \
            "0.493832, 0.575366, 0.644281, 0.805329, 0.964976, 1.23033, 1.67239" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0345487, 0.0769331, 0.139277, 0.339419, 0.551615, 0.906094, 1.49672", \
            "0.0345858, 0.0770445, 0.139319, 0.339426, 0.551617, 0.906084, 1.49672", \
            "0.0349742, 0.0772794, 0.139403, 0.339432, 0.551603, 0.906139, 1.49672", \
            "0.0414546, 0.0817275, 0.141552, 0.339669, 0.551635, 0.906084, 1.49672", \
            "0.0531645, 0.0903569, 0.149238, 0.344654, 0.55419, 0.906284, 1.49672", \
            "0.0724479, 0.107111, 0.15952, 0.349942, 0.560758, 0.912315, 1.50006", \
            "0.101045, 0.13845, 0.184139, 0.359415, 0.56472, 0.917174, 1.50659" \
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
            "0.119821, 0.166742, 0.226728, 0.406429, 0.5928, 0.903045, 1.41992", \
            "0.152554, 0.199361, 0.259308, 0.43908, 0.625502, 0.935799, 1.45272", \
            "0.182751, 0.229368, 0.289279, 0.46917, 0.655668, 0.966034, 1.483", \
            "0.235711, 0.283559, 0.34344, 0.523333, 0.709883, 1.02027, 1.53721", \
            "0.311726, 0.363805, 0.424494, 0.604345, 0.790716, 1.10098, 1.61775", \
            "0.40272, 0.464891, 0.528089, 0.707831, 0.894109, 1.20404, 1.72034", \
            "0.471343, 0.55419, 0.626714, 0.808023, 0.993512, 1.30288, 1.81869" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313025, 0.0831299, 0.163939, 0.418965, 0.685881, 1.13069, 1.87167", \
            "0.0313057, 0.0831522, 0.163947, 0.418966, 0.685882, 1.13069, 1.87167", \
            "0.0314585, 0.0832272, 0.163965, 0.41897, 0.685881, 1.13069, 1.87167", \
            "0.0347766, 0.0846952, 0.164394, 0.418975, 0.68588, 1.13069, 1.87167", \
            "0.0428931, 0.0901806, 0.167259, 0.419594, 0.686056, 1.13069, 1.87167", \
            "0.059472, 0.103618, 0.174682, 0.421897, 0.687344, 1.13145, 1.87194", \
            "0.0887978, 0.136127, 0.197259, 0.42842, 0.690561, 1.13369, 1.87343" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181606, 0.229305, 0.283578, 0.437958, 0.596793, 0.860856, 1.30052", \
            "0.215531, 0.263202, 0.317458, 0.471831, 0.630669, 0.894754, 1.33445", \
            "0.242382, 0.290039, 0.344296, 0.498685, 0.657537, 0.921641, 1.36136", \
            "0.281527, 0.32922, 0.383491, 0.537915, 0.696791, 0.960928, 1.40069", \
            "0.336193, 0.383841, 0.438142, 0.592633, 0.751559, 1.01574, 1.45557", \
            "0.411303, 0.458973, 0.513325, 0.667918, 0.826894, 1.09111, 1.53102", \
            "0.513319, 0.56165, 0.616252, 0.771018, 0.930059, 1.19436, 1.63432" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0345498, 0.076854, 0.139171, 0.339395, 0.551603, 0.906084, 1.49672", \
            "0.0345487, 0.0768565, 0.139174, 0.339399, 0.551599, 0.90614, 1.49672", \
            "0.0345528, 0.0768634, 0.139169, 0.339399, 0.551603, 0.90614, 1.49672", \
            "0.0346462, 0.0769394, 0.1392, 0.339401, 0.5516, 0.906084, 1.49672", \
            "0.0346893, 0.0770137, 0.139265, 0.339415, 0.55162, 0.906087, 1.49672", \
            "0.0350256, 0.077253, 0.139398, 0.339459, 0.55156, 0.906038, 1.49672", \
            "0.0366363, 0.0783681, 0.140024, 0.339591, 0.551693, 0.906156, 1.49665" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0037009, 0.00399249, 0.00411131, 0.00415811, 0.00416708, 0.0041558, 0.00398414", \
            "0.00334821, 0.003581, 0.00370551, 0.00378611, 0.00379893, 0.00380601, 0.00366841", \
            "0.00323377, 0.00342939, 0.00354907, 0.00365862, 0.00368381, 0.00370486, 0.00359845", \
            "0.00324633, 0.0033938, 0.00350349, 0.00362781, 0.00367118, 0.00370585, 0.00364847", \
            "0.00352417, 0.00361277, 0.00370517, 0.00382255, 0.00387832, 0.00392967, 0.00393235", \
            "0.00433428, 0.00433812, 0.00439921, 0.0045156, 0.00455482, 0.00461838, 0.00466811", \
            "0.00624569, 0.00612171, 0.00613404, 0.00620864, 0.00626526, 0.00632798, 0.00637716" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00845031, 0.00876663, 0.00888721, 0.00895998, 0.00897268, 0.00897984, 0.00898421", \
            "0.00812705, 0.00839219, 0.00852261, 0.00861291, 0.00863394, 0.00864555, 0.00865414", \
            "0.00804225, 0.00826744, 0.00840339, 0.00852036, 0.00855237, 0.00857218, 0.00858586", \
            "0.00807566, 0.00824691, 0.00837851, 0.00851835, 0.00856406, 0.00859435, 0.00861521", \
            "0.0083575, 0.00845351, 0.00856621, 0.00871556, 0.00877399, 0.00881618, 0.00884568", \
            "0.00914017, 0.0091369, 0.00921386, 0.00935332, 0.00941928, 0.00947281, 0.00951142", \
            "0.0109924, 0.0108415, 0.0108631, 0.0109657, 0.0110307, 0.0110905, 0.0111386" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00614868, 0.00646078, 0.00664354, 0.00678687, 0.00681708, 0.00682557, 0.0066482", \
            "0.00588689, 0.00618023, 0.00635656, 0.0065093, 0.00654532, 0.00656203, 0.00641866", \
            "0.00587304, 0.00613279, 0.00630381, 0.00647425, 0.00652127, 0.00655059, 0.00643953", \
            "0.0059732, 0.00618722, 0.00634471, 0.00653364, 0.00659808, 0.00664842, 0.00658827", \
            "0.00634419, 0.00650214, 0.00663439, 0.00682284, 0.00690557, 0.00697867, 0.00698828", \
            "0.00730935, 0.0073823, 0.00748302, 0.00765735, 0.007733, 0.00782966, 0.00789745", \
            "0.00954097, 0.00948159, 0.00952514, 0.00964699, 0.00973471, 0.00983311, 0.00991349" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00893967, 0.00928857, 0.00949394, 0.00966339, 0.00971184, 0.00973401, 0.00972213", \
            "0.00867255, 0.00901974, 0.00922255, 0.00938911, 0.00943609, 0.00946099, 0.00945346", \
            "0.00867975, 0.00902285, 0.00922453, 0.00939271, 0.00943903, 0.00946534, 0.00946139", \
            "0.00881079, 0.00914758, 0.00934881, 0.00951899, 0.0095657, 0.00959399, 0.00959745", \
            "0.00919865, 0.00952466, 0.0097235, 0.00989805, 0.00994873, 0.00998004, 0.00999066", \
            "0.0101289, 0.0104307, 0.0106281, 0.0108134, 0.0108699, 0.0109053, 0.0109258", \
            "0.0121941, 0.0124601, 0.0126521, 0.0128529, 0.0129188, 0.0129619, 0.0129865" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00296544;
      rise_capacitance : 0.00299046;
      fall_capacitance : 0.00294043;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0269531, -0.100171, -0.0981083, -0.0077956", \
            "-0.0811323, -0.100931, -0.0619929, 0.0697261", \
            "-0.113046, -0.156508, -0.142186, -0.0390609", \
            "-0.135067, -0.210887, -0.225436, -0.151168" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.00527344, 0.0959097, 0.146545, 0.192689", \
            "-0.00343574, 0.0914192, 0.148714, 0.199729", \
            "0.0217817, 0.14853, 0.199714, 0.244069", \
            "0.0799046, 0.259284, 0.310953, 0.322553" \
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
            "0.147852, 0.300971, 0.459344, 0.606893", \
            "0.340264, 0.444816, 0.563605, 0.677819", \
            "0.548306, 0.616135, 0.708513, 0.806015", \
            "0.883856, 0.915997, 0.935897, 1.00595" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.135547, 0.0697217, 0.0406714, 0.0236605", \
            "0.320668, 0.2421, 0.208057, 0.184777", \
            "0.506726, 0.421469, 0.378951, 0.349558", \
            "0.714722, 0.630448, 0.587011, 0.54542" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00158789, -0.00158825, -0.00158839, -0.00158915, -0.0015903, -0.00159212, -0.00159532" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163572, 0.00165469, 0.00165991, 0.00166445, 0.001668, 0.00167016, 0.00167055" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0012161, -0.0012075, -0.00119776, -0.00119004, -0.00118841, -0.00119647, -0.00121925" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.001128, 0.00112142, 0.00112585, 0.00112281, 0.00111741, 0.00110858, 0.00109284" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00550527;
      rise_capacitance : 0.00556953;
      fall_capacitance : 0.00544102;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.183398, 0.545371, 1.11208, 2.1192" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00169784, 0.0014624, 0.00147653, 0.00161733, 0.00202184, 0.0029782, 0.00508981" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00465832, 0.00437337, 0.00434611, 0.00443099, 0.00476024, 0.00562247, 0.00762819" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00159648, 0.00134171, 0.00135768, 0.00150855, 0.00192548, 0.00292687, 0.00509687" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00471981, 0.00445143, 0.00442287, 0.00450232, 0.00482215, 0.00567054, 0.00765667" \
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
    /* The hold states' leakage is valid up to the retention time. su_sehlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 2813.88;
    leakage_power () {
      value : 2438.01;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 3932.03;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 2794.05;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 3232.95;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 2080.59;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 2405.62;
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
            "0.443924, 0.512379, 0.578039, 0.743153, 0.911553, 1.19233, 1.66064", \
            "0.478222, 0.546675, 0.612337, 0.777449, 0.945851, 1.22662, 1.69494", \
            "0.510558, 0.579005, 0.644662, 0.809774, 0.978175, 1.25895, 1.72726", \
            "0.560221, 0.628559, 0.694159, 0.859258, 1.02766, 1.30843, 1.77675", \
            "0.632112, 0.700218, 0.765699, 0.930771, 1.09918, 1.37995, 1.84827", \
            "0.734049, 0.801605, 0.86679, 1.03179, 1.20018, 1.48099, 1.94931", \
            "0.881065, 0.947575, 1.01221, 1.17707, 1.34553, 1.62634, 2.09465" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0789032, 0.123555, 0.182608, 0.394067, 0.631841, 1.03362, 1.70439", \
            "0.0789005, 0.123554, 0.182608, 0.394067, 0.631842, 1.03362, 1.70439", \
            "0.0788913, 0.123545, 0.182599, 0.394066, 0.631843, 1.03363, 1.70439", \
            "0.0787093, 0.123371, 0.182478, 0.394035, 0.631833, 1.03362, 1.70439", \
            "0.0783237, 0.122999, 0.182213, 0.393961, 0.631815, 1.03361, 1.70438", \
            "0.077402, 0.122099, 0.181574, 0.39374, 0.631744, 1.0336, 1.70438", \
            "0.0757187, 0.120403, 0.180358, 0.393457, 0.631673, 1.0335, 1.70433" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.434987, 0.495779, 0.558653, 0.735418, 0.919635, 1.22744, 1.74138", \
            "0.468371, 0.529172, 0.592062, 0.768881, 0.953132, 1.26097, 1.77495", \
            "0.497521, 0.558325, 0.621234, 0.798106, 0.982391, 1.29026, 1.80427", \
            "0.539177, 0.599951, 0.66288, 0.839848, 1.0242, 1.33215, 1.84624", \
            "0.594168, 0.654881, 0.717832, 0.894956, 1.07942, 1.38749, 1.90169", \
            "0.6628, 0.723344, 0.786289, 0.963607, 1.14821, 1.45647, 1.97087", \
            "0.742633, 0.802749, 0.865616, 1.04316, 1.22798, 1.53647, 2.05113" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0719207, 0.112845, 0.176221, 0.40391, 0.652138, 1.06791, 1.76128", \
            "0.071894, 0.112827, 0.176214, 0.403937, 0.652091, 1.06791, 1.76128", \
            "0.0718654, 0.11281, 0.176203, 0.403907, 0.652137, 1.06791, 1.76128", \
            "0.0717323, 0.112716, 0.176157, 0.40392, 0.652135, 1.06791, 1.76128", \
            "0.0715146, 0.112561, 0.176073, 0.403886, 0.65213, 1.0679, 1.76128", \
            "0.0710853, 0.112239, 0.175903, 0.403785, 0.652098, 1.0679, 1.76128", \
            "0.0701537, 0.111536, 0.175519, 0.403783, 0.65205, 1.06786, 1.76125" \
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
            "0.392297, 0.463666, 0.530731, 0.695319, 0.862575, 1.14179, 1.60814", \
            "0.436211, 0.507976, 0.575398, 0.740506, 0.908085, 1.18768, 1.65449", \
            "0.496664, 0.569172, 0.63712, 0.802796, 0.970662, 1.25057, 1.71775", \
            "0.607862, 0.680889, 0.749229, 0.915452, 1.08359, 1.36375, 1.83116", \
            "0.812729, 0.886055, 0.954552, 1.12104, 1.28935, 1.56957, 2.03691", \
            "1.20591, 1.28026, 1.34928, 1.51592, 1.68433, 1.9647, 2.43206", \
            "1.92139, 2.01507, 2.09611, 2.26787, 2.43595, 2.71598, 3.18301" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0845175, 0.128823, 0.186316, 0.39503, 0.632085, 1.03369, 1.70442", \
            "0.0852102, 0.129442, 0.186728, 0.395122, 0.632107, 1.03369, 1.70442", \
            "0.0864612, 0.130527, 0.187437, 0.39528, 0.632143, 1.0337, 1.70442", \
            "0.0874527, 0.13134, 0.187936, 0.395365, 0.632161, 1.03371, 1.70442", \
            "0.0882371, 0.132034, 0.188413, 0.395451, 0.632175, 1.03371, 1.70443", \
            "0.0910821, 0.134547, 0.190186, 0.395891, 0.632273, 1.03373, 1.70444", \
            "0.126137, 0.170049, 0.217472, 0.403895, 0.634167, 1.03409, 1.70459" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.422021, 0.48474, 0.548791, 0.726668, 0.911199, 1.21922, 1.73331", \
            "0.454779, 0.517437, 0.581554, 0.759495, 0.944028, 1.25204, 1.76614", \
            "0.482401, 0.545029, 0.609195, 0.787295, 0.97192, 1.28003, 1.79423", \
            "0.522993, 0.585551, 0.649752, 0.828077, 1.01284, 1.32109, 1.83545", \
            "0.579046, 0.641795, 0.706059, 0.884641, 1.06958, 1.37799, 1.89253", \
            "0.651911, 0.714815, 0.779257, 0.958146, 1.14331, 1.45192, 1.96662", \
            "0.753243, 0.816428, 0.880997, 1.06012, 1.24557, 1.55446, 2.0694" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0743091, 0.11452, 0.176968, 0.404036, 0.652181, 1.06793, 1.7613", \
            "0.0743526, 0.114555, 0.176987, 0.404036, 0.652182, 1.06793, 1.7613", \
            "0.0743647, 0.114566, 0.17699, 0.404064, 0.652136, 1.06793, 1.7613", \
            "0.0743271, 0.114549, 0.176979, 0.404028, 0.65218, 1.06793, 1.7613", \
            "0.0750495, 0.114869, 0.177062, 0.404034, 0.652125, 1.06793, 1.76129", \
            "0.074987, 0.11518, 0.177374, 0.404062, 0.652176, 1.06796, 1.76129", \
            "0.0755246, 0.115642, 0.177652, 0.404171, 0.652169, 1.06791, 1.76129" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0242617, 0.0243696, 0.0244859, 0.0246306, 0.024735, 0.0248313, 0.0248887", \
            "0.0238534, 0.0239608, 0.0240835, 0.0242194, 0.0243069, 0.0244207, 0.0244963", \
            "0.023765, 0.0238717, 0.0239861, 0.0241276, 0.0242152, 0.0243292, 0.0244197", \
            "0.0238077, 0.0239139, 0.0240261, 0.0241629, 0.0242483, 0.0243632, 0.0244766", \
            "0.0241249, 0.024229, 0.0243368, 0.0244664, 0.0245496, 0.0246601, 0.0247979", \
            "0.0250253, 0.0251272, 0.0252295, 0.0253408, 0.0254145, 0.025524, 0.0256718", \
            "0.0271406, 0.0272403, 0.0273336, 0.0274358, 0.0275025, 0.0275868, 0.0277284" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0211897, 0.0213351, 0.0214592, 0.021624, 0.0126313, 0.0218829, 0.0220637", \
            "0.0208677, 0.0210119, 0.0211341, 0.0212951, 0.0214067, 0.0215499, 0.0217296", \
            "0.0207967, 0.0209404, 0.0210607, 0.021218, 0.0213276, 0.0214691, 0.0216473", \
            "0.0208337, 0.0209742, 0.0210908, 0.0212431, 0.0213488, 0.0214877, 0.0216624", \
            "0.0211228, 0.0212592, 0.0213706, 0.0215129, 0.0216129, 0.0217455, 0.021914", \
            "0.0219586, 0.0220897, 0.0221923, 0.0223228, 0.0224152, 0.0225385, 0.022698", \
            "0.0239574, 0.0240777, 0.0241704, 0.0242885, 0.0243726, 0.0244859, 0.0246315" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163024, 0.0164141, 0.016548, 0.0167383, 0.0168392, 0.0169582, 0.0170272", \
            "0.0156223, 0.015728, 0.015871, 0.0160802, 0.0161926, 0.016331, 0.0164281", \
            "0.0155396, 0.0156398, 0.0157861, 0.0160112, 0.016129, 0.0162615, 0.0163672", \
            "0.0157292, 0.0158231, 0.0159716, 0.0162212, 0.0163469, 0.0164802, 0.0165943", \
            "0.0166413, 0.0167246, 0.0168595, 0.0171261, 0.0172741, 0.0174164, 0.0175465", \
            "0.0191818, 0.0192266, 0.0193233, 0.0195567, 0.0197207, 0.0198952, 0.0200606", \
            "0.0249988, 0.0249318, 0.0249733, 0.0251449, 0.0252945, 0.0254792, 0.0256818" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0123464, 0.0125302, 0.0127351, 0.0129776, 0.0130572, 0.0130878, 0.013054", \
            "0.0120119, 0.0121879, 0.0123895, 0.0126251, 0.0127003, 0.0127331, 0.0127006", \
            "0.0120597, 0.0122322, 0.0124315, 0.012671, 0.0127506, 0.0127841, 0.0127567", \
            "0.0123512, 0.0125163, 0.0127116, 0.0129575, 0.0130367, 0.0130836, 0.0130733", \
            "0.0131831, 0.0133361, 0.0135256, 0.0137789, 0.0138608, 0.0139149, 0.0139308", \
            "0.0151843, 0.0153315, 0.0155153, 0.015771, 0.0158554, 0.0159072, 0.0159385", \
            "0.0195338, 0.0196739, 0.0198491, 0.0201174, 0.0202237, 0.0202865, 0.02032" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00431054;
      rise_capacitance : 0.00431032;
      fall_capacitance : 0.00431077;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.150586, -0.343808, -0.61483, -1.1082", \
            "-0.315048, -0.510652, -0.78656, -1.27193", \
            "-0.448514, -0.640094, -0.921726, -1.37851", \
            "-0.601766, -0.790866, -1.08591, -1.49207" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.188281, -0.255119, -0.209616, -0.0446276", \
            "-0.331679, -0.398517, -0.354117, -0.191493", \
            "-0.424605, -0.492979, -0.44928, -0.288895", \
            "-0.51248, -0.583576, -0.541565, -0.385349" \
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
            "0.257812, 0.496809, 0.841939, 1.2998", \
            "0.407691, 0.653761, 0.989526, 1.42929", \
            "0.516879, 0.770101, 1.08859, 1.50208", \
            "0.64972, 0.898709, 1.19628, 1.57707" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.235547, 0.316157, 0.326098, 0.242542", \
            "0.372058, 0.459742, 0.469682, 0.386127", \
            "0.457855, 0.55321, 0.56403, 0.480475", \
            "0.540765, 0.643077, 0.654919, 0.572257" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00592294, 0.00548644, 0.00539453, 0.00542865, 0.00572832, 0.00657065, 0.00854479" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0121103, 0.0117004, 0.0115884, 0.0115871, 0.0118354, 0.0126155, 0.0145215" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00596266, 0.00551413, 0.00541022, 0.0054336, 0.00572161, 0.00655516, 0.00852209" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0120828, 0.011688, 0.0115868, 0.0115977, 0.0118549, 0.0126436, 0.0145545" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00900198;
      rise_capacitance : 0.00899784;
      fall_capacitance : 0.00900612;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.249219, 0.835206, 1.71795, 3.0098" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0026768, 0.00232673, 0.00232414, 0.00249436, 0.00301336, 0.00425505, 0.00701571" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00781559, 0.00747187, 0.00745357, 0.00754945, 0.00791522, 0.00891186, 0.0113336" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.000520446, 0.000297975, 0.000319175, 0.000487687, 0.000980923, 0.00217875, 0.0048812" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00826184, 0.00778797, 0.00780605, 0.00786142, 0.00828285, 0.00940214, 0.0120362" \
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
