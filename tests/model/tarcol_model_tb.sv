// ----------------------------------------------------------------------------
// tarcol_model_tb.sv : figures of the column model for its tests
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module tarcol_model_tb;

  logic       CLK   = 1'b0;
  logic       PADEN = 1'b0;
  real        PAD   = 0.0;
  logic [7:1] IN    = '0;
  logic [7:1] WWL   = '0;
  logic       WD    = 1'b0;
  logic       TEST  = 1'b0;
  logic       REP   = 1'b0;
  logic [3:0] TRIM  = 4'd8;
  logic       HALF  = 1'b0;
  logic [7:1] T;
  real        IDD;

  tarcol_column_model model (.*);

  // --------------------------------------------------------------------------
  // Conversions
  // --------------------------------------------------------------------------

  realtime rise_time;

  // One conversion with the given high and low times, T read at the end
  task automatic convert(input real high_ns = 25.0, input real low_ns = 25.0);
    CLK = 1'b1;
    rise_time = $realtime;
    #(high_ns);
    CLK = 1'b0;
    #(low_ns);
  endtask

  function automatic real pad_for_overdrive(input int j, input real overdrive_ua);
    return (model.reference_current(j, model.half_unit(TRIM, HALF)) + overdrive_ua) / model.gain(j)
           - model.aon_current();
  endfunction

  // Time from the rising edge to the change of T[j]
  task automatic time_decision(input int j, input real overdrive_ua, output real delay_ns);
    realtime changed;
    PAD = pad_for_overdrive(j, -overdrive_ua);
    convert();
    PAD = pad_for_overdrive(j, overdrive_ua);
    fork
      convert();
      begin
        @(T[j]);
        changed = $realtime;
      end
    join
    delay_ns = changed - rise_time;
  endtask

  // --------------------------------------------------------------------------
  // Figures
  // --------------------------------------------------------------------------

  real lsb;
  real delay;

  initial begin
    wait (model.loaded);
    lsb = model.lsb_current();
    $display("lsb_ua = %.9f", lsb);

    // closed-form thresholds
    for (int j = 1; j <= 7; j++) begin
      $display("code8_half0_%0d = %.9f", j, model.threshold_error_lsb(j, 4'd8, 1'b0));
      $display("code9_half0_%0d = %.9f", j, model.threshold_error_lsb(j, 4'd9, 1'b0));
      $display("code8_half1_%0d = %.9f", j, model.threshold_error_lsb(j, 4'd8, 1'b1));
    end
    model.draw_offset(4, 0.5);
    for (int j = 1; j <= 7; j++)
      $display("offset4_%0d = %.9f", j, model.threshold_error_lsb(j, 4'd8, 1'b0));
    model.clear_draw();

    // pad just below and above each threshold, through conversions
    PADEN = 1'b1;
    for (int j = 1; j <= 7; j++) begin
      PAD = (model.pad_threshold_lsb(j, TRIM, HALF) - 0.001) * lsb;
      convert();
      $display("below_%0d = %b", j, T);
      PAD = (model.pad_threshold_lsb(j, TRIM, HALF) + 0.001) * lsb;
      convert();
      $display("above_%0d = %b", j, T);
    end

    // decision times
    time_decision(1, model.decide_od_ua, delay);
    $display("delay_od = %.6f", delay);
    time_decision(1, model.decide_od_ua / 100.0, delay);
    $display("delay_od_100 = %.6f", delay);
    time_decision(6, model.decide_od_ua / 10.0, delay);
    $display("delay6_od_10 = %.6f", delay);

    // An overdrive at the floor is still undecided when CKL falls, so the SR
    // latch resolves then, by the overdrive's sign. A high phase shorter than
    // the decision ends the conversion first, and T keeps its value.
    time_decision(1, 1.0e-12, delay);
    $display("delay_floor = %.6f", delay);
    PAD = pad_for_overdrive(1, 5.0);
    convert();
    $display("miss_before = %b", T[1]);
    PAD = pad_for_overdrive(1, -model.decide_od_ua);
    convert(model.decide_t0_ns - 0.5, 50.5 - model.decide_t0_ns);
    $display("miss_after = %b", T[1]);
    PAD = pad_for_overdrive(1, -1.0e-12);
    convert(9.0, 41.0);
    $display("floor_after = %b", T[1]);
    PAD = 0.0;

    // supply current, running and stopped
    PADEN = 1'b0;
    IN    = 7'b0000111;
    TEST  = 1'b1;
    REP   = 1'b1;
    repeat (3) convert();
    $display("idd_running = %.9f", IDD);
    $display("thermometer_search = %b", T);
    #(200.0);
    $display("idd_stopped = %.9f", IDD);

    // weights written, then read through the thermometer
    TEST = 1'b0;
    IN   = 7'b0000000;
    for (int k = 1; k <= 7; k++) begin
      WD     = k[0];
      #1 WWL[k] = 1'b1;
      #3 WWL[k] = 1'b0;
    end
    WD = 1'b0;
    IN = 7'b1111111;
    convert();
    $display("thermometer_odd_weights = %b", T);

    // a cell whose weight was never known
    WD     = 1'b1;
    WWL[2] = 1'bx;
    #1 WWL[2] = 1'b0;
    WD     = 1'b0;
    convert();
    $display("thermometer_unknown_weight = %b", T);
    $display("idd_unknown_weight = %f", IDD);
    IN[2] = 1'b0;
    convert();
    $display("thermometer_cell_off = %b", T);

    // an unknown code or HALF
    TRIM = 4'b1x00;
    convert();
    $display("thermometer_unknown_trim = %b", T);
    TRIM = 4'd8;
    convert();
    $display("thermometer_trim_known = %b", T);
    HALF = 1'bz;
    convert();
    $display("thermometer_unknown_half = %b", T);
    HALF = 1'b0;

    $display("probe complete");
    $finish;
  end

endmodule
