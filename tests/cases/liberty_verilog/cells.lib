/* cohard_verilog_case: an inverter, an XOR and an AO21 with state-dependent paths and a tap,
   with 3 x 3 tables in the form that char/liberty.tcl writes. Only the delay tables
   that char/verilog.tcl reads are given for the XOR and the AO21. The stated point
   (0.0966 ns, 0.0234 pF) sits in the second row and the first column. */
library (cohard_verilog_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_voltage : 1.20;
  operating_conditions (cohard_verilog_case) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : cohard_verilog_case;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.0234, 0.039, 0.0648");
  }
  cell (cohard_inv_1) {
    area : 13.1040;
    cell_leakage_power : 85.3388;
    leakage_power () {
      value : 65.7052;
      when : "!A";
    }
    pin (A) {
      direction : input;
      capacitance : 0.00587372;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.011, 0.012, 0.013", \
            "0.021, 0.022, 0.023", \
            "0.031, 0.032, 0.033" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9", \
            "0.9, 0.9, 0.9" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.041, 0.042, 0.043", \
            "0.051, 0.052, 0.053", \
            "0.061, 0.062, 0.063" \
          );
        }
      }
    }
  }
  cell (cohard_xor2_1) {
    area : 55.0368;
    pin (A) {
      direction : input;
      capacitance : 0.006;
    }
    pin (B) {
      direction : input;
      capacitance : 0.006;
    }
    pin (Y) {
      direction : output;
      function : "A ^ B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "!B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.141, 0.142, 0.143", \
            "0.151, 0.152, 0.153", \
            "0.161, 0.162, 0.163" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.241, 0.242, 0.243", \
            "0.251, 0.252, 0.253", \
            "0.261, 0.262, 0.263" \
          );
        }
      }
    }
  }
  cell (cohard_ao21_1) {
    area : 41.9328;
    pin (G) {
      direction : input;
      capacitance : 0.006;
    }
    pin (P) {
      direction : input;
      capacitance : 0.006;
    }
    pin (CI) {
      direction : input;
      capacitance : 0.006;
    }
    pin (CO) {
      direction : output;
      function : "G | (P & CI)";
      timing () {
        related_pin : "G";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!P&!CI | !P&CI | P&!CI";
        sdf_cond : "!P & !CI | !P & CI | P & !CI";
        cell_rise (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.411, 0.412, 0.413", \
            "0.421, 0.422, 0.423", \
            "0.431, 0.432, 0.433" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.0234, 0.039, 0.0648");
          values ( \
            "0.441, 0.442, 0.443", \
            "0.451, 0.452, 0.453", \
            "0.461, 0.462, 0.463" \
          );
        }
      }
    }
  }
  cell (cohard_tap_1) {
    area : 2.6208;
    cell_leakage_power : 0;
    dont_touch : true;
    dont_use : true;
  }
}
