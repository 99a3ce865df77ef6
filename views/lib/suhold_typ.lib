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
      value : 95.344;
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
}
