// ----------------------------------------------------------------------------
// tarcol_model_sweep_tb.sv : pad sweep of the model's thresholds
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tarcol_model_sweep_tb;

  // The thresholds bench's sweep: CLK at 10 MS/s, the pad set after each
  // decision, every threshold bisected over +/-0.75 LSB of nominal.
  localparam real PERIOD_NS  = 100.0;
  localparam real WINDOW_LSB = 0.75;

  logic       clk   = 1'b0;
  logic       paden = 1'b1;
  real        pad   = 0.0;
  logic [3:0] trim;
  logic       half;
  logic [7:1] t;
  real        idd;

  tarcol_column_model model (
    .CLK   (clk),
    .PADEN (paden),
    .PAD   (pad),
    .IN    (7'b0),
    .WWL   (7'b0),
    .WD    (1'b0),
    .TEST  (1'b0),
    .REP   (1'b0),
    .TRIM  (trim),
    .HALF  (half),
    .T     (t),
    .IDD   (idd)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // --------------------------------------------------------------------------
  // Sweep
  // --------------------------------------------------------------------------

  int  code_arg;
  int  half_arg;
  int  steps;
  real lsb;
  real low;
  real high;

  // T is read and the pad set 15 ns after the rising edge, once T has
  // settled, as in the transistor sweep
  task automatic probe(input int j, input real pad_lsb, output bit above);
    pad = pad_lsb * lsb;
    @(posedge clk);
    #15.0;
    if ($isunknown(t[j])) $fatal(1, "tarcol_model_sweep_tb: T%0d unknown", j);
    above = t[j];
  endtask

  initial begin
    bit above;
    if (!$value$plusargs("code=%d", code_arg) || !$value$plusargs("half=%d", half_arg)
        || !$value$plusargs("steps=%d", steps))
      $fatal(1, "tarcol_model_sweep_tb: +code, +half and +steps are needed");
    if (code_arg < 0 || code_arg > 15 || half_arg < 0 || half_arg > 1 || steps < 1)
      $fatal(1, "tarcol_model_sweep_tb: code, half or steps out of range");
    trim = code_arg[3:0];
    half = half_arg[0];

    wait (model.loaded);
    lsb = model.lsb_current();
    @(posedge clk);
    #15.0;

    for (int j = 1; j <= 7; j++) begin
      low  = j - 0.5 - WINDOW_LSB;
      high = j - 0.5 + WINDOW_LSB;
      for (int step = 0; step < steps; step++) begin
        probe(j, (low + high) / 2.0, above);
        if (above) high = (low + high) / 2.0;
        else       low  = (low + high) / 2.0;
      end
      $display("model_error%0d = %.6f", j, (low + high) / 2.0 - (j - 0.5));
    end
    $display("sweep complete");
    $finish;
  end

endmodule
