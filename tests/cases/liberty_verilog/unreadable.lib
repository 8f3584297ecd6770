/* An inverter whose area line uses '=' in place of ':' */
library (cohard_verilog_case) {
  cell (cohard_inv_1) {
    area = 13.1040;
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}
