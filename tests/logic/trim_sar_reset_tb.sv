`timescale 1ns/1ps

module trim_sar_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int SEED = 7411;

  logic       clk;
  logic       rst_n;
  logic       trim_en;
  logic       bypass;
  logic       cmp;
  wire        cmp_clk;
  wire  [4:0] code;
  wire        done;
  wire        range_end;

  // one bit for each output pin that was ever x or z: {cmp_clk, range_end, done, code[4:0]}
  logic [7:0] unknown_seen = '0;
  int samples = 0;
  int seed = SEED;

  trim_sar dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .trim_en  (trim_en),
    .bypass   (bypass),
    .cmp      (cmp),
    .cmp_clk  (cmp_clk),
    .code     (code),
    .done     (done),
    .range_end(range_end)
  );

  task automatic sample_outputs();
    logic [7:0] outputs;
    outputs = {cmp_clk, range_end, done, code};
    samples++;
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
        unknown_seen[bit_index] = 1'b1;
  endtask

  function automatic logic any_level();
    case ($urandom(seed) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    // every input unknown, then reset asserted
    #10;
    rst_n = 1'b0;
    #1;
    sample_outputs();

    // inputs toggle through 0, 1, x and z while reset is held
    for (int step = 0; step < 400; step++) begin
      #7;
      clk = any_level();
      trim_en = any_level();
      bypass = any_level();
      cmp = any_level();
      #1;
      sample_outputs();
    end

    // inputs defined, then reset released with the clock running
    clk = 1'b0;
    trim_en = 1'b0;
    bypass = 1'b0;
    cmp = 1'b0;
    #(PERIOD);
    sample_outputs();
    rst_n = 1'b1;
    for (int cycle = 0; cycle < 40; cycle++) begin
      #(PERIOD / 2 - 1);
      clk = 1'b1;
      #1;
      sample_outputs();
      #(PERIOD / 2 - 1);
      clk = 1'b0;
      cmp = $urandom(seed) % 2;
      #1;
      sample_outputs();
    end

    $display("reset_samples = %0d", samples);
    $display("reset_x_outputs = %0d", $countones(unknown_seen));
    $finish;
  end

endmodule
