// ----------------------------------------------------------------------------
// tarcol_column.sv : real-number model of the TARCOL column
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tarcol_column_model (
  input  logic       CLK,
  input  logic       PADEN,
  input  real        PAD,                    // tester's sink current, uA
  input  logic [7:1] IN,
  input  logic [7:1] WWL,
  input  logic       WD,
  input  logic       TEST,
  input  logic       REP,
  input  logic [3:0] TRIM,
  input  logic       HALF,
  output logic [7:1] T,
  output real        IDD                     // supply current, uA
);

  // --------------------------------------------------------------------------
  // Parameters file
  // --------------------------------------------------------------------------

  real vdd_v;
  real cell_ua         [1:7];
  real replica_ua;
  real aon_ua;
  real mirror_gain     [1:7];
  real ref_half_ua     [0:15][0:1];
  real slice_offset_ua [1:7];
  real clkgen_td_ns;
  real decide_t0_ns;
  real decide_tau_ns;
  real decide_od_ua;
  real outlatch_ns;
  real ladder_tau_ns;
  real idd_static_ua;
  real conv_charge_pc;

  localparam int SETTINGS = 64;

  string setting_name  [0:SETTINGS-1];
  real   setting_value [0:SETTINGS-1];
  bit    setting_seen  [0:SETTINGS-1];
  bit    loaded = 1'b0;
  event  supply_changed;

  task automatic list_settings();
    int n = 0;
    setting_name[n++] = "vdd_v";
    for (int k = 1; k <= 7; k++) setting_name[n++] = $sformatf("cell_ua_%0d", k);
    setting_name[n++] = "replica_ua";
    setting_name[n++] = "aon_ua";
    for (int j = 1; j <= 7; j++) setting_name[n++] = $sformatf("mirror_gain_%0d", j);
    for (int c = 0; c <= 15; c++)
      for (int h = 0; h <= 1; h++) setting_name[n++] = $sformatf("ref_half_ua_%0d_%0d", c, h);
    for (int j = 1; j <= 7; j++) setting_name[n++] = $sformatf("slice_offset_ua_%0d", j);
    setting_name[n++] = "clkgen_td_ns";
    setting_name[n++] = "decide_t0_ns";
    setting_name[n++] = "decide_tau_ns";
    setting_name[n++] = "decide_od_ua";
    setting_name[n++] = "outlatch_ns";
    setting_name[n++] = "ladder_tau_ns";
    setting_name[n++] = "idd_static_ua";
    setting_name[n++] = "conv_charge_pc";
    if (n != SETTINGS) $fatal(1, "tarcol_column_model: %0d names listed, %0d expected", n, SETTINGS);
    for (int i = 0; i < SETTINGS; i++) setting_seen[i] = 1'b0;
  endtask

  function automatic int setting_slot(input string name);
    for (int i = 0; i < SETTINGS; i++)
      if (setting_name[i] == name) return i;
    return -1;
  endfunction

  function automatic real setting(input string name);
    return setting_value[setting_slot(name)];
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Sign, mantissa with at least one digit, optional exponent, nothing else
  function automatic bit is_number(input string text);
    int i      = 0;
    int digits = 0;
    int powers = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin i++; digits++; end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && is_digit(text[i])) begin i++; powers++; end
      if (powers == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  // One line of a "name value" file. kind is 0 for a blank or comment line,
  // 1 for a setting and -1 for a line that can't be read. The trim yield
  // testbench reads its spreads file with this task too.
  task automatic split_setting(input string line, output string name, output real value,
                               output int kind);
    string value_text;
    string extra;
    int    fields;
    name   = "";
    value  = 0.0;
    fields = $sscanf(line, "%s %s %s", name, value_text, extra);
    if (fields <= 0 || name.substr(0, 0) == "#")
      kind = 0;
    else if (fields != 2 || !is_number(value_text))
      kind = -1;
    else begin
      value = value_text.atoreal();
      kind  = 1;
    end
  endtask

  function automatic string without_newline(input string line);
    int last = line.len() - 1;
    while (last >= 0 && (line[last] == 8'h0a || line[last] == 8'h0d)) last--;
    if (last < 0) return "";
    return line.substr(0, last);
  endfunction

  task automatic read_parameters(input string path);
    int    file;
    int    number = 0;
    int    slot;
    int    kind;
    string line;
    string name;
    string missing = "";
    real   value;

    list_settings();
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tarcol_column_model: cannot open parameters file %s", path);

    while ($fgets(line, file) > 0) begin
      number++;
      split_setting(line, name, value, kind);
      if (kind == 0) continue;
      if (kind < 0)
        $fatal(1, "tarcol_column_model: %s line %0d not read: '%s'", path, number, without_newline(line));
      slot = setting_slot(name);
      if (slot < 0)
        $fatal(1, "tarcol_column_model: %s line %0d: unknown name %s", path, number, name);
      if (setting_seen[slot])
        $fatal(1, "tarcol_column_model: %s line %0d: %s repeated", path, number, name);
      setting_value[slot] = value;
      setting_seen[slot]  = 1'b1;
    end
    $fclose(file);

    for (int i = 0; i < SETTINGS; i++)
      if (!setting_seen[i]) missing = {missing, " ", setting_name[i]};
    if (missing != "") $fatal(1, "tarcol_column_model: %s lacks%s", path, missing);

    vdd_v          = setting("vdd_v");
    replica_ua     = setting("replica_ua");
    aon_ua         = setting("aon_ua");
    clkgen_td_ns   = setting("clkgen_td_ns");
    decide_t0_ns   = setting("decide_t0_ns");
    decide_tau_ns  = setting("decide_tau_ns");
    decide_od_ua   = setting("decide_od_ua");
    outlatch_ns    = setting("outlatch_ns");
    ladder_tau_ns  = setting("ladder_tau_ns");
    idd_static_ua  = setting("idd_static_ua");
    conv_charge_pc = setting("conv_charge_pc");
    for (int i = 1; i <= 7; i++) begin
      cell_ua[i]         = setting($sformatf("cell_ua_%0d", i));
      mirror_gain[i]     = setting($sformatf("mirror_gain_%0d", i));
      slice_offset_ua[i] = setting($sformatf("slice_offset_ua_%0d", i));
    end
    for (int c = 0; c <= 15; c++)
      for (int h = 0; h <= 1; h++)
        ref_half_ua[c][h] = setting($sformatf("ref_half_ua_%0d_%0d", c, h));

    check_ranges(path);
  endtask

  // A zero or negative current, gain or time would give a column that
  // cannot exist, so such a file stops the simulation like a garbled one.
  // The conversion charge may be negative, because the evaluation phase
  // draws less than the reset phase.
  task automatic check_ranges(input string path);
    string wrong = "";
    if (!(vdd_v > 0.0))         wrong = {wrong, " vdd_v"};
    if (!(replica_ua > 0.0))    wrong = {wrong, " replica_ua"};
    if (!(aon_ua > 0.0))        wrong = {wrong, " aon_ua"};
    if (!(decide_od_ua > 0.0))  wrong = {wrong, " decide_od_ua"};
    if (clkgen_td_ns < 0.0)     wrong = {wrong, " clkgen_td_ns"};
    if (decide_t0_ns < 0.0)     wrong = {wrong, " decide_t0_ns"};
    if (decide_tau_ns < 0.0)    wrong = {wrong, " decide_tau_ns"};
    if (outlatch_ns < 0.0)      wrong = {wrong, " outlatch_ns"};
    if (ladder_tau_ns < 0.0)    wrong = {wrong, " ladder_tau_ns"};
    if (idd_static_ua < 0.0)    wrong = {wrong, " idd_static_ua"};
    for (int i = 1; i <= 7; i++) begin
      if (!(cell_ua[i] > 0.0))     wrong = {wrong, $sformatf(" cell_ua_%0d", i)};
      if (!(mirror_gain[i] > 0.0)) wrong = {wrong, $sformatf(" mirror_gain_%0d", i)};
    end
    for (int c = 0; c <= 15; c++)
      for (int h = 0; h <= 1; h++)
        if (!(ref_half_ua[c][h] > 0.0)) wrong = {wrong, $sformatf(" ref_half_ua_%0d_%0d", c, h)};
    if (wrong != "") $fatal(1, "tarcol_column_model: %s out of range:%s", path, wrong);
  endtask

  initial begin : load_parameters
    string path;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "tarcol_column_model: no parameters file, give +params=FILE");
    read_parameters(path);
    clear_draw();
    loaded = 1'b1;
    -> supply_changed;
  end

  // --------------------------------------------------------------------------
  // Mismatch draw
  // --------------------------------------------------------------------------

  // Each task adds its delta to the present draw, so a draw is built up from
  // several calls and clear_draw returns to the file's values.
  real cell_delta_ua     [1:7];
  real replica_delta_ua;
  real aon_delta_ua;
  real gain_delta        [1:7];
  real offset_delta_ua   [1:7];
  real half_delta_rel;
  real reference_shift_ua [0:15][0:1];

  task automatic clear_draw();
    for (int i = 1; i <= 7; i++) begin
      cell_delta_ua[i]   = 0.0;
      gain_delta[i]      = 0.0;
      offset_delta_ua[i] = 0.0;
    end
    replica_delta_ua = 0.0;
    aon_delta_ua     = 0.0;
    half_delta_rel   = 0.0;
    for (int c = 0; c <= 15; c++)
      for (int h = 0; h <= 1; h++) reference_shift_ua[c][h] = 0.0;
    -> supply_changed;
  endtask

  task automatic draw_cell(input int k, input real delta_ua);
    cell_delta_ua[k] += delta_ua;
    -> supply_changed;
  endtask

  task automatic draw_replica(input real delta_ua);
    replica_delta_ua += delta_ua;
    -> supply_changed;
  endtask

  task automatic draw_aon(input real delta_ua);
    aon_delta_ua += delta_ua;
    -> supply_changed;
  endtask

  task automatic draw_gain(input int j, input real delta);
    gain_delta[j] += delta;
    -> supply_changed;
  endtask

  task automatic draw_offset(input int j, input real delta_ua);
    offset_delta_ua[j] += delta_ua;
  endtask

  // Relative error of the ladder's half-unit, common to every code
  task automatic draw_half(input real delta_rel);
    half_delta_rel += delta_rel;
  endtask

  // One DAC entry moved on its own, as a code error of the ladder
  task automatic draw_reference(input int code, input int half, input real delta_ua);
    reference_shift_ua[code][half] += delta_ua;
  endtask

  // --------------------------------------------------------------------------
  // Weight cells and column current
  // --------------------------------------------------------------------------

  logic [7:1] weight = 'x;

  always @(WWL or WD)
    for (int k = 1; k <= 7; k++)
      if (WWL[k] === 1'b1)
        weight[k] = WD;
      else if (WWL[k] !== 1'b0 && weight[k] !== WD)
        weight[k] = 1'bx;

  function automatic real cell_current(input int k);
    return cell_ua[k] + cell_delta_ua[k];
  endfunction

  function automatic real replica_current();
    return replica_ua + replica_delta_ua;
  endfunction

  function automatic real aon_current();
    return aon_ua + aon_delta_ua;
  endfunction

  function automatic real lsb_current();
    real sum = 0.0;
    for (int k = 1; k <= 7; k++) sum += cell_current(k);
    return sum / 7.0;
  endfunction

  function automatic logic [7:1] cells_on();
    return IN & (weight | {7{TEST}});
  endfunction

  // Icarus 13 can find a known concatenation unknown in $isunknown, so lines
  // are checked through one vector argument.
  function automatic bit all_known(input logic [15:0] lines);
    return !$isunknown(lines);
  endfunction

  function automatic bit column_known();
    return all_known({cells_on(), REP, PADEN});
  endfunction

  function automatic real column_current();
    logic [7:1] on;
    real        current;
    on      = cells_on();
    current = aon_current();
    for (int k = 1; k <= 7; k++)
      if (on[k] === 1'b1) current += cell_current(k);
    if (REP === 1'b1)   current += replica_current();
    if (PADEN === 1'b1) current += PAD;
    return current;
  endfunction

  // --------------------------------------------------------------------------
  // Reference ladder
  // --------------------------------------------------------------------------

  function automatic real half_unit(input logic [3:0] code, input logic half);
    return ref_half_ua[code][half] * (1.0 + half_delta_rel) + reference_shift_ua[code][half];
  endfunction

  // VBR settles to a new code with ladder_tau_ns; the step still to settle
  // decays from each change.
  real        ladder_step_ua = 0.0;
  realtime    ladder_time    = 0.0;
  logic [4:0] ladder_code    = 'x;

  function automatic real ladder_residue();
    if (ladder_tau_ns <= 0.0) return 0.0;
    return ladder_step_ua * $exp(-($realtime - ladder_time) / ladder_tau_ns);
  endfunction

  always @(TRIM or HALF)
    if (loaded && all_known({HALF, TRIM})) begin
      if (!$isunknown(ladder_code))
        ladder_step_ua = ladder_residue() + half_unit(ladder_code[3:0], ladder_code[4]) - half_unit(TRIM, HALF);
      ladder_time = $realtime;
      ladder_code = {HALF, TRIM};
    end

  function automatic real ladder_half_unit();
    return half_unit(TRIM, HALF) + ladder_residue();
  endfunction

  // --------------------------------------------------------------------------
  // Comparator slices
  // --------------------------------------------------------------------------

  localparam real OVERDRIVE_FLOOR_UA = 1.0e-9;

  function automatic int half_units(input int j);
    return 2 * j + 3;
  endfunction

  function automatic real gain(input int j);
    return mirror_gain[j] + gain_delta[j];
  endfunction

  function automatic real offset(input int j);
    return slice_offset_ua[j] + offset_delta_ua[j];
  endfunction

  function automatic real reference_current(input int j, input real half_ua);
    return half_units(j) * half_ua + offset(j);
  endfunction

  function automatic real overdrive(input int j, input real column_ua, input real half_ua);
    return gain(j) * column_ua - reference_current(j, half_ua);
  endfunction

  function automatic real trip_current(input int j, input logic [3:0] code, input logic half);
    return reference_current(j, half_unit(code, half)) / gain(j);
  endfunction

  function automatic real decision_time(input real overdrive_ua);
    real magnitude;
    real time_ns;
    magnitude = (overdrive_ua < 0.0) ? -overdrive_ua : overdrive_ua;
    if (magnitude < OVERDRIVE_FLOOR_UA) magnitude = OVERDRIVE_FLOOR_UA;
    time_ns = decide_t0_ns + decide_tau_ns * $ln(decide_od_ua / magnitude);
    return (time_ns < 0.0) ? 0.0 : time_ns;
  endfunction

  // --------------------------------------------------------------------------
  // Conversions
  // --------------------------------------------------------------------------

  int      rises = 0;
  int      falls = 0;
  logic    clock_last;
  realtime last_rise;
  real     clock_period_ns;
  real     clock_mhz = 0.0;

  initial T = '0;
  initial clock_last = CLK;

  // A forked task reads its arguments only when it starts, after this block
  // has moved on, so it is given values that hold until the next edge.
  // A clock going unknown from low may have risen, so T is no longer known.
  always @(CLK) begin
    if (CLK === 1'b1 && clock_last === 1'b0) begin
      rises++;
      if (rises > 1) begin
        clock_period_ns = $realtime - last_rise;
        clock_mhz       = 1.0e3 / clock_period_ns;
        fork
          watch_clock(rises, clock_period_ns);
        join_none
        -> supply_changed;
      end
      last_rise = $realtime;
      fork
        convert(falls);
      join_none
    end else if (CLK === 1'b0 && clock_last === 1'b1) begin
      falls++;
    end else if ($isunknown(CLK) && clock_last === 1'b0) begin
      T <= 'x;
    end
    clock_last = CLK;
  end

  // A clock with no rise for two periods counts as stopped
  task automatic watch_clock(input int rise, input real period_ns);
    #(2.0 * period_ns);
    if (rises == rise) begin
      clock_mhz = 0.0;
      -> supply_changed;
    end
  endtask

  // The column current is taken as CLK rises and each comparator resolves in
  // its own time. While CKL is high the SR latch passes a decision on at
  // once; a comparator still undecided when CKL falls leaves the SR latch to
  // resolve from its unstable state, which follows the overdrive's sign.
  // Slices are taken in order of their decisions.
  task automatic convert(input int falls_at_rise);
    real        column_ua;
    real        half_ua;
    real        drive     [1:7];
    realtime    decide_at [1:7];
    logic [7:1] decision;
    logic [7:1] waiting;
    bit         known;
    int         next;

    known     = column_known() && all_known({HALF, TRIM});
    column_ua = column_current();
    half_ua   = ladder_half_unit();
    for (int j = 1; j <= 7; j++) begin
      drive[j]     = overdrive(j, column_ua, half_ua);
      decision[j]  = known ? (drive[j] > 0.0) : 1'bx;
      decide_at[j] = $realtime + ((decision_time(drive[j]) < clkgen_td_ns) ?
                                  decision_time(drive[j]) : clkgen_td_ns);
    end

    waiting = '1;
    while (waiting != '0) begin
      next = 0;
      for (int j = 1; j <= 7; j++)
        if (waiting[j] && (next == 0 || decide_at[j] < decide_at[next])) next = j;
      #(decide_at[next] - $realtime);
      if (falls != falls_at_rise) return;
      waiting[next] = 1'b0;
      T[next] <= #(outlatch_ns) decision[next];
    end
  endtask

  // --------------------------------------------------------------------------
  // Supply current
  // --------------------------------------------------------------------------

  real not_a_number;

  initial not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);

  // The conversion charge is in pC and the clock in MHz, so their product
  // is in uA.
  function automatic real supply_current();
    real legs = 1.0;
    for (int j = 1; j <= 7; j++) legs += gain(j);
    return idd_static_ua + legs * column_current() + conv_charge_pc * clock_mhz;
  endfunction

  // An unknown column current gives NaN, which every comparison fails.
  always @(IN or weight or TEST or REP or PADEN or PAD or supply_changed)
    if (loaded)
      IDD = column_known() ? supply_current() : not_a_number;
    else
      IDD = not_a_number;

  // --------------------------------------------------------------------------
  // Pad thresholds
  // --------------------------------------------------------------------------

  // Threshold j as the pad current at which T[j] toggles with no cell and no
  // replica on, in LSB, and its error from j - 0.5 LSB
  function automatic real pad_threshold_lsb(input int j, input logic [3:0] code, input logic half);
    return (trip_current(j, code, half) - aon_current()) / lsb_current();
  endfunction

  function automatic real threshold_error_lsb(input int j, input logic [3:0] code, input logic half);
    return pad_threshold_lsb(j, code, half) - (j - 0.5);
  endfunction

  task automatic print_thresholds(input logic [3:0] code, input logic half);
    for (int j = 1; j <= 7; j++) begin
      $display("threshold%0d_lsb = %.9f", j, pad_threshold_lsb(j, code, half));
      $display("error%0d_lsb = %+.9f", j, threshold_error_lsb(j, code, half));
    end
  endtask

endmodule
