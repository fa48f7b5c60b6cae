// Controller sequence test
`timescale 1ns/1ps
module tb_beard_ctrl;
  logic clk = 0, rst_n = 0, start = 0, comp = 0, shorted = 0;
  logic ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive, clear_sw;
  logic [11:0] code;
  logic done, ovr, undr, err;
  int failures = 0, checks = 0;

  beard_ctrl #(.WAKE_CLOCKS(16), .CLEAR_CLOCKS(4), .TRACK_CLOCKS(8)) dut (.*);

  always #125 clk = !clk;

  // Hold switch closed in the last TRACK clock
  logic hold_reclosed = 0;
  always @(posedge clk)
    if (dut.state == dut.TRACK && dut.timer == 12'(dut.TRACK_CLOCKS - 1)) hold_reclosed <= hold_sw;

  // Run one conversion with a comparator held high for some clocks into RAMP2
  task automatic convert(input int n1, input int n2, input int held, output logic [11:0] result, output logic flag);
    int clocks;
    @(negedge clk) start = 1;
    @(negedge clk) start = 0;
    wait (ramp_en);
    repeat (n1) @(negedge clk);
    comp = 1;
    wait (share_sw);
    repeat (2) @(negedge clk);
    comp = 0;
    wait (ramp_en);
    comp = held > 0;
    repeat (held) @(negedge clk);
    comp = 0;
    clocks = held;
    while (clocks < n2) begin
      @(negedge clk);
      clocks++;
    end
    comp = 1;
    wait (done);
    result = code;
    flag = err;
    @(negedge clk) comp = 0;
  endtask

  task automatic check(input string what, input logic ok);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end else $display("ok   %s", what);
  endtask

  initial begin
    logic [11:0] first, result;
    logic flag;
    int opened;
    repeat (3) @(negedge clk);
    rst_n = 1;
    wait (done || dut.state == dut.TRACK);
    convert(500, 50, 0, first, flag);
    check("no flag without a late comparator", !flag);
    check("hold switch closed in DONE", hold_sw && done);
    for (int held = 0; held <= 8; held++) begin
      convert(500, 50, held, result, flag);
      check($sformatf("held %0d clocks: same code or ERR", held), flag || result == first);
    end

    // Offset of 15 mV at 1M adds the same clocks to both pulses
    convert(1014, 115, 0, result, flag);
    check("1M with comparator offset: no ERR", !flag);
    check("1M with comparator offset: CODE is N1 - N2", result == 12'd899);
    convert(1014, 40, 0, result, flag);
    check("implausible N2 raises ERR", flag);

    // Recharge every boost capacitor at the start of TRACK
    @(negedge clk) start = 1;
    wait (dut.state == dut.TRACK);
    start = 0;
    opened = 0;
    while (dut.state == dut.TRACK) begin
      @(negedge clk);
      if (dut.state == dut.TRACK && !hold_sw && !reset_sw && !share_reset_sw && !share_sw && !precharge_sw) opened++;
    end
    check($sformatf("TRACK opens every bootstrapped switch for 4 clocks (%0d)", opened), opened == 4);
    check("hold switch closed again before RAMP1", hold_reclosed);
    $display("%0d passed, %0d failed", checks - failures, failures);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL time-out");
    $display("0 passed, 1 failed");
    $finish;
  end
endmodule
