// Epsilon calibration and output qualification of the Bronze-Spot channel.
module channel_logic (
    input  logic       clk,         // 2 MHz, may run in power-down
    input  logic       pd,          // asynchronous, high = off
    input  logic       object_any,
    input  logic [7:0] obj,
    input  logic [7:0] win,
    input  logic [7:0] share,       // cell carries a share of the tail
    output logic [7:0] winner,
    output logic [7:0] passed,
    output logic       no_object,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [4:0] code
);

  logic awake, gated_clock, object_seen;

  pd_synchroniser pd_sync (
      .clk  (clk),
      .pd   (pd),
      .awake(awake)
  );

  // CLOCK GATE
  // The clock stops in power-down and again once cal_done is set, since the
  // code in use then holds until the next power-down. The kit cell sits here
  // and not in a wrapper, so that the testbench finds it under one name in
  // the RTL and in the flat netlist.
  sg13g2_lgcp_1 clock_gate (
      .CLK (clk),
      .GATE(awake & ~cal_done),
      .GCLK(gated_clock)
  );

  object_synchroniser object_sync (
      .clk        (gated_clock),
      .pd         (pd),
      .object_any (object_any),
      .object_seen(object_seen)
  );

  calibration_search search (
      .clk        (gated_clock),
      .pd         (pd),
      .object_seen(object_seen),
      .code       (code),
      .cal_done   (cal_done),
      .cal_fail   (cal_fail)
  );

  output_qualification qualify (
      .cal_done  (cal_done),
      .object_any(object_any),
      .obj       (obj),
      .win       (win),
      .share     (share),
      .winner    (winner),
      .passed    (passed),
      .no_object (no_object)
  );

endmodule
