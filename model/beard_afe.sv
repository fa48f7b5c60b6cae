// BEARD analog front end, real-number model
`timescale 1ns/1ps
module beard_afe (
  input  real  sense_ohms,
  input  logic ramp_en,
  input  logic reset_sw,
  input  logic share_sw,
  input  logic share_reset_sw,
  input  logic hold_sw,
  input  logic precharge_sw,
  input  logic buffer_drive,
  output logic comp,
  output logic shorted
);
  localparam int POINTS = 5;

  // Figures against the sensor, read by log interpolation
  localparam int SENSE_VOLTS = 0, DIVIDER_GAIN = 1, GAIN_OFFSET_VOLTS = 2, RATIO_ERROR = 3,
                 COMPARATOR_DELAY_S = 4, COMPARATOR_RECOVERY_S = 5,
                 BUFFER_OFFSET_VOLTS = 6, COMPARATOR_OFFSET_VOLTS = 7, TABLES = 8;
  real table_ohms [POINTS] = '{50e3, 100e3, 200e3, 500e3, 1e6};
  real figures [TABLES][POINTS] = '{
    '{35.8e-3, 35.8e-3, 35.8e-3, 35.8e-3, 35.8e-3},
    '{10.0, 10.0, 10.0, 10.0, 10.0},
    '{0.0, 0.0, 0.0, 0.0, 0.0},
    '{0.0, 0.0, 0.0, 0.0, 0.0},
    '{0.0, 0.0, 0.0, 0.0, 0.0},
    '{30e-9, 30e-9, 30e-9, 30e-9, 30e-9},
    '{0.0, 0.0, 0.0, 0.0, 0.0},
    '{0.0, 0.0, 0.0, 0.0, 0.0}};

  // Figures of one corner
  real ramp_farads = 5.0e-12;
  real share_farads = 0.56e-12;
  real hold_farads = 4.5e-12;
  real ramp_leakage_amps = 0.0;
  real hold_leakage_amps = 0.0;

  // Shorted sensor
  // Under short_ohms the beta multiplier runs away, V_th rises to short_threshold_volts, RAMP stops at
  // ramp_ceiling_volts, and the short detector's output is high.
  real short_ohms = 10e3;
  real short_threshold_volts = 0.90;
  real ramp_ceiling_volts = 0.70;

  // State, each voltage valid at its reference time
  real ramp_volts = 0.0, ramp_slope = 0.0, ramp_time = 0.0;
  real hold_volts = 0.0, hold_slope = 0.0, hold_time = 0.0;
  real share_volts = 0.0;
  logic ramp_above = 1'b0;
  logic share_was_closed = 1'b0;
  realtime crossing_at_ns = 0.0, output_at_ns = 0.0;
  logic output_value = 1'b0;
  int crossing_serial = 0, output_serial = 0;

  initial comp = 1'b0;
  assign shorted = sense_ohms < short_ohms;

  // Interpolate a table in ln R, held flat outside it
  function automatic real at_sensor(input int figure, input real ohms);
    real fraction;
    if (ohms <= table_ohms[0]) return figures[figure][0];
    if (ohms >= table_ohms[POINTS - 1]) return figures[figure][POINTS - 1];
    for (int point = 1; point < POINTS; point++)
      if (ohms <= table_ohms[point]) begin
        fraction = $ln(ohms / table_ohms[point - 1]) / $ln(table_ohms[point] / table_ohms[point - 1]);
        return figures[figure][point - 1] + fraction * (figures[figure][point] - figures[figure][point - 1]);
      end
    return figures[figure][POINTS - 1];
  endfunction

  // Sensor current, ramp current and threshold
  // V(SENSE) and the mirror ratio come from the same front-end solve, so V(SENSE) cancels between the
  // ramp and the threshold as it does in the circuit.
  function automatic real sensor_amps();
    return at_sensor(SENSE_VOLTS, sense_ohms) / sense_ohms;
  endfunction

  function automatic real ramp_amps();
    return sensor_amps() / 5.0 * (1.0 + at_sensor(RATIO_ERROR, sense_ohms));
  endfunction

  function automatic real threshold_volts();
    if (shorted) return short_threshold_volts;
    return at_sensor(DIVIDER_GAIN, sense_ohms) *
           (at_sensor(SENSE_VOLTS, sense_ohms) + at_sensor(GAIN_OFFSET_VOLTS, sense_ohms));
  endfunction

  function automatic real now_s();
    return $realtime * 1e-9;
  endfunction

  // Set one figure: at a table point for a figure against the sensor, or for the corner with ohms 0
  task automatic set_figure(input string name, input real ohms, input real value);
    int point, figure;
    point = -1;
    for (int index = 0; index < POINTS; index++)
      if (ohms > 0.0 && $abs(ohms / table_ohms[index] - 1.0) < 1e-6) point = index;
    figure = name == "sense_volts" ? SENSE_VOLTS :
             name == "divider_gain" ? DIVIDER_GAIN :
             name == "gain_offset_volts" ? GAIN_OFFSET_VOLTS :
             name == "ratio_error" ? RATIO_ERROR :
             name == "comparator_delay_s" ? COMPARATOR_DELAY_S :
             name == "comparator_recovery_s" ? COMPARATOR_RECOVERY_S :
             name == "buffer_offset_volts" ? BUFFER_OFFSET_VOLTS :
             name == "comparator_offset_volts" ? COMPARATOR_OFFSET_VOLTS : -1;
    if (figure >= 0) begin
      if (point < 0) $fatal(1, "model figure %s at %g ohm is off the table", name, ohms);
      figures[figure][point] = value;
    end else begin
      if (ohms != 0.0) $fatal(1, "model figure %s takes no sensor", name);
      if (name == "ramp_farads") ramp_farads = value;
      else if (name == "share_farads") share_farads = value;
      else if (name == "hold_farads") hold_farads = value;
      else if (name == "ramp_leakage_amps") ramp_leakage_amps = value;
      else if (name == "hold_leakage_amps") hold_leakage_amps = value;
      else $fatal(1, "unknown model figure %s", name);
    end
    settle();
  endtask

  // Set the same figure at every table point
  task automatic set_flat(input string name, input real value);
    for (int index = 0; index < POINTS; index++) set_figure(name, table_ohms[index], value);
  endtask

  // Read figures from a file of lines "name ohms value"
  task automatic load(input string path);
    int file, fields, count;
    string name;
    real ohms, value;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model figures %s cannot be read", path);
    count = 0;
    while (!$feof(file)) begin
      fields = $fscanf(file, "%s %f %f\n", name, ohms, value);
      if (fields != 3) $fatal(1, "model figures %s: line %0d is not 'name ohms value'", path, count + 1);
      set_figure(name, ohms, value);
      count++;
    end
    $fclose(file);
    if (count == 0) $fatal(1, "model figures %s is empty", path);
  endtask

  // Bring both held voltages to the present time
  task automatic advance();
    real now;
    now = now_s();
    ramp_volts += ramp_slope * (now - ramp_time);
    if (shorted && ramp_volts > ramp_ceiling_volts) ramp_volts = ramp_ceiling_volts;
    ramp_time = now;
    hold_volts += hold_slope * (now - hold_time);
    hold_time = now;
  endtask

  // Apply the switches, then find the next crossing
  task automatic settle();
    advance();

    // hold capacitor tracks or droops
    if (hold_sw) begin
      hold_volts = threshold_volts();
      hold_slope = 0.0;
    end else hold_slope = hold_leakage_amps / hold_farads;

    // share capacitor reset, then charge sharing on the closing edge
    if (share_reset_sw && !share_sw) share_volts = 0.0;
    if (share_sw && !share_was_closed) begin
      ramp_volts = (ramp_farads * ramp_volts + share_farads * share_volts) / (ramp_farads + share_farads);
      share_volts = ramp_volts;
    end
    share_was_closed = share_sw;

    // ramp: reset, precharged by the buffer, or charged by the mirror
    if (reset_sw) begin
      ramp_volts = 0.0;
      ramp_slope = 0.0;
    end else if (precharge_sw) begin
      ramp_volts = hold_volts + at_sensor(BUFFER_OFFSET_VOLTS, sense_ohms);
      ramp_slope = hold_slope;
    end else
      ramp_slope = ((ramp_en ? ramp_amps() : 0.0) + ramp_leakage_amps) /
                   (ramp_farads + (share_sw ? share_farads : 0.0));
    if (share_sw) share_volts = ramp_volts;

    compare();
  endtask

  // Comparator: decide the side now, and time the next crossing from the ramp equation
  task automatic compare();
    real difference, closing;
    difference = ramp_volts - hold_volts - at_sensor(COMPARATOR_OFFSET_VOLTS, sense_ohms);
    if ((difference > 0.0) != ramp_above) flip(difference > 0.0);
    closing = ramp_above ? hold_slope - ramp_slope : ramp_slope - hold_slope;
    disable crossing_timer;
    if (shorted && !ramp_above && hold_volts + at_sensor(COMPARATOR_OFFSET_VOLTS, sense_ohms) >= ramp_ceiling_volts)
      closing = 0.0;
    if (closing > 0.0) begin
      crossing_at_ns = $realtime + (ramp_above ? difference : -difference) / closing * 1e9;
      crossing_serial++;
    end
  endtask

  // The output follows the side after the delay of a rising or a recovering comparator
  task automatic flip(input logic above);
    ramp_above = above;
    output_value = above;
    output_at_ns = $realtime +
                   1e9 * (above ? at_sensor(COMPARATOR_DELAY_S, sense_ohms) : at_sensor(COMPARATOR_RECOVERY_S, sense_ohms));
    disable output_timer;
    output_serial++;
  endtask

  // Timers restart whenever a new time is set
  // Icarus does not keep a task's automatic variables alive for a fork it leaves running, so each
  // pending event lives in module variables and its timer block is disabled and restarted instead.
  always @(crossing_serial) begin : crossing_timer
    #(crossing_at_ns - $realtime);
    advance();
    flip(!ramp_above);
  end

  always @(output_serial) begin : output_timer
    #(output_at_ns - $realtime);
    comp = output_value;
  end

  always @(ramp_en, reset_sw, share_sw, share_reset_sw, hold_sw, precharge_sw, buffer_drive, sense_ohms)
    settle();
endmodule
