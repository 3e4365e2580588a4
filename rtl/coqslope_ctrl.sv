// Conversion control of the coqslope dual-slope ADC.
module coqslope_ctrl #(
  parameter int COUNT_WIDTH      = 9,    // one bit above dout, for the over-range count
  parameter int RESET_CYCLES     = 14,
  parameter int INTEGRATE_CYCLES = 128,
  parameter int FRAME_CYCLES     = 400,
  parameter int WAKE_EDGES       = 50    // frame 0 starts on this rising edge after release
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   pd,
  input  logic                   dec,
  output logic                   cf_short,
  output logic                   sig_sum,
  output logic                   rd_sum,
  output logic                   cmp_en,
  output logic                   busy,
  output logic                   drdy,
  output logic                   ovr,
  output logic [COUNT_WIDTH-2:0] dout
);

  // FRAME TIMING
  // The cycle counter holds the frame cycle that starts on the edge just
  // taken. Decision k is sampled on the edge that leaves cycle
  // RUNDOWN_START + k - 1.
  localparam int DECISIONS     = 2 ** (COUNT_WIDTH - 1);
  localparam int RUNDOWN_START = RESET_CYCLES + INTEGRATE_CYCLES;
  localparam int RUNDOWN_LAST  = RUNDOWN_START + DECISIONS - 1;
  localparam int LOAD_CYCLE    = FRAME_CYCLES - 1;
  localparam int SYNC_EDGES    = 2;
  localparam int CYCLE_LIMIT   = FRAME_CYCLES > WAKE_EDGES ? FRAME_CYCLES : WAKE_EDGES;
  localparam int CYCLE_WIDTH   = $clog2(CYCLE_LIMIT + 1);

  localparam logic [CYCLE_WIDTH-1:0] WAKE_END      = CYCLE_WIDTH'(WAKE_EDGES - 1);
  localparam logic [CYCLE_WIDTH-1:0] WAKE_FIRST    = CYCLE_WIDTH'(SYNC_EDGES + 1);
  localparam logic [CYCLE_WIDTH-1:0] RESET_END     = CYCLE_WIDTH'(RESET_CYCLES - 1);
  localparam logic [CYCLE_WIDTH-1:0] INTEGRATE_END = CYCLE_WIDTH'(RUNDOWN_START - 1);
  localparam logic [CYCLE_WIDTH-1:0] DECISION_END  = CYCLE_WIDTH'(RUNDOWN_LAST);
  localparam logic [CYCLE_WIDTH-1:0] LOAD_BEFORE   = CYCLE_WIDTH'(LOAD_CYCLE - 1);
  localparam logic [CYCLE_WIDTH-1:0] FRAME_END     = CYCLE_WIDTH'(FRAME_CYCLES - 1);

  if (RUNDOWN_LAST + 2 > LOAD_CYCLE) begin : gen_frame_check
    $error("frame too short for the rundown and the load cycle");
  end
  if (WAKE_EDGES <= SYNC_EDGES + 1) begin : gen_wake_check
    $error("wake-up shorter than the synchronizer");
  end

  typedef enum logic [2:0] {
    POWERDOWN = 3'd0,
    WAKE      = 3'd1,
    RESET     = 3'd2,
    INTEGRATE = 3'd3,
    RUNDOWN   = 3'd4,
    IDLE      = 3'd5
  } state_t;

  // SYNCHRONIZERS
  // pd and rst_n preset the flops at once and release through two edges.
  // Every other flop is reset from a synchronizer output, so its recovery
  // is timed against clk.
  logic       hold;
  logic [1:0] hold_sync;
  logic [1:0] reset_sync;
  logic       sleep;
  logic       clear;

  assign hold = pd | ~rst_n;

  always_ff @(posedge clk or posedge hold)
    if (hold) hold_sync <= 2'b11;
    else      hold_sync <= {hold_sync[0], 1'b0};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b11;
    else        reset_sync <= {reset_sync[0], 1'b0};

  assign sleep = hold_sync[1];
  assign clear = reset_sync[1];

  // NEXT STATE
  state_t                 state;
  state_t                 state_next;
  logic [CYCLE_WIDTH-1:0] cycle;
  logic [CYCLE_WIDTH-1:0] cycle_next;
  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;
  logic                   load;

  always_comb begin
    state_next = state;
    cycle_next = cycle + 1'b1;
    count_next = count;
    load       = 1'b0;

    case (state)
      // The synchronizer has used the first two edges after release.
      POWERDOWN: begin
        state_next = WAKE;
        cycle_next = WAKE_FIRST;
      end

      WAKE:
        if (cycle == WAKE_END) begin
          state_next = RESET;
          cycle_next = '0;
        end

      RESET:
        if (cycle == RESET_END)
          state_next = INTEGRATE;

      INTEGRATE:
        if (cycle == INTEGRATE_END)
          state_next = RUNDOWN;

      RUNDOWN:
        if (dec)
          state_next = IDLE;
        else begin
          count_next = count + 1'b1;
          if (cycle == DECISION_END)
            state_next = IDLE;
        end

      IDLE: begin
        if (cycle == LOAD_BEFORE)
          load = 1'b1;
        if (cycle == FRAME_END) begin
          state_next = RESET;
          cycle_next = '0;
          count_next = '0;
        end
      end

      default: begin
        state_next = RESET;
        cycle_next = '0;
        count_next = '0;
      end
    endcase
  end

  // STATE AND SWITCH DRIVES
  // Outputs are registered so the switches and the comparator clock gate
  // see no decode glitches, and cmp_en only moves while clk is high.
  always_ff @(posedge clk or posedge sleep)
    if (sleep) begin
      state    <= POWERDOWN;
      cycle    <= '0;
      count    <= '0;
      cf_short <= 1'b1;
      sig_sum  <= 1'b0;
      rd_sum   <= 1'b0;
      cmp_en   <= 1'b0;
      busy     <= 1'b0;
      drdy     <= 1'b0;
    end else begin
      state    <= state_next;
      cycle    <= cycle_next;
      count    <= count_next;
      cf_short <= state_next == WAKE || state_next == RESET;
      sig_sum  <= state_next == INTEGRATE;
      rd_sum   <= state_next == RUNDOWN;
      cmp_en   <= state_next == RUNDOWN;
      busy     <= state_next == RESET || state_next == INTEGRATE || state_next == RUNDOWN;
      drdy     <= load;
    end

  // RESULT
  // pd keeps the last result, only rst_n clears it.
  always_ff @(posedge clk or posedge clear)
    if (clear) begin
      dout <= '0;
      ovr  <= 1'b0;
    end else if (load) begin
      dout <= count[COUNT_WIDTH-1] ? '1 : count[COUNT_WIDTH-2:0];
      ovr  <= count[COUNT_WIDTH-1];
    end

endmodule
