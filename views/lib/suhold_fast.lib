/* Suhold cells at fast: ngspice on the Magic-extracted netlists, mos_ff, 1.32 V, -40 C.
   Written by python -m suhold char; do not edit. */
library (suhold_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (suhold_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : suhold_fast_1p32V_m40C;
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
    /* Leakage with GATE low: the worst over a hold of up to 100 us, by transient from the written state. su_dynlat_1 retention at fast (mos_ff, 1.32 V, -40 C, pex netlist): 269 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 6.19323e+06;
    leakage_power () {
      value : 7.96239e+06;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 1.10041e+07;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 326.761;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 3.07852e+06;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 1.51138e+07;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 201.448;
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
            "0.0483913, 0.068291, 0.0928087, 0.165637, 0.241193, 0.366999, 0.576617", \
            "0.0735096, 0.0939168, 0.118465, 0.191427, 0.267059, 0.392921, 0.602572", \
            "0.0900743, 0.111591, 0.136703, 0.209974, 0.285601, 0.411471, 0.621131", \
            "0.113325, 0.137271, 0.162608, 0.23618, 0.312247, 0.438059, 0.6477", \
            "0.144926, 0.173454, 0.200434, 0.273917, 0.349792, 0.476216, 0.68607", \
            "0.186602, 0.22166, 0.25329, 0.329255, 0.405834, 0.532351, 0.742363", \
            "0.24051, 0.283539, 0.323578, 0.407527, 0.486754, 0.616824, 0.829812" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135642, 0.0350693, 0.0682761, 0.173744, 0.284403, 0.468902, 0.776434", \
            "0.0155717, 0.03607, 0.0685631, 0.173755, 0.2844, 0.468901, 0.776432", \
            "0.0184725, 0.0380812, 0.0701519, 0.174249, 0.284428, 0.468899, 0.776428", \
            "0.0233473, 0.0416403, 0.0718334, 0.175561, 0.285589, 0.469453, 0.776414", \
            "0.0309048, 0.0495534, 0.0766531, 0.176816, 0.28685, 0.470729, 0.777585", \
            "0.0424814, 0.0639058, 0.0887615, 0.18278, 0.290552, 0.473256, 0.7794", \
            "0.0606367, 0.0863381, 0.112754, 0.199038, 0.303947, 0.485217, 0.788416" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0562854, 0.0759567, 0.0979019, 0.159596, 0.222954, 0.328336, 0.503836", \
            "0.0804636, 0.100507, 0.122572, 0.184408, 0.247815, 0.353232, 0.528761", \
            "0.0963715, 0.117736, 0.140838, 0.203374, 0.266759, 0.372164, 0.547686", \
            "0.118392, 0.14172, 0.165237, 0.228606, 0.293062, 0.398428, 0.573894", \
            "0.1478, 0.174892, 0.200126, 0.2638, 0.32777, 0.43411, 0.610583", \
            "0.18536, 0.218057, 0.247482, 0.314499, 0.379274, 0.485663, 0.661917", \
            "0.230952, 0.270917, 0.307681, 0.383385, 0.45143, 0.561581, 0.741201" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142808, 0.0320385, 0.0577508, 0.140115, 0.227646, 0.374114, 0.618334", \
            "0.016095, 0.0329183, 0.0581158, 0.140166, 0.227645, 0.374113, 0.61836", \
            "0.0187843, 0.0356978, 0.0606725, 0.141109, 0.22782, 0.37412, 0.618356", \
            "0.0233461, 0.0392287, 0.0628963, 0.14367, 0.230022, 0.375339, 0.618394", \
            "0.0305908, 0.0466034, 0.0681074, 0.145161, 0.231614, 0.377557, 0.620687", \
            "0.0419059, 0.0598143, 0.0801039, 0.152266, 0.236012, 0.380062, 0.623228", \
            "0.059863, 0.0810238, 0.102763, 0.170102, 0.251399, 0.39363, 0.633251" \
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
            "0.0521666, 0.0721209, 0.0967488, 0.169684, 0.245214, 0.370919, 0.580368", \
            "0.0761233, 0.0961849, 0.120803, 0.193827, 0.269409, 0.395149, 0.604613", \
            "0.0920385, 0.113123, 0.137999, 0.211048, 0.286623, 0.412354, 0.621788", \
            "0.110359, 0.133699, 0.159109, 0.232247, 0.307825, 0.433446, 0.64279", \
            "0.119957, 0.14798, 0.175128, 0.24832, 0.32372, 0.449305, 0.658433", \
            "0.0901982, 0.125833, 0.158195, 0.232993, 0.307919, 0.43305, 0.641823", \
            "-0.0542152, -0.00886218, 0.0338564, 0.118638, 0.193183, 0.317085, 0.524958" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135628, 0.0350477, 0.0682581, 0.17374, 0.284402, 0.4689, 0.776435", \
            "0.0144325, 0.0354214, 0.0683641, 0.173746, 0.284403, 0.468901, 0.776434", \
            "0.0164212, 0.0368884, 0.0691318, 0.173871, 0.284406, 0.468901, 0.776428", \
            "0.0204587, 0.0401213, 0.0709357, 0.174448, 0.284715, 0.469019, 0.776416", \
            "0.0277957, 0.0476838, 0.075672, 0.175741, 0.28544, 0.469477, 0.776713", \
            "0.0403746, 0.0633804, 0.0885545, 0.17994, 0.287087, 0.470372, 0.777405", \
            "0.0620329, 0.090359, 0.118325, 0.196275, 0.294164, 0.472506, 0.778459" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0776438, 0.0974176, 0.119515, 0.181348, 0.244699, 0.350004, 0.52537", \
            "0.0995679, 0.119335, 0.141438, 0.203293, 0.266663, 0.371994, 0.547374", \
            "0.112276, 0.132051, 0.154168, 0.216053, 0.279431, 0.384776, 0.560173", \
            "0.130628, 0.150391, 0.17252, 0.234431, 0.297819, 0.403179, 0.578609", \
            "0.156507, 0.17635, 0.198535, 0.260518, 0.32394, 0.429315, 0.604718", \
            "0.19193, 0.212203, 0.234581, 0.296704, 0.360185, 0.465627, 0.641046", \
            "0.238862, 0.260298, 0.28324, 0.345734, 0.409254, 0.514739, 0.690266" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01428, 0.0319874, 0.0576898, 0.140098, 0.227634, 0.374087, 0.618333", \
            "0.0143022, 0.032001, 0.0576947, 0.140093, 0.227658, 0.374091, 0.618358", \
            "0.0143238, 0.0320351, 0.057731, 0.140102, 0.227633, 0.374113, 0.618357", \
            "0.0143748, 0.0320839, 0.0577497, 0.14008, 0.227611, 0.374098, 0.618311", \
            "0.0146476, 0.0322953, 0.0578825, 0.140154, 0.227652, 0.37402, 0.618252", \
            "0.0155458, 0.0330197, 0.058346, 0.140308, 0.227754, 0.374135, 0.618203", \
            "0.0175591, 0.0349008, 0.0597427, 0.140825, 0.227962, 0.374263, 0.618434" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0031774, 0.00360133, 0.00380788, 0.00391171, 0.00392886, 0.00391809, 0.00389199", \
            "0.00726028, 0.00747011, 0.00766199, 0.00785241, 0.00790329, 0.0079213, 0.00792926", \
            "0.00770608, 0.00779323, 0.0079329, 0.00813238, 0.00820187, 0.00824384, 0.00825922", \
            "0.00902185, 0.00893234, 0.00901178, 0.00916721, 0.0092362, 0.00929828, 0.00933487", \
            "0.0121854, 0.011825, 0.0117961, 0.0118868, 0.0119552, 0.0119767, 0.0120253", \
            "0.0191313, 0.0183123, 0.0181102, 0.0180337, 0.0180654, 0.018112, 0.0181059", \
            "0.0336192, 0.0320624, 0.0315569, 0.0311712, 0.0310867, 0.0310673, 0.0311174" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0103823, 0.0108384, 0.0110568, 0.0111908, 0.0112202, 0.0112369, 0.0112463", \
            "0.0102543, 0.0105006, 0.0107104, 0.0109334, 0.011, 0.0110428, 0.0110693", \
            "0.0107992, 0.0109142, 0.0110974, 0.0113287, 0.0114121, 0.0114697, 0.0115069", \
            "0.0122282, 0.0121466, 0.0122683, 0.0124839, 0.0125802, 0.0126535, 0.0127046", \
            "0.0155017, 0.015108, 0.0151261, 0.0152813, 0.0153758, 0.0154589, 0.0155243", \
            "0.0225301, 0.0216228, 0.0214634, 0.0214803, 0.0215464, 0.0216218, 0.0216914", \
            "0.0370514, 0.0353737, 0.0348763, 0.0346073, 0.0345839, 0.0346084, 0.0346569" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00616121, 0.00664639, 0.00694099, 0.00717322, 0.00722248, 0.0072319, 0.00721227", \
            "0.00614699, 0.00648991, 0.00676774, 0.00706089, 0.00714471, 0.00718413, 0.00719534", \
            "0.00617083, 0.0064039, 0.00664116, 0.00695709, 0.00706689, 0.00713535, 0.00716169", \
            "0.00629271, 0.00635386, 0.00652755, 0.00681784, 0.00694543, 0.00704348, 0.00710265", \
            "0.00664177, 0.00642155, 0.00647729, 0.00668949, 0.00682184, 0.00690388, 0.0069854", \
            "0.00751082, 0.00677062, 0.00661198, 0.00661957, 0.00671056, 0.00680962, 0.00687067", \
            "0.00942337, 0.00775993, 0.00720867, 0.00681886, 0.00671634, 0.00671094, 0.00680079" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0109435, 0.0114797, 0.0118246, 0.0130623, 0.0121817, 0.0122195, 0.0122309", \
            "0.0109444, 0.0114671, 0.0118108, 0.0120988, 0.0121854, 0.0122166, 0.0122306", \
            "0.0109324, 0.0114458, 0.0117906, 0.0120821, 0.0121617, 0.0122056, 0.0122214", \
            "0.0109096, 0.011399, 0.0117398, 0.0120446, 0.0121304, 0.0121803, 0.0121994", \
            "0.0108526, 0.0112939, 0.0116301, 0.0119552, 0.0120536, 0.0121117, 0.0121397", \
            "0.0107617, 0.0111236, 0.0114418, 0.0117922, 0.0119093, 0.0119862, 0.0120269", \
            "0.0106483, 0.0108897, 0.011172, 0.0115346, 0.0116728, 0.0117702, 0.0118335" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00319463;
      rise_capacitance : 0.00323941;
      fall_capacitance : 0.00314985;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0298828, -0.0670487, -0.0120879, 0.134514", \
            "-0.109481, -0.124879, -0.0691366, 0.143559", \
            "-0.168618, -0.19983, -0.154219, 0.109101", \
            "-0.233783, -0.284042, -0.247, 0.0614768" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0101563, 0.021136, 0.0329182, 0.0389614", \
            "-0.0767916, -0.0334681, -0.0182484, -0.0126739", \
            "-0.111432, -0.0623272, -0.05867, -0.054033", \
            "-0.140091, -0.076767, -0.0927973, -0.120817" \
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
            "0.0382813, 0.096815, 0.0673559, -0.0639302", \
            "0.138538, 0.164124, 0.127721, -0.0151275", \
            "0.217595, 0.252301, 0.22703, 0.0762126", \
            "0.308417, 0.357062, 0.342678, 0.184366" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0208984, -0.00725449, -0.0155776, -0.0171058", \
            "0.112446, 0.0710119, 0.0575325, 0.0535044", \
            "0.17152, 0.126834, 0.115834, 0.109884", \
            "0.232011, 0.177666, 0.182291, 0.198108" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00196701, -0.00255752, -0.00255796, -0.00255745, -0.00255807, -0.0025574, -0.0025568" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00257479, 0.00261476, 0.00262227, 0.00262511, 0.00262188, 0.00261148, 0.00259411" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00242441, -0.00236584, -0.00234388, -0.00232435, -0.00231063, -0.00230726, -0.00231865" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00168428, 0.00168274, 0.0016816, 0.00167929, 0.00167444, 0.00166457, 0.00164493" \
          );
        }
      }
      internal_power () {
        when : "GATE";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00196701, -0.00236584, -0.00234388, -0.00232435, -0.00231063, -0.00230726, -0.00231865" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00257479, 0.00261476, 0.00262227, 0.00262511, 0.00262188, 0.00261148, 0.00259411" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00607015;
      rise_capacitance : 0.00613847;
      fall_capacitance : 0.00600184;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0441406, 0.861617, 2.10532, 4.1847" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00228149, 0.0025367, 0.00322476, 0.0048663, 0.00850627, 0.016206, 0.032082" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00710551, 0.00727289, 0.00794572, 0.0095844, 0.0132318, 0.0209322, 0.0367986" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00261584, 0.00284594, 0.00353093, 0.00517284, 0.00883218, 0.0165688, 0.0325055" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00725778, 0.00741493, 0.00807538, 0.00969235, 0.0133086, 0.0209789, 0.0368203" \
          );
        }
      }
      internal_power () {
        when : "D&!Q|!D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00261584, 0.00284594, 0.00353093, 0.00517284, 0.00883218, 0.0165688, 0.0325055" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00725778, 0.00741493, 0.00807538, 0.00969235, 0.0133086, 0.0209789, 0.0368203" \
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
    /* Leakage with GATE low: the worst over a hold of up to 100 us, by transient from the written state. su_sehlat_1 retention at fast (mos_ff, 1.32 V, -40 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 1427.89;
    leakage_power () {
      value : 1169.7;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 3899.4;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 638.318;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 1159.52;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 944.574;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 755.831;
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
            "0.148725, 0.169586, 0.192166, 0.257542, 0.325602, 0.439151, 0.628566", \
            "0.175536, 0.196389, 0.218968, 0.284351, 0.352414, 0.465965, 0.655385", \
            "0.192918, 0.213758, 0.236338, 0.301729, 0.369796, 0.483355, 0.67278", \
            "0.218862, 0.239679, 0.262258, 0.327667, 0.395747, 0.509311, 0.698745", \
            "0.25783, 0.278593, 0.301166, 0.366606, 0.4347, 0.548276, 0.737729", \
            "0.316602, 0.337288, 0.359867, 0.425363, 0.493483, 0.607088, 0.796566", \
            "0.408125, 0.428445, 0.450937, 0.516475, 0.584639, 0.698305, 0.887836" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0229733, 0.0398125, 0.0668316, 0.160206, 0.260132, 0.427048, 0.70541", \
            "0.0229567, 0.0397994, 0.0668238, 0.160204, 0.26013, 0.427048, 0.705414", \
            "0.0229327, 0.0397774, 0.0668124, 0.160202, 0.260131, 0.427048, 0.70541", \
            "0.0228825, 0.0397348, 0.0667829, 0.160198, 0.260128, 0.427047, 0.705412", \
            "0.0227805, 0.0396439, 0.0667402, 0.16019, 0.260117, 0.42702, 0.705407", \
            "0.0226479, 0.0395109, 0.0666652, 0.16017, 0.260115, 0.427041, 0.705393", \
            "0.0226818, 0.0394744, 0.0666348, 0.160141, 0.260097, 0.427033, 0.705406" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.140675, 0.160119, 0.183676, 0.254329, 0.327963, 0.450696, 0.655277", \
            "0.164256, 0.183697, 0.207255, 0.277907, 0.35154, 0.474275, 0.678855", \
            "0.177288, 0.196727, 0.220285, 0.290939, 0.364574, 0.487308, 0.691889", \
            "0.194293, 0.213724, 0.237283, 0.307934, 0.381573, 0.504307, 0.708888", \
            "0.215231, 0.234648, 0.258208, 0.328869, 0.402506, 0.525239, 0.729816", \
            "0.237575, 0.256978, 0.280546, 0.351213, 0.424855, 0.547592, 0.752175", \
            "0.253941, 0.273386, 0.29698, 0.367659, 0.441306, 0.564049, 0.768634" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0198872, 0.0376545, 0.066932, 0.163862, 0.266312, 0.437281, 0.722367", \
            "0.0198789, 0.0376498, 0.0669299, 0.163861, 0.266311, 0.437281, 0.722373", \
            "0.0198748, 0.0376444, 0.0669261, 0.163859, 0.26631, 0.43728, 0.722371", \
            "0.019863, 0.0376352, 0.0669209, 0.163854, 0.26631, 0.437283, 0.722371", \
            "0.0198407, 0.0376167, 0.0669103, 0.163857, 0.266304, 0.43724, 0.722362", \
            "0.0198336, 0.0375921, 0.0668878, 0.163845, 0.266302, 0.437279, 0.722356", \
            "0.019975, 0.03764, 0.0668904, 0.163818, 0.266287, 0.43727, 0.722365" \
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
            "0.114082, 0.134663, 0.157168, 0.222572, 0.290669, 0.404266, 0.593732", \
            "0.156549, 0.177704, 0.200429, 0.265926, 0.33402, 0.447585, 0.637006", \
            "0.202264, 0.223857, 0.246748, 0.31227, 0.380337, 0.493846, 0.683186", \
            "0.290656, 0.313311, 0.336542, 0.402065, 0.470092, 0.583517, 0.772729", \
            "0.435476, 0.466, 0.493987, 0.560358, 0.628075, 0.741137, 0.929927", \
            "0.635577, 0.679252, 0.720704, 0.800206, 0.8681, 0.980497, 1.1683", \
            "0.8773, 0.93745, 0.999524, 1.12215, 1.2073, 1.32336, 1.51076" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223888, 0.0393318, 0.0665906, 0.160167, 0.260118, 0.427042, 0.70541", \
            "0.0234163, 0.0401832, 0.0670226, 0.160237, 0.260143, 0.427053, 0.705417", \
            "0.0242662, 0.0409094, 0.0673946, 0.160292, 0.260162, 0.427061, 0.705417", \
            "0.0271855, 0.0431107, 0.0684888, 0.160415, 0.260199, 0.427073, 0.705421", \
            "0.041303, 0.0587763, 0.0796245, 0.162682, 0.260678, 0.427206, 0.70546", \
            "0.0673799, 0.0922551, 0.115642, 0.182084, 0.268502, 0.429033, 0.706101", \
            "0.0995624, 0.137616, 0.175816, 0.250301, 0.318892, 0.453731, 0.711826" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.127416, 0.147756, 0.171669, 0.242237, 0.315633, 0.438076, 0.642349", \
            "0.158212, 0.17851, 0.202481, 0.273176, 0.346596, 0.46905, 0.673331", \
            "0.18109, 0.201394, 0.225404, 0.296218, 0.369673, 0.492136, 0.696419", \
            "0.216327, 0.236793, 0.260864, 0.331826, 0.405337, 0.527822, 0.732107", \
            "0.279282, 0.299774, 0.32385, 0.394944, 0.468584, 0.591149, 0.795477", \
            "0.393549, 0.414566, 0.438755, 0.509912, 0.583661, 0.706367, 0.91078", \
            "0.601722, 0.624038, 0.6486, 0.719758, 0.793541, 0.916342, 1.12087" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206759, 0.0381149, 0.0671436, 0.163917, 0.266337, 0.437295, 0.722372", \
            "0.0207096, 0.0381351, 0.0671436, 0.163917, 0.266336, 0.437295, 0.722373", \
            "0.0208444, 0.0381984, 0.0671575, 0.163916, 0.266336, 0.437295, 0.722373", \
            "0.0211006, 0.0384388, 0.0672775, 0.163951, 0.266357, 0.437297, 0.722371", \
            "0.0212288, 0.0385144, 0.0673112, 0.163948, 0.266344, 0.437283, 0.722378", \
            "0.0223485, 0.0394079, 0.0677638, 0.164054, 0.26641, 0.437338, 0.722353", \
            "0.0248207, 0.0416508, 0.0690214, 0.164385, 0.266622, 0.437492, 0.722497" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0965463, -0.0964044, -0.0962912, -0.0961584, -0.0960071, -0.0958492, -0.096656", \
            "0.0317077, 0.0318496, 0.0319746, 0.032093, 0.0322233, 0.0324007, 0.032641", \
            "0.0317254, 0.0318667, 0.0319797, 0.0321078, 0.0322367, 0.0324133, 0.0326524", \
            "0.0317479, 0.0318898, 0.0319999, 0.0321265, 0.0322521, 0.0324265, 0.0326641", \
            "0.0318857, 0.0320259, 0.0321396, 0.0322634, 0.0323772, 0.032535, 0.0327748", \
            "0.0322334, 0.0323689, 0.0324824, 0.0325885, 0.0327038, 0.0328724, 0.0330764", \
            "0.0328372, 0.0329593, 0.0330719, 0.0331616, 0.0332571, 0.0334046, 0.0336268" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "-0.0435597, -0.0433554, -0.0432381, -0.043015, -0.042811, -0.0425063, -0.0421398", \
            "0.0147377, 0.0149419, 0.0150504, 0.0152811, 0.0154998, 0.0157872, 0.0161528", \
            "0.014773, 0.0149758, 0.015093, 0.0153114, 0.0155289, 0.0158159, 0.0161805", \
            "0.0148085, 0.0150096, 0.015126, 0.0153413, 0.0155573, 0.0158421, 0.0162037", \
            "0.014905, 0.0151026, 0.0152185, 0.0154255, 0.0156364, 0.0159178, 0.0162758", \
            "0.0151411, 0.0153337, 0.0154509, 0.0156385, 0.0158444, 0.0161172, 0.0164674", \
            "0.015588, 0.0157718, 0.0158957, 0.0160482, 0.016242, 0.0165041, 0.0168431" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0228632, 0.0231527, 0.0231383, 0.0232991, 0.0234333, 0.0236253, 0.0238868", \
            "0.0213109, 0.021446, 0.0216023, 0.0218837, 0.0220668, 0.0222861, 0.0225504", \
            "0.021186, 0.0213254, 0.0215251, 0.0218507, 0.0220366, 0.0222477, 0.0224953", \
            "0.0221527, 0.0221836, 0.0223575, 0.0227308, 0.0229412, 0.0231609, 0.0234011", \
            "0.024688, 0.0244965, 0.0245827, 0.0249784, 0.0252414, 0.0255132, 0.025787", \
            "0.0289815, 0.0285544, 0.028587, 0.0291365, 0.0296962, 0.0303058, 0.0307889", \
            "0.0329452, 0.0326668, 0.0328672, 0.0341053, 0.0352294, 0.0368197, 0.0389418" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143768, 0.0147681, 0.0150896, 0.0153684, 0.0154918, 0.0156537, 0.0158906", \
            "0.0153614, 0.0157326, 0.0160787, 0.0163877, 0.0164975, 0.0166324, 0.0168299", \
            "0.0166354, 0.0169845, 0.0173328, 0.0176957, 0.0178095, 0.0179291, 0.0180997", \
            "0.0194253, 0.0197648, 0.0201108, 0.0205077, 0.0206352, 0.0207466, 0.0208831", \
            "0.0251719, 0.0254969, 0.0258409, 0.0263035, 0.0264706, 0.0265939, 0.0267202", \
            "0.0362702, 0.036582, 0.0369167, 0.0374533, 0.0377007, 0.0378968, 0.0380544", \
            "0.0574974, 0.0577553, 0.0581094, 0.0587588, 0.0591065, 0.0594282, 0.0597115" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00470833;
      rise_capacitance : 0.00470826;
      fall_capacitance : 0.00470839;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0789063, -0.259571, -0.441035, -0.684229", \
            "-0.173897, -0.33905, -0.496928, -0.707742", \
            "-0.247669, -0.395406, -0.535994, -0.72697", \
            "-0.338771, -0.470545, -0.597764, -0.775184" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0886719, -0.126952, -0.18754, -0.316021", \
            "-0.156928, -0.196732, -0.258929, -0.3862", \
            "-0.18719, -0.228059, -0.292977, -0.418278", \
            "-0.204211, -0.245846, -0.313678, -0.438978" \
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
            "0.0791016, 0.260171, 0.442039, 0.685773", \
            "0.174092, 0.339624, 0.497047, 0.708371", \
            "0.247822, 0.396561, 0.536672, 0.728127", \
            "0.339426, 0.471384, 0.599074, 0.776942" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0888672, 0.127147, 0.187739, 0.316696", \
            "0.157123, 0.196929, 0.259533, 0.386669", \
            "0.187331, 0.228202, 0.293533, 0.419354", \
            "0.204626, 0.246265, 0.314516, 0.439649" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.136649, 0.00810149, 0.0086399, 0.0101291, 0.0136376, 0.0213099, 0.0374513" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0228058, 0.0192052, 0.0197584, 0.0212745, 0.0248222, 0.0325158, 0.0486371" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00847606, 0.00821888, 0.00874546, 0.0102355, 0.0137321, 0.0213807, 0.0375053" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0775486, 0.019083, 0.0196532, 0.0211876, 0.0247506, 0.0324534, 0.0485797" \
          );
        }
      }
      internal_power () {
        when : "GATE";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.136649, 0.00821888, 0.00874546, 0.0102355, 0.0137321, 0.0213807, 0.0375053" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0775486, 0.0192052, 0.0197584, 0.0212745, 0.0248222, 0.0325158, 0.0486371" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0227052;
      rise_capacitance : 0.0227059;
      fall_capacitance : 0.0227045;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.269141, 0.862175, 2.10755, 4.18414" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00739286, -0.00649267, -0.00439092, 0.000576857, 0.0117577, 0.0357459, 0.0855692" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0334823, 0.034458, 0.0367061, 0.0419622, 0.0535094, 0.0778454, 0.127938" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.012378, -0.011197, -0.00906502, -0.00413366, 0.00710369, 0.0312389, 0.0812564" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0351166, 0.0360939, 0.038488, 0.0440567, 0.0559313, 0.080601, 0.131039" \
          );
        }
      }
      internal_power () {
        when : "D&!Q|!D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00739286, -0.00649267, -0.00439092, 0.000576857, 0.0117577, 0.0357459, 0.0855692" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0351166, 0.0360939, 0.038488, 0.0440567, 0.0559313, 0.080601, 0.131039" \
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
