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
  cell (su_sehlat_1) {
    area : 39.9168;
    cell_footprint : "su_sehlat";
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
      max_capacitance : 0.18;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.44397, 0.512367, 0.743076, 1.19218", \
            "0.478266, 0.546662, 0.77737, 1.22648", \
            "0.560272, 0.628551, 0.859188, 1.3083", \
            "0.734128, 0.801629, 1.03176, 1.4809"\
          );
        }
        rise_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0788924, 0.123512, 0.393874, 1.03315", \
            "0.0788891, 0.123513, 0.393876, 1.03315", \
            "0.0786973, 0.123328, 0.393842, 1.03315", \
            "0.077363, 0.122013, 0.393593, 1.03313"\
          );
        }
        cell_fall (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.436958, 0.497579, 0.736483, 1.2279", \
            "0.470335, 0.530981, 0.76998, 1.26147", \
            "0.541072, 0.601731, 0.841019, 1.33275", \
            "0.664498, 0.725008, 0.964887, 1.45728"\
          );
        }
        fall_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0721208, 0.112874, 0.403723, 1.0674", \
            "0.0720906, 0.112862, 0.403724, 1.0674", \
            "0.0719509, 0.112759, 0.403715, 1.06739", \
            "0.0713238, 0.112313, 0.403673, 1.06739"\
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
            "0.395932, 0.467118, 0.697618, 1.14306", \
            "0.439314, 0.510924, 0.742521, 1.18882", \
            "0.609639, 0.682545, 0.916634, 1.36446", \
            "1.2096, 1.28372, 1.51862, 1.96662"\
          );
        }
        rise_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.084889, 0.12909, 0.394867, 1.03322", \
            "0.0854947, 0.129636, 0.394949, 1.03323", \
            "0.08747, 0.131314, 0.395169, 1.03324", \
            "0.0908641, 0.134325, 0.395668, 1.03327"\
          );
        }
        cell_fall (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.422994, 0.485619, 0.727472, 1.21985", \
            "0.455971, 0.518544, 0.760444, 1.25277", \
            "0.523927, 0.586409, 0.828821, 1.32168", \
            "0.652297, 0.715147, 0.958468, 1.4522"\
          );
        }
        fall_transition (delay_template_4x4) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263");
          index_2 ("0.001, 0.01, 0.0648, 0.18");
          values ( \
            "0.0742943, 0.114422, 0.403842, 1.06742", \
            "0.0743337, 0.114455, 0.403844, 1.06742", \
            "0.0743056, 0.114448, 0.403835, 1.06742", \
            "0.0749614, 0.115088, 0.403943, 1.06745"\
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00431069;
      rise_capacitance : 0.00431049;
      fall_capacitance : 0.00431088;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.151978, -0.176331, -0.264771", \
            "-0.186035, -0.210205, -0.299194", \
            "-0.268799, -0.291504, -0.380127"\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "-0.188599, -0.217163, -0.250488", \
            "-0.22229, -0.250671, -0.283997", \
            "-0.294983, -0.323547, -0.356689"\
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
            "0.316589, 0.338379, 0.412903", \
            "0.347168, 0.369141, 0.445312", \
            "0.418945, 0.440186, 0.522217"\
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.0186, 0.0966, 0.3294");
          values ( \
            "0.272461, 0.26532, 0.305603", \
            "0.303406, 0.29718, 0.338379", \
            "0.368591, 0.365479, 0.409241"\
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 1.263;
      capacitance : 0.00902978;
      rise_capacitance : 0.00903563;
      fall_capacitance : 0.00902392;
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
