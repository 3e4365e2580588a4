// Behavioural integrator and latched comparator for the logic bench.
module analog_model #(
  parameter real CF              = 40e-12,
  parameter real RUNDOWN_CURRENT = 1.25e-6
) (
  input  logic clk,
  input  logic cf_short,
  input  logic sig_sum,
  input  logic rd_sum,
  input  logic cmp_en,
  input  real  iin,       // A into IIN
  output logic dec
);

  // INTEGRATOR
  // The output above VCM is kept as a level and a slope from the last
  // switch change, so it is exact at any decision time.
  real     level = 0.0;   // V
  real     slope = 0.0;   // V/s
  realtime updated = 0;   // ns

  function automatic real out_now();
    if (cf_short)
      return 0.0;
    return level + slope * ($realtime - updated) * 1e-9;
  endfunction

  always @(cf_short or sig_sum or rd_sum or iin) begin
    level   = out_now();
    updated = $realtime;
    if (cf_short)
      slope = 0.0;
    else
      slope = ((rd_sum ? RUNDOWN_CURRENT : 0.0) - (sig_sum ? iin / 4.0 : 0.0)) / CF;
  end

  // COMPARATOR
  // Clocked by the same gate as the chip, so a cmp_en edge while clk is low
  // gives an extra decision here too.
  logic clkc;

  assign clkc = ~clk & cmp_en;

  initial dec = 1'b0;

  always @(posedge clkc)
    dec <= out_now() > 0.0;

endmodule
