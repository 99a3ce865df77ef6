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
  default_max_capacitance : 0.18;
  default_max_transition : 1.263;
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
    cell_leakage_power : 821.595;
    leakage_power () {
      value : 646.156;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 888.444;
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
      value : 506.389;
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
      max_capacitance : 0.18;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.11019, 0.157071, 0.396172, 0.893222", \
            "0.138568, 0.185063, 0.424394, 0.921578", \
            "0.217461, 0.266725, 0.506718, 1.00416", \
            "0.372975, 0.439959, 0.683719, 1.18276"\
          );
        }
        rise_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0313698, 0.0831355, 0.418755, 1.1302", \
            "0.031436, 0.0832203, 0.418757, 1.1302", \
            "0.0392005, 0.0873403, 0.418805, 1.1302", \
            "0.071834, 0.11156, 0.424566, 1.13336"\
          );
        }
        cell_fall (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.134455, 0.181995, 0.389749, 0.8124", \
            "0.160026, 0.207222, 0.415124, 0.837871", \
            "0.238588, 0.288779, 0.497816, 0.920784", \
            "0.389296, 0.454194, 0.671925, 1.09931"\
          );
        }
        fall_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0345957, 0.0769146, 0.339253, 0.905584", \
            "0.0346252, 0.0770259, 0.339255, 0.905584", \
            "0.0414901, 0.0816955, 0.339505, 0.905585", \
            "0.0724161, 0.107019, 0.349771, 0.911927"\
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
            "0.121102, 0.167956, 0.407375, 0.90359", \
            "0.153869, 0.200608, 0.440044, 0.93635", \
            "0.237488, 0.285192, 0.524616, 1.02108", \
            "0.407501, 0.469137, 0.711288, 1.20663"\
          );
        }
        rise_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0313646, 0.0831088, 0.418755, 1.1302", \
            "0.0313601, 0.0831278, 0.418756, 1.1302", \
            "0.0347031, 0.0846133, 0.418764, 1.1302", \
            "0.0587809, 0.103036, 0.421638, 1.13102"\
          );
        }
        cell_fall (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.181797, 0.229499, 0.438193, 0.861042", \
            "0.215674, 0.263348, 0.472016, 0.894892", \
            "0.281543, 0.329242, 0.538007, 0.961011", \
            "0.4109, 0.458604, 0.667717, 1.09103"\
          );
        }
        fall_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0345859, 0.0768318, 0.339226, 0.905583", \
            "0.0345955, 0.0768369, 0.339226, 0.905584", \
            "0.0346943, 0.0769115, 0.33923, 0.905584", \
            "0.0350659, 0.0772202, 0.339274, 0.905593"\
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00332526;
      rise_capacitance : 0.00337302;
      fall_capacitance : 0.00327749;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.0270996, -0.0518188, -0.0878906", \
            "-0.0415649, -0.0593262, -0.081665", \
            "-0.0673828, -0.076355, -0.0875244"\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.00512695, 0.0314941, 0.0743408", \
            "-0.003479, 0.0177612, 0.0604248", \
            "-0.00805664, 0.0186768, 0.0591431"\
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
            "0.145569, 0.170288, 0.24408", \
            "0.173767, 0.198486, 0.269714", \
            "0.267883, 0.290955, 0.34845"\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.134216, 0.109314, 0.0820312", \
            "0.159668, 0.134949, 0.106384", \
            "0.24939, 0.224304, 0.192078"\
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00550077;
      rise_capacitance : 0.0055688;
      fall_capacitance : 0.00543274;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
