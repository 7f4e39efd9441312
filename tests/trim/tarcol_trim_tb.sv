// ----------------------------------------------------------------------------
// tarcol_trim_tb.sv : self-checking testbench for the trim controller
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tarcol_trim_tb;

  localparam int  SETTLE      = 20;
  localparam real CLK_PERIOD  = 10.0;
  localparam real TIMEOUT     = 20000.0;      // per search

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

  logic       clk;
  logic       rst_n;
  logic       start;
  logic       cmp4;
  logic       conv;
  logic [7:1] host_in;
  logic       host_test;
  logic       host_rep;
  logic [3:0] host_trim;
  logic       host_half;
  logic       load;

  logic [7:1] in;
  logic       test;
  logic       rep;
  logic       half;
  logic [3:0] trim;
  logic       busy;
  logic       ok;

  tarcol_trim #(.SETTLE(SETTLE)) dut (.*);

  // --------------------------------------------------------------------------
  // Column model
  // --------------------------------------------------------------------------

  logic [7:1] column_t;
  logic [7:1] wwl   = '0;
  logic       wd    = 1'b0;
  logic       paden = 1'b0;
  real        pad   = 0.0;
  real        idd;

  tarcol_column_model model (
    .CLK   (conv),
    .PADEN (paden),
    .PAD   (pad),
    .IN    (in),
    .WWL   (wwl),
    .WD    (wd),
    .TEST  (test),
    .REP   (rep),
    .TRIM  (trim),
    .HALF  (half),
    .T     (column_t),
    .IDD   (idd)
  );

  assign cmp4 = column_t[4];

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------

  initial clk = 1'b0;
  always #(CLK_PERIOD / 2) clk = ~clk;

  // The column clock starts unknown and runs once conv_run is set. A new
  // phase or period takes effect through restart_conv.
  real  conv_phase  = 0.37;
  real  conv_period = 50.0;
  logic conv_run    = 1'b0;

  initial conv = 1'bx;

  always begin : conv_generator
    wait (conv_run);
    conv = 1'b0;
    #(conv_phase);
    forever begin
      conv = 1'b1;
      #(conv_period / 2);
      conv = 1'b0;
      #(conv_period / 2);
    end
  end

  task automatic restart_conv(input real phase, input real period = 50.0);
    conv_phase  = phase;
    conv_period = period;
    disable conv_generator;
  endtask

  // --------------------------------------------------------------------------
  // Known answers from the ladder table
  // --------------------------------------------------------------------------

  // Comparator four's readings are worked out here from the parameters
  // file's table and the shifts this testbench has drawn, not from the
  // model's own functions. A target position p places the threshold at code
  // p on the HALF = 0 ladder, interpolated between codes, through comparator
  // four's offset.
  localparam int FOUR_HALVES = 11;

  real offset4_shift;
  real cell_shift  [1:3];
  real entry_shift [0:15][0:1];

  function automatic real ladder(input int code, input int half_on);
    return model.ref_half_ua[code][half_on] + entry_shift[code][half_on];
  endfunction

  function automatic real ladder_step(input int code);
    int low;
    low = (code < 0) ? 0 : (code > 14) ? 14 : code;
    return ladder(low + 1, 0) - ladder(low, 0);
  endfunction

  function automatic real ladder_at(input real position);
    int low;
    low = $floor(position);
    low = (low < 0) ? 0 : (low > 14) ? 14 : low;
    return ladder(low, 0) + (position - low) * ladder_step(low);
  endfunction

  // Cells 1 to 3, the replica and the always-on sink: 5.5 units
  function automatic real search_current();
    real current;
    current = model.aon_ua + model.replica_ua;
    for (int k = 1; k <= 3; k++) current += model.cell_ua[k] + cell_shift[k];
    return current;
  endfunction

  function automatic real comparator4_margin(input int code, input int half_on);
    return model.mirror_gain[4] * search_current()
           - FOUR_HALVES * ladder(code, half_on) - (model.slice_offset_ua[4] + offset4_shift);
  endfunction

  function automatic logic settled_reading(input logic [3:0] code, input logic half_on);
    return comparator4_margin(code, half_on) > 0.0;
  endfunction

  task automatic shift_offset4(input real delta_ua);
    model.draw_offset(4, delta_ua);
    offset4_shift += delta_ua;
  endtask

  task automatic shift_cell(input int k, input real delta_ua);
    model.draw_cell(k, delta_ua);
    cell_shift[k] += delta_ua;
  endtask

  task automatic shift_entry(input int code, input int half_on, input real delta_ua);
    model.draw_reference(code, half_on, delta_ua);
    entry_shift[code][half_on] += delta_ua;
  endtask

  task automatic clear_shifts();
    model.clear_draw();
    offset4_shift = 0.0;
    for (int k = 1; k <= 3; k++) cell_shift[k] = 0.0;
    for (int c = 0; c <= 15; c++)
      for (int h = 0; h <= 1; h++) entry_shift[c][h] = 0.0;
  endtask

  task automatic place_target(input real position);
    shift_offset4(comparator4_margin(0, 0) + FOUR_HALVES * (ladder(0, 0) - ladder_at(position)));
  endtask

  // Comparator four's settled margin at a code, HALF = 0
  task automatic place_margin(input logic [3:0] code, input real margin_ua);
    shift_offset4(comparator4_margin(code, 0) - margin_ua);
  endtask

  // HALF as a share of each code's step
  task automatic set_half_share(input real share);
    for (int c = 0; c <= 15; c++)
      shift_entry(c, 1, ladder(c, 0) + share * ladder_step(c) - ladder(c, 1));
  endtask

  // The ladder's residue is under 1e-8 of its last step after 20 time constants
  task automatic settle_ladder();
    #(20.0 * model.ladder_tau_ns);
  endtask

  // Comparator four's margin that a reference falling from the old code
  // crosses 195 ns after the change
  function automatic real close_above(input logic [3:0] old_code, input logic old_half,
                                      input logic [3:0] new_code);
    real drop;
    drop = FOUR_HALVES * (ladder(old_code, old_half) - ladder(new_code, 0));
    return drop * $exp(-(SETTLE * CLK_PERIOD - 5.0) / model.ladder_tau_ns);
  endfunction

  // --------------------------------------------------------------------------
  // Reporting
  // --------------------------------------------------------------------------

  int checks   = 0;
  int failures = 0;

  task automatic check(input string name, input logic condition, input string detail = "");
    checks++;
    if (condition === 1'b1) begin
      $display("PASS %s", name);
    end else begin
      failures++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // Every controller output and T bit ever unknown once reset has been
  // asserted
  localparam int WATCHED = 23;

  logic [WATCHED-1:0] outputs;
  logic [WATCHED-1:0] unknown_seen = '0;
  logic               watch_unknown = 1'b0;

  assign outputs = {column_t, in, test, rep, half, trim, busy, ok};

  always @(outputs or posedge clk or negedge clk)
    if (watch_unknown)
      for (int i = 0; i < WATCHED; i++)
        if ($isunknown(outputs[i])) unknown_seen[i] = 1'b1;

  function automatic int count_unknown(input logic [WATCHED-1:0] value);
    int n = 0;
    for (int i = 0; i < WATCHED; i++)
      if ($isunknown(value[i])) n++;
    return n;
  endfunction

  // --------------------------------------------------------------------------
  // Search record
  // --------------------------------------------------------------------------

  // Codes {half, trim} driven during one search, the starting code first
  logic [4:0] codes_seen [0:31];
  int         codes_count;
  int         busy_rises;
  int         search_cycles;
  int         longest_search = 0;
  int         shortest_search = 1 << 30;
  logic       lines_wrong;
  logic       ok_while_busy;

  always @(posedge busy) busy_rises++;

  // Sampled on the falling edge, clear of the register updates
  always @(negedge clk)
    if (busy === 1'b1) begin
      if (codes_count < 32 && codes_seen[codes_count - 1] !== {half, trim}) begin
        codes_seen[codes_count] = {half, trim};
        codes_count++;
      end
      if (in !== 7'b0000111 || test !== 1'b1 || rep !== 1'b1) lines_wrong = 1'b1;
      if (ok !== 1'b0) ok_while_busy = 1'b1;
    end

  // Expected codes of a search on the settled model
  logic [4:0] codes_expected [0:31];
  int         expected_count;
  logic [3:0] expected_code;
  logic       expected_ok;

  task automatic add_expected(input logic [4:0] value);
    if (expected_count == 0 || codes_expected[expected_count - 1] != value) begin
      codes_expected[expected_count] = value;
      expected_count++;
    end
  endtask

  task automatic predict(input logic [4:0] initial_code);
    logic [3:0] code;
    logic [3:0] trial;
    expected_count = 0;
    add_expected(initial_code);
    code = 4'd0;
    for (int b = 3; b >= 0; b--) begin
      trial    = code | (4'd1 << b);
      add_expected({1'b0, trial});
      if (settled_reading(trial, 1'b0)) code = trial;
    end
    expected_code = code;
    if (code == 4'd0 || code == 4'd15) begin
      add_expected({1'b1, code});
      expected_ok = 1'b0;
    end else begin
      add_expected({1'b1, code - 4'd1});
      add_expected({1'b1, code + 4'd1});
      add_expected({1'b1, code});
      expected_ok = settled_reading(code - 4'd1, 1'b1) && !settled_reading(code + 4'd1, 1'b1);
    end
  endtask

  function automatic logic sequence_matches();
    if (codes_count != expected_count) return 1'b0;
    for (int i = 0; i < codes_count; i++)
      if (codes_seen[i] !== codes_expected[i]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic string sequence_text();
    string text;
    text = "seen";
    for (int i = 0; i < codes_count; i++) text = {text, $sformatf(" %0d/%0d", codes_seen[i][3:0], codes_seen[i][4])};
    text = {text, " expected"};
    for (int i = 0; i < expected_count; i++) text = {text, $sformatf(" %0d/%0d", codes_expected[i][3:0], codes_expected[i][4])};
    return text;
  endfunction

  // --------------------------------------------------------------------------
  // Host actions
  // --------------------------------------------------------------------------

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_load();
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
  endtask

  task automatic apply_reset();
    @(negedge clk) rst_n = 1'b0;
    #(3 * CLK_PERIOD);
    @(negedge clk) rst_n = 1'b1;
  endtask

  // Clear the record of codes driven: it then holds the present code alone.
  task automatic clear_record();
    predict({half, trim});
    codes_count   = 1;
    codes_seen[0] = {half, trim};
    busy_rises    = 0;
  endtask

  // Start a search and wait for busy to fall. The record is cleared first,
  // so it holds the starting code and every code driven while busy.
  task automatic run_search(output logic finished);
    realtime began;
    clear_record();
    lines_wrong   = 1'b0;
    ok_while_busy = 1'b0;
    @(negedge clk) start = 1'b1;
    began = $realtime;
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
    search_cycles = int'(($realtime - began) / CLK_PERIOD);
    if (search_cycles > longest_search)  longest_search  = search_cycles;
    if (search_cycles < shortest_search) shortest_search = search_cycles;
  endtask

  // Every read costs the settle wait, two conv edges (up to one period
  // and the edge detector to the first, one period to the second) and the
  // synchroniser wait. The final code gets one more settle wait.
  function automatic int reads_expected();
    return (expected_code == 4'd0 || expected_code == 4'd15) ? 4 : 6;
  endfunction

  function automatic int shortest_allowed();
    return reads_expected() * (SETTLE + $floor(conv_period / CLK_PERIOD) + 2) + SETTLE;
  endfunction

  function automatic int longest_allowed();
    return reads_expected() * (SETTLE + 2 * $ceil(conv_period / CLK_PERIOD) + 5) + SETTLE + 3;
  endfunction

  // Comparator four's reading in a conversion sampled a given time after a
  // code change from old to new, made by a load while idle. The column
  // clock is restarted at the change so that CKL falls at that time.
  task automatic reading_after_change(input logic [3:0] old_code, input logic old_half,
                                      input logic [3:0] new_code, input real after_ns,
                                      output logic reading);
    host_trim = old_code;
    host_half = old_half;
    pulse_load();
    settle_ladder();
    host_trim = new_code;
    host_half = 1'b0;
    @(negedge clk) load = 1'b1;
    @(trim or half);
    restart_conv(after_ns);
    @(negedge clk) load = 1'b0;
    @(posedge conv);
    @(negedge conv);
    reading = cmp4;
  endtask

  // The threshold of comparator four at the code lies below 5.5 units, and
  // at the next code above them.
  function automatic logic brackets(input logic [3:0] code);
    return settled_reading(code, 1'b0) && (code == 4'd15 || !settled_reading(code + 4'd1, 1'b0));
  endfunction

  task automatic search_case(input string name, input int code, input logic ok_expected);
    logic finished;
    run_search(finished);
    check({name, " finishes"}, finished);
    check({name, " code"}, trim === 4'(code) && half === 1'b1,
          $sformatf("trim %0d half %b expected %0d half 1", trim, half, code));
    check({name, " ok"}, ok === ok_expected, $sformatf("ok %b expected %b", ok, ok_expected));
    check({name, " steps"}, sequence_matches() && expected_code == 4'(code) && expected_ok == ok_expected,
          sequence_text());
    if (ok_expected)
      check({name, " brackets 5.5 units"}, brackets(4'(code)),
            $sformatf("margins %.4f and %.4f uA", comparator4_margin(code, 0), comparator4_margin(code + 1, 0)));
    check({name, " column lines"}, !lines_wrong);
    check({name, " ok low while busy"}, !ok_while_busy);
    check({name, " length"}, search_cycles >= shortest_allowed() && search_cycles <= longest_allowed(),
          $sformatf("%0d cycles, allowed %0d to %0d", search_cycles, shortest_allowed(), longest_allowed()));
  endtask

  task automatic search_at(input string name, input real position, input int code, input logic ok_expected);
    place_target(position);
    search_case(name, code, ok_expected);
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  logic       finished;
  logic       reading;
  logic [3:0] kept_trim;
  logic       kept_half;
  logic       kept_reading;
  real        kept_threshold;
  int         phase_index;
  real        phase;
  real        period;
  real        step;

  initial begin
    rst_n     = 1'b1;
    start     = 1'b0;
    load      = 1'b0;
    host_in   = 7'b1010101;
    host_test = 1'b0;
    host_rep  = 1'b1;
    host_trim = 4'd3;
    host_half = 1'b1;

    wait (model.loaded);
    clear_shifts();

    // reset, with conv still unknown
    #1 rst_n = 1'b0;
    #1 watch_unknown = 1'b1;
    #(3 * CLK_PERIOD);
    check("reset outputs known", count_unknown(outputs) == 0, $sformatf("%b", outputs));
    check("reset values", trim === 4'd8 && half === 1'b0 && ok === 1'b0 && busy === 1'b0,
          $sformatf("trim %0d half %b ok %b busy %b", trim, half, ok, busy));
    @(negedge clk) rst_n = 1'b1;
    #(10 * CLK_PERIOD);
    check("idle outputs known with conv unknown", count_unknown(outputs) == 0,
          $sformatf("%b", outputs));
    check("idle after reset", busy === 1'b0 && trim === 4'd8 && half === 1'b0);

    // weights 1, 2, 5 and 6 written before the column clock runs
    for (int k = 1; k <= 7; k++) begin
      wd = (k == 1 || k == 2 || k == 5 || k == 6);
      #1 wwl[k] = 1'b1;
      #3 wwl[k] = 1'b0;
    end
    wd = 1'b0;

    // host lines pass through while idle; trim and half hold
    for (int i = 0; i < 9; i++) begin
      host_in   = (i < 7) ? 7'(1 << i) : (i == 7 ? 7'b1111111 : 7'b0000000);
      host_test = i[0];
      host_rep  = i[1];
      host_trim = 4'(i);
      host_half = i[2];
      #1;
      check($sformatf("pass-through %0d", i),
            in === host_in && test === host_test && rep === host_rep && trim === 4'd8 && half === 1'b0,
            $sformatf("in %b test %b rep %b trim %0d half %b", in, test, rep, trim, half));
    end

    // load while idle
    host_trim = 4'd5;
    host_half = 1'b1;
    pulse_load();
    #1;
    check("load copies host trim and half", trim === 4'd5 && half === 1'b1 && ok === 1'b0 && busy === 1'b0);

    conv_run = 1'b1;
    host_in   = 7'b1111000;
    host_test = 1'b0;
    host_rep  = 1'b0;

    // targets between codes
    search_at("between 11 and 12", 11.3, 11, 1'b1);
    restart_conv(13.1);
    search_at("between 4 and 5", 4.6, 4, 1'b1);
    restart_conv(27.9);
    search_at("between 7 and 8", 7.5, 7, 1'b1);
    restart_conv(41.3);
    search_at("between 8 and 9", 8.2, 8, 1'b1);
    restart_conv(6.6);
    search_at("between 1 and 2", 1.3, 1, 1'b1);
    restart_conv(33.3);
    search_at("between 14 and 15", 14.7, 14, 1'b1);

    // The cells carry the target too: cells 1 to 3 take the current that
    // moves comparator four's crossing from code 8.2 down to 5.6.
    place_target(8.2);
    for (int k = 1; k <= 3; k++)
      shift_cell(k, -FOUR_HALVES * (ladder_at(8.2) - ladder_at(5.6)) / model.mirror_gain[4] / 3.0);
    search_case("cells move the target", 5, 1'b1);
    clear_shifts();

    // ends of the range
    search_at("between 0 and 1", 0.4, 0, 1'b0);
    search_at("below code 0", -2.0, 0, 1'b0);
    search_at("between 15 and 16", 15.6, 15, 1'b0);
    search_at("above code 15", 18.0, 15, 1'b0);

    // failing final checks, with the ladder changed after the target is placed
    place_target(11.3);
    set_half_share(1.5);
    search_case("half too large", 11, 1'b0);
    clear_shifts();
    place_target(11.7);
    set_half_share(-0.5);
    search_case("half reversed", 11, 1'b0);
    clear_shifts();
    place_target(11.4);
    step = ladder_step(11);
    shift_entry(12, 0, -0.8 * step);
    shift_entry(12, 1, -0.8 * step);
    search_case("code 12 below code 11", 12, 1'b0);
    clear_shifts();

    // ok holds, then load clears it
    search_at("before hold", 6.4, 6, 1'b1);
    #(2000.0);
    check("ok and code hold while idle", ok === 1'b1 && trim === 4'd6 && half === 1'b1 && busy === 1'b0);
    host_trim = 4'd6;
    host_half = 1'b1;
    pulse_load();
    #1;
    check("load clears ok", ok === 1'b0 && trim === 4'd6 && half === 1'b1);

    // start and load ignored while busy; start held past the end
    clear_record();
    host_trim     = 4'd3;
    host_half     = 1'b0;
    pulse_start();
    #(700.0);
    check("busy mid-search", busy === 1'b1 && ok === 1'b0);
    pulse_start();
    #(300.0);
    pulse_load();
    #(200.0);
    @(negedge clk) start = 1'b1;
    wait (busy === 1'b0);
    #(600.0);
    check("start and load ignored while busy",
          busy_rises == 1 && busy === 1'b0 && trim === 4'd6 && half === 1'b1 && ok === 1'b1 && sequence_matches(),
          $sformatf("busy rises %0d trim %0d ok %b %s", busy_rises, trim, ok, sequence_text()));
    @(negedge clk) start = 1'b0;
    #(100.0);
    check("held start gives no new search", busy_rises == 1 && busy === 1'b0);

    // start held through reset
    busy_rises = 0;
    @(negedge clk) rst_n = 1'b0;
    @(negedge clk) start = 1'b1;
    #(3 * CLK_PERIOD);
    @(negedge clk) rst_n = 1'b1;
    #(500.0);
    check("start held through reset starts no search", busy_rises == 0 && busy === 1'b0);
    @(negedge clk) start = 1'b0;

    // search, reset, load, same threshold
    host_in   = 7'b0000111;
    host_test = 1'b1;
    host_rep  = 1'b1;
    search_at("before reset", 9.35, 9, 1'b1);
    kept_trim      = trim;
    kept_half      = half;
    kept_threshold = model.threshold_error_lsb(4, trim, half);
    @(posedge conv);
    @(negedge conv);
    kept_reading   = cmp4;
    apply_reset();
    #1;
    check("reset after search", trim === 4'd8 && half === 1'b0 && ok === 1'b0 && busy === 1'b0);
    host_trim = kept_trim;
    host_half = kept_half;
    pulse_load();
    settle_ladder();
    @(posedge conv);
    @(negedge conv);
    check("load restores the threshold",
          trim === kept_trim && half === kept_half && model.TRIM === kept_trim && model.HALF === kept_half &&
          model.threshold_error_lsb(4, model.TRIM, model.HALF) == kept_threshold && cmp4 === kept_reading,
          $sformatf("trim %0d half %b", trim, half));

    // reset during a search
    host_in   = 7'b1111000;
    host_test = 1'b0;
    host_rep  = 1'b0;
    place_target(3.3);
    pulse_start();
    #(900.0);
    @(negedge clk) rst_n = 1'b0;
    #1;
    check("reset during search", busy === 1'b0 && trim === 4'd8 && half === 1'b0 && ok === 1'b0 && in === host_in);
    #(2 * CLK_PERIOD);
    @(negedge clk) rst_n = 1'b1;
    #(5 * CLK_PERIOD);
    search_case("after reset during search", 3, 1'b1);

    // Synchroniser and two-edge wait. Comparator four's margin sits just
    // above a trial code that the reference reaches from above, so a
    // conversion sampled less than 195 ns after the change reads 0. Only the
    // second conv edge counted after the settle wait is safe, for any phase
    // and period. After a read the next code change follows a conv edge by a
    // fixed latency, so the first trial (from code 15 with half) and unusual
    // periods are where an early conversion can be met.
    host_in   = 7'b0000111;
    host_test = 1'b1;
    host_rep  = 1'b1;
    place_margin(4'd4, close_above(4'd8, 1'b0, 4'd4));
    reading_after_change(4'd8, 1'b0, 4'd4, 180.0, reading);
    check("ladder reads 0 180 ns after 8 to 4", reading === 1'b0);
    reading_after_change(4'd8, 1'b0, 4'd4, 200.0, reading);
    check("ladder reads 1 200 ns after 8 to 4", reading === 1'b1);
    clear_shifts();
    place_margin(4'd8, close_above(4'd15, 1'b1, 4'd8));
    reading_after_change(4'd15, 1'b1, 4'd8, 180.0, reading);
    check("ladder reads 0 180 ns after 15.5 to 8", reading === 1'b0);
    reading_after_change(4'd15, 1'b1, 4'd8, 200.0, reading);
    check("ladder reads 1 200 ns after 15.5 to 8", reading === 1'b1);
    clear_shifts();
    host_in   = 7'b1111000;
    host_test = 1'b0;
    host_rep  = 1'b0;

    for (int p = 0; p < 5; p++) begin
      for (phase_index = 0; phase_index < 10; phase_index++) begin
        period = (p == 0) ? 25.0 : (p == 1) ? 37.0 : (p == 2) ? 43.3 : (p == 3) ? 50.0 : 61.7;
        phase  = 0.37 + period * phase_index / 10.0;
        host_trim = 4'd8;
        host_half = 1'b0;
        pulse_load();
        settle_ladder();
        clear_shifts();
        place_margin(4'd4, close_above(4'd8, 1'b0, 4'd4));
        restart_conv(phase, period);
        search_case($sformatf("sync at 4, period %0.1f phase %0.2f", period, phase), 4, 1'b1);
      end
    end

    for (phase_index = 0; phase_index < 25; phase_index++) begin
      phase = 0.37 + 2.0 * phase_index;
      host_trim = 4'd15;
      host_half = 1'b1;
      pulse_load();
      settle_ladder();
      clear_shifts();
      place_margin(4'd8, close_above(4'd15, 1'b1, 4'd8));
      restart_conv(phase);
      search_case($sformatf("sync at 8 from 15, phase %0.2f", phase), 8, 1'b1);
    end

    #(100.0);
    check("outputs never unknown after reset", unknown_seen == '0, $sformatf("%b", unknown_seen));

    $display("search_cycles_min = %0d", shortest_search);
    $display("search_cycles_max = %0d", longest_search);
    $display("unknown_outputs = %0d", $countones(unknown_seen));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("bench complete");
    $finish;
  end

endmodule
