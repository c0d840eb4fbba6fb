library (small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (sg13g2_buf_1) {
    pin (A) { direction : "input"; capacitance : 0.003; }
    pin (X) {
      direction : "output";
      function : "A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.04, 0.04", "0.04, 0.04"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.04, 0.04", "0.04, 0.04"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
    }
  }
  cell (sg13g2_a21oi_1) {
    pin (A1) { direction : "input"; capacitance : 0.002; }
    pin (A2) { direction : "input"; capacitance : 0.002; }
    pin (B1) { direction : "input"; capacitance : 0.002; }
    pin (Y) {
      direction : "output";
      function : "!((A1*A2)+B1)";
      timing () {
        related_pin : "A1";
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.10, 0.19", "0.10, 0.19"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.06, 0.15", "0.06, 0.15"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "A2";
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.10, 0.19", "0.10, 0.19"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.06, 0.15", "0.06, 0.15"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "B1";
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.20, 0.29", "0.20, 0.29"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.06, 0.15", "0.06, 0.15"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
    }
  }
  cell (sg13g2_nor2b_1) {
    pin (A) { direction : "input"; capacitance : 0.002; }
    pin (B_N) { direction : "input"; capacitance : 0.002; }
    pin (Y) {
      direction : "output";
      function : "!(A+!B_N)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.05, 0.05", "0.05, 0.05"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
    }
  }
  cell (sg13g2_lgcp_1) {
    statetable ("CLK GATE", "int_GATE") { table : "L L : - : L, L H : - : H, H - : - : N"; }
    pin (CLK) { direction : "input"; capacitance : 0.002; }
    pin (GATE) { direction : "input"; capacitance : 0.002; }
    pin (GCLK) {
      direction : "output";
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.08, 0.08", "0.08, 0.08"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.06, 0.06", "0.06, 0.06"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : "input"; capacitance : 0.002; }
    pin (D) { direction : "input"; capacitance : 0.002; }
    pin (RESET_B) { direction : "input"; capacitance : 0.002; }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.30, 0.30", "0.30, 0.30"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.20, 0.20", "0.20, 0.20"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.40, 0.40", "0.40, 0.40"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("9, 9", "9, 9"); }
      }
    }
  }
  cell (sg13g2_dfrbp_1) {
    ff (IQ,IQN) { clear : "!RESET_B"; clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : "input"; capacitance : 0.002; }
    pin (D) { direction : "input"; capacitance : 0.002; }
    pin (RESET_B) { direction : "input"; capacitance : 0.002; }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.30, 0.30", "0.30, 0.30"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.20, 0.20", "0.20, 0.20"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.40, 0.40", "0.40, 0.40"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("9, 9", "9, 9"); }
      }
    }
      pin (Q_N) {
      direction : "output";
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.30, 0.30", "0.30, 0.30"); }
        cell_fall (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.20, 0.20", "0.20, 0.20"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
        fall_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        cell_rise (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.40, 0.40", "0.40, 0.40"); }
        rise_transition (delay_2x2) { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("0.03, 0.03", "0.03, 0.03"); }
      }
    }
  }
  cell (sg13g2_tiehi) {
    pin (L_HI) { direction : "output"; function : "1"; }
  }
}
