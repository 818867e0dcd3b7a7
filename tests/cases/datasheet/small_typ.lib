/* Hand-written cases of quflat.datasheet: middle points, functions and constraints. */
library (small_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (square) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.001, 0.002, 0.008");
  }
  lu_table_template (wide) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("0.001, 0.002, 0.003, 0.004, 0.005");
  }
  cell (and_case) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.001500;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.1234"); }
      }
    }
    pin (A_N) { direction : input; capacitance : 0.001; }
    pin (B) { direction : input; capacitance : 0.001; }
    pin (B_N) { direction : input; capacitance : 0.001; }
    pin (CLK) { direction : input; capacitance : 0.004; clock : true; }
    pin (Y) {
      direction : output;
      function : "CLK&A&B";
      timing () {
        related_pin : "CLK";
        timing_type : combinational;
        when : "A&!A_N&B&!B_N";
        cell_rise (square) {
          values ( \
          "0.1, 0.2, 0.3", \
          "0.4, 0.555, 0.6", \
          "0.7, 0.8, 0.9");
        }
        cell_fall (wide) {
          values ( \
          "0.9, 0.8, 0.7, 0.6, 0.5", \
          "0.11, 0.12, 0.13, 0.14, 0.15", \
          "0.21, 0.22, 0.23, 0.24, 0.25");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "CLK&(A_N|B_N)";
    }
  }
  cell (xor_case) {
    area : 12.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (A_N) { direction : input; capacitance : 0.002; }
    pin (B) { direction : input; capacitance : 0.002; }
    pin (B_N) { direction : input; capacitance : 0.002; }
    pin (PC) { direction : input; capacitance : 0.008; clock : true; }
    pin (DIS) { direction : input; capacitance : 0.003; }
    ff (YS, YS_N) {
      clocked_on : "PC";
      next_state : "YS|((A&B_N)|(A_N&B))";
      clear : "DIS";
    }
    ff (NS, NS_N) {
      clocked_on : "PC";
      next_state : "NS|((A&B)|(A_N&B_N))";
      clear : "DIS";
    }
    pin (Y) { direction : output; function : "YS"; }
    pin (Y_N) { direction : output; function : "NS"; }
  }
}
