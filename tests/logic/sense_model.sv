`timescale 1ns/1ps

// bias_dac replica into Rsense and IREF into Rref, read by the strongarm
module sense_model #(
  parameter real PERIOD = 100.0,
  parameter real CUT_DELAY = 20.0,
  parameter real RETURN_DELAY = 100.0
) (
  input  logic [4:0] code,
  input  logic       bypass,
  input  logic       cmp_clk,
  output logic       cmp
);

  // currents in nA, voltages in nA times rppd segments
  localparam int SENSE_SEGMENTS = 80;
  localparam int REFERENCE_SEGMENTS = 81;
  localparam int UNIT_OFFSET = 27;

  // under the two clock periods that the search leaves between a trial and its decision
  localparam real DAC_SETTLE = 150.0;
  localparam real DECISION_TIME = 4.0;

  real unit_current = 2500.0;
  real reference_current = 100000.0;
  real offset = 0.0;

  logic [4:0] settled_code;
  logic       reference_cut = 1'b0;
  real held_time = -1.0;
  int held_index = 0;
  int run_index = 0;
  real last_edge = -1.0e9;

  initial cmp = 1'bx;

  function automatic real sense(input logic [4:0] dac_code);
    return SENSE_SEGMENTS * unit_current * (UNIT_OFFSET + dac_code);
  endfunction

  function automatic real reference();
    return REFERENCE_SEGMENTS * reference_current;
  endfunction

  // dac output follows the code after its settling time
  always @(code)
    settled_code <= #(DAC_SETTLE) code;

  // bypass cuts the unit reference, so the replica falls to zero long before the logic sees bypass
  always @(bypass)
    reference_cut <= #(bypass === 1'b1 ? CUT_DELAY : RETURN_DELAY) (bypass === 1'b1);

  function automatic real replica_sense();
    return reference_cut ? 0.0 : sense(settled_code);
  endfunction

  // strongarm with an input offset; the sr latch holds each decision until the next edge
  always @(posedge cmp_clk) begin
    if ($realtime - last_edge > 1.5 * PERIOD)
      run_index = 1;
    else
      run_index = run_index + 1;
    last_edge = $realtime;
    cmp <= #(DECISION_TIME) (replica_sense() + offset < reference());
    held_time <= #(DECISION_TIME) $realtime;
    held_index <= #(DECISION_TIME) run_index;
  end

endmodule
