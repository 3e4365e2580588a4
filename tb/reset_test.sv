// Reset sequences of the conversion control in Icarus, with every output watched for x and z.
module reset_case #(
  parameter int SEQUENCE = 0,
  parameter int TARGET   = 100   // comparator decisions until dec rises
) (
  output logic [14:0] seen,      // output bits seen x or z after a reset
  output bit finished,
  output bit failed
);

  localparam int FRAME      = 400;
  localparam int WAKE_EDGES = 50;
  localparam int STDERR     = 32'h8000_0002;

  // DUT
  logic       clk = 1'b0;
  bit         clk_run = 1'b1;
  logic       rst_n = 1'bx;
  logic       pd = 1'bx;
  logic       dec = 1'b0;
  logic       cf_short;
  logic       sig_sum;
  logic       rd_sum;
  logic       cmp_en;
  logic       busy;
  logic       drdy;
  logic       ovr;
  logic [7:0] dout;
  wire [14:0] outputs = {cf_short, sig_sum, rd_sum, cmp_en, busy, drdy, ovr, dout};

  coqslope_ctrl dut (
    .clk, .rst_n, .pd, .dec, .cf_short, .sig_sum, .rd_sum, .cmp_en, .busy, .drdy, .ovr, .dout
  );

  // CLOCK
  // Clearing clk_run stops the clock low after its current high phase.
  initial forever begin
    #50;
    if (clk_run || clk)
      clk = ~clk;
  end

  // COMPARATOR
  // dec rises on the TARGET-th falling edge with cmp_en high and falls when
  // cmp_en drops, so it is never unknown.
  int decisions = 0;

  always @(negedge clk)
    if (cmp_en === 1'b1) begin
      decisions++;
      dec <= decisions >= TARGET;
    end else begin
      decisions = 0;
      dec <= 1'b0;
    end

  // WATCH
  // Watching starts 1 ns after rst_n falls, or on the first rising edge that
  // finds it low, and then never stops.
  bit          armed = 1'b0;
  longint      edges = 0;
  int          drdy_pulses = 0;

  function automatic void look();
    if (armed)
      for (int k = 0; k < 15; k++)
        if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
          seen[k] = 1'b1;
  endfunction

  always @(outputs) look();

  always @(negedge clk) look();

  always @(posedge clk) begin
    edges++;
    if (rst_n === 1'b0)
      armed = 1'b1;
    #1 look();
  end

  always @(negedge rst_n) begin
    #1 armed = 1'b1;
    look();
  end

  always @(posedge drdy) drdy_pulses++;

  // SEQUENCING
  task automatic edges_then(input int count, input realtime offset);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  task automatic fail(input string what);
    failed = 1'b1;
    $fdisplay(STDERR, "FAIL %s: %s", name(), what);
  endtask

  // Waits a bounded number of edges for the given number of drdy strobes.
  task automatic frames(input int count);
    int start;
    int waited;
    start = drdy_pulses;
    waited = 0;
    while (drdy_pulses - start < count && waited < WAKE_EDGES + (count + 1) * FRAME) begin
      @(posedge clk);
      waited++;
    end
    if (drdy_pulses - start < count)
      fail($sformatf("%0d of %0d frames completed", drdy_pulses - start, count));
  endtask

  task automatic wait_for_rundown();
    int waited;
    waited = 0;
    while (rd_sum !== 1'b1 && waited < 2 * FRAME) begin
      @(posedge clk);
      waited++;
    end
    if (rd_sum !== 1'b1)
      fail("no rundown started");
  endtask

  function automatic string name();
    case (SEQUENCE)
      0:       return "rst_n low at power-up with pd low";
      1:       return "pd first, then an rst_n pulse, then pd released";
      2:       return "both asserted, rst_n released first";
      3:       return "both asserted, pd released first";
      4:       return "rst_n pulse while pd stays high";
      5:       return "rst_n at power-up with the clock stopped";
      6:       return "rst_n asserted and released with the clock stopped";
      7:       return "rst_n pulses in the middle of frames";
      default: return "pd alone at power-up, then an rst_n pulse";
    endcase
  endfunction

  // PD-ONLY POWER-UP
  // A power-up with pd alone is no reset, so dout and ovr are only reported.
  task automatic pd_only_powerup();
    logic [8:0] result_before;
    longint     release_edge;
    string      outcome;
    pd = 1'b1;
    rst_n = 1'b1;
    edges_then(20, 30);
    result_before = {ovr, dout};
    pd = 1'b0;
    release_edge = edges;

    // $isunknown returned stale values in this loop under Icarus 13, so the
    // reduction XOR stands in for it.
    while ((^{ovr, dout} === 1'bx) && edges - release_edge < 4 * FRAME) begin
      @(posedge clk);
      #1;
    end
    if (^{ovr, dout} === 1'bx)
      outcome = "still unknown 4 frames after the release";
    else
      outcome = $sformatf("known from edge %0d after the release (drdy %0d, dout %0d ovr %b)",
                          edges - release_edge, drdy_pulses, dout, ovr);
    $fdisplay(STDERR, "%s: dout %b ovr %b under pd, %s", name(), result_before[7:0],
              result_before[8], outcome);
  endtask

  // SEQUENCES
  initial begin
    seen = '0;
    finished = 1'b0;
    failed = 1'b0;
    #5;

    case (SEQUENCE)
      0: begin
        pd = 1'b0;
        rst_n = 1'b0;
        edges_then(10, 30);
        rst_n = 1'b1;
        frames(2);
      end

      1: begin
        pd = 1'b1;
        rst_n = 1'b1;
        edges_then(20, 30);
        rst_n = 1'b0;
        edges_then(5, 20);
        rst_n = 1'b1;
        edges_then(10, 40);
        pd = 1'b0;
        frames(2);
      end

      2: begin
        pd = 1'b1;
        rst_n = 1'b0;
        edges_then(10, 30);
        rst_n = 1'b1;
        edges_then(10, 60);
        pd = 1'b0;
        frames(2);
      end

      3: begin
        pd = 1'b1;
        rst_n = 1'b0;
        edges_then(10, 30);
        pd = 1'b0;
        edges_then(10, 60);
        rst_n = 1'b1;
        frames(2);
      end

      4: begin
        pd = 1'b1;
        rst_n = 1'b1;
        edges_then(10, 30);
        rst_n = 1'b0;
        edges_then(5, 20);
        rst_n = 1'b1;
        edges_then(WAKE_EDGES + 2 * FRAME, 0);
        if (drdy_pulses != 0 || busy !== 1'b0)
          fail("left power-down while pd was high");
      end

      5: begin
        clk_run = 1'b0;
        pd = 1'b0;
        rst_n = 1'b0;
        #2000;
        clk_run = 1'b1;
        edges_then(10, 30);
        rst_n = 1'b1;
        frames(2);
      end

      6: begin
        pd = 1'b0;
        rst_n = 1'b0;
        edges_then(10, 30);
        rst_n = 1'b1;
        frames(1);
        wait_for_rundown();
        edges_then(20, 20);
        clk_run = 1'b0;
        #200;
        rst_n = 1'b0;
        #1000;
        rst_n = 1'b1;
        #1000;
        clk_run = 1'b1;
        frames(2);
      end

      7: begin
        pd = 1'b0;
        rst_n = 1'b0;
        edges_then(10, 30);
        rst_n = 1'b1;
        frames(1);
        edges_then(60, 40);
        rst_n = 1'b0;
        #30;
        rst_n = 1'b1;
        frames(1);
        wait_for_rundown();
        edges_then(10, 90);
        rst_n = 1'b0;
        edges_then(3, 0);
        rst_n = 1'b1;
        frames(2);
      end

      default: begin
        pd_only_powerup();
        edges_then(30, 30);
        rst_n = 1'b0;
        edges_then(4, 50);
        rst_n = 1'b1;
        frames(2);
      end
    endcase

    if (!armed)
      fail("no reset was seen");
    $fdisplay(STDERR, "%s: unknown bits %b, %0d drdy, %0d edges", name(), seen, drdy_pulses,
              edges);
    finished = 1'b1;
  end

endmodule

module reset_test;

  localparam int CASES  = 9;
  localparam int STDERR = 32'h8000_0002;

  // One DUT for each sequence, each from its own power-up
  logic [14:0]    seen [CASES];
  logic [14:0]    seen_any;
  bit [CASES-1:0] finished;
  bit [CASES-1:0] failed;

  for (genvar k = 0; k < CASES; k++) begin : sequences
    reset_case #(
      .SEQUENCE (k),
      .TARGET   (37 + 29 * k)
    ) sequence_case (
      .seen     (seen[k]),
      .finished (finished[k]),
      .failed   (failed[k])
    );
  end

  initial begin
    wait (&finished);
    seen_any = '0;
    foreach (seen[k])
      seen_any |= seen[k];
    if (|failed)
      $fatal(1, "%0d sequences did not run as planned", $countones(failed));
    $fdisplay(STDERR, "bits cf_short sig_sum rd_sum cmp_en busy drdy ovr dout[7:0]");
    $display("unknown_outputs = %0d", $countones(seen_any));
    $finish(0);
  end

endmodule
