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
    /* The hold states' leakage is valid up to the retention time. su_dynlat_1 retention at fast (mos_ff, 1.32 V, -40 C, pex netlist): 269 us (held 1, the worse; held 0: >1000 us). Conditions: S left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 233.241;
    leakage_power () {
      value : 301.547;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 176.372;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 326.761;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 235.865;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 157.456;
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
            "0.048391, 0.0682905, 0.0928085, 0.165637, 0.241192, 0.366999, 0.576617", \
            "0.0735096, 0.0939168, 0.118465, 0.191427, 0.267059, 0.392918, 0.602572", \
            "0.0900743, 0.111591, 0.136703, 0.209974, 0.285601, 0.41147, 0.621128", \
            "0.113324, 0.137271, 0.162608, 0.23618, 0.312247, 0.438059, 0.6477", \
            "0.144926, 0.173454, 0.200434, 0.273916, 0.349792, 0.476216, 0.686069", \
            "0.186602, 0.22166, 0.253288, 0.329255, 0.405834, 0.532351, 0.742363", \
            "0.24051, 0.283539, 0.323575, 0.407526, 0.486754, 0.616824, 0.829811" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135642, 0.0350693, 0.0682761, 0.173744, 0.2844, 0.468902, 0.776434", \
            "0.0155712, 0.03607, 0.0685631, 0.173755, 0.2844, 0.468899, 0.776426", \
            "0.0184724, 0.0380812, 0.0701519, 0.174249, 0.284428, 0.468897, 0.776426", \
            "0.0233473, 0.0416393, 0.0718334, 0.175561, 0.285589, 0.469453, 0.776414", \
            "0.0309032, 0.0495534, 0.0766531, 0.176816, 0.286849, 0.470729, 0.777581", \
            "0.0424808, 0.0639058, 0.088761, 0.182779, 0.290552, 0.473256, 0.7794", \
            "0.0606367, 0.086334, 0.112752, 0.199037, 0.303947, 0.485217, 0.788416" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0562848, 0.0759567, 0.0978981, 0.159596, 0.222954, 0.328336, 0.503836", \
            "0.0804631, 0.100507, 0.122572, 0.184408, 0.247816, 0.353236, 0.528755", \
            "0.0963702, 0.117736, 0.140837, 0.203374, 0.266757, 0.372164, 0.547683", \
            "0.118391, 0.141722, 0.165238, 0.228607, 0.293059, 0.398428, 0.573893", \
            "0.147799, 0.174892, 0.200127, 0.263799, 0.32777, 0.434108, 0.610585", \
            "0.18536, 0.218056, 0.247481, 0.314497, 0.379275, 0.485662, 0.661917", \
            "0.230952, 0.270917, 0.307681, 0.383384, 0.451428, 0.561579, 0.741196" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142804, 0.0320387, 0.057751, 0.140105, 0.227646, 0.374097, 0.618334", \
            "0.016095, 0.0329177, 0.0581158, 0.140166, 0.227646, 0.374114, 0.618355", \
            "0.0187832, 0.0356977, 0.0606727, 0.141109, 0.22782, 0.374119, 0.618356", \
            "0.0233462, 0.0392286, 0.0628962, 0.143669, 0.230022, 0.375339, 0.618333", \
            "0.0305921, 0.0466024, 0.0681067, 0.145157, 0.231611, 0.377543, 0.620726", \
            "0.0419064, 0.0598147, 0.0801046, 0.152266, 0.235998, 0.380062, 0.623226", \
            "0.0598626, 0.0810257, 0.102765, 0.170101, 0.251398, 0.393631, 0.633251" \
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
            "0.0521667, 0.0721203, 0.0967486, 0.169684, 0.245213, 0.370918, 0.580368", \
            "0.0761234, 0.0961847, 0.120803, 0.193826, 0.269409, 0.395149, 0.60461", \
            "0.0920384, 0.113123, 0.137999, 0.211048, 0.286622, 0.412353, 0.621787", \
            "0.110358, 0.133699, 0.15911, 0.232246, 0.307824, 0.433447, 0.642788", \
            "0.119957, 0.14798, 0.175128, 0.24832, 0.32372, 0.449303, 0.658436", \
            "0.0901986, 0.125833, 0.158195, 0.232993, 0.307919, 0.433049, 0.641821", \
            "-0.0542154, -0.00886124, 0.0338559, 0.118638, 0.193181, 0.317085, 0.524957" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135629, 0.0350474, 0.068257, 0.173741, 0.284399, 0.468899, 0.776435", \
            "0.0144324, 0.0354211, 0.0683647, 0.173744, 0.284402, 0.4689, 0.776434", \
            "0.0164216, 0.0368887, 0.0691309, 0.173872, 0.284402, 0.4689, 0.776427", \
            "0.0204585, 0.0401206, 0.0709349, 0.174447, 0.284719, 0.46902, 0.776419", \
            "0.0277955, 0.0476835, 0.0756712, 0.17574, 0.285441, 0.469479, 0.77671", \
            "0.0403746, 0.0633801, 0.0885542, 0.17994, 0.287082, 0.47037, 0.777407", \
            "0.0620336, 0.0903585, 0.118325, 0.196274, 0.294164, 0.472506, 0.778459" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0776441, 0.0974177, 0.119515, 0.181348, 0.244699, 0.350008, 0.52537", \
            "0.0995682, 0.119335, 0.141438, 0.203293, 0.266662, 0.371993, 0.547375", \
            "0.112276, 0.132051, 0.154168, 0.216053, 0.279431, 0.384775, 0.560179", \
            "0.130627, 0.150391, 0.17252, 0.23443, 0.297818, 0.403177, 0.578608", \
            "0.156508, 0.176349, 0.198534, 0.260517, 0.323939, 0.429315, 0.604717", \
            "0.19193, 0.212204, 0.23458, 0.296703, 0.360184, 0.465627, 0.641046", \
            "0.238862, 0.260297, 0.28324, 0.345734, 0.409252, 0.514737, 0.690267" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0142794, 0.0319872, 0.05769, 0.140089, 0.227635, 0.374113, 0.618361", \
            "0.0143008, 0.0320011, 0.0576947, 0.140099, 0.227658, 0.374114, 0.618357", \
            "0.0143234, 0.0320354, 0.0577309, 0.140105, 0.227634, 0.374113, 0.61836", \
            "0.0143748, 0.0320844, 0.0577494, 0.140085, 0.22761, 0.374072, 0.61831", \
            "0.0146473, 0.0322949, 0.0578819, 0.140145, 0.227653, 0.374021, 0.618196", \
            "0.0155459, 0.0330196, 0.0583464, 0.140308, 0.22773, 0.374129, 0.618201", \
            "0.0175591, 0.0349005, 0.0597426, 0.140825, 0.227967, 0.374258, 0.618434" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00513746, 0.00556834, 0.00577414, 0.00587867, 0.00589587, 0.00587333, 0.00585901", \
            "0.00489411, 0.00510388, 0.00529615, 0.00548625, 0.00553745, 0.00555342, 0.00556342", \
            "0.00536175, 0.00544934, 0.00558902, 0.0057885, 0.00585799, 0.00589996, 0.00591533", \
            "0.00669701, 0.00660792, 0.00668742, 0.00684286, 0.00691135, 0.00697392, 0.00701052", \
            "0.00987431, 0.00951427, 0.0094852, 0.00957452, 0.00964457, 0.00966611, 0.00971464", \
            "0.0168241, 0.016005, 0.0158029, 0.015726, 0.0157581, 0.0158013, 0.0157986", \
            "0.0313006, 0.0297434, 0.0292374, 0.0288521, 0.0287678, 0.0287478, 0.0287954" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0129557, 0.0134135, 0.0135813, 0.0137654, 0.013795, 0.0138113, 0.0138208", \
            "0.0128692, 0.0131154, 0.0133308, 0.0135482, 0.0136145, 0.0136578, 0.013684", \
            "0.0134219, 0.013536, 0.0137196, 0.0139497, 0.014034, 0.014092, 0.014129", \
            "0.0148533, 0.0147719, 0.0148934, 0.0151091, 0.0152051, 0.0152786, 0.0153294", \
            "0.018124, 0.0177291, 0.0177474, 0.0179032, 0.0179976, 0.0180807, 0.0181439", \
            "0.0251417, 0.0242347, 0.0240755, 0.0240924, 0.0241574, 0.0242328, 0.0243026", \
            "0.039645, 0.037968, 0.0374699, 0.037201, 0.037178, 0.0372025, 0.0372511" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00877702, 0.00925998, 0.00955686, 0.00978992, 0.00983727, 0.00984744, 0.00982901", \
            "0.00899288, 0.00933551, 0.0096137, 0.00990682, 0.00999141, 0.0100282, 0.0100309", \
            "0.00970166, 0.00993452, 0.0101712, 0.0104863, 0.0105966, 0.0106629, 0.0106924", \
            "0.0114655, 0.0115288, 0.0117009, 0.0119902, 0.0121181, 0.0122165, 0.0122634", \
            "0.015474, 0.0152536, 0.0153046, 0.0155201, 0.015654, 0.0157387, 0.0158188", \
            "0.0240795, 0.0233402, 0.0231807, 0.0231886, 0.0232798, 0.0233784, 0.0234414", \
            "0.041929, 0.0402652, 0.039714, 0.0393241, 0.0392223, 0.0392163, 0.0393047" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0135595, 0.0140948, 0.0144403, 0.0147236, 0.0147971, 0.0148353, 0.0148452", \
            "0.0138062, 0.0143129, 0.0146569, 0.014945, 0.0150216, 0.0150624, 0.0150836", \
            "0.0144632, 0.0149764, 0.01532, 0.0156123, 0.0156925, 0.0157364, 0.0157522", \
            "0.0160821, 0.0165714, 0.0169124, 0.0172171, 0.0173037, 0.0173515, 0.0173718", \
            "0.0196854, 0.020126, 0.0204616, 0.0207872, 0.0208861, 0.0209437, 0.0209718", \
            "0.0273303, 0.0276919, 0.0280099, 0.0283614, 0.028478, 0.0285545, 0.0285956", \
            "0.0431532, 0.0433952, 0.0436771, 0.0440396, 0.044178, 0.0442765, 0.0443403" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00319471;
      rise_capacitance : 0.00323945;
      fall_capacitance : 0.00314997;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0150391, 0.00632881, 0.0986931, 0.297239", \
            "-0.044711, -0.0274057, 0.129021, 0.349576", \
            "-0.057344, -0.0666011, 0.162326, 0.495351", \
            "-0.0601177, -0.0998436, 0.219845, 0.742056" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.00429688, 0.0497669, 0.0707832, 0.0886161", \
            "0.0320447, 0.0729835, 0.0807185, 0.0905827", \
            "0.0899165, 0.134945, 0.084716, 0.0748926", \
            "0.190738, 0.248291, 0.132454, 0.0446452" \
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
            "0.0710938, 0.147654, 0.161392, 0.0875379", \
            "0.220568, 0.237702, 0.231797, 0.150045", \
            "0.496206, 0.417891, 0.349544, 0.271977", \
            "1.00488, 0.896158, 0.529023, 0.428178" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0560547, 0.0314462, 0.0254709, 0.0295747", \
            "0.186895, 0.148594, 0.13727, 0.135851", \
            "0.301735, 0.287719, 0.264303, 0.254258", \
            "0.527808, 0.645451, 0.660913, 0.628494" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00196701, -0.00255769, -0.002558, -0.00255811, -0.00255807, -0.00255748, -0.0025568" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00257462, 0.00261476, 0.00262227, 0.0026249, 0.00262153, 0.00261148, 0.00259409" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00242441, -0.00236595, -0.00234438, -0.00232454, -0.00231063, -0.00230818, -0.00231909" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0016841, 0.00168271, 0.0016816, 0.00167886, 0.00167442, 0.00166457, 0.00164493" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00607012;
      rise_capacitance : 0.00613846;
      fall_capacitance : 0.00600177;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.078125, 0.441075, 1.05941, 2.08671" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00228149, 0.00253665, 0.00322439, 0.00486626, 0.00850596, 0.0162059, 0.032082" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00710551, 0.00727271, 0.00794568, 0.0095844, 0.0132316, 0.0209322, 0.0367986" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00261584, 0.00284594, 0.00352766, 0.00517284, 0.00883218, 0.0165687, 0.0325054" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00725772, 0.00741469, 0.00807533, 0.00969235, 0.0133072, 0.0209789, 0.0368187" \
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
    /* The hold states' leakage is valid up to the retention time. su_sehlat_1 retention at fast (mos_ff, 1.32 V, -40 C, pex netlist): >1000 us (held 0, the worse; held 1: >1000 us). Conditions: PDH or NDH left floating in hold (GATE at its hold level) with D at the opposite value; time from the hold edge until Q crosses VDD/2; simulated 1 ms, tmax 50 ns. */
    cell_leakage_power : 537.127;
    leakage_power () {
      value : 547.804;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 641.66;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 484.131;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 513.978;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 433.542;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 601.645;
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
            "0.14577, 0.166261, 0.188745, 0.25419, 0.322339, 0.436001, 0.625539", \
            "0.172606, 0.193086, 0.215569, 0.281015, 0.349164, 0.462826, 0.652364", \
            "0.190062, 0.210529, 0.233009, 0.298459, 0.366608, 0.480269, 0.669806", \
            "0.216133, 0.236567, 0.259043, 0.324495, 0.392647, 0.506307, 0.695844", \
            "0.255401, 0.275769, 0.298234, 0.363699, 0.431852, 0.545503, 0.73504", \
            "0.314826, 0.335108, 0.357565, 0.423053, 0.491212, 0.604873, 0.794405", \
            "0.406151, 0.426451, 0.448936, 0.514472, 0.582636, 0.696302, 0.885835" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0222462, 0.039217, 0.0665295, 0.16015, 0.260116, 0.427042, 0.70541", \
            "0.0222296, 0.039203, 0.0665219, 0.160151, 0.260111, 0.427042, 0.705411", \
            "0.0222066, 0.0391815, 0.0665105, 0.160146, 0.260111, 0.427042, 0.705409", \
            "0.0221532, 0.039136, 0.0664782, 0.160139, 0.260108, 0.42704, 0.70541", \
            "0.0220449, 0.0390394, 0.0664363, 0.16013, 0.260098, 0.427008, 0.7054", \
            "0.0219267, 0.0389163, 0.0663697, 0.160106, 0.260092, 0.427033, 0.705386", \
            "0.0220214, 0.0389326, 0.0663677, 0.160081, 0.26007, 0.427027, 0.705407" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.139548, 0.159162, 0.182763, 0.253425, 0.327039, 0.449751, 0.654313", \
            "0.163075, 0.182684, 0.206285, 0.276948, 0.350564, 0.473278, 0.677843", \
            "0.17601, 0.195616, 0.219218, 0.289885, 0.363504, 0.486223, 0.690792", \
            "0.192905, 0.212499, 0.2361, 0.306768, 0.380394, 0.503116, 0.707692", \
            "0.213511, 0.233085, 0.256688, 0.327372, 0.401004, 0.523737, 0.728322", \
            "0.235133, 0.254685, 0.278292, 0.348997, 0.422644, 0.545398, 0.750016", \
            "0.250216, 0.26981, 0.293443, 0.364165, 0.43783, 0.560606, 0.765257" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0199462, 0.0377004, 0.066958, 0.163871, 0.266316, 0.437282, 0.722371", \
            "0.0199367, 0.0376946, 0.066955, 0.16387, 0.266316, 0.437281, 0.722369", \
            "0.0199301, 0.0376868, 0.0669494, 0.163867, 0.266313, 0.437285, 0.722373", \
            "0.0199118, 0.0376744, 0.0669428, 0.163861, 0.266311, 0.437284, 0.722366", \
            "0.0198821, 0.0376493, 0.0669267, 0.16386, 0.266305, 0.43724, 0.722363", \
            "0.0198642, 0.0376182, 0.0668998, 0.163846, 0.266304, 0.437279, 0.72236", \
            "0.0199973, 0.0376574, 0.0668972, 0.163821, 0.266289, 0.437271, 0.722366" \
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
            "0.111282, 0.132072, 0.15463, 0.220011, 0.288085, 0.401654, 0.59109", \
            "0.157068, 0.178527, 0.201369, 0.266852, 0.334909, 0.448426, 0.637796", \
            "0.204164, 0.225947, 0.248922, 0.314471, 0.382517, 0.495989, 0.68529", \
            "0.295346, 0.317843, 0.341033, 0.406621, 0.474679, 0.588112, 0.777311", \
            "0.449003, 0.478282, 0.505297, 0.571352, 0.639161, 0.752324, 0.941193", \
            "0.673215, 0.71404, 0.752532, 0.828167, 0.89581, 1.00833, 1.19632", \
            "0.962197, 1.02038, 1.0788, 1.19156, 1.27044, 1.38365, 1.57019" \
          );
        }
        rise_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0227898, 0.0396689, 0.0667649, 0.160198, 0.26013, 0.427048, 0.705413", \
            "0.0239179, 0.0406159, 0.0672483, 0.160273, 0.260156, 0.427058, 0.705415", \
            "0.0245912, 0.0411786, 0.0675287, 0.16031, 0.260167, 0.427063, 0.705415", \
            "0.0266781, 0.042795, 0.0683351, 0.160399, 0.260192, 0.427072, 0.705418", \
            "0.0387354, 0.0556962, 0.0771098, 0.162006, 0.260533, 0.42717, 0.70545", \
            "0.0618458, 0.0847926, 0.107011, 0.176478, 0.265825, 0.428481, 0.705961", \
            "0.111299, 0.143992, 0.175936, 0.239678, 0.308047, 0.446438, 0.709737" \
          );
        }
        cell_fall (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.115793, 0.136051, 0.159874, 0.230388, 0.303797, 0.426264, 0.630552", \
            "0.138884, 0.159121, 0.183011, 0.25363, 0.32707, 0.449565, 0.653893", \
            "0.151607, 0.172027, 0.195975, 0.266653, 0.340107, 0.462614, 0.66696", \
            "0.16852, 0.188914, 0.212924, 0.28373, 0.357227, 0.47975, 0.684112", \
            "0.192231, 0.212736, 0.2368, 0.307782, 0.381358, 0.503924, 0.708289", \
            "0.222106, 0.243046, 0.267223, 0.338335, 0.412034, 0.534706, 0.73915", \
            "0.255214, 0.277039, 0.301457, 0.372612, 0.446385, 0.569168, 0.773722" \
          );
        }
        fall_transition (delay_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206145, 0.0380896, 0.067141, 0.163917, 0.266335, 0.437291, 0.722372", \
            "0.0206485, 0.0381054, 0.0671379, 0.163915, 0.266336, 0.437292, 0.722374", \
            "0.0209946, 0.0383249, 0.0672065, 0.163916, 0.266332, 0.437293, 0.722373", \
            "0.0209443, 0.0383174, 0.0672329, 0.163925, 0.266345, 0.437303, 0.722372", \
            "0.021213, 0.0385063, 0.0673116, 0.163945, 0.26635, 0.437255, 0.722367", \
            "0.0221041, 0.0392441, 0.0676927, 0.164043, 0.266412, 0.43734, 0.722388", \
            "0.0238476, 0.0407833, 0.0685394, 0.164265, 0.266559, 0.437455, 0.722483" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0390885, 0.0392303, 0.0393432, 0.039482, 0.0396356, 0.039793, 0.0400348", \
            "0.0389119, 0.0390537, 0.0391784, 0.0393027, 0.0394331, 0.0396125, 0.039854", \
            "0.0394593, 0.0396005, 0.0397132, 0.0398469, 0.039977, 0.0401545, 0.0403937", \
            "0.0409799, 0.0411219, 0.0412317, 0.0413631, 0.0414905, 0.0416656, 0.0419034", \
            "0.0446287, 0.0447689, 0.0448818, 0.0450105, 0.045127, 0.0452843, 0.0455247", \
            "0.0526446, 0.0527807, 0.0528937, 0.0530037, 0.0531209, 0.0532891, 0.0534927", \
            "0.0694004, 0.0695224, 0.0696349, 0.0697262, 0.0698231, 0.0699737, 0.0701979" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0330768, 0.0332882, 0.0334397, 0.0337333, 0.0339665, 0.0342675, 0.0346493", \
            "0.0330367, 0.0332464, 0.0333961, 0.0336865, 0.033917, 0.0342165, 0.0345967", \
            "0.0336208, 0.0338283, 0.0339763, 0.0342631, 0.0344923, 0.0347895, 0.0351684", \
            "0.0351732, 0.0353778, 0.0355231, 0.0358049, 0.0360305, 0.0363243, 0.0367", \
            "0.0387968, 0.0389954, 0.0391362, 0.0394084, 0.0396294, 0.0399176, 0.0402889", \
            "0.0466616, 0.0468514, 0.0469874, 0.0472412, 0.0474557, 0.0477362, 0.0480997", \
            "0.0630992, 0.0632825, 0.0634186, 0.063633, 0.0638382, 0.0641077, 0.0644599" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0264237, 0.0265682, 0.0267046, 0.0269017, 0.0270527, 0.0272572, 0.0275312", \
            "0.0255905, 0.0257321, 0.0259231, 0.0261949, 0.0263415, 0.0265278, 0.0267764", \
            "0.026695, 0.0268339, 0.0270429, 0.0273609, 0.0275185, 0.0276946, 0.02792", \
            "0.0303769, 0.030397, 0.0305587, 0.0309295, 0.0311324, 0.0313275, 0.0315474", \
            "0.039219, 0.0390314, 0.0390891, 0.0394282, 0.0396758, 0.0399244, 0.0401757", \
            "0.057277, 0.056822, 0.0567749, 0.0571436, 0.0576001, 0.0581026, 0.0585109", \
            "0.0923057, 0.0916102, 0.0913665, 0.0916662, 0.0922521, 0.0933457, 0.094956" \
          );
        }
        fall_power (power_template_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.01, 0.0234, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0185895, 0.0189636, 0.0192449, 0.0195113, 0.0196523, 0.0198485, 0.0201171", \
            "0.0190178, 0.0193729, 0.0196763, 0.0199576, 0.020105, 0.0202592, 0.0204988", \
            "0.0203165, 0.0206595, 0.0209678, 0.021266, 0.021392, 0.0215472, 0.0217701", \
            "0.0236003, 0.0239471, 0.0242672, 0.0245807, 0.0246954, 0.0248329, 0.0250295", \
            "0.0310247, 0.0313606, 0.031698, 0.0321042, 0.0322403, 0.0323597, 0.0325271", \
            "0.0464977, 0.0468101, 0.0471505, 0.0476682, 0.0478964, 0.048085, 0.0482598", \
            "0.0774534, 0.077715, 0.0780581, 0.0786794, 0.079017, 0.0793405, 0.0796434" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00470768;
      rise_capacitance : 0.00470758;
      fall_capacitance : 0.00470779;
      timing () {
        related_pin : "GATE";
        sdf_edges : both_edges;
        timing_type : hold_falling;
        rise_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0708984, -0.255614, -0.417827, -0.617213", \
            "-0.164877, -0.332659, -0.465489, -0.617086", \
            "-0.236073, -0.387449, -0.499142, -0.620237", \
            "-0.324803, -0.460554, -0.556153, -0.652909" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0794922, -0.0418199, 0.0707822, 0.132457", \
            "-0.14714, -0.112205, 0.00117873, 0.0620721", \
            "-0.176359, -0.145843, -0.0315224, 0.0289023", \
            "-0.190948, -0.16745, -0.0545357, 0.00667021" \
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
            "0.0777344, 0.256779, 0.420277, 0.619166", \
            "0.17232, 0.333796, 0.467767, 0.61874", \
            "0.245959, 0.388336, 0.501089, 0.621496", \
            "0.337581, 0.461211, 0.556923, 0.654048" \
          );
        }
        fall_constraint (constraint_template_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0884766, 0.0918185, -0.0287937, -0.124243", \
            "0.156732, 0.160574, 0.0405872, -0.0543935", \
            "0.187252, 0.192587, 0.0736932, -0.0217562", \
            "0.204632, 0.213576, 0.0978074, -0.000298298" \
          );
        }
      }
      internal_power () {
        when : "!GATE&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00825406, 0.00804405, 0.00859079, 0.0100905, 0.0136167, 0.0213141, 0.0375107" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0181929, 0.0180206, 0.0185826, 0.0201162, 0.0236875, 0.0314085, 0.0475832" \
          );
        }
      }
      internal_power () {
        when : "!GATE&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00840829, 0.00816519, 0.00869491, 0.010183, 0.0137073, 0.0213968, 0.0375749" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0180454, 0.0179077, 0.018488, 0.0200369, 0.023616, 0.0313454, 0.0475255" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00983001;
      rise_capacitance : 0.00982386;
      fall_capacitance : 0.00983616;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_constraint_template_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0544922, 0.594432, 1.20664, 2.04721" \
          );
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00417259, 0.00426475, 0.00515791, 0.00727125, 0.01208, 0.0223705, 0.0437232" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0121046, 0.0124377, 0.0132828, 0.0153107, 0.0199293, 0.0299635, 0.0510371" \
          );
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "4.21264e-05, 0.000457463, 0.00136067, 0.00348845, 0.00827345, 0.0185779, 0.0400453" \
          );
        }
        fall_power (passive_power_template_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.0130283, 0.0133065, 0.014215, 0.016411, 0.0213502, 0.0317592, 0.0531965" \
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
