// Illegal state values on the gate-level controller
`timescale 1ns/1ps
module tb_illegal;
  localparam realtime PERIOD = 250.0;
  localparam real CLOCK_HZ = 4e6;
  localparam real RAMP_FARADS = 5e-12;
  localparam real SENSE_OHMS = 200e3;
  localparam int LEGAL_STATES = 7;
  localparam int BINARY_BITS = $clog2(LEGAL_STATES);
  localparam int CLOCK_LIMIT = 200000;

  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0;
  logic comp, shorted, ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive, clear_sw;
  logic [11:0] code;
  logic done, ovr, undr, err;
  real sense_ohms = SENSE_OHMS;
  int checks = 0, failures = 0;

  // Default parameters, as synthesised
  beard_ctrl controller (.*);
  beard_afe afe (.*);

  // Count the switch controls that change twice at one instant
  // The model acts on every event, so a pulse of no width from the zero-delay netlist would reset a
  // ramp or share its charge.
  localparam int SWITCHES = 9;
  wire [SWITCHES-1:0] switches = {ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive,
                                  clear_sw, done};
  realtime changed_at [SWITCHES];
  int changes = 0, pulses = 0;
  for (genvar index = 0; index < SWITCHES; index++)
    always @(switches[index])
      if (rst_n === 1'b1) begin
        changes++;
        if (changed_at[index] == $realtime) pulses++;
        changed_at[index] = $realtime;
      end

  // STATE_BITS, force_state and release_state, written from the netlist
  `include "state_force.svh"

  always #(PERIOD / 2) clk = !clk;

  `include "bench_checks.svh"

  function automatic real expected_code();
    return 44.96 * RAMP_FARADS * SENSE_OHMS * CLOCK_HZ;
  endfunction

  function automatic logic good_code();
    return done === 1'b1 && $abs(real'(code) - expected_code()) <= 1.0 && ovr === 1'b0 && undr === 1'b0 &&
           err === 1'b0;
  endfunction

  // Count the clocks of a WAKE from its first clock
  // The netlist has no state names, so WAKE ends where TRACK first opens the hold switch.
  task automatic measure_wake(output int clear_clocks, output int wake_clocks, output logic clear_first);
    clear_clocks = 0;
    wake_clocks = 0;
    clear_first = 1'b1;
    while (hold_sw === 1'b1 && done === 1'b0 && wake_clocks < CLOCK_LIMIT) begin
      if (clear_sw === 1'b1) begin
        if (clear_clocks != wake_clocks) clear_first = 1'b0;
        clear_clocks++;
      end else if (clear_sw !== 1'b0) clear_first = 1'b0;
      @(negedge clk);
      wake_clocks++;
    end
  endtask

  // Wait for DONE to rise, counting clocks against a limit
  task automatic wait_done(output logic reached);
    int clocks;
    clocks = 0;
    while (done === 1'b1 && clocks < CLOCK_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    while (done !== 1'b1 && clocks < CLOCK_LIMIT) begin
      @(negedge clk);
      clocks++;
    end
    reached = done === 1'b1;
  endtask

  initial begin
    int reset_clear, reset_wake, clear_clocks, wake_clocks;
    logic clear_first, reached, in_wake;

    // Release reset and measure the first WAKE
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    measure_wake(reset_clear, reset_wake, clear_first);
    wait_done(reached);
    check(reached && clear_first && reset_clear > 0 && reset_wake > reset_clear && good_code(),
          $sformatf("after reset: CLEAR for the first %0d of %0d WAKE clocks, then %s against %.2f",
                    reset_clear, reset_wake, outcome(), expected_code()));

    // Force each illegal value into the state flops for one clock edge
    check(`STATE_BITS == BINARY_BITS,
          $sformatf("state register of %0d flops, as the binary encoding of %0d states", `STATE_BITS, LEGAL_STATES));
    if (`STATE_BITS == BINARY_BITS)
      for (int value = LEGAL_STATES; value < 2 ** BINARY_BITS; value++) begin
        @(negedge clk);
        force_state(value);
        @(posedge clk) #1;
        release_state();
        @(negedge clk);
        @(negedge clk);
        in_wake = clear_sw === 1'b1 && hold_sw === 1'b1 && done === 1'b0;
        measure_wake(clear_clocks, wake_clocks, clear_first);
        wait_done(reached);
        check(in_wake && clear_first && clear_clocks == reset_clear && wake_clocks == reset_wake && good_code(),
              $sformatf("state %0d forced: WAKE %0s the next clock, CLEAR for the first %0d of %0d WAKE clocks, then %s against %.2f",
                        value, in_wake ? "from" : "not from", clear_clocks, wake_clocks, outcome(), expected_code()));

        // Start one more conversion from DONE
        @(negedge clk) start = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b0;
        wait_done(reached);
        check(reached && good_code(),
              $sformatf("state %0d forced: the conversion after it gives %s against %.2f", value, outcome(), expected_code()));
      end

    check(changes > 0 && pulses == 0,
          $sformatf("switch controls and DONE change %0d times, with %0d pulses of no width", changes, pulses));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a hung run without its final lines
  initial begin
    #200ms;
    $display("FAIL time-out after 200 ms of simulated time");
    $finish;
  end
endmodule
