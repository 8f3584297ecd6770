/* good.lib with the semicolon after the leakage of !G&P&!CI left out */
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
      value : 293.508
      when : "!G&P&!CI";
    }
    leakage_power () {
      value : 389.252;
      when : "!G&P&CI";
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
      capacitance : 0.00670652;
      rise_capacitance : 0.00657916;
      fall_capacitance : 0.00670652;
      max_transition : 2.5074;
    }
    pin (P) {
      direction : input;
      capacitance : 0.00758832;
      rise_capacitance : 0.00758832;
      fall_capacitance : 0.00749157;
      max_transition : 2.5074;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.00631268;
      rise_capacitance : 0.00630942;
      fall_capacitance : 0.00631268;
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
        when : "!P&!CI";
        sdf_cond : "!P & !CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.074362, 0.113767, 0.13613, 0.173343, 0.235245, 0.338333, 0.509623", \
            "0.108984, 0.148611, 0.171353, 0.208428, 0.269469, 0.372178, 0.543748", \
            "0.142882, 0.182944, 0.205845, 0.242826, 0.304847, 0.406906, 0.577794", \
            "0.195623, 0.240662, 0.263753, 0.300934, 0.362824, 0.465062, 0.636035", \
            "0.2717, 0.325291, 0.349617, 0.387123, 0.44895, 0.55137, 0.72289", \
            "0.38138, 0.44788, 0.47472, 0.5137, 0.57556, 0.67856, 0.84952", \
            "0.54474, 0.62863, 0.66077, 0.70344, 0.76715, 0.87002, 1.0415" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017684, 0.059016, 0.090592, 0.143392, 0.233278, 0.382949, 0.63193", \
            "0.017806, 0.059305, 0.090322, 0.143502, 0.233249, 0.382049, 0.632533", \
            "0.019344, 0.059758, 0.090832, 0.14357, 0.23277, 0.382096, 0.631563", \
            "0.024882, 0.062903, 0.092679, 0.144512, 0.233092, 0.382766, 0.63178", \
            "0.033974, 0.070503, 0.098015, 0.147546, 0.234571, 0.383815, 0.63209", \
            "0.04636, 0.08447, 0.10862, 0.15468, 0.23829, 0.38461, 0.63304", \
            "0.06377, 0.10736, 0.12936, 0.16964, 0.24827, 0.39041, 0.63646" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071377, 0.113252, 0.136701, 0.174121, 0.236062, 0.339, 0.509834", \
            "0.100852, 0.142906, 0.166274, 0.203384, 0.264735, 0.367543, 0.538276", \
            "0.123941, 0.167876, 0.191453, 0.228939, 0.290706, 0.393446, 0.562935", \
            "0.154662, 0.203244, 0.227708, 0.265983, 0.328247, 0.429755, 0.601953", \
            "0.188853, 0.245825, 0.271815, 0.310826, 0.37359, 0.47758, 0.6502", \
            "0.21697, 0.28822, 0.31767, 0.35897, 0.42258, 0.52638, 0.69883", \
            "0.22718, 0.31842, 0.35469, 0.40208, 0.46968, 0.57484, 0.74769" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016306, 0.057621, 0.086695, 0.135365, 0.218517, 0.357661, 0.59107", \
            "0.016363, 0.05781, 0.086081, 0.135411, 0.217954, 0.357961, 0.590128", \
            "0.019094, 0.0591, 0.087134, 0.135771, 0.218983, 0.35851, 0.59163", \
            "0.023637, 0.063237, 0.090374, 0.137579, 0.219095, 0.358819, 0.591505", \
            "0.031606, 0.070714, 0.096711, 0.142051, 0.222905, 0.35998, 0.591008", \
            "0.04411, 0.08656, 0.10996, 0.15098, 0.22816, 0.36227, 0.59396", \
            "0.06261, 0.11362, 0.13612, 0.17388, 0.24415, 0.37202, 0.59852" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!P&CI";
        sdf_cond : "!P & CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.073969, 0.117822, 0.14062, 0.177797, 0.24002, 0.342784, 0.514587", \
            "0.108597, 0.152698, 0.175784, 0.212912, 0.274025, 0.376524, 0.548592", \
            "0.142282, 0.187, 0.210231, 0.247372, 0.309233, 0.411288, 0.582274", \
            "0.194499, 0.246067, 0.269907, 0.307307, 0.369023, 0.47154, 0.642328", \
            "0.270042, 0.333044, 0.358481, 0.396708, 0.45854, 0.56097, 0.73254", \
            "0.37935, 0.45844, 0.48761, 0.52806, 0.59071, 0.69368, 0.86462", \
            "0.54321, 0.64232, 0.67806, 0.72386, 0.78919, 0.89304, 1.06422" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0206, 0.061657, 0.091595, 0.144098, 0.232841, 0.383008, 0.630421", \
            "0.020653, 0.061348, 0.091575, 0.14412, 0.233273, 0.382083, 0.630495", \
            "0.022651, 0.061983, 0.09208, 0.144107, 0.23289, 0.382823, 0.632425", \
            "0.029923, 0.065922, 0.094555, 0.145517, 0.233641, 0.382235, 0.632088", \
            "0.040692, 0.076016, 0.101601, 0.148979, 0.234716, 0.383823, 0.6326", \
            "0.05612, 0.09397, 0.11607, 0.15898, 0.24117, 0.38506, 0.63387", \
            "0.07821, 0.12107, 0.1418, 0.17964, 0.25373, 0.39237, 0.63703" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.088973, 0.133566, 0.157627, 0.195567, 0.257619, 0.360863, 0.532199", \
            "0.116576, 0.161431, 0.185588, 0.223605, 0.285982, 0.388425, 0.558867", \
            "0.139052, 0.184642, 0.208756, 0.246731, 0.308515, 0.412667, 0.581736", \
            "0.170889, 0.220017, 0.244961, 0.28359, 0.346388, 0.450558, 0.621862", \
            "0.209396, 0.264928, 0.291055, 0.330446, 0.393689, 0.49782, 0.6702", \
            "0.24577, 0.31309, 0.34189, 0.38306, 0.44707, 0.551, 0.72448", \
            "0.26755, 0.35285, 0.38726, 0.43333, 0.50049, 0.60605, 0.77924" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019206, 0.060817, 0.089396, 0.137557, 0.220064, 0.358988, 0.591928", \
            "0.019167, 0.060614, 0.088808, 0.137276, 0.220491, 0.359855, 0.591145", \
            "0.020175, 0.06088, 0.089533, 0.137819, 0.21962, 0.35963, 0.593074", \
            "0.02371, 0.064281, 0.092443, 0.139619, 0.221392, 0.359754, 0.593092", \
            "0.030411, 0.070805, 0.097302, 0.143691, 0.223773, 0.361251, 0.594124", \
            "0.0417, 0.08355, 0.10813, 0.15061, 0.22846, 0.36475, 0.59423", \
            "0.05888, 0.10725, 0.13059, 0.1698, 0.24212, 0.37359, 0.5996" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "P&!CI";
        sdf_cond : "P & !CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.071378, 0.110722, 0.133166, 0.170381, 0.232414, 0.33561, 0.506913", \
            "0.105986, 0.145635, 0.16838, 0.205252, 0.266138, 0.36897, 0.540503", \
            "0.139365, 0.179734, 0.20259, 0.239774, 0.301263, 0.403301, 0.574318", \
            "0.190613, 0.236002, 0.259105, 0.296344, 0.358226, 0.46083, 0.631147", \
            "0.264478, 0.318445, 0.342744, 0.380427, 0.44241, 0.54454, 0.71615", \
            "0.37089, 0.43785, 0.46484, 0.50373, 0.56594, 0.66875, 0.83983", \
            "0.52966, 0.61371, 0.64616, 0.689, 0.753, 0.85657, 1.02685" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017279, 0.058984, 0.090746, 0.143755, 0.233258, 0.383009, 0.630983", \
            "0.017223, 0.059117, 0.090418, 0.143615, 0.2334, 0.383019, 0.631464", \
            "0.019075, 0.059589, 0.090527, 0.1434, 0.233373, 0.382466, 0.631049", \
            "0.02532, 0.063422, 0.092998, 0.144309, 0.233571, 0.382496, 0.630195", \
            "0.034191, 0.071057, 0.09809, 0.147944, 0.234807, 0.383723, 0.63169", \
            "0.04657, 0.08505, 0.1094, 0.15446, 0.23861, 0.38481, 0.63229", \
            "0.06396, 0.10858, 0.13076, 0.17095, 0.24868, 0.39053, 0.63674" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.081672, 0.125623, 0.149514, 0.187212, 0.249139, 0.352071, 0.523356", \
            "0.109199, 0.153365, 0.177234, 0.215033, 0.277077, 0.37959, 0.549581", \
            "0.130406, 0.175867, 0.19992, 0.237651, 0.299959, 0.403568, 0.572262", \
            "0.159374, 0.208665, 0.233601, 0.272098, 0.334712, 0.436977, 0.608995", \
            "0.192711, 0.248993, 0.275223, 0.3145, 0.377648, 0.48189, 0.65505", \
            "0.22088, 0.28995, 0.31921, 0.36061, 0.42452, 0.52853, 0.70129", \
            "0.23226, 0.31998, 0.3554, 0.40231, 0.47002, 0.57561, 0.74877" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0186, 0.059857, 0.088033, 0.13701, 0.219621, 0.359024, 0.590917", \
            "0.018651, 0.06008, 0.088705, 0.136945, 0.219702, 0.359351, 0.591715", \
            "0.020387, 0.060849, 0.089081, 0.136974, 0.219951, 0.35958, 0.592856", \
            "0.023991, 0.064501, 0.092157, 0.139882, 0.221109, 0.360024, 0.592243", \
            "0.030982, 0.071488, 0.097535, 0.143373, 0.224551, 0.360977, 0.59276", \
            "0.04302, 0.08544, 0.10952, 0.1519, 0.22949, 0.36328, 0.59523", \
            "0.06091, 0.11082, 0.13406, 0.17286, 0.24469, 0.37356, 0.59996" \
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
            "0.073359, 0.113624, 0.13706, 0.174316, 0.235966, 0.339338, 0.51094", \
            "0.101387, 0.142075, 0.165119, 0.201985, 0.263297, 0.366063, 0.537967", \
            "0.125195, 0.167458, 0.190505, 0.227552, 0.288565, 0.391482, 0.562581", \
            "0.16093, 0.207112, 0.230847, 0.268307, 0.329603, 0.43234, 0.600237", \
            "0.211022, 0.264421, 0.28926, 0.327382, 0.389439, 0.49196, 0.66217", \
            "0.28074, 0.34651, 0.37398, 0.41374, 0.47611, 0.57918, 0.74962", \
            "0.3801, 0.46325, 0.49653, 0.54091, 0.6065, 0.71148, 0.88317" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017125, 0.060142, 0.091044, 0.14377, 0.233371, 0.381502, 0.63217", \
            "0.01748, 0.060151, 0.0912, 0.143283, 0.233143, 0.382468, 0.632503", \
            "0.019516, 0.061202, 0.09121, 0.143684, 0.233181, 0.382055, 0.632456", \
            "0.023943, 0.06424, 0.093953, 0.145711, 0.234159, 0.381836, 0.632557", \
            "0.030971, 0.070913, 0.09868, 0.148774, 0.235201, 0.384469, 0.633248", \
            "0.04249, 0.08382, 0.10921, 0.15611, 0.23957, 0.38624, 0.63281", \
            "0.05877, 0.10732, 0.1313, 0.17376, 0.25214, 0.3941, 0.63815" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.080637, 0.12516, 0.148678, 0.187174, 0.249355, 0.3525, 0.523579", \
            "0.108205, 0.152874, 0.176868, 0.214642, 0.276212, 0.37828, 0.550038", \
            "0.133287, 0.179284, 0.203485, 0.241497, 0.303747, 0.406105, 0.575014", \
            "0.167786, 0.217133, 0.24213, 0.28103, 0.344076, 0.448783, 0.622249", \
            "0.211436, 0.266935, 0.292568, 0.331649, 0.394987, 0.49976, 0.67118", \
            "0.2634, 0.32935, 0.35698, 0.39701, 0.46019, 0.56453, 0.73804", \
            "0.32141, 0.40269, 0.43481, 0.47813, 0.54319, 0.64773, 0.82138" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.019161, 0.060833, 0.08909, 0.137574, 0.220465, 0.359845, 0.592962", \
            "0.019263, 0.060863, 0.08939, 0.137548, 0.220149, 0.359997, 0.592693", \
            "0.02121, 0.061726, 0.090043, 0.137994, 0.220049, 0.35997, 0.591443", \
            "0.026291, 0.065509, 0.093106, 0.140787, 0.222096, 0.360223, 0.59321", \
            "0.033978, 0.071323, 0.097245, 0.143792, 0.224416, 0.362585, 0.595206", \
            "0.04515, 0.0831, 0.10614, 0.15014, 0.22805, 0.36538, 0.59573", \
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
            "0.067085, 0.107556, 0.130187, 0.167331, 0.229054, 0.332419, 0.503514", \
            "0.09692, 0.137315, 0.160359, 0.197256, 0.258668, 0.35975, 0.533347", \
            "0.122534, 0.16511, 0.18811, 0.225354, 0.286794, 0.388606, 0.561101", \
            "0.159036, 0.206263, 0.229972, 0.26744, 0.329364, 0.431858, 0.601862", \
            "0.209374, 0.264766, 0.289427, 0.327278, 0.389352, 0.4924, 0.66268", \
            "0.27897, 0.34747, 0.37487, 0.41418, 0.47661, 0.57934, 0.7504", \
            "0.37647, 0.46334, 0.49722, 0.54144, 0.60649, 0.71086, 0.8825" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.017099, 0.060123, 0.091065, 0.143669, 0.233218, 0.381842, 0.632154", \
            "0.017761, 0.060297, 0.091057, 0.143605, 0.233129, 0.381467, 0.631367", \
            "0.021002, 0.06171, 0.0915, 0.144104, 0.233405, 0.382366, 0.630546", \
            "0.026541, 0.064886, 0.094551, 0.14601, 0.234293, 0.383315, 0.630468", \
            "0.035013, 0.072509, 0.099453, 0.148519, 0.236023, 0.384773, 0.633592", \
            "0.04739, 0.08728, 0.11094, 0.15672, 0.23981, 0.38599, 0.63313", \
            "0.06593, 0.11374, 0.13605, 0.17608, 0.25305, 0.39421, 0.63792" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.072452, 0.116418, 0.139612, 0.177952, 0.239849, 0.342777, 0.514108", \
            "0.09992, 0.143978, 0.167793, 0.20535, 0.266679, 0.368515, 0.539758", \
            "0.122874, 0.16886, 0.192979, 0.230804, 0.293299, 0.394499, 0.566852", \
            "0.153411, 0.203029, 0.227898, 0.266753, 0.329596, 0.433158, 0.607328", \
            "0.191441, 0.247801, 0.273504, 0.312426, 0.375519, 0.48002, 0.65324", \
            "0.23572, 0.30369, 0.33171, 0.37199, 0.4353, 0.53907, 0.71219", \
            "0.28151, 0.36685, 0.4005, 0.44523, 0.5112, 0.61649, 0.7897" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018105, 0.05992, 0.088718, 0.137024, 0.21954, 0.359308, 0.591919", \
            "0.018319, 0.060029, 0.088236, 0.137061, 0.219515, 0.359638, 0.592906", \
            "0.021603, 0.061669, 0.089264, 0.13744, 0.220362, 0.358427, 0.590794", \
            "0.02674, 0.065703, 0.092953, 0.140236, 0.221325, 0.360121, 0.593061", \
            "0.034896, 0.072107, 0.097689, 0.143438, 0.225069, 0.362054, 0.593349", \
            "0.04688, 0.08534, 0.10873, 0.15125, 0.22901, 0.36411, 0.59591", \
            "0.06514, 0.11014, 0.13167, 0.17002, 0.24248, 0.37389, 0.60141" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        when : "!P&!CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00767057, 0.00823022, 0.00833507, 0.00834439, 0.00849683, 0.0084739, 0.00854209", \
            "0.00720944, 0.00755963, 0.00768933, 0.00775612, 0.0078116, 0.00812227, 0.00813646", \
            "0.00713335, 0.00739713, 0.00757062, 0.00768829, 0.00775638, 0.00774425, 0.00797563", \
            "0.00757483, 0.00770463, 0.00758616, 0.00782732, 0.00798192, 0.00807059, 0.00811598", \
            "0.00883143, 0.00869296, 0.00879121, 0.00871725, 0.00881461, 0.00876768, 0.00901947", \
            "0.0118454, 0.0113131, 0.0113021, 0.0114459, 0.0113248, 0.0114759, 0.0114336", \
            "0.0184662, 0.0173445, 0.017224, 0.0171647, 0.0173351, 0.0171082, 0.017246" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0222668, 0.022978, 0.0230523, 0.0232379, 0.0231931, 0.0232834, 0.0232259", \
            "0.0219536, 0.0225014, 0.0225234, 0.0226396, 0.0224468, 0.0229348, 0.0229801", \
            "0.0219261, 0.0224453, 0.0226546, 0.0227898, 0.02269, 0.0223755, 0.0228904", \
            "0.0219886, 0.0223488, 0.022492, 0.0225763, 0.0226777, 0.022662, 0.0225034", \
            "0.0226124, 0.0226959, 0.0228181, 0.0229609, 0.0230708, 0.023586, 0.0230758", \
            "0.0247945, 0.024464, 0.024512, 0.024607, 0.024705, 0.0248228, 0.0247762", \
            "0.0308002, 0.0298397, 0.0297747, 0.0297709, 0.0298191, 0.0298736, 0.0298763" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        when : "!P&CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00753981, 0.00824943, 0.00820032, 0.00822187, 0.00835644, 0.00833471, 0.0084041", \
            "0.00709331, 0.00752196, 0.00755901, 0.00765677, 0.00767961, 0.00803108, 0.00801767", \
            "0.00703121, 0.00722841, 0.00744882, 0.0075587, 0.00763518, 0.00758946, 0.00790124", \
            "0.00749179, 0.00753532, 0.00772669, 0.00771489, 0.00785953, 0.0079314, 0.00798639", \
            "0.00881701, 0.00860741, 0.00866079, 0.00864814, 0.00865142, 0.0086093, 0.00890068", \
            "0.0119672, 0.0112671, 0.0112274, 0.0112189, 0.0112756, 0.0114627, 0.0113065", \
            "0.0187991, 0.0174005, 0.0172392, 0.0171478, 0.017148, 0.0177611, 0.0171044" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0238098, 0.0245223, 0.0246225, 0.0246583, 0.024797, 0.0249184, 0.0248955", \
            "0.0235492, 0.0240535, 0.024079, 0.0241439, 0.0240618, 0.0245516, 0.0246289", \
            "0.0234722, 0.0239725, 0.0241491, 0.0242736, 0.0246388, 0.023973, 0.0245144", \
            "0.0235633, 0.0238846, 0.0240439, 0.0241671, 0.0244224, 0.0243046, 0.0236139", \
            "0.0241132, 0.0241926, 0.0243121, 0.024465, 0.0245868, 0.0249006, 0.0256742", \
            "0.0261165, 0.025821, 0.0258749, 0.0259684, 0.0261191, 0.0261957, 0.026369", \
            "0.0317917, 0.0309095, 0.0308538, 0.0308558, 0.030926, 0.0310033, 0.0310598" \
          );
        }
      }
      internal_power () {
        related_pin : "G";
        when : "P&!CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00754247, 0.00809811, 0.00820236, 0.00821047, 0.00835764, 0.00834551, 0.0084041", \
            "0.00705735, 0.00743652, 0.00757041, 0.00764177, 0.00767361, 0.00801908, 0.00802847", \
            "0.00702152, 0.00727749, 0.0074397, 0.0075503, 0.00763878, 0.00760025, 0.00790604", \
            "0.00745466, 0.00759508, 0.00751141, 0.00769749, 0.00786073, 0.0079074, 0.00797439", \
            "0.00869872, 0.00856133, 0.00864446, 0.0087001, 0.00865382, 0.00857329, 0.00888388", \
            "0.0117006, 0.0111781, 0.0111716, 0.0112492, 0.0112144, 0.0114447, 0.0112825", \
            "0.0183095, 0.0171864, 0.0170717, 0.0170185, 0.0172056, 0.0169499, 0.017108" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0214593, 0.0221779, 0.0222374, 0.0222736, 0.0223972, 0.0224404, 0.0224132", \
            "0.0211793, 0.0216843, 0.0217165, 0.0216792, 0.0216711, 0.0220772, 0.0221243", \
            "0.0211095, 0.0216054, 0.0218012, 0.0219, 0.0222724, 0.0216253, 0.0220829", \
            "0.0211845, 0.0215287, 0.0216769, 0.0217521, 0.0219019, 0.0218983, 0.0217002", \
            "0.0217754, 0.0218693, 0.0219895, 0.0221247, 0.0222472, 0.0227246, 0.0222609", \
            "0.0238913, 0.023585, 0.0236363, 0.0237356, 0.0238448, 0.0240053, 0.023899", \
            "0.0297707, 0.028851, 0.028796, 0.0288016, 0.0288614, 0.0289228, 0.0289361" \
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
            "0.00651524, 0.00707178, 0.0072156, 0.00721442, 0.00733486, 0.00727219, 0.00726575", \
            "0.00582869, 0.0063095, 0.00635156, 0.00641818, 0.00631602, 0.00658096, 0.00657211", \
            "0.00575091, 0.00595978, 0.00612124, 0.00614167, 0.00623679, 0.00638532, 0.00649887", \
            "0.0058909, 0.00619587, 0.00617829, 0.00618731, 0.00630031, 0.00626765, 0.0060404", \
            "0.00693279, 0.00693408, 0.00707562, 0.00699957, 0.00724817, 0.0071195, 0.00713345", \
            "0.0100745, 0.00973314, 0.00976117, 0.00988647, 0.00969347, 0.0099848, 0.00986556", \
            "0.0175808, 0.0167104, 0.0166523, 0.016646, 0.0169685, 0.016517, 0.0167086" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0202537, 0.0208891, 0.0209502, 0.02097, 0.0211778, 0.0213245, 0.0213064", \
            "0.019828, 0.0202514, 0.0203452, 0.0203901, 0.0205963, 0.0207877, 0.0210008", \
            "0.0199246, 0.0203039, 0.0204727, 0.0205998, 0.0208946, 0.0206467, 0.0210976", \
            "0.0205288, 0.020705, 0.0208293, 0.0210167, 0.0212722, 0.0212525, 0.0211115", \
            "0.0221452, 0.0220766, 0.0221661, 0.0223181, 0.0224197, 0.0226063, 0.023638", \
            "0.0259248, 0.0254837, 0.0255108, 0.0255913, 0.0257456, 0.0257355, 0.0260902", \
            "0.0340548, 0.0330352, 0.03296, 0.0329512, 0.0330022, 0.0331524, 0.0332716" \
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
            "0.00643852, 0.00702258, 0.0071016, 0.00708542, 0.00720646, 0.00715939, 0.00716855", \
            "0.00592586, 0.00630542, 0.0064346, 0.00651958, 0.00660402, 0.00656776, 0.00677731", \
            "0.00603411, 0.00616282, 0.00630544, 0.00650983, 0.00657399, 0.00648732, 0.00678567", \
            "0.0065931, 0.00678819, 0.00672645, 0.00673319, 0.00695911, 0.00708125, 0.0070736", \
            "0.00822331, 0.0081066, 0.0081741, 0.00811784, 0.00832576, 0.0083255, 0.00832145", \
            "0.0120479, 0.0115493, 0.0115526, 0.0116309, 0.0116075, 0.0117584, 0.0115552", \
            "0.0204966, 0.0193791, 0.0192847, 0.0192467, 0.0195245, 0.0192038, 0.0192742" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0176828, 0.0183943, 0.0184424, 0.0184676, 0.0186477, 0.0186539, 0.0186727", \
            "0.017244, 0.0177044, 0.0178074, 0.0179594, 0.0180467, 0.0182001, 0.0183603", \
            "0.0174198, 0.0177844, 0.0179562, 0.0181066, 0.018396, 0.0180868, 0.0185129", \
            "0.0180291, 0.0182241, 0.0183408, 0.0184621, 0.0186352, 0.0186584, 0.0186054", \
            "0.019704, 0.0196341, 0.0197247, 0.0198573, 0.0199097, 0.0203644, 0.0201885", \
            "0.0235905, 0.0231304, 0.0231536, 0.0232211, 0.0233371, 0.0233933, 0.023525", \
            "0.0320911, 0.0310027, 0.0309259, 0.03091, 0.0309512, 0.0310334, 0.0310956" \
          );
        }
      }
    }
  }
}
