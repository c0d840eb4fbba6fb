// Successive-approximation search for the epsilon code on the dark frame.
module calibration_search (
    input  logic       clk,          // gated, runs from wake to cal_done
    input  logic       pd,           // asynchronous, high = off
    input  logic       object_seen,  // synchronised object_any
    output logic [4:0] code,
    output logic       cal_done,
    output logic       cal_fail
);

  localparam int WAKE_CYCLES = 6;    // bias start-up before the first trial is read
  localparam int BIT_CYCLES = 5;     // trial settling plus the synchroniser
  localparam int APPLY_CYCLES = 2;   // final code to cal_done
  localparam int GUARD = 2;          // codes above the smallest holding code

  // CODE IN USE
  // The search looks for the smallest code that holds no-object. Its register
  // counts the trial codes that flag: register value r tries code r - 1 up to
  // r = 29, and code 31 from r = 30 on. Codes 29 and 30 are never tried, since
  // a smallest holding code of 29, 30 or 31 gives code 31 in use either way,
  // so five trials tell apart all 31 outcomes: 0 to 28, 29 to 31, and none.
  // A trial that flags keeps its bit, so the register ends on the smallest
  // holding code, and on 29 for 29 to 31. The code in use is that plus GUARD,
  // held at 31. A register of 30 or more means that code 31 flags: cal_fail.
  logic       started;
  logic [4:0] trial_bit;
  logic [2:0] countdown;
  logic [4:0] index;
  logic [4:0] kept;
  logic [4:0] next_index;
  logic [5:0] guarded;

  function automatic logic [4:0] trial_code(input logic [4:0] value);
    return value >= 5'd30 ? 5'd31 : value - 5'd1;
  endfunction

  assign kept       = object_seen ? index : index & ~trial_bit;
  assign next_index = kept | (trial_bit >> 1);
  assign guarded    = {1'b0, kept} + 6'(GUARD);

  // SEARCH
  // The first trial goes out on the first edge and is read after the wake
  // wait, so bias start-up and the first trial's settling overlap.
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      started   <= 1'b0;
      trial_bit <= '0;
      countdown <= '0;
      index     <= '0;
      code      <= '0;
      cal_fail  <= 1'b0;
      cal_done  <= 1'b0;
    end else if (!started) begin
      started   <= 1'b1;
      trial_bit <= 5'b10000;
      index     <= 5'b10000;
      code      <= trial_code(5'b10000);
      countdown <= 3'(WAKE_CYCLES);
    end else if (countdown != 0) begin
      countdown <= countdown - 3'd1;
    end else if (trial_bit[0]) begin
      trial_bit <= '0;
      code      <= guarded[5] ? 5'd31 : guarded[4:0];
      cal_fail  <= kept >= 5'd30;
      countdown <= 3'(APPLY_CYCLES - 1);
    end else if (trial_bit != 0) begin
      trial_bit <= trial_bit >> 1;
      index     <= next_index;
      code      <= trial_code(next_index);
      countdown <= 3'(BIT_CYCLES - 1);
    end else begin
      cal_done <= 1'b1;
    end

endmodule
