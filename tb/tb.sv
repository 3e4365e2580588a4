// Self-checking bench of the conversion control around the analog model.
module tb;

  localparam real LSB_CURRENT   = 39.0625e-9;
  localparam int  FRAME         = 400;
  localparam int  RESET_END     = 14;
  localparam int  RUNDOWN_START = 142;
  localparam int  DECISIONS     = 256;
  localparam int  WAKE_EDGES    = 50;
  localparam int  STDERR        = 32'h8000_0002;

  // DUT AND MODEL
  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  real        iin = 0.0;
  logic       dec;
  logic       cf_short;
  logic       sig_sum;
  logic       rd_sum;
  logic       cmp_en;
  logic       busy;
  logic       drdy;
  logic       ovr;
  logic [7:0] dout;

  coqslope_ctrl dut (
    .clk, .rst_n, .pd, .dec, .cf_short, .sig_sum, .rd_sum, .cmp_en, .busy, .drdy, .ovr, .dout
  );

  analog_model analog (
    .clk, .cf_short, .sig_sum, .rd_sum, .cmp_en, .iin, .dec
  );

  // CLOCK
  // Clearing clk_run stops the clock low after its current high phase.
  initial forever begin
    #50;
    if (clk_run || clk)
      clk = ~clk;
  end

  // CHECKS
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $fdisplay(STDERR, "FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic bit powered_down();
    return cf_short && !cmp_en && !sig_sum && !rd_sum && !busy && !drdy;
  endfunction

  function automatic int ideal_count(real current);
    real x;
    x = current / LSB_CURRENT;
    if (x < 0.5)
      return 0;
    if (x >= DECISIONS)
      return DECISIONS;
    return $rtoi(x + 0.5);
  endfunction

  // EVENT COUNTERS
  longint edges = 0;
  int     frame_starts = 0;
  int     drdy_pulses = 0;
  real    busy_rise_time = 0.0;

  always @(posedge clk) edges++;

  always @(posedge busy) begin
    frame_starts++;
    busy_rise_time = $realtime;
  end

  always @(posedge drdy) drdy_pulses++;

  // INVARIANTS
  // The comparator clock gate needs cmp_en still while clk is low, except
  // when power-down clears it.
  always @(cmp_en)
    if (!clk && !pd && rst_n)
      check(1'b0, "cmp_en changed while clk was low");

  // Looked at 0.1 ns after a change, so drives that swap on one edge do not
  // count as an overlap.
  always @(sig_sum or rd_sum or cf_short) begin
    #0.1;
    if ((sig_sum && rd_sum) || (cf_short && (sig_sum || rd_sum)))
      check(1'b0, "switch drives overlap");
  end

  // FRAME MONITOR
  // Samples every output in the middle of each cycle and checks each phase
  // when a frame completes. A power-down drops the frame being followed.
  localparam int CF = 0, SIG = 1, RD = 2, BUSY = 3;

  int     frame_cycle = -1;
  bit     busy_last = 1'b0;
  bit     previous_complete = 1'b0;
  longint start_edge = 0;
  int     first [4];
  int     cycles [4];
  int     runs [4];
  bit     last [4];
  int     drdy_first;
  int     drdy_cycles;
  int     cmp_mismatch;
  int     frames_checked = 0;
  logic [8:0] result_last = '0;

  task automatic finish_frame();
    int rundown_cycles;
    string label;
    rundown_cycles = ovr ? DECISIONS : int'(dout) + 1;
    label = $sformatf("frame at edge %0d, code %0d ovr %0d", start_edge, dout, ovr);
    frames_checked++;
    check(first[CF] == 0 && cycles[CF] == RESET_END && runs[CF] == 1,
          $sformatf("%s: cf_short first %0d, %0d cycles, %0d runs", label, first[CF], cycles[CF],
                    runs[CF]));
    check(first[SIG] == RESET_END && cycles[SIG] == RUNDOWN_START - RESET_END && runs[SIG] == 1,
          $sformatf("%s: sig_sum first %0d, %0d cycles, %0d runs", label, first[SIG],
                    cycles[SIG], runs[SIG]));
    check(first[RD] == RUNDOWN_START && cycles[RD] == rundown_cycles && runs[RD] == 1,
          $sformatf("%s: rd_sum first %0d, %0d cycles, %0d runs", label, first[RD], cycles[RD],
                    runs[RD]));
    check(cmp_mismatch == 0, $sformatf("%s: cmp_en differs from rd_sum in %0d cycles", label,
                                       cmp_mismatch));
    check(first[BUSY] == 0 && cycles[BUSY] == RUNDOWN_START + rundown_cycles && runs[BUSY] == 1,
          $sformatf("%s: busy %0d cycles, %0d runs", label, cycles[BUSY], runs[BUSY]));
    check(drdy_first == FRAME - 1 && drdy_cycles == 1,
          $sformatf("%s: drdy first %0d, %0d cycles", label, drdy_first, drdy_cycles));
  endtask

  always @(negedge clk) begin
    logic [3:0] sample;
    sample = {busy, rd_sum, sig_sum, cf_short};

    if (busy && !busy_last) begin
      if (previous_complete)
        check(edges - start_edge == longint'(FRAME),
              $sformatf("frame started %0d edges after the previous one", edges - start_edge));
      frame_cycle = 0;
      start_edge = edges;
      previous_complete = 1'b0;
      for (int k = 0; k < 4; k++) begin
        first[k] = -1;
        cycles[k] = 0;
        runs[k] = 0;
        last[k] = 1'b0;
      end
      drdy_first = -1;
      drdy_cycles = 0;
      cmp_mismatch = 0;
    end else if (frame_cycle >= 0) begin
      frame_cycle++;
    end
    busy_last = busy;

    if ({ovr, dout} != result_last)
      check(drdy, "dout or ovr changed outside the drdy cycle");
    result_last = {ovr, dout};

    if (frame_cycle >= 0) begin
      for (int k = 0; k < 4; k++) begin
        if (sample[k]) begin
          if (cycles[k] == 0)
            first[k] = frame_cycle;
          cycles[k]++;
          if (!last[k])
            runs[k]++;
        end
        last[k] = sample[k];
      end
      if (drdy) begin
        if (drdy_cycles == 0)
          drdy_first = frame_cycle;
        drdy_cycles++;
      end
      if (cmp_en != rd_sum)
        cmp_mismatch++;
      if (frame_cycle == FRAME - 1) begin
        finish_frame();
        previous_complete = 1'b1;
        frame_cycle = -1;
      end
    end
  end

  always @(posedge pd or negedge rst_n) begin
    if (!rst_n)
      result_last = '0;
    frame_cycle = -1;
    busy_last = 1'b0;
    previous_complete = 1'b0;
  end

  // SEQUENCING
  // Every wait is bounded by a count of clock edges and is a failure when it
  // runs out.
  realtime release_time;

  task automatic edges_then(input int count, input realtime offset);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  task automatic next_frame(input string what);
    int start;
    int waited;
    start = frame_starts;
    waited = 0;
    while (frame_starts == start && waited < 2 * FRAME) begin
      @(posedge clk);
      #1;
      waited++;
    end
    check(frame_starts != start, {what, ": no frame started"});
  endtask

  task automatic wait_drdy(input string what);
    int start;
    int waited;
    start = drdy_pulses;
    waited = 0;
    while (drdy_pulses == start && waited < 2 * FRAME) begin
      @(posedge clk);
      #1;
      waited++;
    end
    check(drdy_pulses != start, {what, ": no drdy"});
  endtask

  // Applies the current at the start of the next frame, so during RESET.
  task automatic convert(input real current, input string what);
    int count;
    next_frame(what);
    iin = current;
    wait_drdy(what);
    count = ideal_count(current);
    check(int'(dout) == (count > 255 ? 255 : count) && ovr == (count == DECISIONS),
          $sformatf("%s: %.4f uA gave dout %0d ovr %0d, expected count %0d", what,
                    current * 1e6, dout, ovr, count));
  endtask

  task automatic assert_pd(input string what, input logic [7:0] code, input bit over);
    longint edge_count;
    edge_count = edges;
    pd = 1'b1;
    #1;
    check(powered_down(), {what, ": outputs not at their power-down values"});
    check(edges == edge_count && dout == code && ovr == over,
          $sformatf("%s: dout %0d ovr %0d after pd, expected %0d %0d", what, dout, ovr, code, over));
  endtask

  task automatic assert_rst(input string what);
    rst_n = 1'b0;
    #1;
    check(powered_down(), {what, ": outputs not at their power-down values"});
    check(dout == 8'd0 && ovr == 1'b0, $sformatf("%s: dout %0d ovr %0d not cleared", what, dout, ovr));
  endtask

  // Counts edges from the release to the first RESET cycle, which must be
  // the 50th, 4.9 to 5.0 us after the release when the clock runs.
  task automatic expect_wake(input string what, input bit timed);
    int  waited;
    bit  quiet;
    real delay;
    waited = 0;
    quiet = 1'b1;
    while (!busy && waited < 2 * WAKE_EDGES) begin
      @(posedge clk);
      #1;
      waited++;
      if (!busy)
        quiet &= cf_short && !sig_sum && !rd_sum && !cmp_en && !drdy;
    end
    check(busy && waited == WAKE_EDGES,
          $sformatf("%s: frame 0 started on edge %0d after the release", what, waited));
    check(quiet, {what, ": outputs moved during wake-up"});
    if (timed) begin
      delay = busy_rise_time - release_time;
      check(delay >= 4900.0 && delay <= 5000.0,
            $sformatf("%s: frame 0 started %.1f ns after the release", what, delay));
    end
  endtask

  task automatic release_pd();
    pd = 1'b0;
    release_time = $realtime;
  endtask

  task automatic release_rst();
    rst_n = 1'b1;
    release_time = $realtime;
  endtask

  // TEST SEQUENCE
  initial begin
    int drdy_before;
    int frames_before;
    int points;
    real current;

    // reset at power-up
    edges_then(10, 20);
    check(powered_down() && dout == 8'd0 && ovr == 1'b0, "outputs not in power-down under rst_n");

    // wake-up, released just after an edge
    edges_then(1, 1);
    release_rst();
    expect_wake("rst_n released 1 ns after an edge", 1'b1);

    // code ramp from -0.2 to 10.4 uA
    points = 0;
    current = -0.2e-6;
    while (current < 10.4e-6) begin
      convert(current, "ramp");
      current += 0.4137 * LSB_CURRENT;
      points++;
    end
    check(points > 600, $sformatf("ramp ran %0d points", points));

    // drdy once a frame at code 0, code 255 and count 256
    for (int level = 0; level < 3; level++) begin
      current = level == 0 ? 0.0 : level == 1 ? 255.0 * LSB_CURRENT : 10e-6;
      drdy_before = drdy_pulses;
      frames_before = frame_starts;
      repeat (3) convert(current, $sformatf("repeated frames at %.4f uA", current * 1e6));
      check(drdy_pulses - drdy_before == 3 && frame_starts - frames_before == 3,
            $sformatf("%.4f uA: %0d drdy in %0d frames", current * 1e6, drdy_pulses - drdy_before,
                      frame_starts - frames_before));
    end

    // frame cut by pd during integration, release in mid-cycle
    convert(5e-6, "before pd cut");
    next_frame("pd cut");
    iin = 3e-6;
    edges_then(60, 20);
    drdy_before = drdy_pulses;
    assert_pd("pd during integration", 8'd128, 1'b0);
    edges_then(20, 49);
    release_pd();
    expect_wake("pd released in mid-cycle", 1'b1);
    check(drdy_pulses == drdy_before && dout == 8'd128,
          "frame cut by pd gave drdy or changed dout");
    convert(3e-6, "after pd cut");

    // pd asserted and released with the clock stopped
    next_frame("stopped clock");
    iin = 9e-6;
    edges_then(RUNDOWN_START + 10, 20);
    check(rd_sum && cmp_en, "stopped clock: rundown not running");
    drdy_before = drdy_pulses;
    clk_run = 1'b0;
    #200;
    assert_pd("pd with the clock stopped", 8'd77, 1'b0);
    #1000;
    release_pd();
    #1000;
    clk_run = 1'b1;
    expect_wake("pd released with the clock stopped", 1'b0);
    check(drdy_pulses == drdy_before && dout == 8'd77,
          "frame cut with the clock stopped gave drdy or changed dout");
    convert(9e-6, "after stopped clock");

    // 30 ns pd pulse inside a cycle
    next_frame("30 ns pd pulse");
    iin = 2.5e-6;
    edges_then(30, 10);
    drdy_before = drdy_pulses;
    pd = 1'b1;
    #15;
    check(powered_down(), "30 ns pd pulse: outputs not at their power-down values");
    #15;
    release_pd();
    expect_wake("30 ns pd pulse", 1'b1);
    check(drdy_pulses == drdy_before && dout == 8'd230,
          "frame cut by a 30 ns pd pulse gave drdy or changed dout");
    convert(2.5e-6, "after 30 ns pd pulse");

    // 30 ns pd pulse across a rising edge
    next_frame("pd pulse across an edge");
    iin = 1e-6;
    edges_then(100, 85);
    drdy_before = drdy_pulses;
    pd = 1'b1;
    #15;
    check(powered_down(), "pd pulse across an edge: outputs not at their power-down values");
    #15;
    release_pd();
    expect_wake("pd pulse across an edge", 1'b1);
    check(drdy_pulses == drdy_before && dout == 8'd64,
          "frame cut by a pd pulse across an edge gave drdy or changed dout");
    convert(1e-6, "after pd pulse across an edge");

    // pd two cycles before the 256th decision
    next_frame("pd before the last decision");
    iin = 10.2e-6;
    edges_then(RUNDOWN_START + DECISIONS - 2, 20);
    check(rd_sum && cmp_en, "pd before the last decision: rundown not running");
    drdy_before = drdy_pulses;
    assert_pd("pd before the last decision", 8'd26, 1'b0);
    edges_then(5, 30);
    release_pd();
    expect_wake("pd before the last decision", 1'b1);
    check(drdy_pulses == drdy_before && dout == 8'd26 && !ovr,
          "frame cut before the last decision gave drdy or changed dout");
    convert(10.2e-6, "after pd before the last decision");

    // frame cut by rst_n
    next_frame("rst_n cut");
    iin = 4e-6;
    edges_then(200, 20);
    drdy_before = drdy_pulses;
    assert_rst("rst_n during rundown");
    edges_then(10, 99);
    release_rst();
    expect_wake("rst_n released 1 ns before an edge", 1'b1);
    check(drdy_pulses == drdy_before && dout == 8'd0 && !ovr,
          "frame cut by rst_n gave drdy or left dout");
    convert(4e-6, "after rst_n cut");

    // rst_n asserted and released with the clock stopped
    next_frame("rst_n with stopped clock");
    iin = 6e-6;
    edges_then(50, 20);
    drdy_before = drdy_pulses;
    clk_run = 1'b0;
    #200;
    assert_rst("rst_n with the clock stopped");
    #1000;
    release_rst();
    #1000;
    clk_run = 1'b1;
    expect_wake("rst_n released with the clock stopped", 1'b0);
    check(drdy_pulses == drdy_before && dout == 8'd0,
          "frame cut by rst_n with the clock stopped gave drdy or left dout");
    convert(6e-6, "after rst_n with stopped clock");

    // 30 ns rst_n pulse
    next_frame("30 ns rst_n pulse");
    iin = 7e-6;
    edges_then(20, 40);
    drdy_before = drdy_pulses;
    rst_n = 1'b0;
    #15;
    check(powered_down() && dout == 8'd0 && !ovr, "30 ns rst_n pulse: outputs not cleared");
    #15;
    release_rst();
    expect_wake("30 ns rst_n pulse", 1'b1);
    check(drdy_pulses == drdy_before && dout == 8'd0, "frame cut by a 30 ns rst_n pulse gave drdy");
    convert(7e-6, "after 30 ns rst_n pulse");

    // rst_n two cycles before the 256th decision
    convert(10.2e-6, "over-range before rst_n");
    next_frame("rst_n before the last decision");
    iin = 10.2e-6;
    edges_then(RUNDOWN_START + DECISIONS - 2, 20);
    check(rd_sum && cmp_en, "rst_n before the last decision: rundown not running");
    drdy_before = drdy_pulses;
    assert_rst("rst_n before the last decision");
    edges_then(5, 30);
    release_rst();
    expect_wake("rst_n before the last decision", 1'b1);
    check(drdy_pulses == drdy_before && dout == 8'd0 && !ovr,
          "frame cut by rst_n before the last decision gave drdy or left dout");

    // pd held while rst_n releases
    convert(5e-6, "before pd and rst_n");
    edges_then(3, 10);
    pd = 1'b1;
    rst_n = 1'b0;
    edges_then(10, 10);
    rst_n = 1'b1;
    edges_then(WAKE_EDGES + 10, 10);
    check(powered_down() && dout == 8'd0, "rst_n released under pd: left power-down");
    release_pd();
    expect_wake("pd released after rst_n", 1'b1);
    convert(5e-6, "after pd and rst_n");

    check(frames_checked > 600, $sformatf("only %0d frames checked", frames_checked));
    $fdisplay(STDERR, "%0d checks, %0d frames", checks, frames_checked);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
