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
  default_max_capacitance : 0.18;
  default_max_transition : 1.263;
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
  lu_table_template (delay_template_4x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263");
    index_2 ("0.001, 0.01, 0.0648, 0.18");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.0186, 0.0966, 0.3294");
  }
  cell (su_dynlat_1) {
    area : 12.7008;
    cell_footprint : "su_dynlat";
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
      max_capacitance : 0.18;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0695511, 0.0995648, 0.252263, 0.56947", \
            "0.0983065, 0.128003, 0.280924, 0.598301", \
            "0.155897, 0.189308, 0.343667, 0.661063", \
            "0.259804, 0.308376, 0.466658, 0.784651"\
          );
        }
        rise_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0199489, 0.0534086, 0.270543, 0.730846", \
            "0.0204045, 0.0535849, 0.270545, 0.730846", \
            "0.0297418, 0.0587758, 0.271687, 0.730847", \
            "0.054095, 0.0820091, 0.275738, 0.734215"\
          );
        }
        cell_fall (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0862298, 0.115846, 0.241147, 0.493982", \
            "0.112479, 0.141808, 0.267294, 0.520221", \
            "0.170586, 0.20364, 0.332957, 0.585829", \
            "0.271405, 0.31712, 0.453099, 0.707768"\
          );
        }
        fall_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0217144, 0.0475576, 0.205099, 0.546268", \
            "0.0218379, 0.0477511, 0.205105, 0.546269", \
            "0.0306057, 0.0543283, 0.20766, 0.546319", \
            "0.0540489, 0.0770198, 0.214901, 0.552865"\
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0766558, 0.106675, 0.259613, 0.57642", \
            "0.106124, 0.135955, 0.288962, 0.605896", \
            "0.16855, 0.200746, 0.353978, 0.670787", \
            "0.250525, 0.29679, 0.454165, 0.769798"\
          );
        }
        rise_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0198977, 0.0533912, 0.270544, 0.730847", \
            "0.0199997, 0.053441, 0.270544, 0.730846", \
            "0.0253254, 0.0565838, 0.270796, 0.730846", \
            "0.0469907, 0.0769555, 0.274132, 0.732129"\
          );
        }
        cell_fall (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.117319, 0.147066, 0.272917, 0.525755", \
            "0.146291, 0.176021, 0.301884, 0.554769", \
            "0.191647, 0.221384, 0.347354, 0.600334", \
            "0.279839, 0.309755, 0.436046, 0.689224"\
          );
        }
        fall_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0216837, 0.0475004, 0.205072, 0.546269", \
            "0.0216845, 0.0475062, 0.205073, 0.546268", \
            "0.0217769, 0.0475815, 0.205095, 0.54627", \
            "0.022412, 0.0480575, 0.205163, 0.546276"\
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00345639;
      rise_capacitance : 0.00351356;
      fall_capacitance : 0.00339922;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0203247, -0.0369873, -0.0516357", \
            "-0.02948, -0.0391846, -0.0424805", \
            "-0.0501709, -0.055481, -0.0549316"\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00439453, 0.0256348, 0.0552979", \
            "0.000183105, 0.0181274, 0.0487061", \
            "0.00384521, 0.0274658, 0.0576782"\
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0952148, 0.115356, 0.17926", \
            "0.123962, 0.144287, 0.200867", \
            "0.210571, 0.22467, 0.263123"\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.0860596, 0.0688477, 0.0523682", \
            "0.112244, 0.0948486, 0.0767212", \
            "0.195923, 0.176697, 0.153992"\
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00577218;
      rise_capacitance : 0.00584268;
      fall_capacitance : 0.00570167;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (su_sehlat_1) {
    area : 39.9168;
    cell_footprint : "su_sehlat";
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
      max_capacitance : 0.18;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.251025, 0.288309, 0.42963, 0.715952", \
            "0.28331, 0.320595, 0.461915, 0.748238", \
            "0.343343, 0.380526, 0.521815, 0.808141", \
            "0.469648, 0.506318, 0.647443, 0.933796"\
          );
        }
        rise_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0415841, 0.0687438, 0.251175, 0.666653", \
            "0.0415826, 0.0687373, 0.251175, 0.666654", \
            "0.0414221, 0.0685797, 0.251155, 0.666651", \
            "0.0406302, 0.0677811, 0.25104, 0.666635"\
          );
        }
        cell_fall (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.245414, 0.279493, 0.421937, 0.716042", \
            "0.275613, 0.309699, 0.452168, 0.746289", \
            "0.323976, 0.358015, 0.500572, 0.794785", \
            "0.401557, 0.435377, 0.57811, 0.872578"\
          );
        }
        fall_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0382534, 0.0632656, 0.241669, 0.641122", \
            "0.0382234, 0.0632632, 0.241668, 0.641123", \
            "0.0381256, 0.063192, 0.241662, 0.641121", \
            "0.0377206, 0.0628954, 0.24163, 0.641116"\
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.210603, 0.249387, 0.390852, 0.676059", \
            "0.26054, 0.300022, 0.442272, 0.727733", \
            "0.417223, 0.457456, 0.600583, 0.886257", \
            "0.975746, 1.02518, 1.17389, 1.45889"\
          );
        }
        rise_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.044436, 0.0713866, 0.251508, 0.66669", \
            "0.04561, 0.0724363, 0.251616, 0.666701", \
            "0.0470614, 0.0736982, 0.251722, 0.66671", \
            "0.0645368, 0.0908077, 0.253956, 0.666833"\
          );
        }
        cell_fall (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.226245, 0.261449, 0.404703, 0.698545", \
            "0.255198, 0.290363, 0.433824, 0.727793", \
            "0.30208, 0.337331, 0.481175, 0.775417", \
            "0.386364, 0.421823, 0.566318, 0.861066"\
          );
        }
        fall_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0395219, 0.0640833, 0.241731, 0.641134", \
            "0.0395465, 0.0641008, 0.241731, 0.641135", \
            "0.0400053, 0.0643132, 0.241722, 0.641132", \
            "0.040179, 0.0646647, 0.241771, 0.64115"\
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0045025;
      rise_capacitance : 0.00450233;
      fall_capacitance : 0.00450267;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0974121, -0.124512, -0.197937", \
            "-0.129456, -0.156921, -0.231812", \
            "-0.190247, -0.216248, -0.293518"\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.118286, -0.139343, -0.145386", \
            "-0.148499, -0.169556, -0.175598", \
            "-0.19812, -0.219543, -0.225403"\
          );
        }
      }
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : setup_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.140991, 0.170654, 0.294983", \
            "0.17157, 0.202148, 0.32666", \
            "0.226868, 0.259644, 0.383057"\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.146301, 0.160583, 0.187134", \
            "0.175598, 0.190613, 0.21698", \
            "0.22229, 0.239502, 0.266418"\
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.0094302;
      rise_capacitance : 0.00943769;
      fall_capacitance : 0.00942271;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
