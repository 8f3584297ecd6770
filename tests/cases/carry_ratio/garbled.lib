/* Case Liberty for the carry-ratio check, garbled: the related_pin of B when "A&!CI" lacks its
   semicolon. Otherwise as good.lib: cohard_fa_1 with the worst A to CO delay
   0.14011 ns, B to CO 0.14588 ns and CI to CO 0.10000 ns at 0.0966 ns and 0.0234 pF,
   each in a different table. Every other point of a table is 0.5 ns or more. */
library (cohard_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.20;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (cohard_fa_1) {
    area : 136.2816;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.002;
    }
    pin (S) {
      direction : output;
      function : "A ^ B ^ CI";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&CI";
        sdf_cond : "B & CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.777, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.91, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.778, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.92, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
    }
    pin (CO) {
      direction : output;
      function : "(A & B) | (CI & (A ^ B))";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&CI";
        sdf_cond : "!B & CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.14011, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.91, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.12022, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.92, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!CI";
        sdf_cond : "B & !CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.11033, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.91, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.13044, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.92, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&CI";
        sdf_cond : "!A & CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.12555, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.91, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.13566, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.92, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
      timing () {
        related_pin : "B"
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!CI";
        sdf_cond : "A & !CI";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.12077, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.91, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.14588, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.92, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A&B";
        sdf_cond : "!A & B";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.09011, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.91, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.09522, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.92, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A&!B";
        sdf_cond : "A & !B";
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.09833, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.91, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5, 0.501, 0.502, 0.503, 0.504, 0.505, 0.506", \
            "0.51, 0.10000, 0.512, 0.513, 0.514, 0.515, 0.516", \
            "0.52, 0.521, 0.522, 0.523, 0.524, 0.525, 0.526", \
            "0.53, 0.531, 0.532, 0.533, 0.534, 0.535, 0.536", \
            "0.54, 0.541, 0.542, 0.543, 0.544, 0.545, 0.546", \
            "0.55, 0.551, 0.552, 0.553, 0.554, 0.555, 0.556", \
            "0.56, 0.561, 0.562, 0.563, 0.564, 0.565, 0.566" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6, 0.601, 0.602, 0.603, 0.604, 0.605, 0.606", \
            "0.61, 0.92, 0.612, 0.613, 0.614, 0.615, 0.616", \
            "0.62, 0.621, 0.622, 0.623, 0.624, 0.625, 0.626", \
            "0.63, 0.631, 0.632, 0.633, 0.634, 0.635, 0.636", \
            "0.64, 0.641, 0.642, 0.643, 0.644, 0.645, 0.646", \
            "0.65, 0.651, 0.652, 0.653, 0.654, 0.655, 0.656", \
            "0.66, 0.661, 0.662, 0.663, 0.664, 0.665, 0.666" \
          );
        }
      }
    }
  }
}
