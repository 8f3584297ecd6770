/* good.lib without the leakage_power group of !G&P&CI */
library (cohard_typ_1p20V_25C) {
  comment : "internal power excludes the energy that charges the external load";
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
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  operating_conditions (cohard_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : cohard_typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (cohard_ao21_1) {
    area : 41.9328;
    cell_leakage_power : 249.03;
    leakage_power () {
      value : 273.281;
      when : "!G&!P&!CI";
    }
    leakage_power () {
      value : 255.069;
      when : "!G&!P&CI";
    }
    leakage_power () {
      value : 293.508;
      when : "!G&P&!CI";
    }
    leakage_power () {
      value : 174.167;
      when : "G&!P&!CI";
    }
    leakage_power () {
      value : 210.271;
      when : "G&!P&CI";
    }
    leakage_power () {
      value : 210.271;
      when : "G&P&!CI";
    }
    leakage_power () {
      value : 186.421;
      when : "G&P&CI";
    }
    pin (G) {
      direction : input;
      capacitance : 0.00670577;
      rise_capacitance : 0.00655858;
      fall_capacitance : 0.00670577;
      max_transition : 2.5074;
    }
    pin (P) {
      direction : input;
      capacitance : 0.00758704;
      rise_capacitance : 0.00758704;
      fall_capacitance : 0.00747478;
      max_transition : 2.5074;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00631216;
      rise_capacitance : 0.00630859;
      fall_capacitance : 0.00631216;
      max_transition : 2.5074;
    }
    pin (CO) {
      direction : output;
      function : "G | (P & CI)";
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      timing () {
        related_pin : "G";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!P&!CI | !P&CI | P&!CI";
        sdf_cond : "!P & !CI | !P & CI | P & !CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.074362, 0.11758, 0.141213, 0.177729, 0.24052, 0.343474, 0.514901", \
            "0.108984, 0.152698, 0.175784, 0.212912, 0.274072, 0.375706, 0.548889", \
            "0.142882, 0.187, 0.210231, 0.247372, 0.309281, 0.411565, 0.582088", \
            "0.195623, 0.246067, 0.269907, 0.307307, 0.368818, 0.471499, 0.642107", \
            "0.2717, 0.333044, 0.358481, 0.396708, 0.4587, 0.56116, 0.73254", \
            "0.38138, 0.45844, 0.48761, 0.52806, 0.59071, 0.69359, 0.86462", \
            "0.54474, 0.64232, 0.67806, 0.72386, 0.78919, 0.89304, 1.06422" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017684, 0.061247, 0.091852, 0.143863, 0.232576, 0.382636, 0.631139", \
            "0.017806, 0.061348, 0.091575, 0.14412, 0.233279, 0.382366, 0.63115", \
            "0.019344, 0.061983, 0.09208, 0.144107, 0.232452, 0.382789, 0.632577", \
            "0.024882, 0.065922, 0.094555, 0.145517, 0.233617, 0.382049, 0.632069", \
            "0.033974, 0.076016, 0.101601, 0.148979, 0.234629, 0.383801, 0.6326", \
            "0.04636, 0.09397, 0.11607, 0.15898, 0.24117, 0.3858, 0.63387", \
            "0.06377, 0.12107, 0.1418, 0.17964, 0.25373, 0.39237, 0.63703" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.088973, 0.133566, 0.157627, 0.195537, 0.257804, 0.360703, 0.532319", \
            "0.116576, 0.161431, 0.185588, 0.223605, 0.285664, 0.387656, 0.558868", \
            "0.139052, 0.184642, 0.208756, 0.246731, 0.308162, 0.411882, 0.581679", \
            "0.170889, 0.220017, 0.244961, 0.28359, 0.346394, 0.449708, 0.620483", \
            "0.209396, 0.264928, 0.291055, 0.330446, 0.393659, 0.49763, 0.6702", \
            "0.24577, 0.31309, 0.34189, 0.38306, 0.44707, 0.55108, 0.72448", \
            "0.26755, 0.35285, 0.38726, 0.43333, 0.50049, 0.60605, 0.77924" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019206, 0.060817, 0.089396, 0.137553, 0.220221, 0.359767, 0.59099", \
            "0.019167, 0.060614, 0.088808, 0.137276, 0.220506, 0.359097, 0.591328", \
            "0.020175, 0.06088, 0.089533, 0.137819, 0.219545, 0.359786, 0.593207", \
            "0.02371, 0.064281, 0.092443, 0.139619, 0.221565, 0.359866, 0.592103", \
            "0.030411, 0.070805, 0.097302, 0.143691, 0.223556, 0.361299, 0.594124", \
            "0.0417, 0.08355, 0.10813, 0.15061, 0.22846, 0.36496, 0.59423", \
            "0.05888, 0.10725, 0.13059, 0.1698, 0.24212, 0.37359, 0.5996" \
          );
        }
      }
      timing () {
        related_pin : "P";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!G&CI";
        sdf_cond : "!G & CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073359, 0.113624, 0.136887, 0.174382, 0.235993, 0.339139, 0.510377", \
            "0.101387, 0.142075, 0.165119, 0.201985, 0.262802, 0.366131, 0.537884", \
            "0.125195, 0.167458, 0.190505, 0.227552, 0.289133, 0.391836, 0.562214", \
            "0.16093, 0.207112, 0.230847, 0.268307, 0.329878, 0.431951, 0.60127", \
            "0.211022, 0.264421, 0.28926, 0.327382, 0.389401, 0.49216, 0.66217", \
            "0.28074, 0.34651, 0.37398, 0.41374, 0.47611, 0.57917, 0.74962", \
            "0.3801, 0.46325, 0.49653, 0.54091, 0.6065, 0.71148, 0.88317" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017125, 0.060142, 0.091047, 0.143773, 0.233184, 0.382085, 0.629798", \
            "0.01748, 0.060151, 0.0912, 0.143283, 0.233323, 0.382315, 0.630737", \
            "0.019516, 0.061202, 0.09121, 0.143684, 0.233165, 0.382186, 0.632376", \
            "0.023943, 0.06424, 0.093953, 0.145711, 0.234155, 0.383009, 0.632457", \
            "0.030971, 0.070913, 0.09868, 0.148774, 0.235211, 0.384506, 0.633248", \
            "0.04249, 0.08382, 0.10921, 0.15611, 0.23957, 0.3863, 0.63281", \
            "0.05877, 0.10732, 0.1313, 0.17376, 0.25214, 0.3941, 0.63815" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.080637, 0.12516, 0.148678, 0.186975, 0.249032, 0.351714, 0.523638", \
            "0.108205, 0.152874, 0.176868, 0.214642, 0.276041, 0.377379, 0.550434", \
            "0.133287, 0.179284, 0.203485, 0.241497, 0.303089, 0.407047, 0.571572", \
            "0.167786, 0.217133, 0.24213, 0.28103, 0.344158, 0.44856, 0.620023", \
            "0.211436, 0.266935, 0.292568, 0.331649, 0.394953, 0.49984, 0.67118", \
            "0.2634, 0.32935, 0.35698, 0.39701, 0.46019, 0.56458, 0.73804", \
            "0.32141, 0.40269, 0.43481, 0.47813, 0.54319, 0.64773, 0.82138" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019161, 0.060833, 0.08909, 0.137567, 0.219774, 0.358696, 0.592917", \
            "0.019263, 0.060863, 0.08939, 0.137548, 0.220025, 0.360012, 0.592678", \
            "0.02121, 0.061726, 0.090043, 0.137994, 0.220204, 0.360019, 0.591144", \
            "0.026291, 0.065509, 0.093106, 0.140787, 0.22225, 0.360224, 0.593463", \
            "0.033978, 0.071323, 0.097245, 0.143792, 0.22424, 0.362631, 0.595206", \
            "0.04515, 0.0831, 0.10614, 0.15014, 0.22805, 0.36524, 0.59573", \
            "0.06129, 0.10429, 0.12592, 0.16468, 0.23858, 0.37106, 0.60064" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!G&P";
        sdf_cond : "!G & P";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.067085, 0.107556, 0.13052, 0.167326, 0.229895, 0.332097, 0.503927", \
            "0.09692, 0.137315, 0.160359, 0.197256, 0.258834, 0.359796, 0.533761", \
            "0.122534, 0.16511, 0.18811, 0.225354, 0.286832, 0.387991, 0.557723", \
            "0.159036, 0.206263, 0.229972, 0.26744, 0.329334, 0.432029, 0.602111", \
            "0.209374, 0.264766, 0.289427, 0.327278, 0.389355, 0.49209, 0.66268", \
            "0.27897, 0.34747, 0.37487, 0.41418, 0.47661, 0.57944, 0.7504", \
            "0.37647, 0.46334, 0.49722, 0.54144, 0.60649, 0.71086, 0.8825" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017099, 0.060123, 0.090786, 0.143874, 0.232956, 0.382726, 0.630955", \
            "0.017761, 0.060297, 0.091057, 0.143605, 0.233109, 0.381438, 0.63251", \
            "0.021002, 0.06171, 0.0915, 0.144104, 0.233075, 0.382417, 0.631996", \
            "0.026541, 0.064886, 0.094551, 0.14601, 0.234251, 0.383267, 0.630735", \
            "0.035013, 0.072509, 0.099453, 0.148519, 0.235995, 0.384801, 0.633592", \
            "0.04739, 0.08728, 0.11094, 0.15672, 0.23981, 0.38608, 0.63313", \
            "0.06593, 0.11374, 0.13605, 0.17608, 0.25305, 0.39421, 0.63792" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072452, 0.116418, 0.139612, 0.177865, 0.239445, 0.342288, 0.514163", \
            "0.09992, 0.143978, 0.167793, 0.20535, 0.266602, 0.367077, 0.540496", \
            "0.122874, 0.16886, 0.192979, 0.230804, 0.292856, 0.396709, 0.565655", \
            "0.153411, 0.203029, 0.227898, 0.266753, 0.329483, 0.432814, 0.608607", \
            "0.191441, 0.247801, 0.273504, 0.312426, 0.375563, 0.48005, 0.65324", \
            "0.23572, 0.30369, 0.33171, 0.37199, 0.4353, 0.53895, 0.71219", \
            "0.28151, 0.36685, 0.4005, 0.44523, 0.5112, 0.61649, 0.7897" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018105, 0.05992, 0.088718, 0.136943, 0.219887, 0.359231, 0.590965", \
            "0.018319, 0.060029, 0.088236, 0.137061, 0.219529, 0.359637, 0.592691", \
            "0.021603, 0.061669, 0.089264, 0.13744, 0.220358, 0.358919, 0.591351", \
            "0.02674, 0.065703, 0.092953, 0.140236, 0.221116, 0.360101, 0.593038", \
            "0.034896, 0.072107, 0.097689, 0.143438, 0.225159, 0.361725, 0.593349", \
            "0.04688, 0.08534, 0.10873, 0.15125, 0.22901, 0.36457, 0.59591", \
            "0.06514, 0.11014, 0.13167, 0.17002, 0.24248, 0.37389, 0.60141" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        when : "!P&!CI | !P&CI | P&!CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00750005, 0.00805608, 0.00821375, 0.00830063, 0.00832354, 0.00845172, 0.00849095", \
            "0.00704021, 0.00745221, 0.00756328, 0.00765096, 0.00768791, 0.00792529, 0.00797932", \
            "0.00698676, 0.00724953, 0.00744405, 0.00756625, 0.00765067, 0.00777405, 0.00800409", \
            "0.00743893, 0.00756339, 0.0075679, 0.00771502, 0.00789461, 0.00792679, 0.00805882", \
            "0.00872324, 0.00857689, 0.00866188, 0.00865892, 0.00870807, 0.00872585, 0.00892388", \
            "0.0117894, 0.0112153, 0.0112012, 0.011278, 0.011251, 0.0113604, 0.0113304", \
            "0.0184882, 0.0172802, 0.0171513, 0.0170874, 0.0172113, 0.0172594, 0.0171431" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0224845, 0.0232065, 0.0232933, 0.0233228, 0.0235119, 0.0234617, 0.0235329", \
            "0.0222019, 0.0227302, 0.0227597, 0.0228098, 0.0228199, 0.023183, 0.0232505", \
            "0.022145, 0.0226588, 0.0228545, 0.0229777, 0.0231665, 0.0228178, 0.0232068", \
            "0.0222253, 0.0225731, 0.0227254, 0.0228224, 0.0231386, 0.0229865, 0.0228318", \
            "0.0228186, 0.0229077, 0.0230298, 0.0231754, 0.023289, 0.0235282, 0.0236672", \
            "0.0249242, 0.0246151, 0.024667, 0.024764, 0.0248847, 0.0249914, 0.0250125", \
            "0.030782, 0.0298617, 0.0298035, 0.0298053, 0.0298654, 0.0299306, 0.0299557" \
          );
        }
      }
      internal_power () {
        related_pin : "P";
        when : "!G&CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00651371, 0.00706937, 0.00722988, 0.00727888, 0.00726316, 0.00729774, 0.00719418", \
            "0.0058292, 0.00630961, 0.00635025, 0.00641929, 0.00622272, 0.00659091, 0.00655815", \
            "0.00575096, 0.0059599, 0.00612149, 0.0061417, 0.00631029, 0.00612047, 0.00636612", \
            "0.00589094, 0.00619588, 0.00617819, 0.00618747, 0.00639062, 0.00629921, 0.00640325", \
            "0.00693283, 0.0069341, 0.00707578, 0.00699962, 0.00725089, 0.00702388, 0.00713392", \
            "0.0100746, 0.0097332, 0.00976123, 0.00988655, 0.00969263, 0.00998761, 0.00986605", \
            "0.0175809, 0.0167107, 0.0166525, 0.0166461, 0.0169689, 0.0165175, 0.0167091" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201712, 0.0208392, 0.0209073, 0.0208633, 0.0212087, 0.0211188, 0.0213041", \
            "0.0197522, 0.0201997, 0.0203061, 0.0203583, 0.0205609, 0.0207547, 0.0210263", \
            "0.0198523, 0.0202553, 0.0204323, 0.0205687, 0.0207504, 0.020737, 0.0210177", \
            "0.0204623, 0.0206586, 0.0207906, 0.0209866, 0.0213379, 0.0212282, 0.0220039", \
            "0.0220852, 0.0220332, 0.0221298, 0.0222893, 0.0224107, 0.0224592, 0.0236279", \
            "0.0258727, 0.0254446, 0.0254774, 0.0255645, 0.0257253, 0.0257256, 0.0260803", \
            "0.0340129, 0.0330022, 0.0329311, 0.0329271, 0.0329835, 0.0331387, 0.033262" \
          );
        }
      }
      internal_power () {
        related_pin : "CI";
        when : "!G&P";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00644025, 0.00702257, 0.00714456, 0.0071386, 0.00718275, 0.00721133, 0.00716177", \
            "0.00592566, 0.00630541, 0.00643484, 0.00651961, 0.00663192, 0.0065705, 0.00682934", \
            "0.00603416, 0.00616294, 0.00630557, 0.00650985, 0.00649148, 0.00645286, 0.0066841", \
            "0.00659314, 0.00678819, 0.00672658, 0.00673323, 0.00688502, 0.0070756, 0.00726364", \
            "0.00822334, 0.00810662, 0.00817425, 0.00811789, 0.00832608, 0.00828986, 0.0083219", \
            "0.0120479, 0.0115495, 0.0115528, 0.0116311, 0.0116066, 0.0117588, 0.0115544", \
            "0.0204967, 0.0193792, 0.0192848, 0.0192468, 0.0195249, 0.0192043, 0.0192747" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176812, 0.0183953, 0.0184424, 0.0184441, 0.0185418, 0.018504, 0.0186611", \
            "0.0172449, 0.0177043, 0.0178072, 0.0179591, 0.0180284, 0.0181089, 0.0184103", \
            "0.0174197, 0.0177848, 0.0179558, 0.0181066, 0.0182523, 0.0181845, 0.0185642", \
            "0.0180291, 0.0182241, 0.0183407, 0.018462, 0.0187366, 0.01865, 0.0195944", \
            "0.019704, 0.0196341, 0.0197246, 0.0198571, 0.0199125, 0.0201411, 0.020188", \
            "0.0235905, 0.0231302, 0.0231534, 0.023221, 0.023337, 0.0233725, 0.0235248", \
            "0.032091, 0.0310026, 0.0309257, 0.0309097, 0.030951, 0.0310332, 0.0310953" \
          );
        }
      }
    }
  }
}
