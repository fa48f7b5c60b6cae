// Controller bench around the front-end model
`timescale 1ns/1ps
module tb_logic;
  localparam realtime PERIOD = 250.0;
  localparam real CLOCK_HZ = 4e6;
  localparam real RAMP_FARADS = 5e-12;
  localparam real RECOVERY_S = 30e-9;
  localparam int CONVERSION_LIMIT = 8000;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic comp, shorted, ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive, clear_sw;
  logic [11:0] code;
  logic done, ovr, undr, err;
  real sense_ohms = 200e3;
  int checks = 0, failures = 0;

  // The model starts with C_h at V_th and has no bias to settle, so 16 WAKE clocks are enough here.
  beard_ctrl #(.WAKE_CLOCKS(16), .CLEAR_CLOCKS(4)) controller (.*);
  beard_afe afe (.*);

  always #(PERIOD / 2) clk = !clk;

  // Watch the switches in WAKE, TRACK and DONE
  // A TRACK cut short by RST_N is left out of the count, and a WAKE counts from the last release of RST_N.
  int track_clock = 0, track_open = 0, track_misses = 0, track_entries = 0;
  int tracks_right = 0, tracks_wrong = 0, done_hold_open = 0, share_clocks = 0, clear_outside = 0;
  int wake_clock = 0, wake_entries = 0, wakes_right = 0, wakes_wrong = 0;
  int previous_state = 0;
  always @(negedge clk) begin
    if (controller.state == controller.TRACK) begin
      if (track_clock < controller.RECHARGE_CLOCKS) begin
        if (!reset_sw && !share_reset_sw && !hold_sw) track_open++;
        else track_misses++;
      end else if (!reset_sw || !share_reset_sw || !hold_sw) track_misses++;
      if (share_sw || precharge_sw || ramp_en) track_misses++;
      track_clock++;
    end
    if (done && !hold_sw) done_hold_open++;
    if (share_sw) share_clocks++;
    if (clear_sw !== 1'b0 && controller.state != controller.WAKE) clear_outside++;
  end

  always @(posedge clk)
    if (rst_n && controller.state == controller.WAKE) wake_clock++;
  always @(negedge rst_n) wake_clock = 0;

  always @(controller.state) begin
    if (controller.state == controller.WAKE) begin
      wake_entries++;
      wake_clock = 0;
    end else if (previous_state == controller.WAKE) begin
      if (wake_clock == controller.WAKE_CLOCKS) wakes_right++;
      else wakes_wrong++;
    end
    previous_state = controller.state;
    if (controller.state == controller.TRACK) begin
      track_entries++;
      track_clock = 0;
      track_open = 0;
      track_misses = 0;
    end else if (controller.state == controller.RAMP1) begin
      if (track_open == controller.RECHARGE_CLOCKS && track_misses == 0 && track_clock == controller.TRACK_CLOCKS)
        tracks_right++;
      else tracks_wrong++;
    end
  end

  `include "bench_checks.svh"

  function automatic real expected_code(input real ohms);
    return 44.96 * RAMP_FARADS * ohms * CLOCK_HZ;
  endfunction

  function automatic logic near(input logic [11:0] result, input real target);
    return $abs(real'(result) - target) <= 1.0;
  endfunction

  // Wait for DONE to rise, counting clocks against a limit
  task automatic wait_done(output logic reached);
    int clocks;
    clocks = 0;
    while (done && clocks < CONVERSION_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    while (!done && clocks < CONVERSION_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    reached = done;
  endtask

  task automatic wait_state(input int state, output logic reached);
    int clocks;
    clocks = 0;
    while (controller.state != state && clocks < CONVERSION_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    reached = controller.state == state;
  endtask

  // Start one conversion from DONE and wait for its end
  task automatic convert(input real ohms, output logic reached);
    sense_ohms = ohms;
    share_clocks = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait_done(reached);
  endtask

  // Count the clocks of one WAKE from its first clock, with those of CLEAR and of each flag
  task automatic measure_wake(output int wake_clocks, output int clear_clocks, output logic clear_first,
                              output int ovr_clocks, output int undr_clocks);
    wake_clocks = 0;
    clear_clocks = 0;
    clear_first = 1'b1;
    ovr_clocks = 0;
    undr_clocks = 0;
    while (controller.state == controller.WAKE && wake_clocks < CONVERSION_LIMIT) begin
      if (clear_sw === 1'b1) begin
        if (clear_clocks != wake_clocks) clear_first = 1'b0;
        clear_clocks++;
      end else if (clear_sw !== 1'b0) clear_first = 1'b0;
      if (ovr) ovr_clocks++;
      if (undr) undr_clocks++;
      @(negedge clk);
      wake_clocks++;
    end
  endtask

  function automatic logic full_wake(input int wake_clocks, input int clear_clocks, input logic clear_first);
    return wake_clocks == controller.WAKE_CLOCKS && clear_clocks == controller.CLEAR_CLOCKS && clear_first;
  endfunction

  function automatic string wake_text(input int wake_clocks, input int clear_clocks, input logic clear_first);
    return $sformatf("CLEAR for %0s%0d of %0d WAKE clocks", clear_first ? "the first " : "", clear_clocks,
                     wake_clocks);
  endfunction

  // Start from DONE, follow a WAKE if one comes, and wait for the end of the conversion
  task automatic start_and_wake(input real ohms, output logic woke, output int wake_clocks, output int clear_clocks,
                                output logic clear_first, output int ovr_clocks, output int undr_clocks,
                                output logic reached);
    int clocks;
    sense_ohms = ohms;
    share_clocks = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    clocks = 0;
    while (controller.state == controller.DONE && clocks < CONVERSION_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    woke = controller.state == controller.WAKE;
    measure_wake(wake_clocks, clear_clocks, clear_first, ovr_clocks, undr_clocks);
    wait_done(reached);
  endtask

  // Compare every output with its value in reset
  function automatic logic at_reset_values();
    return code === 12'd0 && done === 1'b0 && ovr === 1'b0 && undr === 1'b0 && err === 1'b0 &&
           ramp_en === 1'b0 && reset_sw === 1'b1 && share_sw === 1'b0 && share_reset_sw === 1'b1 &&
           hold_sw === 1'b1 && precharge_sw === 1'b0 && buffer_drive === 1'b0 && clear_sw === 1'b1;
  endfunction

  function automatic string state_name(input int state);
    case (state)
      controller.WAKE: return "WAKE";
      controller.TRACK: return "TRACK";
      controller.RAMP1: return "RAMP1";
      controller.PRECHARGE: return "PRECHARGE";
      controller.SHARE: return "SHARE";
      controller.RAMP2: return "RAMP2";
      controller.DONE: return "DONE";
      default: return "unknown";
    endcase
  endfunction

  initial begin
    logic reached, woke, clear_first;
    int entries, wakes, wake_clocks, clear_clocks, ovr_clocks, undr_clocks;
    real ohms, target, flagged_ohms;
    logic [11:0] reference;

    // Release reset and take the first conversion
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    measure_wake(wake_clocks, clear_clocks, clear_first, ovr_clocks, undr_clocks);
    check(full_wake(wake_clocks, clear_clocks, clear_first),
          $sformatf("after reset: %s", wake_text(wake_clocks, clear_clocks, clear_first)));
    wait_done(reached);
    check(reached, "first conversion after reset reaches DONE");

    // Sweep 16 sensors over the range
    for (int point = 0; point < 16; point++) begin
      ohms = 50e3 * (1e6 / 50e3) ** (real'(point) / 15.0);
      target = expected_code(ohms);
      convert(ohms, reached);
      check(reached && near(code, target) && !ovr && !undr && !err,
            $sformatf("sweep %.0f ohm: %s against %.2f", ohms, outcome(), target));
    end

    // Offset the comparator by 15 mV either way at 1M
    convert(1e6, reached);
    reference = code;
    check(reached && near(code, expected_code(1e6)) && !ovr && !undr && !err,
          $sformatf("1M without offset: %s against %.2f, N1 %0d, SHARE %0d clocks",
                    outcome(), expected_code(1e6), controller.n1, share_clocks));
    for (int sign = -1; sign <= 1; sign += 2) begin
      afe.set_flat("comparator_offset_volts", sign * 15e-3);
      convert(1e6, reached);
      check(reached && near(code, real'(reference)) && !ovr && !undr && !err,
            $sformatf("1M with %+0d mV comparator offset: %s against %0d, N1 %0d, SHARE %0d clocks",
                      sign * 15, outcome(), reference, controller.n1, share_clocks));
    end
    afe.set_flat("comparator_offset_volts", 0.0);

    // Hold the comparator high past the clock where RAMP2 would start
    // The recovery counts from the start of PRECHARGE, where the buffer sets RAMP on the threshold.
    for (int sensor = 0; sensor < 2; sensor++) begin
      ohms = sensor == 0 ? 50e3 : 1e6;
      target = expected_code(ohms);
      for (int held = 0; held <= 8; held++) begin
        afe.set_flat("comparator_recovery_s",
                     (controller.PRECHARGE_CLOCKS + controller.SHARE_MIN_CLOCKS + held) * PERIOD * 1e-9 + RECOVERY_S);
        convert(ohms, reached);
        check(reached && !ovr && !undr && (err || near(code, target)),
              $sformatf("%.0f ohm, comparator falls %0d clocks after RAMP2 would start (SHARE %0d clocks): %s against %.2f",
                        ohms, held, share_clocks, outcome(), target));
      end
    end

    // Keep the comparator high past the SHARE timeout
    afe.set_flat("comparator_recovery_s", (controller.PRECHARGE_CLOCKS + controller.SHARE_TIMEOUT + 8) * PERIOD * 1e-9);
    convert(1e6, reached);
    check(reached && err, $sformatf("1M, comparator high past the SHARE timeout: %s", outcome()));
    afe.set_flat("comparator_recovery_s", RECOVERY_S);

    // Glitch the comparator high at the start of RAMP2
    target = expected_code(500e3);
    for (int held = 1; held <= 8; held++) begin
      sense_ohms = 500e3;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait_state(controller.RAMP2, reached);
      force comp = 1'b1;
      repeat (held) @(negedge clk);
      release comp;
      wait_done(reached);
      check(reached && !ovr && !undr && (err || near(code, target)),
            $sformatf("500k, comparator glitch of %0d clocks at the start of RAMP2: %s against %.2f", held, outcome(), target));
    end

    // Triple the share capacitor so that N2 is implausible
    afe.set_figure("share_farads", 0.0, 1.68e-12);
    convert(1e6, reached);
    check(reached && err, $sformatf("1M with a 1.68 pF share capacitor: %s", outcome()));
    afe.set_figure("share_farads", 0.0, 0.56e-12);

    // Open and short the sensor
    convert(1e12, reached);
    check(reached && ovr && !undr, $sformatf("open sensor: %s", outcome()));
    convert(1.0, reached);
    check(reached && undr && !ovr, $sformatf("shorted sensor: %s", outcome()));
    convert(1e3, reached);
    check(reached && undr && !ovr && code == 12'd0, $sformatf("1k sensor, under the short detector's trip: %s", outcome()));
    convert(20e3, reached);
    check(reached && undr && !ovr, $sformatf("20k sensor, under the 25-count limit: %s", outcome()));

    // Wake again after an open and after a shorted sensor
    for (int fault = 0; fault < 2; fault++) begin
      string sensor, flag;
      sensor = fault == 0 ? "open sensor" : "shorted sensor";
      flag = fault == 0 ? "OVR" : "UNDR";
      flagged_ohms = fault == 0 ? 1e12 : 1.0;
      target = expected_code(200e3);
      convert(200e3, reached);
      check(reached && near(code, target) && !ovr && !undr && !err,
            $sformatf("200k before the %s: %s against %.2f", sensor, outcome(), target));
      wakes = wake_entries;
      convert(flagged_ohms, reached);
      check(reached && wake_entries == wakes && (fault == 0 ? ovr && !undr : undr && !ovr),
            $sformatf("%s after a good conversion, with %0d WAKE before it: %s", sensor, wake_entries - wakes,
                      outcome()));

      // The sensor stays faulty for one more START
      start_and_wake(flagged_ohms, woke, wake_clocks, clear_clocks, clear_first, ovr_clocks, undr_clocks, reached);
      check(woke && full_wake(wake_clocks, clear_clocks, clear_first) &&
            (fault == 0 ? ovr_clocks : undr_clocks) == wake_clocks &&
            reached && (fault == 0 ? ovr && !undr : undr && !ovr),
            $sformatf("%s still there: %0s, %s, %s high through %0d of them, then %s", sensor,
                      woke ? "WAKE" : "no WAKE", wake_text(wake_clocks, clear_clocks, clear_first), flag,
                      fault == 0 ? ovr_clocks : undr_clocks, outcome()));

      // The sensor comes back
      start_and_wake(200e3, woke, wake_clocks, clear_clocks, clear_first, ovr_clocks, undr_clocks, reached);
      check(woke && full_wake(wake_clocks, clear_clocks, clear_first) &&
            (fault == 0 ? ovr_clocks : undr_clocks) == wake_clocks &&
            reached && near(code, target) && !ovr && !undr && !err,
            $sformatf("200k after the %s: %0s, %s, %s high through %0d of them, then %s against %.2f", sensor,
                      woke ? "WAKE" : "no WAKE", wake_text(wake_clocks, clear_clocks, clear_first), flag,
                      fault == 0 ? ovr_clocks : undr_clocks, outcome(), target));
      wakes = wake_entries;
      convert(200e3, reached);
      check(reached && wake_entries == wakes && near(code, target) && !ovr && !undr && !err,
            $sformatf("200k again after the %s, with %0d WAKE before it: %s against %.2f", sensor,
                      wake_entries - wakes, outcome(), target));
    end

    // Pulse START in each state of a conversion
    // A START after a flagged conversion runs WAKE, which gives WAKE its pulse.
    target = expected_code(1e6);
    for (int state = controller.WAKE; state <= controller.RAMP2; state++) begin
      if (state == controller.WAKE) convert(1.0, reached);
      sense_ohms = 1e6;
      entries = track_entries;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait_state(state, reached);
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      wait_done(reached);
      repeat (2 * controller.TRACK_CLOCKS) @(negedge clk);
      check(reached && done && track_entries == entries + 1 && near(code, target) && !ovr && !undr && !err,
            $sformatf("START in %s ignored: %s against %.2f, %0d conversions started",
                      state_name(state), outcome(), target, track_entries - entries));
    end

    // Hold START high through DONE, rising in DONE and then in TRACK
    for (int from_track = 0; from_track < 2; from_track++) begin
      sense_ohms = 1e6;
      entries = track_entries;
      @(negedge clk) start = 1'b1;
      if (from_track) begin
        @(negedge clk) start = 1'b0;
        wait_state(controller.TRACK, reached);
        @(negedge clk) start = 1'b1;
      end
      wait_done(reached);
      repeat (2 * controller.TRACK_CLOCKS) @(negedge clk);
      check(reached && done && track_entries == entries + 1 && near(code, target) && !ovr && !undr && !err,
            $sformatf("START rising in %0s and held through DONE: %s against %.2f, %0d conversions started",
                      from_track ? "TRACK" : "DONE", outcome(), target, track_entries - entries));
      @(negedge clk) start = 1'b0;
    end

    // Assert RST_N in every state
    target = expected_code(200e3);
    for (int state = controller.WAKE; state <= controller.DONE; state++) begin
      sense_ohms = 200e3;
      if (state == controller.WAKE) begin
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (4) @(negedge clk);
      end else if (state != controller.DONE) begin
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        wait_state(state, reached);
      end
      reached = controller.state == state;

      // Reset between clock edges and look 1 ns later
      @(posedge clk) #(PERIOD / 4);
      rst_n = 1'b0;
      #1;
      check(reached && at_reset_values() && controller.state == controller.WAKE,
            $sformatf("RST_N in %s: outputs at reset values 1 ns later", state_name(state)));
      repeat (2) @(negedge clk);
      rst_n = 1'b1;
      measure_wake(wake_clocks, clear_clocks, clear_first, ovr_clocks, undr_clocks);
      wait_done(reached);
      check(reached && full_wake(wake_clocks, clear_clocks, clear_first) && near(code, target) &&
            !ovr && !undr && !err,
            $sformatf("RST_N in %s: %s, then %s against %.2f",
                      state_name(state), wake_text(wake_clocks, clear_clocks, clear_first), outcome(), target));
    end

    // Check the switches over every conversion
    check(tracks_right > 0 && tracks_wrong == 0,
          $sformatf("TRACK lasts %0d clocks and opens every bootstrapped switch for its first %0d only: %0d right, %0d wrong",
                    controller.TRACK_CLOCKS, controller.RECHARGE_CLOCKS, tracks_right, tracks_wrong));
    check(wakes_right > 0 && wakes_wrong == 0,
          $sformatf("WAKE lasts %0d clocks: %0d right, %0d wrong", controller.WAKE_CLOCKS, wakes_right, wakes_wrong));
    check(done_hold_open == 0, $sformatf("hold switch open for %0d clocks in DONE", done_hold_open));
    check(clear_outside == 0, $sformatf("CLEAR high for %0d clocks outside WAKE", clear_outside));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run without its final lines
  initial begin
    #100ms;
    $display("FAIL time-out after 100 ms of simulated time");
    $finish;
  end
endmodule
