// Gating of the channel's decisions by cal_done, with one winner on a tie.
module output_qualification (
    input  logic       cal_done,
    input  logic       object_any,
    input  logic [7:0] obj,
    input  logic [7:0] win,
    input  logic [7:0] share,
    output logic [7:0] winner,
    output logic [7:0] passed,
    output logic       no_object
);

  // TIE BREAK
  // Two or three tied cells can all raise win, and four to seven tied cells
  // raise none, only share. The leftmost (lowest index) winning cell is kept,
  // or the leftmost sharing cell when no cell wins.
  logic [7:0] won, sharing, chosen;

  assign won     = win & obj;
  assign sharing = share & obj;
  assign chosen  = (won != 8'd0) ? won : sharing;

  // Decisions stay continuous-time. Before cal_done the channel reports no
  // object.
  assign passed    = obj & {8{cal_done}};
  assign winner    = (chosen & (~chosen + 8'd1)) & {8{cal_done}};
  assign no_object = ~(object_any & cal_done);

endmodule
