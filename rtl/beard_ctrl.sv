// BEARD conversion controller
`timescale 1ns/1ps
module beard_ctrl #(
  parameter int WAKE_CLOCKS = 80000,
  parameter int CLEAR_CLOCKS = 400,
  parameter int TRACK_CLOCKS = 2048,
  parameter int PRECHARGE_CLOCKS = 64,
  parameter int SHARE_MIN_CLOCKS = 4,
  parameter int SHARE_TIMEOUT = 64,
  parameter int RAMP1_TIMEOUT = 4095,
  parameter int RAMP2_TIMEOUT = 511,
  parameter int UNDER_COUNT = 25,
  parameter int RECHARGE_CLOCKS = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        comp,
  output logic        ramp_en,
  output logic        reset_sw,
  output logic        share_sw,
  output logic        share_reset_sw,
  output logic        hold_sw,
  output logic        precharge_sw,
  output logic        buffer_drive,
  output logic        clear_sw,
  output logic [11:0] code,
  output logic        done,
  output logic        ovr,
  output logic        undr,
  output logic        err
);
  localparam int TIMER_BITS = $clog2(WAKE_CLOCKS) > 12 ? $clog2(WAKE_CLOCKS) : 12;
  typedef logic [TIMER_BITS-1:0] timer_t;
  typedef enum logic [2:0] {WAKE, TRACK, RAMP1, PRECHARGE, SHARE, RAMP2, DONE} state_t;

  // Keep the binary encoding so that the one illegal value decodes back to WAKE in gates too.
  // Yosys would otherwise re-encode the register one-hot, where an all-low state has no way out.
  (* fsm_encoding = "none" *) state_t state;
  timer_t timer;
  logic [11:0] count;
  logic [11:0] n1;
  logic [1:0] sync;
  logic [1:0] start_sync;
  logic start_last;
  logic start_edge;
  logic comp_sync;
  logic recharge;

  // Refuse a CLEAR longer than WAKE
  if (CLEAR_CLOCKS < 1 || CLEAR_CLOCKS > WAKE_CLOCKS) $error("CLEAR_CLOCKS must lie within WAKE");

  // Synchronise the comparator
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], comp};
  assign comp_sync = sync[1];

  // Synchronise START and find its rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      start_sync <= 2'b00;
      start_last <= 1'b0;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
    end
  assign start_edge = start_sync[1] && !start_last;

  // Sequence the conversion
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAKE;
      timer <= '0;
      count <= '0;
      n1 <= '0;
      code <= '0;
      ovr <= 1'b0;
      undr <= 1'b0;
      err <= 1'b0;
    end else begin
      timer <= timer + 1'b1;
      case (state)
        WAKE:
          if (timer >= timer_t'(WAKE_CLOCKS - 1)) begin
            state <= TRACK;
            timer <= '0;
          end
        TRACK:
          if (timer >= timer_t'(TRACK_CLOCKS - 1)) begin
            state <= RAMP1;
            timer <= '0;
            count <= '0;
            ovr <= 1'b0;
            undr <= 1'b0;
            err <= 1'b0;
          end
        RAMP1: begin
          count <= count + 12'd1;
          if (comp_sync || count == 12'(RAMP1_TIMEOUT)) begin
            n1 <= count;
            ovr <= !comp_sync;
            undr <= comp_sync && count < 12'(UNDER_COUNT);
            if (comp_sync) state <= PRECHARGE;
            else state <= DONE;
            code <= comp_sync ? 12'd0 : count;
            count <= count;
            timer <= '0;
          end
        end
        PRECHARGE:
          if (timer >= timer_t'(PRECHARGE_CLOCKS - 1)) begin
            state <= SHARE;
            timer <= '0;
          end
        SHARE:
          if (timer >= timer_t'(SHARE_MIN_CLOCKS - 1) && !comp_sync) begin
            state <= RAMP2;
            timer <= '0;
          end else if (timer >= timer_t'(SHARE_TIMEOUT - 1)) begin
            state <= DONE;
            err <= 1'b1;
            code <= n1;
          end
        RAMP2: begin
          count <= count - 12'd1;
          if (comp_sync || timer >= timer_t'(RAMP2_TIMEOUT)) begin
            state <= DONE;
            code <= count;
            err <= !comp_sync || !plausible(n1, n1 - count);
          end
        end

        // Wake again after an open or shorted sensor, since the threshold settles as after power-up
        DONE:
          if (start_edge) begin
            if (ovr || undr) state <= WAKE;
            else state <= TRACK;
            timer <= '0;
          end
        default: begin
          state <= WAKE;
          timer <= '0;
        end
      endcase
    end
  end

  // Check N2 against N1/9.93 within 4 counts plus 50 %
  // The band is this wide because comparator and buffer offsets of up to 15 mV add the same time to
  // both pulses at 1M, which moves N2 well away from N1/9.93 while CODE stays right.
  function automatic logic plausible(input logic [11:0] first, input logic [11:0] second);
    int expected, difference;
    expected = (int'(first) * 100) / 993;
    difference = int'(second) - expected;
    if (difference < 0) difference = -difference;
    return 2 * difference <= 8 + expected;
  endfunction

  // Drive the switches
  // Open every bootstrapped switch for the first clocks of TRACK so that its boost capacitor,
  // drained while the switch was held closed through DONE, is charged again.
  always_comb begin
    recharge = state == TRACK && timer < timer_t'(RECHARGE_CLOCKS);
    ramp_en = state == RAMP1 || state == RAMP2;
    reset_sw = (state == WAKE || state == TRACK || state == DONE) && !recharge;
    share_sw = state == SHARE;
    share_reset_sw = state != SHARE && !recharge;
    hold_sw = (state == WAKE || state == TRACK || state == DONE) && !recharge;
    precharge_sw = state == PRECHARGE;
    buffer_drive = state == PRECHARGE;
    clear_sw = state == WAKE && timer < timer_t'(CLEAR_CLOCKS);
    done = state == DONE;
  end
endmodule
