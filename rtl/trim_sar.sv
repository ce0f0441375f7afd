module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_en,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       done
);

  localparam logic [4:0] RESET_CODE = 5'd13;
  localparam int SETTLE = 3;
  localparam int WAIT_WIDTH = $clog2(SETTLE);
  localparam logic [WAIT_WIDTH-1:0] WAIT_LOAD = WAIT_WIDTH'(SETTLE - 1);

  logic       enable_meta, enable_sync, enable_last;
  logic       start;
  logic       busy;
  logic [4:0] trial;
  logic [WAIT_WIDTH-1:0] wait_count;

  // trim_en synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
      enable_last <= 1'b0;
    end else begin
      enable_meta <= trim_en;
      enable_sync <= enable_meta;
      enable_last <= enable_sync;
    end
  end

  assign start = enable_sync & ~enable_last;

  // binary search
  // cmp is sampled SETTLE edges after the trial bit was set. It holds the decision of the
  // edge before, so the dac and sense node have had SETTLE - 1 full cycles to settle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code       <= RESET_CODE;
      done       <= 1'b0;
      busy       <= 1'b0;
      trial      <= '0;
      wait_count <= '0;
    end else if (start) begin
      code       <= 5'b10000;
      done       <= 1'b0;
      busy       <= 1'b1;
      trial      <= 5'b10000;
      wait_count <= WAIT_LOAD;
    end else if (busy) begin
      if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else begin
        code       <= (cmp ? code : code & ~trial) | (trial >> 1);
        trial      <= trial >> 1;
        wait_count <= WAIT_LOAD;
        if (trial[0]) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
