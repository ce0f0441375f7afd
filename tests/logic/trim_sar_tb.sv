`timescale 1ns/1ps

module trim_sar_tb;

  localparam real PERIOD = 100.0;
  localparam int SETTLE = 3;
  localparam int RESET_CODE = 13;

  // trim_en rise to done: two synchroniser edges, the start edge, SETTLE edges a bit, then
  // SETTLE more edges before the lsb is committed
  localparam int SEARCH_EDGES = 3 + 6 * SETTLE;
  localparam int LSB_DECISION_EDGE = 3 + 5 * SETTLE;
  // the gate stays open through the edge that takes the lsb decision
  localparam int LAST_CMP_EDGE = LSB_DECISION_EDGE;
  // the comparator edge whose decision the lsb takes
  localparam int LSB_COMPARE_EDGE = LSB_DECISION_EDGE - 1;
  // the gate opens one cycle after the start edge and passes the edge of the last decision
  localparam int SEARCH_CMP_EDGES = 5 * SETTLE;

  // bypass is sampled on the first clk edge after it rises and acted on two edges later
  localparam int BYPASS_EDGES = 2;
  // trim_en rises 30 ns after a clk edge, so its first edge follows 70 ns later
  localparam real FIRST_EDGE = 70.0;

  localparam int RANDOM_CASES = 200;
  localparam int HOLD_CYCLES = 200;
  localparam int MAX_CYCLES = 100000;
  localparam int SEED = 20261;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       trim_en = 1'b0;
  logic       bypass = 1'b0;
  wire        cmp;
  wire        cmp_clk;
  wire  [4:0] code;
  wire        done;
  wire        range_end;

  int failures = 0;
  int checks = 0;
  int cycles = 0;
  int cmp_edges = 0;
  bit search_window = 1'b0;
  bit start_pending = 1'b0;
  bit watch_samples = 1'b1;
  real last_set = 0.0;
  real held_times[0:SETTLE];
  int held_indices[0:SETTLE];
  real last_clk_rise = -1.0;
  real last_clk_fall = -1.0;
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

  sense_model #(.PERIOD(PERIOD)) sense (
    .code   (code),
    .bypass (bypass),
    .cmp_clk(cmp_clk),
    .cmp    (cmp)
  );

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // clock with a bound on the run
  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    last_clk_rise = $realtime;
    cycles++;
    if (cycles > MAX_CYCLES) begin
      $display("Error: the bench had not ended after %0d cycles", MAX_CYCLES);
      $fatal(1);
    end
  end

  always @(negedge clk)
    last_clk_fall = $realtime;

  // comparator clock edges only with clk edges, and only inside a search
  always @(posedge cmp_clk) begin
    real edge_time;
    edge_time = $realtime;
    cmp_edges++;
    check(search_window, "cmp_clk rose outside a search");
    #0.01;
    check(clk === 1'b1 && last_clk_rise == edge_time, "cmp_clk rose without a clk rising edge");
  end

  always @(negedge cmp_clk) begin
    real edge_time;
    edge_time = $realtime;
    #0.01;
    if (rst_n === 1'b1)
      check(clk === 1'b0 && last_clk_fall == edge_time, "cmp_clk fell without a clk falling edge");
  end

  // outputs always known once reset has been applied
  // Icarus 13 gives $isunknown of a concatenation as 1 for some known values, so the bits go
  // through a vector first.
  always @(negedge clk) begin
    logic [7:0] outputs;
    outputs = {cmp_clk, range_end, done, code};
    if (cycles > 0)
      check(!$isunknown(outputs), $sformatf("unknown output: cmp_clk %b code %b done %b range_end %b",
                                            cmp_clk, code, done, range_end));
  end

  // sampled decisions
  // Every edge that changes code or done after a start takes a decision. That decision must come
  // from a later comparator edge than the first of its run, and at least SETTLE - 1 periods after
  // the edge that set the trial bit. The edge that raises done commits the lsb decision, which
  // was sampled SETTLE edges before it.
  always @(posedge clk) begin
    real edge_time;
    real fired;
    int index;
    logic [4:0] code_before;
    logic done_before;
    edge_time = $realtime;
    for (int age = SETTLE; age > 0; age--) begin
      held_times[age] = held_times[age - 1];
      held_indices[age] = held_indices[age - 1];
    end
    held_times[0] = sense.held_time;
    held_indices[0] = sense.held_index;
    code_before = code;
    done_before = done;
    #1;
    if (rst_n === 1'b1 && (code !== code_before || done !== done_before)) begin
      if (start_pending) begin
        start_pending = 1'b0;
      end else if (watch_samples) begin
        if (done_before === 1'b0 && done === 1'b1) begin
          fired = held_times[SETTLE];
          index = held_indices[SETTLE];
        end else begin
          fired = held_times[0];
          index = held_indices[0];
        end
        check(index >= 2, $sformatf("sampled comparator edge %0d of its run", index));
        check(fired > last_set && fired - last_set >= (SETTLE - 1) * PERIOD - 1.0,
              $sformatf("sampled a decision fired %0.1f ns after the trial was set", fired - last_set));
      end
      last_set = edge_time;
    end
  end

  // expected result, from the dac model and the threshold
  // The search keeps the largest code from 1 to top whose replica, seen through the comparator's
  // offset, lies below the threshold. Code 0 is never compared, so it is also the result when no
  // code qualifies.
  function automatic int expected_code(input int top = 31);
    int best;
    best = 0;
    for (int candidate = 1; candidate <= top; candidate++)
      if (sense.sense(candidate[4:0]) + sense.offset < sense.reference())
        best = candidate;
    return best;
  endfunction

  function automatic bit at_range_end(input int value);
    return value == 0 || value == 31;
  endfunction

  task automatic set_target(input real unit_current, input real offset);
    sense.unit_current = unit_current;
    sense.offset = offset;
  endtask

  task automatic idle_cycles(input int count, input string name);
    int edges_before;
    edges_before = cmp_edges;
    repeat (count) @(posedge clk);
    check(cmp_edges == edges_before, $sformatf("%s: %0d comparator edges while idle", name, cmp_edges - edges_before));
  endtask

  // one search from a trim_en pulse of high_cycles periods, 30 ns after a clk edge
  task automatic search(input string name, input int expected, input int high_cycles = 4);
    int edges;
    int edges_before;
    @(posedge clk);
    #30;
    edges_before = cmp_edges;
    search_window = 1'b1;
    start_pending = 1'b1;
    trim_en = 1'b1;
    fork
      begin
        #(high_cycles * PERIOD);
        trim_en = 1'b0;
      end
    join_none
    edges = 0;
    while (edges < 2 * SEARCH_EDGES) begin
      @(posedge clk);
      #1;
      edges++;
      if (edges == 3)
        check(done === 1'b0 && code === 5'b10000, $sformatf("%s: start edge left done %b code %0d", name, done, code));
      if (edges > 3 && done === 1'b1)
        break;
    end
    search_window = 1'b0;
    wait fork;
    check(edges == SEARCH_EDGES, $sformatf("%s: done after %0d edges", name, edges));
    check(code === expected, $sformatf("%s: code %0d, expected %0d", name, code, expected));
    check(range_end === at_range_end(expected), $sformatf("%s: range_end %b at code %0d", name, range_end, code));
    check(cmp_edges - edges_before == SEARCH_CMP_EDGES,
          $sformatf("%s: %0d comparator edges in the search", name, cmp_edges - edges_before));
  endtask

  task automatic search_target(input string name, input real unit_current, input real offset = 0.0);
    set_target(unit_current, offset);
    search(name, expected_code());
  endtask

  // a search started, and trim_en raised again after its first edges
  task automatic restart_search(input int first_edges);
    @(posedge clk);
    #30;
    search_window = 1'b1;
    trim_en = 1'b1;
    repeat (first_edges) @(posedge clk);
    #30;
    trim_en = 1'b0;
    repeat (2) @(posedge clk);
    #30;
    trim_en = 1'b1;
  endtask

  task automatic reset_pulse();
    @(negedge clk);
    rst_n = 1'b0;
    #20;
    rst_n = 1'b1;
    idle_cycles(5, "after a reset pulse");
  endtask

  // one search with bypass rising rise_time after trim_en and held for high_time
  // The outcome follows from the edge that sees bypass: none before the start edge, an abandoned
  // search up to the commit edge, a finished search after it. Independently of that latency, done
  // never rises from a search whose lsb comparison could have seen the cut reference, and never
  // with a wrong code.
  task automatic bypass_search(input string name, input real rise_time, input real high_time);
    int expected;
    int sampled;
    int seen;
    int last_cmp;
    int cmp_count;
    int last_cmp_seen;
    int edges_before;
    logic [4:0] code_before;
    logic done_before;
    logic range_end_before;
    bit ignored;
    bit abandoned;
    bit done_rose;
    logic done_last;

    expected = expected_code();
    code_before = code;
    done_before = done;
    range_end_before = range_end;
    sampled = 1;
    while (FIRST_EDGE + (sampled - 1) * PERIOD <= rise_time)
      sampled++;
    seen = sampled + BYPASS_EDGES;
    ignored = seen <= 3;
    abandoned = !ignored && seen <= SEARCH_EDGES;
    last_cmp = ignored ? 0 : (abandoned && seen < LAST_CMP_EDGE ? seen : LAST_CMP_EDGE);
    check(code_before !== expected[4:0] || done_before !== 1'b1, $sformatf("%s: earlier outputs equal the result", name));

    watch_samples = 1'b0;
    @(posedge clk);
    #30;
    search_window = 1'b1;
    edges_before = cmp_edges;
    trim_en = 1'b1;
    fork
      begin
        #(4 * PERIOD);
        trim_en = 1'b0;
      end
      begin
        #(rise_time);
        bypass = 1'b1;
        #(high_time);
        bypass = 1'b0;
      end
    join_none

    cmp_count = 0;
    last_cmp_seen = 0;
    done_rose = 1'b0;
    done_last = done;
    for (int edges = 1; edges <= SEARCH_EDGES + 3; edges++) begin
      @(posedge clk);
      #1;
      if (cmp_edges != edges_before) begin
        cmp_count += cmp_edges - edges_before;
        last_cmp_seen = edges;
        edges_before = cmp_edges;
      end
      if (done_last === 1'b0 && done === 1'b1 && !(abandoned && edges == seen))
        done_rose = 1'b1;
      done_last = done;
      if (done === 1'b1)
        check(code === expected[4:0] || (done_before === 1'b1 && code === code_before),
              $sformatf("%s: done with code %0d at edge %0d, expected %0d", name, code, edges, expected));
      if (edges < 3 || ignored || (abandoned && edges >= seen))
        check(code === code_before && done === done_before && range_end === range_end_before,
              $sformatf("%s: edge %0d code %0d done %b range_end %b, earlier %0d %b %b", name, edges, code, done,
                        range_end, code_before, done_before, range_end_before));
      else if (edges < SEARCH_EDGES)
        check(done === 1'b0 && range_end === 1'b0, $sformatf("%s: edge %0d done %b range_end %b in the search",
                                                             name, edges, done, range_end));
      else
        check(done === 1'b1 && code === expected[4:0] && range_end === at_range_end(expected),
              $sformatf("%s: edge %0d code %0d done %b range_end %b after the search", name, edges, code, done,
                        range_end));
    end
    search_window = 1'b0;
    check(cmp_count == (last_cmp > 3 ? last_cmp - 3 : 0) && last_cmp_seen == last_cmp,
          $sformatf("%s: %0d comparator edges, the last at edge %0d, expected the last at %0d", name, cmp_count,
                    last_cmp_seen, last_cmp));
    if (rise_time < FIRST_EDGE + (LSB_COMPARE_EDGE - 1) * PERIOD)
      check(!done_rose, $sformatf("%s: done rose after a bypass before the lsb comparison", name));

    // code held through the rest of the bypass and after it falls
    wait fork;
    code_before = code;
    done_before = done;
    range_end_before = range_end;
    idle_cycles(5, $sformatf("%s, after bypass", name));
    check(code === code_before && done === done_before && range_end === range_end_before,
          $sformatf("%s: outputs moved after bypass fell", name));
    watch_samples = 1'b1;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
  end

  initial begin
    int expected;
    int edges;
    logic [4:0] code_held;
    logic range_end_held;
    logic toggle;

    // reset with trim_en low: code 13, comparator clock stopped
    #1;
    rst_n = 1'b0;
    #19;
    check(code === RESET_CODE && done === 1'b0 && range_end === 1'b0 && cmp_clk === 1'b0, "reset state");
    #200;
    rst_n = 1'b1;
    idle_cycles(20, "after reset");
    check(code === RESET_CODE && done === 1'b0 && range_end === 1'b0, "code held at reset value without trim_en");

    // random targets, each a new trim_en pulse
    for (int trial = 0; trial < RANDOM_CASES; trial++) begin
      real unit_current;
      real offset;
      unit_current = 1500.0 + $urandom(seed) % 2501;
      seed = seed + 1;
      offset = -40000.0 + $urandom(seed) % 80001;
      seed = seed + 1;
      search_target($sformatf("random %0d (unit %0.0f nA, offset %0.0f)", trial, unit_current, offset),
                    unit_current, offset);
      idle_cycles(3, "between searches");
    end

    // range ends and lsb boundaries
    // 80 unit (27 + code) = 81 * 100000 falls exactly on code 18 at 2250 nA and on code 23 at 2025 nA
    search_target("below code 0", 4000.0);
    check(code === 5'd0 && range_end === 1'b1, "below code 0 ends at code 0 with range_end");
    search_target("code 0 inside its lsb (1.45 of nominal)", 3625.0);
    check(code === 5'd0 && range_end === 1'b1, "1.45 of nominal ends at code 0 with range_end");
    search_target("above code 31", 1500.0);
    check(code === 5'd31 && range_end === 1'b1, "above code 31 ends at code 31 with range_end");
    search_target("code 31 inside its lsb", 1740.0);
    search_target("code 30", 1775.0);
    check(code === 5'd30 && range_end === 1'b0, "code 30 without range_end");
    search_target("code 1", 3500.0);
    check(code === 5'd1 && range_end === 1'b0, "code 1 without range_end");
    search_target("on the code 18 boundary", 2250.0);
    check(code === 5'd17, "a replica equal to the threshold is not below it");
    search_target("just below the code 18 boundary", 2249.0);
    check(code === 5'd18, "just below the code 18 boundary");
    search_target("just above the code 18 boundary", 2251.0);
    check(code === 5'd17, "just above the code 18 boundary");
    search_target("on the code 23 boundary", 2025.0);
    check(code === 5'd22, "on the code 23 boundary");
    search_target("just below the code 23 boundary", 2024.0);
    search_target("just above the code 23 boundary", 2026.0);
    search_target("offset moves the boundary", 2249.0, 8000.0);
    check(code === 5'd17, "a positive offset of one unit's worth moves code 18 to 17");

    // code held after done while the comparator output and the dac target keep changing
    set_target(2500.0, 0.0);
    search("before the hold", expected_code(), SEARCH_EDGES + 5);
    code_held = code;
    range_end_held = range_end;
    toggle = 1'b0;
    force cmp = toggle;
    for (int cycle = 0; cycle < HOLD_CYCLES; cycle++) begin
      @(negedge clk);
      toggle = $urandom(seed) % 2;
      seed = seed + 1;
      if (cycle % 50 == 25)
        sense.unit_current = 1500.0 + 500.0 * (cycle / 50);
      @(posedge clk);
      #1;
      check(code === code_held && done === 1'b1 && range_end === range_end_held && cmp_clk === 1'b0,
            $sformatf("hold: code %0d done %b range_end %b cmp_clk %b", code, done, range_end, cmp_clk));
    end
    release cmp;

    // a second pulse with the same target gives the same code
    set_target(2500.0, 0.0);
    search("first of two pulses", expected_code());
    search("second of two pulses", expected_code());
    check(code === 5'd13, "nominal unit current trims to code 13");

    // trim_en rising again inside a search restarts it
    watch_samples = 1'b0;
    set_target(2100.0, 0.0);
    expected = expected_code();
    restart_search(8);
    edges = 0;
    while (edges < 2 * SEARCH_EDGES) begin
      @(posedge clk);
      #1;
      edges++;
      if (done === 1'b1)
        break;
    end
    search_window = 1'b0;
    check(edges == SEARCH_EDGES && code === expected, $sformatf("restart: code %0d after %0d edges", code, edges));
    #200;
    trim_en = 1'b0;
    watch_samples = 1'b1;
    idle_cycles(10, "after the restart");

    // reset inside a search, asserted while clk and cmp_clk are high
    set_target(2300.0, 0.0);
    @(posedge clk);
    #30;
    search_window = 1'b1;
    start_pending = 1'b1;
    trim_en = 1'b1;
    repeat (9) @(posedge clk);
    #10;
    check(cmp_clk === 1'b1, "comparator clock running in the search");
    search_window = 1'b0;
    rst_n = 1'b0;
    #1;
    check(code === RESET_CODE && done === 1'b0 && range_end === 1'b0 && cmp_clk === 1'b0,
          $sformatf("reset in a search: code %0d done %b range_end %b cmp_clk %b", code, done, range_end, cmp_clk));
    trim_en = 1'b0;
    idle_cycles(5, "in reset");
    @(negedge clk);
    rst_n = 1'b1;
    start_pending = 1'b0;
    idle_cycles(20, "after a reset in a search");
    check(code === RESET_CODE && done === 1'b0 && range_end === 1'b0, "reset value held after a reset in a search");

    // trim_en held high through reset release starts a search
    @(negedge clk);
    rst_n = 1'b0;
    set_target(2700.0, 0.0);
    expected = expected_code();
    trim_en = 1'b1;
    idle_cycles(3, "in reset with trim_en high");
    #30;
    search_window = 1'b1;
    start_pending = 1'b1;
    rst_n = 1'b1;
    edges = 0;
    while (edges < 2 * SEARCH_EDGES) begin
      @(posedge clk);
      #1;
      edges++;
      if (done === 1'b1)
        break;
    end
    search_window = 1'b0;
    check(edges == SEARCH_EDGES && code === expected,
          $sformatf("trim_en high through reset release: code %0d after %0d edges", code, edges));
    trim_en = 1'b0;
    idle_cycles(10, "after the search from reset release");

    // comparator output unknown or floating for a whole search: every trial cleared, done on time
    set_target(2500.0, 0.0);
    force cmp = 1'bx;
    search("unknown comparator", 0);
    release cmp;
    force cmp = 1'bz;
    search("floating comparator", 0);
    release cmp;

    // unknown for the msb decision only: the msb is cleared and the rest is searched
    set_target(2150.0, 0.0);
    check(expected_code() >= 16, "target for the msb case lies above code 15");
    fork
      search("unknown msb decision", expected_code(15));
      begin
        @(posedge trim_en);
        force cmp = 1'bx;
        repeat (3 + SETTLE) @(posedge clk);
        #1;
        release cmp;
      end
    join

    set_target(2800.0, 0.0);
    expected = expected_code();
    check(expected < 16, "target for the second msb case lies below code 16");
    fork
      search("unknown msb decision, target below 16", expected);
      begin
        @(posedge trim_en);
        force cmp = 1'bx;
        repeat (3 + SETTLE) @(posedge clk);
        #1;
        release cmp;
      end
    join

    // bypass at every cycle of a search, from an earlier reset or search
    // The replica collapses 20 ns after bypass rises, so a decision taken in that window keeps its bit.
    for (int step = 0; step < 88; step++) begin
      real rise_time;
      rise_time = 25.0 * step;
      case (step % 3)
        0: reset_pulse();
        1: search_target("before bypass, code 31", 1500.0);
        default: search_target("before bypass, code 9", 2800.0);
      endcase
      set_target(2150.0, 0.0);
      bypass_search($sformatf("bypass %0.0f ns after trim_en", rise_time), rise_time,
                    (SEARCH_EDGES + 6) * PERIOD - rise_time);
      search_target($sformatf("search after bypass %0.0f ns after trim_en", rise_time), 2150.0);
    end

    // bypass pulses across one clk edge
    for (int step = 0; step < 6; step++) begin
      search_target("before a bypass pulse", 1500.0);
      set_target(2150.0, 0.0);
      bypass_search($sformatf("bypass pulse %0d", step), 300.0 + 350.0 * step, 1.2 * PERIOD);
    end

    // bypass around the lsb, in 5 ns steps off the clk edges from edge 14 to one cycle past the commit
    for (int step = 0; step < 160; step++) begin
      real rise_time;
      rise_time = FIRST_EDGE + (LSB_COMPARE_EDGE - 4) * PERIOD + 2.5 + 5.0 * step;
      search_target("before bypass at the lsb", step % 2 ? 2800.0 : 1500.0);
      set_target(2150.0, 0.0);
      check(expected_code() % 2 == 0, "target for the lsb window has its lsb clear");
      bypass_search($sformatf("bypass at the lsb, %0.0f ns after trim_en", rise_time), rise_time,
                    (SEARCH_EDGES + 6) * PERIOD - rise_time);
    end
    search_target("search after the lsb window", 2150.0);

    // bypass in a restarted search returns the outputs from before the first search
    search_target("before a restart in bypass", 1500.0);
    code_held = code;
    range_end_held = range_end;
    set_target(2150.0, 0.0);
    watch_samples = 1'b0;
    restart_search(6);
    repeat (8) @(posedge clk);
    #30;
    bypass = 1'b1;
    repeat (BYPASS_EDGES + 2) @(posedge clk);
    #1;
    search_window = 1'b0;
    check(code === code_held && done === 1'b1 && range_end === range_end_held,
          $sformatf("bypass in a restarted search: code %0d done %b range_end %b", code, done, range_end));
    trim_en = 1'b0;
    idle_cycles(10, "bypass in a restarted search");
    bypass = 1'b0;
    idle_cycles(5, "after bypass in a restarted search");
    check(code === code_held && done === 1'b1 && range_end === range_end_held,
          $sformatf("after bypass in a restarted search: code %0d done %b range_end %b", code, done, range_end));
    watch_samples = 1'b1;
    search_target("search after a restart in bypass", 2150.0);

    // trim_en rising while bypassed is ignored, also when held high until bypass falls
    search_target("before trim_en in bypass", 2800.0);
    code_held = code;
    range_end_held = range_end;
    bypass = 1'b1;
    idle_cycles(5, "bypass high");
    for (int pulse = 0; pulse < 2; pulse++) begin
      @(posedge clk);
      #30;
      trim_en = 1'b1;
      repeat (pulse == 0 ? 4 : SEARCH_EDGES + 10) @(posedge clk);
      if (pulse == 1) begin
        bypass = 1'b0;
        idle_cycles(SEARCH_EDGES + 5, "trim_en high while bypass falls");
      end
      trim_en = 1'b0;
      idle_cycles(SEARCH_EDGES + 5, "trim_en in bypass");
      check(code === code_held && done === 1'b1 && range_end === range_end_held,
            $sformatf("trim_en in bypass, pulse %0d: code %0d done %b range_end %b", pulse, code, done, range_end));
    end
    search_target("search after trim_en in bypass", 2150.0);

    // power-up with bypass high and trim_en tied high
    @(negedge clk);
    rst_n = 1'b0;
    bypass = 1'b1;
    trim_en = 1'b1;
    set_target(2400.0, 0.0);
    idle_cycles(3, "in reset with bypass high");
    rst_n = 1'b1;
    idle_cycles(SEARCH_EDGES + 5, "reset released in bypass");
    check(code === RESET_CODE && done === 1'b0 && range_end === 1'b0,
          $sformatf("reset released in bypass: code %0d done %b range_end %b", code, done, range_end));
    @(negedge clk);
    bypass = 1'b0;
    idle_cycles(SEARCH_EDGES + 5, "bypass fallen after power-up");
    check(code === RESET_CODE && done === 1'b0 && range_end === 1'b0,
          $sformatf("bypass fallen after power-up: code %0d done %b range_end %b", code, done, range_end));
    trim_en = 1'b0;
    idle_cycles(5, "trim_en low after power-up in bypass");
    search_target("first search after power-up in bypass", 2400.0);

    idle_cycles(10, "at the end");
    $display("cycles = %0d", cycles);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
