// ----------------------------------------------------------------------------
// tarcol_yield_tb.sv : trim yield over mismatch draws of the column model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tarcol_yield_tb;

  localparam int  SETTLE      = 20;
  localparam real CLK_PERIOD  = 10.0;         // controller, 100 MHz
  localparam real CONV_PERIOD = 50.0;         // column, 20 MHz
  localparam real TIMEOUT     = 20000.0;      // per search
  localparam int  SEED        = 1;
  localparam real WINDOW_LSB  = 1.28;         // sweep about each nominal threshold
  localparam int  HALVINGS    = 8;            // 2.56 LSB in 0.01 LSB bins
  localparam real LIMIT_LSB   = 0.5;
  localparam real STRETCH_LSB = 0.35;

  // --------------------------------------------------------------------------
  // Controller and column model
  // --------------------------------------------------------------------------

  logic       clk  = 1'b0;
  logic       conv = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       load  = 1'b0;
  logic [7:1] host_in   = '0;
  logic       host_test = 1'b0;
  logic       host_rep  = 1'b0;
  logic [3:0] host_trim = 4'd8;
  logic       host_half = 1'b0;
  logic       cmp4;

  logic [7:1] in;
  logic       test;
  logic       rep;
  logic       half;
  logic [3:0] trim;
  logic       busy;
  logic       ok;

  logic [7:1] column_t;
  logic       paden = 1'b0;
  real        pad   = 0.0;
  real        idd;

  tarcol_trim #(.SETTLE(SETTLE)) controller (.*);

  tarcol_column_model model (
    .CLK   (conv),
    .PADEN (paden),
    .PAD   (pad),
    .IN    (in),
    .WWL   (7'b0),
    .WD    (1'b0),
    .TEST  (test),
    .REP   (rep),
    .TRIM  (trim),
    .HALF  (half),
    .T     (column_t),
    .IDD   (idd)
  );

  assign cmp4 = column_t[4];

  always #(CLK_PERIOD / 2) clk = ~clk;

  // The column clock is offset from the controller's edges
  initial begin
    #(3.7);
    forever begin
      conv = 1'b1;
      #(CONV_PERIOD / 2);
      conv = 1'b0;
      #(CONV_PERIOD / 2);
    end
  end

  // --------------------------------------------------------------------------
  // Spreads file
  // --------------------------------------------------------------------------

  localparam int SPREADS = 6;

  string spread_name  [0:SPREADS-1];
  real   spread_value [0:SPREADS-1];
  bit    spread_seen  [0:SPREADS-1];

  real sigma_cell_rel;
  real sigma_replica_rel;
  real sigma_aon_rel;
  real sigma_gain_rel;
  real sigma_offset_ua;
  real sigma_half_rel;

  function automatic int spread_slot(input string name);
    for (int i = 0; i < SPREADS; i++)
      if (spread_name[i] == name) return i;
    return -1;
  endfunction

  task automatic read_spreads(input string path);
    int    file;
    int    number = 0;
    int    slot;
    int    kind;
    string line;
    string name;
    string missing = "";
    real   value;

    spread_name = '{"sigma_cell_rel", "sigma_replica_rel", "sigma_aon_rel", "sigma_gain_rel",
                    "sigma_offset_ua", "sigma_half_rel"};
    for (int i = 0; i < SPREADS; i++) spread_seen[i] = 1'b0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tarcol_yield_tb: cannot open spreads file %s", path);
    while ($fgets(line, file) > 0) begin
      number++;
      model.split_setting(line, name, value, kind);
      if (kind == 0) continue;
      if (kind < 0)
        $fatal(1, "tarcol_yield_tb: %s line %0d not read: '%s'", path, number, model.without_newline(line));
      slot = spread_slot(name);
      if (slot < 0)
        $fatal(1, "tarcol_yield_tb: %s line %0d: unknown name %s", path, number, name);
      if (spread_seen[slot])
        $fatal(1, "tarcol_yield_tb: %s line %0d: %s repeated", path, number, name);
      if (value < 0.0)
        $fatal(1, "tarcol_yield_tb: %s line %0d: %s is negative", path, number, name);
      spread_value[slot] = value;
      spread_seen[slot]  = 1'b1;
    end
    $fclose(file);

    for (int i = 0; i < SPREADS; i++)
      if (!spread_seen[i]) missing = {missing, " ", spread_name[i]};
    if (missing != "") $fatal(1, "tarcol_yield_tb: %s lacks%s", path, missing);

    sigma_cell_rel    = spread_value[spread_slot("sigma_cell_rel")];
    sigma_replica_rel = spread_value[spread_slot("sigma_replica_rel")];
    sigma_aon_rel     = spread_value[spread_slot("sigma_aon_rel")];
    sigma_gain_rel    = spread_value[spread_slot("sigma_gain_rel")];
    sigma_offset_ua   = spread_value[spread_slot("sigma_offset_ua")];
    sigma_half_rel    = spread_value[spread_slot("sigma_half_rel")];
  endtask

  // --------------------------------------------------------------------------
  // Mismatch draws
  // --------------------------------------------------------------------------

  // Every draw takes the same count of normal numbers from one seeded
  // stream, so a draw is found again by skipping the draws before it.
  localparam int NORMALS_PER_DRAW = 24;

  int seed = SEED;

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic skip_draws(input int count);
    real unused;
    repeat (count * NORMALS_PER_DRAW) unused = normal();
  endtask

  task automatic apply_draw();
    model.clear_draw();
    for (int k = 1; k <= 7; k++) model.draw_cell(k, model.cell_ua[k] * sigma_cell_rel * normal());
    model.draw_replica(model.replica_ua * sigma_replica_rel * normal());
    model.draw_aon(model.aon_ua * sigma_aon_rel * normal());
    for (int j = 1; j <= 7; j++) model.draw_gain(j, model.mirror_gain[j] * sigma_gain_rel * normal());
    for (int j = 1; j <= 7; j++) model.draw_offset(j, sigma_offset_ua * normal());
    model.draw_half(sigma_half_rel * normal());
  endtask

  // --------------------------------------------------------------------------
  // Pad sweep
  // --------------------------------------------------------------------------

  // Errors from j - 0.5 LSB, bisected through conversions with the pad set
  // in the low phase and T read at the next falling edge of CLK
  real  swept        [1:7];
  bit   swept_inside [1:7];
  bit   swept_known;
  real  sweep_lsb;
  real  sweep_gap = 0.0;

  task automatic read_pad(input int j, input real error_lsb, output bit high);
    pad = (j - 0.5 + error_lsb) * sweep_lsb;
    @(negedge conv);
    if ($isunknown(column_t[j])) swept_known = 1'b0;
    high = (column_t[j] === 1'b1);
  endtask

  task automatic sweep_thresholds();
    real low;
    real high;
    real middle;
    bit  reading;
    bit  below;
    bit  above;

    sweep_lsb   = model.lsb_current();
    swept_known = 1'b1;
    paden       = 1'b1;
    @(negedge conv);
    for (int j = 1; j <= 7; j++) begin
      low  = -WINDOW_LSB;
      high =  WINDOW_LSB;
      read_pad(j, low, below);
      read_pad(j, high, above);
      swept_inside[j] = !below && above;
      for (int step = 0; step < HALVINGS; step++) begin
        middle = (low + high) / 2.0;
        read_pad(j, middle, reading);
        if (reading) high = middle;
        else         low  = middle;
      end
      swept[j] = (low + high) / 2.0;
    end
    paden = 1'b0;
    pad   = 0.0;
  endtask

  // The sweep's own check: a bisection that ends in the right bin lies
  // within half a bin of the model's closed form.
  task automatic compare_closed_form(input logic [3:0] code, input logic half_on);
    real gap;
    for (int j = 1; j <= 7; j++)
      if (swept_inside[j]) begin
        gap = swept[j] - model.threshold_error_lsb(j, code, half_on);
        if (gap < 0.0) gap = -gap;
        if (gap > sweep_gap) sweep_gap = gap;
      end
  endtask

  // --------------------------------------------------------------------------
  // Trim search
  // --------------------------------------------------------------------------

  task automatic reset_controller();
    @(negedge clk) rst_n = 1'b0;
    #(3 * CLK_PERIOD);
    @(negedge clk) rst_n = 1'b1;
    #(2 * CLK_PERIOD);
  endtask

  task automatic run_search(output bit finished);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    fork : search_wait
      begin
        wait (busy === 1'b1);
        wait (busy === 1'b0);
        finished = 1'b1;
        disable search_wait;
      end
      begin
        #(TIMEOUT);
        finished = 1'b0;
        disable search_wait;
      end
    join
  endtask

  // --------------------------------------------------------------------------
  // Figures
  // --------------------------------------------------------------------------

  int  draws = 1000;
  int  first = 0;
  int  searches_ok   = 0;
  int  passed        = 0;
  int  passed_stretch = 0;
  int  outside_window = 0;
  int  code_count [0:15][0:1];

  // Sums over draws: pre-trim over every draw, post-trim over ok searches
  int  pre_count  [1:7];
  real pre_sum    [1:7];
  real pre_square [1:7];
  real pre_low    [1:7];
  real pre_high   [1:7];
  int  post_count  [1:7];
  real post_sum    [1:7];
  real post_square [1:7];
  real post_low    [1:7];
  real post_high   [1:7];

  string failing   [$];
  string stretched [$];

  int report_file;
  int table_file;

  function automatic real sigma_of(input int count, input real sum, input real square);
    real mean;
    real variance;
    if (count < 2) return 0.0;
    mean     = sum / count;
    variance = (square - count * mean * mean) / (count - 1);
    return (variance > 0.0) ? $sqrt(variance) : 0.0;
  endfunction

  task automatic add_pre(input int j, input real error);
    if (pre_count[j] == 0 || error < pre_low[j])  pre_low[j]  = error;
    if (pre_count[j] == 0 || error > pre_high[j]) pre_high[j] = error;
    pre_count[j]++;
    pre_sum[j]    += error;
    pre_square[j] += error * error;
  endtask

  task automatic add_post(input int j, input real error);
    if (post_count[j] == 0 || error < post_low[j])  post_low[j]  = error;
    if (post_count[j] == 0 || error > post_high[j]) post_high[j] = error;
    post_count[j]++;
    post_sum[j]    += error;
    post_square[j] += error * error;
  endtask

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // --------------------------------------------------------------------------
  // One draw
  // --------------------------------------------------------------------------

  real pre  [1:7];
  bit  pre_inside [1:7];
  bit  pre_known;

  task automatic run_draw(input int index);
    bit    finished;
    bit    inside_limit;
    bit    inside_stretch;
    string reason;
    string row;

    reset_controller();
    apply_draw();

    // code 8 from reset
    sweep_thresholds();
    compare_closed_form(trim, half);
    for (int j = 1; j <= 7; j++) begin
      pre[j]        = swept[j];
      pre_inside[j] = swept_inside[j];
      if (pre_inside[j]) add_pre(j, pre[j]);
      else               outside_window++;
    end
    pre_known = swept_known;

    run_search(finished);

    sweep_thresholds();
    compare_closed_form(trim, half);

    reason         = "";
    inside_limit   = finished && ok === 1'b1;
    inside_stretch = inside_limit;
    if (!finished)
      reason = "search did not finish";
    else if (ok !== 1'b1)
      reason = $sformatf("search not ok (code %0d HALF %b)", trim, half);
    if (!pre_known || !swept_known) begin
      reason = {reason, (reason == "") ? "" : ", ", "T unknown in a sweep"};
      inside_limit = 1'b0;
      inside_stretch = 1'b0;
    end
    for (int j = 1; j <= 7; j++) begin
      if (!pre_inside[j]) reason = {reason, (reason == "") ? "" : ", ",
                                    $sformatf("threshold %0d outside the sweep before trim", j)};
      if (!swept_inside[j]) begin
        inside_limit = 1'b0;
        inside_stretch = 1'b0;
        outside_window++;
        reason = {reason, (reason == "") ? "" : ", ", $sformatf("threshold %0d outside the sweep", j)};
      end else begin
        if (finished && ok === 1'b1) add_post(j, swept[j]);
        if (magnitude(swept[j]) > LIMIT_LSB) begin
          inside_limit = 1'b0;
          reason = {reason, (reason == "") ? "" : ", ", $sformatf("threshold %0d error %+.3f LSB", j, swept[j])};
        end
        if (magnitude(swept[j]) > STRETCH_LSB) inside_stretch = 1'b0;
      end
    end

    if (finished && ok === 1'b1) searches_ok++;
    if (finished && model.all_known({half, trim})) code_count[trim][half]++;
    if (inside_limit) passed++;
    else failing.push_back($sformatf("%6d  %s", index, reason));
    if (inside_stretch) passed_stretch++;
    else if (inside_limit) stretched.push_back($sformatf("%6d  %s", index, stretch_text()));

    row = $sformatf("%0d,%0d,%0d,%0d,%0d", index, finished, ok === 1'b1, trim, half);
    for (int j = 1; j <= 7; j++) row = {row, $sformatf(",%.4f", pre[j])};
    for (int j = 1; j <= 7; j++) row = {row, $sformatf(",%.4f", swept[j])};
    row = {row, $sformatf(",%0d,%0d", inside_limit, inside_stretch)};
    $fdisplay(table_file, "%s", row);
  endtask

  function automatic string stretch_text();
    string text = "";
    for (int j = 1; j <= 7; j++)
      if (magnitude(swept[j]) > STRETCH_LSB)
        text = {text, (text == "") ? "" : ", ", $sformatf("threshold %0d error %+.3f LSB", j, swept[j])};
    return text;
  endfunction

  // --------------------------------------------------------------------------
  // Report
  // --------------------------------------------------------------------------

  string params_path;
  string spreads_path;
  string report_path;
  string table_path;

  task automatic write_report();
    int f;
    f = report_file;
    $fdisplay(f, "TARCOL trim yield over mismatch draws of the column model");
    $fdisplay(f, "");
    $fdisplay(f, "parameters        %s", params_path);
    $fdisplay(f, "spreads           %s", spreads_path);
    $fdisplay(f, "draws             %0d, from draw %0d of the stream with seed %0d", draws, first, SEED);
    $fdisplay(f, "search            tarcol_trim RTL, SETTLE = %0d at 100 MHz, column CLK at 20 MHz", SETTLE);
    $fdisplay(f, "sweep             pad bisection through conversions, +/-%.2f LSB in %.4f LSB bins",
              WINDOW_LSB, 2.0 * WINDOW_LSB / (1 << HALVINGS));
    $fdisplay(f, "");
    $fdisplay(f, "Summary");
    $fdisplay(f, "  searches ended ok                        %5d of %0d", searches_ok, draws);
    $fdisplay(f, "  trim yield, ok and within +/-%.2f LSB    %5d of %0d (%.1f %%)",
              LIMIT_LSB, passed, draws, 100.0 * passed / draws);
    $fdisplay(f, "  ok and within +/-%.2f LSB                %5d of %0d (%.1f %%)",
              STRETCH_LSB, passed_stretch, draws, 100.0 * passed_stretch / draws);
    $fdisplay(f, "  thresholds outside the sweep window      %5d", outside_window);
    $fdisplay(f, "  largest gap, sweep to closed form        %.4f LSB", sweep_gap);
    $fdisplay(f, "");
    $fdisplay(f, "Codes after the search");
    $fdisplay(f, "  code  HALF  draws");
    for (int c = 0; c <= 15; c++)
      for (int h = 0; h <= 1; h++)
        if (code_count[c][h] > 0) $fdisplay(f, "  %4d  %4d  %5d", c, h, code_count[c][h]);
    $fdisplay(f, "");
    $fdisplay(f, "Threshold errors before trim (code 8, HALF 0), every draw, LSB");
    $fdisplay(f, "  threshold  draws     mean    sigma      min      max");
    for (int j = 1; j <= 7; j++)
      $fdisplay(f, "  %9d  %5d  %+.4f  %.4f  %+.4f  %+.4f", j, pre_count[j],
                (pre_count[j] > 0) ? pre_sum[j] / pre_count[j] : 0.0,
                sigma_of(pre_count[j], pre_sum[j], pre_square[j]), pre_low[j], pre_high[j]);
    $fdisplay(f, "");
    $fdisplay(f, "Threshold errors after trim, draws whose search ended ok, LSB");
    $fdisplay(f, "  threshold  draws     mean    sigma      min      max");
    for (int j = 1; j <= 7; j++)
      $fdisplay(f, "  %9d  %5d  %+.4f  %.4f  %+.4f  %+.4f", j, post_count[j],
                (post_count[j] > 0) ? post_sum[j] / post_count[j] : 0.0,
                sigma_of(post_count[j], post_sum[j], post_square[j]), post_low[j], post_high[j]);
    $fdisplay(f, "");
    $fdisplay(f, "Failing draws (%0d)", failing.size());
    $fdisplay(f, "    draw  reason");
    foreach (failing[i]) $fdisplay(f, "  %s", failing[i]);
    $fdisplay(f, "");
    $fdisplay(f, "Draws in the yield but outside +/-%.2f LSB (%0d)", STRETCH_LSB, stretched.size());
    $fdisplay(f, "    draw  thresholds");
    foreach (stretched[i]) $fdisplay(f, "  %s", stretched[i]);
    $fdisplay(f, "");
    $fdisplay(f, "report complete");
  endtask

  // --------------------------------------------------------------------------
  // Run
  // --------------------------------------------------------------------------

  initial begin
    if (!$value$plusargs("spreads=%s", spreads_path))
      $fatal(1, "tarcol_yield_tb: no spreads file, give +spreads=FILE");
    if (!$value$plusargs("report=%s", report_path))
      $fatal(1, "tarcol_yield_tb: no report file, give +report=FILE");
    if (!$value$plusargs("table=%s", table_path))
      $fatal(1, "tarcol_yield_tb: no table file, give +table=FILE");
    void'($value$plusargs("params=%s", params_path));
    void'($value$plusargs("draws=%d", draws));
    void'($value$plusargs("first=%d", first));
    if (draws < 1 || first < 0) $fatal(1, "tarcol_yield_tb: draws must be 1 or more and first 0 or more");

    rst_n = 1'b1;
    wait (model.loaded);
    read_spreads(spreads_path);
    for (int c = 0; c <= 15; c++)
      for (int h = 0; h <= 1; h++) code_count[c][h] = 0;
    for (int j = 1; j <= 7; j++) begin
      pre_count[j]  = 0; pre_sum[j]  = 0.0; pre_square[j]  = 0.0; pre_low[j]  = 0.0; pre_high[j]  = 0.0;
      post_count[j] = 0; post_sum[j] = 0.0; post_square[j] = 0.0; post_low[j] = 0.0; post_high[j] = 0.0;
    end

    report_file = $fopen(report_path, "w");
    table_file  = $fopen(table_path, "w");
    if (report_file == 0 || table_file == 0)
      $fatal(1, "tarcol_yield_tb: cannot write %s or %s", report_path, table_path);
    $fdisplay(table_file, "draw,finished,ok,code,half,pre1,pre2,pre3,pre4,pre5,pre6,pre7,post1,post2,post3,post4,post5,post6,post7,within_limit,within_stretch");

    skip_draws(first);
    for (int index = first; index < first + draws; index++) run_draw(index);

    // A sweep farther than half a bin from the closed form is a broken
    // measurement, not a figure.
    if (sweep_gap > 0.5 * 2.0 * WINDOW_LSB / (1 << HALVINGS) + 1.0e-6)
      $fatal(1, "tarcol_yield_tb: sweep and closed form differ by %.4f LSB", sweep_gap);

    write_report();
    $fclose(report_file);
    $fclose(table_file);

    $display("trim_yield = %0d of %0d", passed, draws);
    $display("trim_yield_stretch = %0d of %0d", passed_stretch, draws);
    $display("searches_ok = %0d of %0d", searches_ok, draws);
    $display("sweep_gap_lsb = %.4f", sweep_gap);
    $display("bench complete");
    $finish;
  end

endmodule
