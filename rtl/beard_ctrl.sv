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
  input  logic        shorted,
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
  typedef struct packed {
    logic ramp_en;
    logic reset_sw;
    logic share_sw;
    logic share_reset_sw;
    logic hold_sw;
    logic precharge_sw;
    logic buffer_drive;
    logic clear_sw;
    logic done;
  } switches_t;

  // Keep the binary encoding so that the one illegal value decodes back to WAKE in gates too.
  // Yosys would otherwise re-encode the register one-hot, where an all-low state has no way out.
  (* fsm_encoding = "none" *) state_t state;
  state_t state_next;
  timer_t timer, timer_next;
  logic [11:0] count, count_next;
  logic [11:0] n1, n1_next;
  logic [11:0] code_next;
  logic ovr_next, undr_next, err_next;
  logic [1:0] sync;
  logic [1:0] start_sync;
  logic start_last;
  logic start_edge;
  logic comp_sync;
  logic [1:0] shorted_sync;
  logic short_seen;
  switches_t switches_next;

  // Refuse a CLEAR longer than WAKE
  if (CLEAR_CLOCKS < 1 || CLEAR_CLOCKS > WAKE_CLOCKS) $error("CLEAR_CLOCKS must lie within WAKE");

  // Synchronise the comparator
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else sync <= {sync[0], comp};
  assign comp_sync = sync[1];

  // Synchronise the short detector
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) shorted_sync <= 2'b00;
    else shorted_sync <= {shorted_sync[0], shorted};
  assign short_seen = shorted_sync[1];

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
  always_comb begin
    state_next = state;
    timer_next = timer + 1'b1;
    count_next = count;
    n1_next = n1;
    code_next = code;
    ovr_next = ovr;
    undr_next = undr;
    err_next = err;
    case (state)
      WAKE:
        if (timer >= timer_t'(WAKE_CLOCKS - 1)) begin
          state_next = TRACK;
          timer_next = '0;
        end
      TRACK:
        if (timer >= timer_t'(TRACK_CLOCKS - 1)) begin
          state_next = RAMP1;
          timer_next = '0;
          count_next = '0;
          ovr_next = 1'b0;
          undr_next = 1'b0;
          err_next = 1'b0;
        end
      // End at once with UNDR when the detector sees a shorted sensor
      // A short lifts V_th above the ramp's reach, so the comparator alone would end it with OVR.
      RAMP1: begin
        count_next = count + 12'd1;
        if (short_seen) begin
          n1_next = count;
          undr_next = 1'b1;
          state_next = DONE;
          code_next = 12'd0;
          count_next = count;
          timer_next = '0;
        end else if (comp_sync || count == 12'(RAMP1_TIMEOUT)) begin
          n1_next = count;
          ovr_next = !comp_sync;
          undr_next = comp_sync && count < 12'(UNDER_COUNT);
          if (comp_sync) state_next = PRECHARGE;
          else state_next = DONE;
          code_next = comp_sync ? 12'd0 : count;
          count_next = count;
          timer_next = '0;
        end
      end
      PRECHARGE:
        if (timer >= timer_t'(PRECHARGE_CLOCKS - 1)) begin
          state_next = SHARE;
          timer_next = '0;
        end
      SHARE:
        if (timer >= timer_t'(SHARE_MIN_CLOCKS - 1) && !comp_sync) begin
          state_next = RAMP2;
          timer_next = '0;
        end else if (timer >= timer_t'(SHARE_TIMEOUT - 1)) begin
          state_next = DONE;
          err_next = 1'b1;
          code_next = n1;
        end
      RAMP2: begin
        count_next = count - 12'd1;
        if (comp_sync || timer >= timer_t'(RAMP2_TIMEOUT)) begin
          state_next = DONE;
          code_next = count;
          err_next = !comp_sync || !plausible(n1, n1 - count);
        end
      end

      // Wake again after an open or shorted sensor, since the threshold settles as after power-up
      DONE:
        if (start_edge) begin
          if (ovr || undr) state_next = WAKE;
          else state_next = TRACK;
          timer_next = '0;
        end
      default: begin
        state_next = WAKE;
        timer_next = '0;
      end
    endcase
  end

  // Hold the sequence registers
  always_ff @(posedge clk or negedge rst_n)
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
      state <= state_next;
      timer <= timer_next;
      count <= count_next;
      n1 <= n1_next;
      code <= code_next;
      ovr <= ovr_next;
      undr <= undr_next;
      err <= err_next;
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

  // Decode the switches and DONE of one state and timer value
  // Open every bootstrapped switch for the first clocks of TRACK so that its boost capacitor,
  // drained while the switch was held closed through DONE, is charged again.
  function automatic switches_t decode(input state_t at, input timer_t clocks);
    switches_t switches;
    logic recharge;
    recharge = at == TRACK && clocks < timer_t'(RECHARGE_CLOCKS);
    switches.ramp_en = at == RAMP1 || at == RAMP2;
    switches.reset_sw = (at == WAKE || at == TRACK || at == DONE) && !recharge;
    switches.share_sw = at == SHARE;
    switches.share_reset_sw = at != SHARE && !recharge;
    switches.hold_sw = (at == WAKE || at == TRACK || at == DONE) && !recharge;
    switches.precharge_sw = at == PRECHARGE;
    switches.buffer_drive = at == PRECHARGE;
    switches.clear_sw = at == WAKE && clocks < timer_t'(CLEAR_CLOCKS);
    switches.done = at == DONE;
    return switches;
  endfunction

  // Drive the switches from flops
  // Each output is decoded from the next state and timer and registered, so it changes at the same
  // clock edge as the state and cannot glitch while the state bits settle. Reset gives the values of
  // the first WAKE clock, so CLEAR is high while RST_N is low.
  localparam switches_t AT_RESET = decode(WAKE, '0);
  assign switches_next = decode(state_next, timer_next);
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive, clear_sw, done} <= AT_RESET;
    else
      {ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive, clear_sw, done} <= switches_next;
endmodule
