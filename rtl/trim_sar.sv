module trim_sar (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_en,
  input  logic       bypass,
  input  logic       cmp,
  output logic       cmp_clk,
  output logic [4:0] code,
  output logic       done,
  output logic       range_end
);

  localparam logic [4:0] RESET_CODE = 5'd13;
  localparam int SETTLE = 3;
  localparam int WAIT_WIDTH = $clog2(SETTLE);
  localparam logic [WAIT_WIDTH-1:0] WAIT_LOAD = WAIT_WIDTH'(SETTLE - 1);

  logic       enable_meta, enable_sync, enable_last;
  logic       bypass_meta, bypass_sync;
  logic       start;
  logic       busy;
  logic       closing;
  logic       lsb_kept;
  logic       gate_open;
  logic [4:0] trial;
  logic [4:0] kept;
  logic [4:0] next_code;
  logic [4:0] final_code;
  logic [4:0] saved_code;
  logic       saved_done, saved_range_end;
  logic [WAIT_WIDTH-1:0] wait_count;

  // trim_en synchroniser
  // Reset clears the synchroniser, so a trim_en already high at reset release reads as a rising
  // edge and starts a search.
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

  // bypass synchroniser
  // Reset sets it, so no search can start before a low bypass has passed both stages.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bypass_meta <= 1'b1;
      bypass_sync <= 1'b1;
    end else begin
      bypass_meta <= bypass;
      bypass_sync <= bypass_meta;
    end
  end

  assign start = enable_sync & ~enable_last;

  // comparator clock gate
  // The latch is transparent while clk is low, so cmp_clk starts and stops only between high
  // phases of clk. Its first edge comes one cycle after the start edge, and the edge that takes
  // the last decision still passes. Reset holds cmp_clk low at the gate rather than clearing the
  // latch, because a reset inside the latch puts the reset release on a path that borrows time
  // through the open latch.
  always_latch begin
    if (!clk)
      gate_open = busy;
  end

  assign cmp_clk = clk & gate_open & rst_n;

  // trial decision
  // Only a clean 1 keeps the trial bit. An unknown or floating cmp clears it, so the code stays
  // known, errs toward less current, and the search still ends on time.
  always_comb begin
    if (cmp)
      kept = code;
    else
      kept = code & ~trial;
    next_code = kept | (trial >> 1);
  end

  assign final_code = {code[4:1], lsb_kept};

  // binary search
  // cmp is sampled SETTLE edges after the trial bit was set. It holds the decision of the
  // edge before, so the dac and sense node have had SETTLE - 1 full cycles to settle.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code            <= RESET_CODE;
      done            <= 1'b0;
      range_end       <= 1'b0;
      busy            <= 1'b0;
      closing         <= 1'b0;
      lsb_kept        <= 1'b0;
      trial           <= '0;
      wait_count      <= '0;
      saved_code      <= RESET_CODE;
      saved_done      <= 1'b0;
      saved_range_end <= 1'b0;
    end else if (bypass_sync) begin
      // abandon, back to the outputs from before the search
      if (busy || closing) begin
        code      <= saved_code;
        done      <= saved_done;
        range_end <= saved_range_end;
        busy      <= 1'b0;
        closing   <= 1'b0;
      end
    end else if (start) begin
      // A restart keeps the outputs saved before the first search, because the current ones
      // are a trial code.
      if (!busy && !closing) begin
        saved_code      <= code;
        saved_done      <= done;
        saved_range_end <= range_end;
      end
      code       <= 5'b10000;
      done       <= 1'b0;
      range_end  <= 1'b0;
      busy       <= 1'b1;
      closing    <= 1'b0;
      trial      <= 5'b10000;
      wait_count <= WAIT_LOAD;
    end else if (busy) begin
      if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else if (trial[0]) begin
        // The bypass path cuts the dac reference before bypass_sync reports it, so the lsb
        // decision may already be spoilt. It is held for another SETTLE edges, which lets the
        // synchroniser report a bypass that rose up to two cycles after the lsb comparison.
        busy       <= 1'b0;
        closing    <= 1'b1;
        lsb_kept   <= kept[0];
        wait_count <= WAIT_LOAD;
      end else begin
        code       <= next_code;
        trial      <= trial >> 1;
        wait_count <= WAIT_LOAD;
      end
    end else if (closing) begin
      if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else begin
        // range_end marks a search that ended at code 0 or 31. Code 0 is never compared and there
        // is no code 32, so the target may lie inside that end lsb or beyond it.
        code      <= final_code;
        done      <= 1'b1;
        range_end <= (final_code == 5'd0) || (final_code == 5'd31);
        closing   <= 1'b0;
      end
    end
  end

endmodule
