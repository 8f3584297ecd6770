/* Case Liberty: the landed cell's internal power of cohard_fa_1 pin S related to A and B, with the recorded typical run's energies at the sixteen points of the check */
library (cohard_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  power_lut_template (power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (cohard_fa_1) {
    pin (S) {
      direction : output;
      function : "A ^ B ^ CI";
      internal_power () {
        related_pin : "A";
        when : "!B&!CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0331666, 0.0336178, 0.0337656, 0.033728, 0.0341896, 0.0342368, 0.0343196", \
            "0.0324461, 0.0327929, 0.0328434, 0.0330739, 0.0332834, 0.0337507, 0.0338431", \
            "0.0322638, 0.0326357, 0.0326862, 0.032685, 0.0331297, 0.0331002, 0.033735", \
            "0.0323586, 0.0327296, 0.0328649, 0.0331491, 0.0334175, 0.033994, 0.0333891", \
            "0.0331291, 0.0333822, 0.0335282, 0.0337259, 0.0341803, 0.0339635, 0.0347567", \
            "0.0353899, 0.0357453, 0.0357447, 0.0360074, 0.0362637, 0.036359, 0.0365246", \
            "0.040558, 0.0408792, 0.0409069, 0.0410672, 0.0414063, 0.04157, 0.04166" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0510474, 0.0518111, 0.0518464, 0.0522068, 0.0522802, 0.0520738, 0.052573", \
            "0.0506028, 0.051347, 0.0515038, 0.0517785, 0.0514931, 0.0514939, 0.0518296", \
            "0.0504712, 0.0512237, 0.0514089, 0.0516442, 0.0516502, 0.0514343, 0.0516122", \
            "0.0504246, 0.0510981, 0.0513558, 0.0515746, 0.051484, 0.0514184, 0.051471", \
            "0.0507978, 0.0515393, 0.0516145, 0.0517698, 0.0516265, 0.0520617, 0.0522691", \
            "0.0524598, 0.0531333, 0.0533924, 0.0535547, 0.0540585, 0.053746, 0.0532514", \
            "0.0571381, 0.0577806, 0.0579374, 0.0582445, 0.0580069, 0.0579505, 0.057928" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B&CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0760248, 0.0772714, 0.0776542, 0.0783728, 0.0780975, 0.0784976, 0.0787867", \
            "0.0755716, 0.0768321, 0.0771873, 0.0776131, 0.0775346, 0.0780618, 0.0782718", \
            "0.0754597, 0.0766509, 0.0772424, 0.0776093, 0.0776209, 0.0774833, 0.0781013", \
            "0.0755916, 0.0767896, 0.077109, 0.0773643, 0.0777995, 0.0776199, 0.0779667", \
            "0.0761425, 0.0773996, 0.0778477, 0.0780827, 0.078111, 0.0790259, 0.0794626", \
            "0.0780185, 0.0790138, 0.079576, 0.079973, 0.0806229, 0.0806906, 0.0797533", \
            "0.082978, 0.0841671, 0.0845375, 0.0850604, 0.0854979, 0.08456, 0.0851863" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0546977, 0.0558312, 0.0562188, 0.0559556, 0.05671, 0.0569781, 0.0577124", \
            "0.0539375, 0.0549357, 0.0551188, 0.0555919, 0.0557919, 0.0561511, 0.0563971", \
            "0.0537279, 0.0547575, 0.0549843, 0.054909, 0.055625, 0.055707, 0.056523", \
            "0.0537981, 0.0547938, 0.0549143, 0.0550576, 0.0560831, 0.0566884, 0.056392", \
            "0.0545377, 0.0554905, 0.0557093, 0.0560027, 0.0565915, 0.0562512, 0.0570227", \
            "0.0567375, 0.0578103, 0.0579343, 0.0584102, 0.0587818, 0.0590979, 0.0589022", \
            "0.0618803, 0.0629413, 0.0630349, 0.0632444, 0.0638356, 0.0635925, 0.0647385" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&!CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0631679, 0.064359, 0.064435, 0.0649747, 0.0649095, 0.0652747, 0.0655602", \
            "0.062553, 0.0634012, 0.0634906, 0.0638994, 0.0638102, 0.0645414, 0.0648929", \
            "0.0623619, 0.0632533, 0.0635295, 0.0639677, 0.0642396, 0.0637757, 0.0647032", \
            "0.0624905, 0.0632105, 0.0634681, 0.0635967, 0.0640174, 0.0641079, 0.0643142", \
            "0.0636915, 0.0640009, 0.0642554, 0.0646715, 0.0647898, 0.0653854, 0.0655425", \
            "0.0678672, 0.0677461, 0.0677741, 0.0681543, 0.0684958, 0.0685118, 0.0689809", \
            "0.0789982, 0.0780607, 0.0781129, 0.0780934, 0.0784709, 0.0786273, 0.0788204" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0297773, 0.0309272, 0.0314751, 0.0316379, 0.0318235, 0.0320641, 0.0323187", \
            "0.0290847, 0.0301678, 0.0305639, 0.0308122, 0.0308238, 0.0314328, 0.0316322", \
            "0.0290042, 0.0299898, 0.0303114, 0.0307557, 0.0307829, 0.0309035, 0.0315097", \
            "0.0295943, 0.0303743, 0.0304974, 0.0306799, 0.0310659, 0.0313125, 0.0316739", \
            "0.0314852, 0.031959, 0.0322433, 0.0324735, 0.0331967, 0.0329501, 0.0333139", \
            "0.0365202, 0.0364805, 0.0366817, 0.0370638, 0.0373215, 0.0372801, 0.0376091", \
            "0.0481273, 0.04735, 0.0474133, 0.0475465, 0.0481834, 0.0476332, 0.0480258" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B&CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0297917, 0.0304566, 0.0307767, 0.0307979, 0.0310807, 0.0313429, 0.0311751", \
            "0.029195, 0.0298976, 0.030074, 0.0302614, 0.0303618, 0.0304428, 0.0304346", \
            "0.0290524, 0.0298032, 0.0299317, 0.0301185, 0.0302813, 0.0303395, 0.0303445", \
            "0.0290711, 0.029566, 0.0299339, 0.0300907, 0.0300675, 0.0297825, 0.0303383", \
            "0.0295157, 0.0300522, 0.0304017, 0.0305234, 0.0305831, 0.0307697, 0.0304867", \
            "0.0310192, 0.0315913, 0.0318113, 0.0319698, 0.0320498, 0.0318428, 0.0321046", \
            "0.0352198, 0.0357303, 0.0360023, 0.0360961, 0.036235, 0.0363208, 0.036513" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0811446, 0.0818477, 0.0926441, 0.0946483, 0.0822366, 0.0958183, 0.0823394", \
            "0.08057, 0.0812926, 0.0922354, 0.0933612, 0.0816798, 0.092739, 0.0817835", \
            "0.0807778, 0.093826, 0.0958988, 0.0973567, 0.0962962, 0.0937469, 0.096088", \
            "0.0819322, 0.103582, 0.10761, 0.110378, 0.111455, 0.110259, 0.10385", \
            "0.0846038, 0.116338, 0.128605, 0.135419, 0.141208, 0.141157, 0.137685", \
            "0.0898306, 0.122019, 0.143975, 0.16741, 0.178189, 0.184831, 0.185355", \
            "0.100906, 0.132475, 0.154962, 0.190556, 0.22358, 0.23763, 0.243969" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&!CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0308529, 0.0312343, 0.0310413, 0.0312163, 0.0316622, 0.0315379, 0.0317562", \
            "0.0301607, 0.0304524, 0.0306029, 0.0307446, 0.0309265, 0.0310433, 0.0313648", \
            "0.0299859, 0.0302981, 0.030371, 0.0305453, 0.0308412, 0.0305392, 0.0310551", \
            "0.0301243, 0.0304429, 0.0304347, 0.030665, 0.0310246, 0.0308378, 0.0312853", \
            "0.0309143, 0.0311647, 0.0313441, 0.031543, 0.0317081, 0.0317673, 0.0321248", \
            "0.0332268, 0.0335085, 0.0335766, 0.0338173, 0.0340652, 0.0340356, 0.0340079", \
            "0.0385821, 0.0388822, 0.0388719, 0.0391638, 0.0391081, 0.0395765, 0.0396652" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0482373, 0.0488401, 0.0489476, 0.0492174, 0.0491873, 0.0493468, 0.0497121", \
            "0.0479612, 0.0486692, 0.0488846, 0.0491802, 0.048988, 0.0488935, 0.0490001", \
            "0.0480392, 0.0487598, 0.0490288, 0.0493198, 0.0490079, 0.0491967, 0.0493537", \
            "0.0483479, 0.0490368, 0.0492249, 0.0494016, 0.0494425, 0.0494343, 0.0497063", \
            "0.0492244, 0.0499827, 0.0500723, 0.0502211, 0.0508795, 0.0505142, 0.0508158", \
            "0.0514952, 0.052157, 0.0524212, 0.0528067, 0.0530462, 0.0525596, 0.0523961", \
            "0.0567291, 0.057402, 0.0575114, 0.0578374, 0.0575321, 0.0575723, 0.0576956" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A&CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0738372, 0.0749594, 0.0753682, 0.0757088, 0.0760923, 0.0764048, 0.0765439", \
            "0.073584, 0.0748325, 0.0751761, 0.0756943, 0.0757742, 0.075825, 0.0761298", \
            "0.0736556, 0.0749197, 0.0754928, 0.0757013, 0.0755545, 0.0759977, 0.0764417", \
            "0.0740473, 0.0752052, 0.0756342, 0.0758151, 0.0762263, 0.0768231, 0.076919", \
            "0.0749998, 0.0762497, 0.0767041, 0.0769666, 0.0769722, 0.0779206, 0.0782098", \
            "0.0773432, 0.0783836, 0.078916, 0.0793801, 0.0798861, 0.0794185, 0.0791053", \
            "0.0826926, 0.083652, 0.0841918, 0.0847639, 0.085187, 0.0846343, 0.084867" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525349, 0.0536067, 0.0535322, 0.0537487, 0.0543975, 0.0544363, 0.0547038", \
            "0.0518334, 0.0528527, 0.0530336, 0.0529722, 0.0536606, 0.053643, 0.0542057", \
            "0.0516673, 0.0526946, 0.0528481, 0.0532685, 0.0535992, 0.0537377, 0.054418", \
            "0.0517972, 0.0528232, 0.0529471, 0.0534567, 0.0539386, 0.0537519, 0.0544442", \
            "0.0527095, 0.0536921, 0.0539226, 0.0539002, 0.0545454, 0.0548626, 0.0550269", \
            "0.0550285, 0.0560465, 0.0561057, 0.0561985, 0.0568388, 0.0577117, 0.0578868", \
            "0.0603709, 0.0613949, 0.0614684, 0.0616939, 0.0622094, 0.0620202, 0.0629309" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&!CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0673129, 0.0684801, 0.0686339, 0.0689384, 0.0691936, 0.0695384, 0.0699932", \
            "0.0664617, 0.0673412, 0.0675394, 0.0676639, 0.0675603, 0.0685723, 0.0690295", \
            "0.06611, 0.0670537, 0.0674001, 0.0677442, 0.0681374, 0.0675522, 0.0686226", \
            "0.0660585, 0.0668113, 0.0671083, 0.0673192, 0.0679044, 0.0683584, 0.0674212", \
            "0.0671337, 0.067448, 0.0677535, 0.0681228, 0.0684416, 0.0686808, 0.0688908", \
            "0.0711121, 0.0710191, 0.0711091, 0.0714904, 0.071892, 0.0717964, 0.072424", \
            "0.0818172, 0.0809584, 0.0810098, 0.081084, 0.0814159, 0.0816216, 0.0821748" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315687, 0.0326837, 0.0332753, 0.0333851, 0.0335011, 0.0336745, 0.0339051", \
            "0.0306973, 0.0318294, 0.0321161, 0.0323998, 0.0321666, 0.032826, 0.0330434", \
            "0.0302954, 0.0313608, 0.0317175, 0.0319509, 0.0322925, 0.0318683, 0.0327529", \
            "0.0302391, 0.0311414, 0.0312736, 0.0314467, 0.0319131, 0.0322797, 0.0323351", \
            "0.0311719, 0.0317825, 0.0320535, 0.0323379, 0.0325055, 0.0327533, 0.0329623", \
            "0.0349141, 0.0350769, 0.0353234, 0.0356671, 0.0360579, 0.0359433, 0.0362795", \
            "0.0447962, 0.0443154, 0.0444261, 0.0445851, 0.0452747, 0.0447341, 0.0450223" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A&CI";
        rise_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0315112, 0.0322278, 0.0323965, 0.0324611, 0.0326755, 0.0332413, 0.0330507", \
            "0.0307755, 0.0314741, 0.031668, 0.0318046, 0.0318786, 0.0319812, 0.0321446", \
            "0.0304631, 0.0309858, 0.0313739, 0.0315105, 0.0317369, 0.0314807, 0.0316849", \
            "0.0301876, 0.0307222, 0.0311207, 0.0312151, 0.0311967, 0.0315801, 0.0311603", \
            "0.0302434, 0.0308183, 0.0311594, 0.0312363, 0.0313223, 0.0315485, 0.0311443", \
            "0.0312269, 0.0318835, 0.0320711, 0.0321271, 0.0323487, 0.0321645, 0.0319931", \
            "0.034693, 0.0351948, 0.0354831, 0.0355274, 0.0356687, 0.0356837, 0.0359935" \
          );
        }
        fall_power (power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0877843, 0.08847, 0.121188, 0.125812, 0.0888587, 0.132115, 0.0889621", \
            "0.0862983, 0.0869916, 0.114787, 0.118111, 0.0873808, 0.122013, 0.0874851", \
            "0.0858144, 0.110221, 0.114799, 0.118299, 0.120132, 0.118361, 0.118647", \
            "0.0864124, 0.115302, 0.121917, 0.126822, 0.12989, 0.129474, 0.122938", \
            "0.0885649, 0.120698, 0.137573, 0.146984, 0.152184, 0.155077, 0.150227", \
            "0.0932387, 0.125455, 0.147758, 0.175456, 0.188812, 0.195428, 0.197886", \
            "0.10395, 0.135578, 0.158148, 0.194177, 0.233488, 0.247111, 0.255174" \
          );
        }
      }
    }
  }
}
