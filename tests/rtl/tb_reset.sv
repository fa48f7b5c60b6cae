// Controller reset test
`timescale 1ns/1ps
module tb_reset;
  localparam realtime PERIOD = 250.0;
  localparam int OUTPUTS = 24;
  localparam int RUN_CLOCKS = 100000;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, comp = 1'b0, shorted = 1'b0;
  logic ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive, clear_sw;
  logic [11:0] code;
  logic done, ovr, undr, err;
  logic [OUTPUTS-1:0] seen_unknown = '0;
  int seed = 7;

  // Default parameters, so that the same test runs on the synthesised netlist
  beard_ctrl controller (.*);

  always #(PERIOD / 2) clk = !clk;

  function automatic logic [OUTPUTS-1:0] outputs();
    return {code, done, ovr, undr, err, ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw,
            precharge_sw, buffer_drive, clear_sw};
  endfunction

  function automatic string output_name(input int bit_index);
    string names [12] = '{"clear_sw", "buffer_drive", "precharge_sw", "hold_sw", "share_reset_sw", "share_sw",
                          "reset_sw", "ramp_en", "err", "undr", "ovr", "done"};
    if (bit_index < 12) return names[bit_index];
    return $sformatf("code[%0d]", bit_index - 12);
  endfunction

  function automatic int unknown_count(input logic [OUTPUTS-1:0] values);
    int count;
    count = 0;
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if ($isunknown(values[bit_index])) count++;
    return count;
  endfunction

  // Note every output bit that is X or Z
  task automatic sample();
    logic [OUTPUTS-1:0] values;
    values = outputs();
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if ($isunknown(values[bit_index])) seen_unknown[bit_index] = 1'b1;
  endtask

  initial begin
    int unknown_before, conversions;
    logic was_done;

    // Look at the outputs before the first clock edge
    // In the RTL the case default moves an X state to WAKE at the first edge even without RST_N,
    // so the unknown start can only be seen before it.
    #(PERIOD / 8);
    unknown_before = unknown_count(outputs());
    $display("outputs unknown before reset: %0d of %0d", unknown_before, OUTPUTS);
    if (unknown_before == 0) begin
      $display("FAIL every output is known before reset, so the test cannot see a missing reset");
      $finish;
    end

    // Assert RST_N between clock edges and look 1 ns later
    #(PERIOD / 8);
    rst_n = 1'b0;
    #1;
    sample();
    $display("outputs unknown 1 ns after RST_N falls: %0d", unknown_count(outputs()));
    repeat (3) begin
      @(negedge clk);
      sample();
    end

    // Release RST_N and run with the comparator and START driven
    rst_n = 1'b1;
    conversions = 0;
    was_done = 1'b0;
    for (int clock = 0; clock < RUN_CLOCKS; clock++) begin
      @(negedge clk);
      sample();
      comp = ($random(seed) & 7) == 0 ? !comp : comp;
      shorted = ($random(seed) & 255) == 0 ? !shorted : shorted;
      start = ($random(seed) & 15) == 0;
      if (done === 1'b1 && !was_done) conversions++;
      was_done = done === 1'b1;
    end
    $display("conversions finished in %0d clocks after reset: %0d", RUN_CLOCKS, conversions);
    if (conversions == 0) begin
      $display("FAIL no conversion finished, so the outputs were not exercised");
      $finish;
    end

    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (seen_unknown[bit_index]) $display("unknown after reset: %s", output_name(bit_index));
    $display("reset_unknown_outputs = %0d", $countones(seen_unknown));
    $finish;
  end
endmodule
