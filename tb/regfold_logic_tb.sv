`timescale 1ns / 1ps

module regfold_logic_tb;

  localparam real CLOCK_PERIOD = 3906.25;
  localparam real CAPACITANCE = 4.0e-12;
  localparam real THRESHOLD = 0.5;
  localparam real COMPARATOR_DELAY = 20.0;
  localparam int FRAME_CYCLES = 340;
  localparam real FRAME = FRAME_CYCLES * CLOCK_PERIOD;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [2:0]  folds = 3'b000;
  logic        comp = 1'b0;
  logic        wide_request = 1'b0;
  logic [11:0] code;
  logic [12:0] raw;
  logic        ready, over, under, wide, integrate, clear;

  regfold_logic dut (
      .clk(clk), .rst_n(rst_n), .folds(folds), .comp(comp), .wide_request(wide_request),
      .code(code), .raw(raw), .ready(ready), .over(over), .under(under),
      .wide(wide), .integrate(integrate), .clear(clear)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  int failures = 0;
  int reset_unknown = 0;

  // analog stand-in: ping-pong integrator, gray fold counter, comparator with delay,
  // computed in continuous time so that the reference knows every crossing exactly
  real current = 0.0;
  real step_from = 0.0;
  event current_step;
  real residue_voltage = 0.0;
  real residue_start = 0.0;
  int  true_folds = 0;
  int  frame_cycle = 0;

  function automatic logic [2:0] gray_next(input logic [2:0] gray);
    logic parity;
    parity = ^gray;
    if (!parity)       return gray ^ 3'b001;
    else if (gray[0])  return gray ^ 3'b010;
    else               return gray ^ 3'b100;
  endfunction

  always @(posedge clk) begin
    if (!rst_n) frame_cycle <= 0;
    else        frame_cycle <= (frame_cycle == FRAME_CYCLES - 1) ? 0 : frame_cycle + 1;
  end

  always @(posedge clear) begin
    folds = 3'b000;
    comp = 1'b0;
    true_folds = 0;
  end

  // integration: a fold is swapped only if its comparator edge comes while integrate is high
  always @(posedge integrate) begin : integration
    real fold_start, voltage_start, to_crossing, to_swap;
    logic ended, swapped;
    fold_start = $realtime;
    voltage_start = 0.0;
    ended = 1'b0;
    while (!ended) begin
      if (current > 0.0) begin
        to_crossing = CAPACITANCE * (THRESHOLD - voltage_start) / current * 1.0e9;
        to_swap = to_crossing + COMPARATOR_DELAY;
      end else begin
        to_crossing = 1.0e12;
        to_swap = 1.0e12;
      end
      swapped = 1'b0;
      fork : wait_fold
        begin #(to_swap); swapped = 1'b1; end
        begin @(negedge integrate); ended = 1'b1; end
        begin @(current_step); end
      join_any
      disable wait_fold;
      if (!ended && !swapped) begin
        voltage_start = voltage_start + step_from * ($realtime - fold_start) * 1.0e-9 / CAPACITANCE;
        fold_start = $realtime;
      end else if (!ended) begin
        folds = gray_next(folds);
        true_folds = true_folds + 1;
        comp = 1'b1;
        #1 comp = 1'b0;
        fold_start = $realtime - 1.0;
        voltage_start = current * 1.0e-9 / CAPACITANCE;
      end
    end
    residue_voltage = voltage_start + current * ($realtime - fold_start) * 1.0e-9 / CAPACITANCE;
    if (residue_voltage < 0.0) residue_voltage = 0.0;
    if (residue_voltage > THRESHOLD) begin
      // crossed but not swapped: the comparator rises after its delay and stays high
      #(COMPARATOR_DELAY) comp = 1'b1;
    end
  end

  // residue: the bench ramp falls from the threshold over cycles 264 to 327
  always @(posedge clk) begin
    if (rst_n && frame_cycle == 263) begin
      residue_start = $realtime;
      if (residue_voltage <= THRESHOLD && residue_voltage > 0.0) begin
        #(64.0 * CLOCK_PERIOD * (1.0 - residue_voltage / THRESHOLD) + COMPARATOR_DELAY);
        comp = 1'b1;
      end
    end
  end

  // reference result of one frame
  task automatic expected_result(output int exp_raw, output int exp_code, output logic exp_over,
                                 output logic exp_under, output int exp_fine);
    int counted, sum, k;
    exp_fine = 0;
    for (k = 0; k < 64; k++)
      if (residue_voltage > THRESHOLD ||
          (residue_voltage > 0.0 &&
           k * CLOCK_PERIOD > 64.0 * CLOCK_PERIOD * (1.0 - residue_voltage / THRESHOLD) + COMPARATOR_DELAY))
        exp_fine++;
    counted = (true_folds > 127) ? 127 : true_folds;
    sum = 64 * counted + exp_fine;
    exp_raw = (sum > 8191) ? 8191 : sum;
    exp_over = (true_folds > 127) || (sum > 256 + 4095);
    exp_under = !exp_over && (sum < 256);
    exp_code = exp_over ? 4095 : (exp_under ? 0 : sum - 256);
  endtask

  task automatic check(input string name, input logic condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", name, $time);
    end
  endtask

  // run one frame at a current and check its result
  task automatic run_frame(input string name, input real amps, output int got_raw);
    int exp_raw, exp_code, exp_fine;
    logic exp_over, exp_under;
    current = amps;
    @(posedge ready);
    #1;
    expected_result(exp_raw, exp_code, exp_over, exp_under, exp_fine);
    $display("%-22s current %8.2f nA folds %3d residue %6.4f V  raw %4d (expected %4d) code %4d over %0d under %0d",
             name, amps * 1.0e9, true_folds, residue_voltage, raw, exp_raw, code, over, under);
    check({name, " raw"}, raw == exp_raw);
    check({name, " code"}, code == exp_code);
    check({name, " over"}, over == exp_over);
    check({name, " under"}, under == exp_under);
    got_raw = raw;
  endtask

  // current change inside the integration window
  task automatic set_current(input real amps);
    step_from = current;
    current = amps;
    -> current_step;
  endtask

  // current whose last crossing lands a given time before integrate falls
  function automatic real current_for_crossing(input int fold_number, input real before_end);
    real window;
    window = 256.0 * CLOCK_PERIOD * 1.0e-9;
    return fold_number * CAPACITANCE * THRESHOLD / (window - before_end * 1.0e-9
                                                    - (fold_number - 1) * COMPARATOR_DELAY * 1.0e-9);
  endfunction

  int got, frames_seen;
  logic [8:0] wide_changes;
  logic previous_wide;

  initial begin
    // reset with the clock running
    repeat (3) @(posedge clk);
    #1;
    if ($isunknown(code))      reset_unknown++;
    if ($isunknown(raw))       reset_unknown++;
    if ($isunknown(ready))     reset_unknown++;
    if ($isunknown(over))      reset_unknown++;
    if ($isunknown(under))     reset_unknown++;
    if ($isunknown(wide))      reset_unknown++;
    if ($isunknown(integrate)) reset_unknown++;
    if ($isunknown(clear))     reset_unknown++;
    check("reset clear asserted", clear === 1'b1);
    check("reset integrate low", integrate === 1'b0);
    @(negedge clk);
    rst_n = 1'b1;

    // integrate window is exactly 256 cycles
    begin
      realtime rise, fall;
      @(posedge integrate); rise = $realtime;
      @(negedge integrate); fall = $realtime;
      check("integrate width", (fall - rise) > 256.0 * CLOCK_PERIOD - 1.0 && (fall - rise) < 256.0 * CLOCK_PERIOD + 1.0);
    end
    @(posedge ready);

    run_frame("mid scale", 72.0e-9, got);
    run_frame("low end", 8.0e-9, got);
    run_frame("high end", 136.0e-9, got);
    run_frame("above range", 140.0e-9, got);
    check("above range flags over", over === 1'b1);

    // late fold: the 37th crossing is not swapped and reads as 64 in fine
    run_frame("late fold", current_for_crossing(37, 0.5 * COMPARATOR_DELAY), got);
    check("late fold reads one more fold", got == 64 * 37);

    // residue at zero: the last swap just before integrate falls
    run_frame("residue at zero", current_for_crossing(37, 4.0 * COMPARATOR_DELAY), got);
    check("residue at zero", got == 64 * 37);

    // residue just under the threshold
    run_frame("residue near threshold", current_for_crossing(37, -600.0), got);

    // overload: I0 plus two tail currents, and more
    run_frame("overload", 72.0e-9 + 2.0 * 0.8e-6, got);
    check("overload flags over", over === 1'b1 && code == 12'd4095);
    run_frame("heavy overload", 2.5e-6, got);
    check("heavy overload flags over", over === 1'b1);

    // a short overload inside a mid-scale frame must still read over range
    current = 72.0e-9;
    wait (frame_cycle == 100);
    set_current(72.0e-9 + 2.0 * 0.8e-6);
    wait (frame_cycle == 112);
    set_current(72.0e-9);
    run_frame("short overload", 72.0e-9, got);
    check("short overload flags over", over === 1'b1);

    // negative current stops folding
    run_frame("negative current", -20.0e-9, got);
    check("negative current flags under", under === 1'b1 && code == 12'd0);

    // range change takes effect at the next frame only
    previous_wide = wide;
    current = 72.0e-9;
    wait (frame_cycle == 100);
    wide_request = 1'b1;
    wait (frame_cycle == 300);
    check("range held within frame", wide == previous_wide);
    wait (frame_cycle == 5);
    check("range applied at next frame", wide === 1'b1);
    run_frame("wide range frame", 72.0e-9, got);
    wide_request = 1'b0;

    run_frame("back to mid scale", 72.0e-9, got);

    $display("reset_unknown_outputs = %0d", reset_unknown);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog
  initial begin
    #(20.0 * FRAME);
    $display("FAIL watchdog");
    $display("reset_unknown_outputs = %0d", reset_unknown);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
