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
    /* dont_use: its state is dynamic: S floats in hold and the stored value is lost after the retention time (stated per corner in the datasheet). Synthesis and placement leave it alone; a designer who wants it instantiates it by name, or takes it back with OpenROAD's unset_dont_use. */
    dont_use : true;
    /* Leakage with GATE low: the worst over a hold of up to 10.4 us, by transient from the written state (the retention time at this corner). su_dynlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): 10.4 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 1.11601e+06;
    leakage_power () {
      value : 723.324;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 6.65246e+06;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 1085.37;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 1952.21;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 38771.9;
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
            "0.110163, 0.157061, 0.21677, 0.3962, 0.582702, 0.893338, 1.41085", \
            "0.138537, 0.185048, 0.244754, 0.42442, 0.611011, 0.921693, 1.43923", \
            "0.168915, 0.215353, 0.275047, 0.454869, 0.641543, 0.952292, 1.46987", \
            "0.217432, 0.266713, 0.327004, 0.506736, 0.693476, 1.00427, 1.5219", \
            "0.284701, 0.339443, 0.40052, 0.581797, 0.768312, 1.07903, 1.59663", \
            "0.372927, 0.43993, 0.503486, 0.68374, 0.871212, 1.18282, 1.70013", \
            "0.48604, 0.572962, 0.646107, 0.827808, 1.01451, 1.32568, 1.8443" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0313036, 0.0831579, 0.163964, 0.418965, 0.685881, 1.1307, 1.87167", \
            "0.0313602, 0.0832371, 0.163983, 0.418968, 0.685884, 1.1307, 1.87167", \
            "0.0323422, 0.0834991, 0.164043, 0.418973, 0.68588, 1.1307, 1.87167", \
            "0.0391464, 0.0873533, 0.16571, 0.419011, 0.685895, 1.1307, 1.87167", \
            "0.0517625, 0.0945942, 0.170198, 0.421545, 0.687119, 1.13069, 1.87167", \
            "0.0718801, 0.11163, 0.178648, 0.42479, 0.69046, 1.13377, 1.87304", \
            "0.101333, 0.145475, 0.202446, 0.431733, 0.694227, 1.13773, 1.87681" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134429, 0.181987, 0.23586, 0.389749, 0.548476, 0.81256, 1.2524", \
            "0.159999, 0.20721, 0.261103, 0.41512, 0.573889, 0.838002, 1.27786", \
            "0.189185, 0.236252, 0.290207, 0.444371, 0.603205, 0.867363, 1.30725", \
            "0.238561, 0.288762, 0.343491, 0.497808, 0.656671, 0.920871, 1.36079", \
            "0.304811, 0.359627, 0.416672, 0.574614, 0.733394, 0.997426, 1.43726", \
            "0.389238, 0.454156, 0.514333, 0.671895, 0.832458, 1.0993, 1.53873", \
            "0.493831, 0.575367, 0.644282, 0.805335, 0.964976, 1.23033, 1.67239" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0345488, 0.0769335, 0.139277, 0.339419, 0.551615, 0.906139, 1.49672", \
            "0.0345861, 0.0770443, 0.139319, 0.339448, 0.551618, 0.906085, 1.49672", \
            "0.0349745, 0.0772795, 0.139411, 0.339434, 0.551644, 0.906139, 1.49672", \
            "0.0414553, 0.0817274, 0.141558, 0.339672, 0.551636, 0.906139, 1.49672", \
            "0.0531632, 0.0903578, 0.149239, 0.344667, 0.554189, 0.906282, 1.49672", \
            "0.0724468, 0.107115, 0.159521, 0.349941, 0.560791, 0.912335, 1.50006", \
            "0.101045, 0.13845, 0.184139, 0.359416, 0.564728, 0.917174, 1.50661" \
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
            "0.119822, 0.166742, 0.226728, 0.406428, 0.592818, 0.903046, 1.41992", \
            "0.152555, 0.19936, 0.259308, 0.439085, 0.625521, 0.935799, 1.45272", \
            "0.182752, 0.229368, 0.289278, 0.469171, 0.655684, 0.966034, 1.483", \
            "0.235711, 0.283559, 0.343439, 0.523331, 0.709883, 1.02027, 1.53721", \
            "0.311726, 0.363805, 0.424495, 0.604345, 0.790722, 1.10098, 1.61775", \
            "0.40272, 0.464892, 0.528089, 0.707832, 0.89411, 1.20404, 1.72034", \
            "0.471343, 0.55419, 0.626715, 0.808026, 0.993514, 1.30289, 1.81869" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.031302, 0.0831308, 0.163939, 0.418964, 0.6859, 1.1307, 1.87167", \
            "0.0313063, 0.0831523, 0.163947, 0.418971, 0.685899, 1.13069, 1.87167", \
            "0.0314576, 0.0832275, 0.163966, 0.418969, 0.685893, 1.1307, 1.87167", \
            "0.034778, 0.0846956, 0.164394, 0.418971, 0.685878, 1.1307, 1.87167", \
            "0.0428934, 0.0901805, 0.16726, 0.419597, 0.686066, 1.13069, 1.87167", \
            "0.0594727, 0.103619, 0.174682, 0.421896, 0.687346, 1.13146, 1.87194", \
            "0.0887976, 0.136128, 0.197259, 0.428416, 0.690562, 1.13369, 1.87343" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.181606, 0.229306, 0.283577, 0.437958, 0.596794, 0.860856, 1.30053", \
            "0.215531, 0.263203, 0.317458, 0.471831, 0.630673, 0.894754, 1.33445", \
            "0.242382, 0.290039, 0.344296, 0.498686, 0.657543, 0.921641, 1.36136", \
            "0.281527, 0.32922, 0.383492, 0.537915, 0.696798, 0.960928, 1.40069", \
            "0.336193, 0.383841, 0.438144, 0.592633, 0.751559, 1.01574, 1.45557", \
            "0.411303, 0.458973, 0.513326, 0.667919, 0.826892, 1.09112, 1.53103", \
            "0.513318, 0.56165, 0.616252, 0.771018, 0.93006, 1.19436, 1.63432" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0345504, 0.0768536, 0.139171, 0.339393, 0.551603, 0.906084, 1.49672", \
            "0.0345498, 0.0768567, 0.139174, 0.339396, 0.551614, 0.906139, 1.49672", \
            "0.0345523, 0.0768639, 0.139177, 0.339409, 0.551614, 0.906094, 1.49672", \
            "0.0346454, 0.0769395, 0.139208, 0.339402, 0.551643, 0.906095, 1.49672", \
            "0.0346905, 0.0770143, 0.139266, 0.339428, 0.551646, 0.906086, 1.49672", \
            "0.0350273, 0.0772535, 0.139399, 0.339469, 0.551549, 0.906038, 1.49672", \
            "0.0366366, 0.0783679, 0.140023, 0.339606, 0.551707, 0.906103, 1.49665" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.004917, 0.00520859, 0.00532819, 0.00537421, 0.00538318, 0.0053719, 0.00520025", \
            "0.00455543, 0.00478821, 0.00491272, 0.00499333, 0.00500615, 0.00501322, 0.00487563", \
            "0.00443124, 0.00462696, 0.00474657, 0.00485599, 0.00488119, 0.00490224, 0.00479582", \
            "0.00443637, 0.00458384, 0.00469353, 0.00481785, 0.00486122, 0.00489589, 0.00483849", \
            "0.00471273, 0.00480147, 0.00489357, 0.00501169, 0.00506673, 0.00511808, 0.00512077", \
            "0.00553075, 0.00553459, 0.00559567, 0.00571207, 0.00575129, 0.00581484, 0.00586457", \
            "0.00746482, 0.00734063, 0.00735281, 0.00742806, 0.00748403, 0.00754675, 0.00759593" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00681411, 0.00713049, 0.00725644, 0.00732387, 0.0073365, 0.00734356, 0.00734684", \
            "0.00647186, 0.00673717, 0.00686755, 0.00695793, 0.00697909, 0.00699055, 0.00699686", \
            "0.00638249, 0.00660743, 0.00674348, 0.00686047, 0.00689254, 0.00691202, 0.00692334", \
            "0.00641263, 0.00658244, 0.00671404, 0.00685385, 0.00689959, 0.0069296, 0.00694821", \
            "0.00668939, 0.00678534, 0.00689824, 0.00704747, 0.00710596, 0.00714821, 0.00717616", \
            "0.00747052, 0.00746677, 0.00754376, 0.00768322, 0.00774919, 0.00780271, 0.00784125", \
            "0.00932179, 0.00917094, 0.00919246, 0.00929516, 0.0093602, 0.00941997, 0.00946797" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00445104, 0.00476302, 0.00494575, 0.00508887, 0.0051209, 0.00512842, 0.00495144", \
            "0.0044245, 0.00471781, 0.00489408, 0.00504702, 0.00508446, 0.0050997, 0.00496442", \
            "0.00439653, 0.00465655, 0.00482791, 0.00499765, 0.00504636, 0.00507379, 0.00496277", \
            "0.00435598, 0.0045713, 0.00472773, 0.00491567, 0.00498116, 0.00502941, 0.00497141", \
            "0.00432232, 0.00447909, 0.00461273, 0.00480102, 0.00488366, 0.00495651, 0.00496661", \
            "0.00433099, 0.00440465, 0.00450491, 0.00467921, 0.00475695, 0.00485174, 0.00491963", \
            "0.0044441, 0.00438466, 0.00442926, 0.00455015, 0.00463767, 0.004736, 0.00481643" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00724187, 0.00759134, 0.00779711, 0.00796604, 0.00801301, 0.00804197, 0.00805521", \
            "0.00721001, 0.00755705, 0.00775977, 0.00792637, 0.00797391, 0.00800309, 0.00801767", \
            "0.00720225, 0.0075463, 0.00774781, 0.00791602, 0.00796268, 0.00799171, 0.00800635", \
            "0.00719235, 0.00753011, 0.007732, 0.00790013, 0.00794842, 0.00797825, 0.00799311", \
            "0.00717885, 0.00750243, 0.00770162, 0.00787637, 0.00792702, 0.0079583, 0.00797464", \
            "0.00715084, 0.00745305, 0.00765008, 0.00783589, 0.00789163, 0.00792713, 0.00794594", \
            "0.00709742, 0.00736319, 0.00755528, 0.00775602, 0.00782206, 0.00786505, 0.00788978" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00296646;
      rise_capacitance : 0.00299039;
      fall_capacitance : 0.00294254;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0568359, -0.191727, -0.269071, -0.291644", \
            "-0.185853, -0.26712, -0.313247, -0.303812", \
            "-0.288091, -0.35897, -0.406363, -0.407471", \
            "-0.40046, -0.475021, -0.533842, -0.555847" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.028125, 0.0427637, 0.0782758, 0.106533", \
            "-0.151876, -0.0653627, -0.0228194, 0.00996962", \
            "-0.235725, -0.140818, -0.0920249, -0.0528297", \
            "-0.316805, -0.209417, -0.155604, -0.117318" \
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
            "0.0748047, 0.227519, 0.334595, 0.400424", \
            "0.228329, 0.326864, 0.401395, 0.435832", \
            "0.359727, 0.440361, 0.508456, 0.543741", \
            "0.51, 0.585097, 0.657274, 0.704463" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0527344, -0.0168378, -0.0477209, -0.0701304", \
            "0.202613, 0.119737, 0.0815101, 0.0525382", \
            "0.320574, 0.231012, 0.184953, 0.150376", \
            "0.443639, 0.345779, 0.295973, 0.256495" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00158789, -0.00158825, -0.00158701, -0.00158909, -0.0015903, -0.00159212, -0.00159525" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163615, 0.0016551, 0.00165991, 0.00166447, 0.001668, 0.00167016, 0.00167058" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0012161, -0.00120721, -0.00119738, -0.00119004, -0.00118841, -0.00119647, -0.00121877" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00112815, 0.0011273, 0.00112585, 0.00112281, 0.0011184, 0.00110858, 0.00109326" \
          );
        }
      }
      internal_power () {
        when : "GATE";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0012161, -0.00120721, -0.00119738, -0.00119004, -0.00118841, -0.00119647, -0.00121877" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00163615, 0.0016551, 0.00165991, 0.00166447, 0.001668, 0.00167016, 0.00167058" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00550526;
      rise_capacitance : 0.00556947;
      fall_capacitance : 0.00544104;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.100391, 0.861938, 2.1076, 4.18371" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00169784, 0.00146264, 0.00147655, 0.00161736, 0.00202184, 0.0029782, 0.00508981" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00465841, 0.00437345, 0.00434633, 0.00443104, 0.00476038, 0.00562272, 0.00762819" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0015965, 0.00134171, 0.00135794, 0.00150855, 0.00193294, 0.00292692, 0.00509687" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00474262, 0.00445143, 0.00442289, 0.00450245, 0.0048222, 0.00567058, 0.00765669" \
          );
        }
      }
      internal_power () {
        when : "D&!Q|!D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00169784, 0.00146264, 0.00147655, 0.00161736, 0.00202184, 0.0029782, 0.00509687" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00474262, 0.00445143, 0.00442289, 0.00450245, 0.0048222, 0.00567058, 0.00765669" \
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
    /* Leakage with GATE low: the worst over a hold of up to 100 us, by transient from the written state. su_sehlat_1 retention at slow (mos_ss, 1.08 V, 125 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 6940.57;
    leakage_power () {
      value : 2520.81;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 10577.3;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 5394.23;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 15924.2;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 2221.04;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 5005.81;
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
            "0.479102, 0.550094, 0.61693, 0.781299, 0.948424, 1.22745, 1.69362", \
            "0.512993, 0.583985, 0.650843, 0.815284, 0.982461, 1.26155, 1.72777", \
            "0.544937, 0.615927, 0.6828, 0.847308, 1.01454, 1.29368, 1.75995", \
            "0.59386, 0.664803, 0.73168, 0.8963, 1.06362, 1.34287, 1.80924", \
            "0.664479, 0.735295, 0.802153, 0.966936, 1.1344, 1.41382, 1.88037", \
            "0.76436, 0.83484, 0.90157, 1.06654, 1.23422, 1.51389, 1.98071", \
            "0.90777, 0.977456, 1.04382, 1.20896, 1.37691, 1.6569, 2.12407" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0842009, 0.128492, 0.186062, 0.394944, 0.632061, 1.03368, 1.70441", \
            "0.0841494, 0.128451, 0.186036, 0.394938, 0.632058, 1.03368, 1.70441", \
            "0.0841015, 0.128409, 0.186009, 0.394933, 0.632059, 1.03368, 1.70441", \
            "0.0839315, 0.128258, 0.185908, 0.394911, 0.632053, 1.03368, 1.70441", \
            "0.0835857, 0.127949, 0.185702, 0.394861, 0.632041, 1.03368, 1.70441", \
            "0.0828191, 0.127253, 0.185224, 0.39471, 0.632007, 1.03367, 1.70441", \
            "0.0812995, 0.125829, 0.184228, 0.394487, 0.631949, 1.03358, 1.70436" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.435521, 0.496158, 0.55898, 0.735799, 0.920057, 1.22792, 1.7419", \
            "0.468927, 0.529567, 0.592412, 0.769279, 0.95357, 1.26146, 1.77548", \
            "0.498125, 0.558773, 0.621634, 0.798545, 0.982864, 1.29078, 1.80484", \
            "0.539975, 0.600593, 0.663471, 0.840473, 1.02486, 1.33285, 1.84698", \
            "0.595217, 0.65578, 0.71868, 0.895829, 1.08032, 1.38842, 1.90266", \
            "0.66446, 0.724852, 0.787736, 0.96503, 1.14963, 1.45789, 1.97229", \
            "0.745356, 0.805441, 0.868307, 1.04581, 1.23056, 1.53896, 2.05355" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0715952, 0.112597, 0.17608, 0.403883, 0.652081, 1.0679, 1.76128", \
            "0.0715668, 0.112579, 0.176072, 0.403882, 0.652129, 1.0679, 1.76128", \
            "0.0715407, 0.112559, 0.176063, 0.403881, 0.652128, 1.0679, 1.76128", \
            "0.0714111, 0.112467, 0.176015, 0.403872, 0.652125, 1.0679, 1.76128", \
            "0.0712047, 0.112317, 0.175935, 0.403857, 0.652075, 1.0679, 1.76128", \
            "0.070826, 0.112034, 0.175786, 0.403769, 0.652092, 1.06789, 1.76128", \
            "0.0699845, 0.111408, 0.175449, 0.4038, 0.652045, 1.06782, 1.76125" \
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
            "0.390047, 0.460565, 0.527147, 0.691531, 0.858782, 1.13799, 1.60433", \
            "0.42781, 0.498517, 0.565314, 0.730099, 0.897618, 1.17713, 1.64384", \
            "0.48017, 0.551636, 0.618922, 0.784124, 0.951821, 1.23153, 1.69846", \
            "0.593026, 0.665679, 0.733751, 0.899642, 1.06764, 1.34767, 1.81494", \
            "0.796414, 0.869686, 0.938102, 1.10434, 1.27246, 1.55251, 2.0197", \
            "1.18341, 1.25825, 1.32751, 1.49407, 1.66229, 1.94241, 2.40948", \
            "1.8683, 1.96761, 2.05299, 2.2275, 2.39532, 2.6749, 3.14135" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0828729, 0.127317, 0.185274, 0.394761, 0.632019, 1.03367, 1.70441", \
            "0.0832443, 0.127653, 0.185504, 0.394816, 0.632032, 1.03367, 1.70441", \
            "0.0846068, 0.12889, 0.186349, 0.395021, 0.632083, 1.03369, 1.70442", \
            "0.0867729, 0.130787, 0.187606, 0.395309, 0.632149, 1.0337, 1.70442", \
            "0.0882594, 0.132058, 0.188451, 0.395485, 0.632186, 1.03371, 1.70443", \
            "0.0938296, 0.136777, 0.19167, 0.396248, 0.632356, 1.03375, 1.70445", \
            "0.143371, 0.189428, 0.235017, 0.41086, 0.636106, 1.03437, 1.70469" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.454211, 0.51703, 0.581251, 0.759458, 0.944115, 1.25222, 1.7664", \
            "0.485215, 0.547918, 0.612156, 0.790356, 0.974988, 1.28306, 1.79721", \
            "0.519633, 0.58228, 0.646542, 0.824897, 1.00961, 1.31774, 1.83196", \
            "0.578897, 0.641494, 0.70577, 0.884353, 1.06921, 1.37746, 1.89178", \
            "0.669342, 0.731901, 0.796187, 0.975037, 1.16011, 1.46854, 1.98299", \
            "0.806126, 0.869269, 0.933817, 1.11288, 1.29817, 1.6068, 2.1214", \
            "1.0378, 1.10119, 1.16583, 1.34499, 1.53052, 1.83947, 2.35434" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0743478, 0.11454, 0.176961, 0.404053, 0.652179, 1.06793, 1.7613", \
            "0.0743867, 0.114575, 0.176988, 0.404062, 0.652185, 1.06793, 1.7613", \
            "0.074405, 0.11459, 0.176995, 0.404047, 0.652186, 1.06793, 1.7613", \
            "0.0744259, 0.114609, 0.177002, 0.404034, 0.652182, 1.06793, 1.7613", \
            "0.0745799, 0.114696, 0.177027, 0.404041, 0.652173, 1.06793, 1.7613", \
            "0.0755094, 0.115698, 0.177706, 0.404207, 0.652259, 1.06796, 1.7613", \
            "0.0760401, 0.116138, 0.177969, 0.404249, 0.652264, 1.06779, 1.76132" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0189135, 0.0190219, 0.0191373, 0.0192801, 0.0193844, 0.0194802, 0.0195372", \
            "0.018959, 0.0190665, 0.0191883, 0.0193224, 0.01941, 0.0195233, 0.0195985", \
            "0.018978, 0.0190852, 0.0191991, 0.0193381, 0.0194251, 0.0195394, 0.0196295", \
            "0.0189983, 0.0191046, 0.0192164, 0.0193516, 0.0194348, 0.0195512, 0.0196644", \
            "0.0190203, 0.0191245, 0.0192317, 0.01936, 0.0194428, 0.0195534, 0.0196911", \
            "0.0190788, 0.0191803, 0.0192827, 0.0193922, 0.0194682, 0.0195754, 0.0197233", \
            "0.0192244, 0.0193237, 0.0194173, 0.019519, 0.019583, 0.0196693, 0.0198106" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00892068, 0.00905604, 0.00913024, 0.00918622, 0.00923316, 0.00936691, 0.00953502", \
            "0.00900158, 0.00913681, 0.009205, 0.00926505, 0.00932234, 0.00944341, 0.00961079", \
            "0.00903968, 0.00917414, 0.00924676, 0.00929987, 0.0093562, 0.0094763, 0.00964278", \
            "0.00907593, 0.0092093, 0.00928012, 0.00932955, 0.00938385, 0.00950073, 0.00966511", \
            "0.00911039, 0.00924083, 0.0093093, 0.00935319, 0.00940056, 0.00951306, 0.00967282", \
            "0.00917995, 0.00930696, 0.00937106, 0.00940685, 0.00944591, 0.00954841, 0.0097", \
            "0.00933472, 0.0094553, 0.00951518, 0.00954462, 0.00957098, 0.00965751, 0.00979611" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.014049, 0.0141577, 0.0142815, 0.0144204, 0.0144985, 0.014018, 0.0146371", \
            "0.0136057, 0.0137417, 0.0138438, 0.0140109, 0.0141051, 0.01422, 0.0143035", \
            "0.0133845, 0.0134901, 0.0136204, 0.0138054, 0.0139058, 0.0140284, 0.0141253", \
            "0.01325, 0.0133448, 0.0134819, 0.0136936, 0.0138075, 0.0139307, 0.01404", \
            "0.013378, 0.0134586, 0.0135895, 0.0138274, 0.0139524, 0.0140845, 0.0142138", \
            "0.0141602, 0.01418, 0.0142702, 0.0144992, 0.0146551, 0.0148174, 0.0149793", \
            "0.0161592, 0.0160469, 0.0160666, 0.016254, 0.0164335, 0.0166016, 0.0167777" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00967339, 0.00985837, 0.0100798, 0.0103561, 0.0103951, 0.0103982, 0.0103269", \
            "0.00971279, 0.00988806, 0.0100941, 0.0103479, 0.0104151, 0.0104254, 0.0103598", \
            "0.00993784, 0.0101084, 0.0103123, 0.0105678, 0.0106392, 0.0106516, 0.0105885", \
            "0.0104254, 0.010589, 0.010787, 0.0110532, 0.0111309, 0.0111538, 0.0110974", \
            "0.0113685, 0.0115061, 0.0116965, 0.0119737, 0.0120616, 0.0120981, 0.0120681", \
            "0.0132224, 0.0133589, 0.0135415, 0.0138141, 0.0139135, 0.0139614, 0.013958", \
            "0.0167686, 0.0169035, 0.0170766, 0.0173523, 0.0174717, 0.0175435, 0.0175579" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00431113;
      rise_capacitance : 0.00431108;
      fall_capacitance : 0.00431118;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.185938, -0.463011, -0.794878, -1.25531", \
            "-0.349184, -0.622343, -0.946755, -1.3918", \
            "-0.479884, -0.74363, -1.05302, -1.47232", \
            "-0.633397, -0.877518, -1.17022, -1.55971" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.208203, -0.311903, -0.327582, -0.310053", \
            "-0.352006, -0.454994, -0.472144, -0.456035", \
            "-0.445298, -0.549142, -0.567177, -0.55279", \
            "-0.534134, -0.639972, -0.658007, -0.647643" \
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
            "0.186133, 0.464016, 0.79551, 1.25743", \
            "0.349379, 0.623342, 0.948869, 1.39536", \
            "0.48097, 0.744317, 1.0548, 1.47549", \
            "0.634637, 0.87834, 1.1721, 1.56293" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.208594, 0.312294, 0.327856, 0.310675", \
            "0.352396, 0.456096, 0.472396, 0.456637", \
            "0.446492, 0.550192, 0.568261, 0.554229", \
            "0.535444, 0.641141, 0.65921, 0.648203" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0059665, 0.00552742, 0.00543308, 0.00546646, 0.00576241, 0.00660089, 0.00856543" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0129033, 0.0124916, 0.0123772, 0.0123706, 0.0126123, 0.0133864, 0.0152846" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00600533, 0.00555351, 0.00544667, 0.00546897, 0.00575467, 0.0065855, 0.00854337" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0128709, 0.0124764, 0.012374, 0.0123807, 0.0126335, 0.0134148, 0.0153186" \
          );
        }
      }
      internal_power () {
        when : "GATE";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00600533, 0.00555351, 0.00544667, 0.00546897, 0.00576241, 0.00660089, 0.00856543" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0129033, 0.0124916, 0.0123772, 0.0123807, 0.0126335, 0.0134148, 0.0153186" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0206811;
      rise_capacitance : 0.0206802;
      fall_capacitance : 0.020682;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.257031, 0.861809, 2.10775, 4.185" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0032619, -0.00412123, -0.00404594, -0.00356209, -0.00225383, 0.000762255, 0.00737875" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0208976, 0.0201956, 0.0201891, 0.0205336, 0.0216571, 0.0245085, 0.0310183" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00599251, -0.00670132, -0.00659427, -0.00611409, -0.00484187, -0.00190461, 0.00466134" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0218548, 0.0210054, 0.0209915, 0.0213714, 0.0226065, 0.0256632, 0.0324019" \
          );
        }
      }
      internal_power () {
        when : "D&!Q|!D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.0032619, -0.00412123, -0.00404594, -0.00356209, -0.00225383, 0.000762255, 0.00737875" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0218548, 0.0210054, 0.0209915, 0.0213714, 0.0226065, 0.0256632, 0.0324019" \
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
