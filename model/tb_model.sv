// Controller around the front-end model: widths, codes and transition levels
`timescale 1ns/1ps
module tb_model;
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic comp, shorted, ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive, clear_sw;
  logic [11:0] code;
  logic done, ovr, undr, err;
  real sense_ohms = 50e3;
  realtime release_time, end_time;
  real first_s, second_s;
  int pulse = 0;

  // The model starts settled, so WAKE is short
  beard_ctrl #(.WAKE_CLOCKS(16), .CLEAR_CLOCKS(4)) controller (.*);
  beard_afe afe (.*);

  always #125 clk = !clk;

  // Time each pulse from the ramp release to the comparator's rising edge
  always @(posedge ramp_en) begin
    release_time = $realtime;
    pulse++;
  end
  always @(posedge comp)
    if (ramp_en) begin
      end_time = $realtime;
      if (pulse % 2 == 1) first_s = (end_time - release_time) * 1e-9;
      else second_s = (end_time - release_time) * 1e-9;
    end

  // One conversion at a sensor, started from DONE
  int flagged_conversions = 0;
  task automatic convert(input real ohms, output int result, output logic flagged);
    sense_ohms = ohms;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (!done);
    wait (done);
    result = int'(code);
    flagged = err || ovr || undr;
    if (flagged) flagged_conversions++;
  endtask

  // Lowest sensor whose code reaches a target, by bisection between a low and a high sensor
  task automatic bisect(input int target, input real low, input real high, output real level);
    int result;
    logic flagged;
    while (high - low > 0.5) begin
      convert(0.5 * (low + high), result, flagged);
      if (result >= target) high = 0.5 * (low + high);
      else low = 0.5 * (low + high);
    end
    level = high;
  endtask

  // First crossing of a code: bisect, then scan back one code's width for an earlier crossing
  // Pulse 2 is rounded on its own clock grid, so CODE can step back by one as R rises, and a
  // bisection may land on a later crossing of the same code.
  task automatic transition(input int target, input real low, input real high, input real code_ohms,
                            output real level);
    int result;
    logic flagged;
    real probe, step;
    step = code_ohms / 8.0;
    bisect(target, low, high, level);
    probe = level - step;
    while (probe > low && probe > level - code_ohms) begin
      convert(probe, result, flagged);
      if (result >= target) begin
        bisect(target, (probe - step > low) ? probe - step : low, probe, level);
        probe = level - step;
      end else probe -= step;
    end
  endtask

  initial begin
    string figures;
    int levels, sweep, first_code, last_code, target, result, reversals, previous, steps;
    logic flagged;
    real level, low, ohms, code_ohms;

    if (!$value$plusargs("figures=%s", figures)) $fatal(1, "no +figures=FILE");
    if (!$value$plusargs("levels=%d", levels)) levels = 64;
    if (!$value$plusargs("sweep=%d", sweep)) sweep = 24;
    afe.load(figures);

    // Wake the controller
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait (done);

    // Edge-timed widths and codes over the range
    for (int point = 0; point < sweep; point++) begin
      ohms = 50e3 * (1e6 / 50e3) ** (real'(point) / (sweep - 1));
      convert(ohms, result, flagged);
      $display("point %.6e ohm: t1 %.9e s, t2 %.9e s, code %0d, flags %0d", ohms, first_s, second_s, result, flagged);
    end

    // Transition levels of codes spread evenly between the ends
    convert(50e3, first_code, flagged);
    convert(1e6, last_code, flagged);
    code_ohms = (1e6 - 50e3) / (last_code - first_code);
    first_code++;
    low = 50e3;
    for (int index = 0; index < levels; index++) begin
      target = first_code + ((last_code - first_code) * index + (levels - 1) / 2) / (levels - 1);
      transition(target, low, 1e6, code_ohms, level);
      $display("level %0d %.6e ohm", target, level);
      low = level;
    end

    // Count the steps back in CODE on an even sweep a quarter of a code apart
    reversals = 0;
    previous = first_code - 1;
    if (!$value$plusargs("reversal_steps=%d", steps)) steps = int'((1e6 - 50e3) / (code_ohms / 4.0));
    for (int point = 0; point <= steps; point++) begin
      convert(50e3 + (1e6 - 50e3) * point / steps, result, flagged);
      if (result < previous) reversals++;
      previous = result;
    end
    $display("reversals %0d in %0d conversions", reversals, steps + 1);
    $display("flagged %0d", flagged_conversions);
    $display("model run done");
    $finish;
  end
endmodule
