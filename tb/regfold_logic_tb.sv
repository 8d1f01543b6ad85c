`timescale 1ns / 1ps

module regfold_logic_tb;

  localparam real CLOCK_PERIOD = 3906.25;
  localparam real CAPACITANCE = 4.0e6;  // 4 pF in nA ns per volt
  localparam real THRESHOLD = 0.5;
  localparam real STANDING_CURRENT = 72.0;
  localparam int  FRAME_CYCLES = 340;
  localparam int  LOAD_CYCLE = 330;
  localparam int  MAX_CASES = 512;
  localparam int  FIELDS = 14;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [2:0]  folds = 3'b000;
  logic        comp = 1'b0;
  logic        wide_request = 1'b0;
  logic [5:0]  trim_request = 6'd0;
  logic        single = 1'b0;
  logic        start = 1'b0;
  logic [11:0] code;
  logic [12:0] raw;
  logic [5:0]  trim;
  logic        ready, over, under, wide, busy, integrate, clear;

  regfold_logic dut (
      .clk(clk), .rst_n(rst_n), .folds(folds), .comp(comp), .wide_request(wide_request),
      .trim_request(trim_request), .single(single), .start(start),
      .code(code), .raw(raw), .ready(ready), .over(over), .under(under),
      .wide(wide), .trim(trim), .busy(busy), .integrate(integrate), .clear(clear)
  );

  always #(CLOCK_PERIOD / 2.0) clk = ~clk;

  int failures = 0;
  int reset_unknown = 0;

  // cases
  string case_name [MAX_CASES];
  real   case_current [MAX_CASES];
  real   case_delay [MAX_CASES];
  int    case_single [MAX_CASES];
  int    case_request_cycle [MAX_CASES];
  int    case_idle_cycles [MAX_CASES];
  int    case_start_cycles [MAX_CASES];
  int    case_wide [MAX_CASES];
  int    case_trim [MAX_CASES];
  int    case_ready [MAX_CASES];
  int    case_raw [MAX_CASES];
  int    case_code [MAX_CASES];
  int    case_over [MAX_CASES];
  int    case_under [MAX_CASES];
  int    case_count = 0;

  task automatic read_cases();
    string path, line, first, name, extra;
    int fd, items, line_number, index;
    int single_mode, request_cycle, idle_cycles, start_cycles, wide_value, trim_value;
    int ready_value, raw_value, code_value, over_value, under_value;
    real current_value, delay_value;
    if (!$value$plusargs("cases=%s", path)) begin
      $display("ERROR no cases file given (+cases=FILE)");
      failures++;
      return;
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("ERROR cannot open cases file %s", path);
      failures++;
      return;
    end
    line_number = 0;
    while ($fgets(line, fd) > 0) begin
      line_number++;
      first = "";
      if ($sscanf(line, "%s", first) < 1 || first.len() == 0 || first.substr(0, 0) == "#") continue;
      extra = "";
      items = $sscanf(line, "%s %d %f %f %d %d %d %d %d %d %d %d %d %d %s", name, single_mode,
                      current_value, delay_value, request_cycle, idle_cycles, start_cycles, wide_value,
                      trim_value, ready_value, raw_value, code_value, over_value, under_value, extra);
      if (items != FIELDS || extra.len() != 0) begin
        $display("ERROR %s:%0d: expected %0d fields: %s", path, line_number, FIELDS, line);
        failures++;
        continue;
      end
      if (case_count == MAX_CASES) begin
        $display("ERROR %s: more than %0d cases", path, MAX_CASES);
        failures++;
        break;
      end
      index = case_count;
      case_name[index] = name;
      case_single[index] = single_mode;
      case_current[index] = current_value;
      case_delay[index] = delay_value;
      case_request_cycle[index] = request_cycle;
      case_idle_cycles[index] = idle_cycles;
      case_start_cycles[index] = start_cycles;
      case_wide[index] = wide_value;
      case_trim[index] = trim_value;
      case_ready[index] = ready_value;
      case_raw[index] = raw_value;
      case_code[index] = code_value;
      case_over[index] = over_value;
      case_under[index] = under_value;
      case_count++;
    end
    $fclose(fd);
    if (case_count == 0) begin
      $display("ERROR no cases in %s", path);
      failures++;
    end else if (case_single[0] != 0 || case_ready[0] != 1) begin
      $display("ERROR %s: the first case must be a continuous frame", path);
      failures++;
      case_count = 0;
    end
  endtask

  // analog stand-in: Gm stage, trim DAC, ping-pong integrator, gray fold count, comparator with delay,
  // computed in continuous time so that every crossing is known exactly
  real signal = 0.0;
  real current = STANDING_CURRENT;
  real step_from = 0.0;
  real comparator_delay = 20.0;
  real residue_voltage = 0.0;
  int  true_folds = 0;
  event current_step;
  event input_change;

  function automatic real gm_gain(input logic range_wide);
    return range_wide ? 1.0 : 4.0;
  endfunction

  function automatic logic [2:0] gray_next(input logic [2:0] gray);
    logic parity;
    parity = ^gray;
    if (!parity)       return gray ^ 3'b001;
    else if (gray[0])  return gray ^ 3'b010;
    else               return gray ^ 3'b100;
  endfunction

  // the current follows the range and trim that the sequencer drives, so a late or early change shows
  always @(wide or trim or input_change) begin : integrator_current
    real updated;
    updated = STANDING_CURRENT + gm_gain(wide === 1'b1) * signal + $signed(trim);
    if (updated != current) begin
      step_from = current;
      current = updated;
      -> current_step;
    end
  end

  always @(posedge clear) begin
    folds = 3'b000;
    comp = 1'b0;
    true_folds = 0;
  end

  // integration: a fold is swapped only if its comparator edge comes while integrate is high
  always @(posedge integrate) begin : integration
    real voltage, since, to_swap, used, rise;
    logic ended, swapped, stepped;
    voltage = 0.0;
    since = $realtime;
    ended = 1'b0;
    while (!ended) begin
      if (current > 0.0) begin
        to_swap = CAPACITANCE * (THRESHOLD - voltage) / current;
        to_swap = (to_swap > 0.0 ? to_swap : 0.0) + comparator_delay;
      end else begin
        to_swap = 1.0e12;
      end
      swapped = 1'b0;
      stepped = 1'b0;
      fork : wait_fold
        begin #(to_swap); swapped = 1'b1; end
        begin @(negedge integrate); ended = 1'b1; end
        begin @(current_step); stepped = 1'b1; end
      join_any
      disable wait_fold;
      used = stepped ? step_from : current;
      voltage = voltage + used * ($realtime - since) / (CAPACITANCE);
      if (voltage < 0.0) voltage = 0.0;
      since = $realtime;
      if (swapped && !ended && !stepped) begin
        folds = gray_next(folds);
        true_folds++;
        comp = 1'b1;
        comp <= #1 1'b0;
        voltage = 0.0;
      end
    end
    residue_voltage = voltage;
    if (residue_voltage > THRESHOLD) begin
      // crossed but not swapped: the comparator rises after its delay and stays high
      rise = comparator_delay - (residue_voltage - THRESHOLD) * CAPACITANCE / current;
      #(rise > 0.0 ? rise : 0.0) comp = 1'b1;
    end
  end

  // residue: the bench ramp falls from the threshold over 64 cycles, four cycles after integrate falls
  always @(negedge integrate) begin : residue
    repeat (4) @(posedge clk);
    if (residue_voltage <= THRESHOLD && residue_voltage > 0.0) begin
      #(64.0 * CLOCK_PERIOD * (1.0 - residue_voltage / THRESHOLD) + comparator_delay);
      comp = 1'b1;
    end
  end

  // stimulus
  int start_remaining = 0;
  realtime start_fell = -1.0;
  logic wide_request_sampled;
  logic [5:0] trim_request_sampled;

  always @(posedge clk) begin
    wide_request_sampled <= wide_request;
    trim_request_sampled <= trim_request;
  end

  // every step of the bench is taken in the middle of a clock cycle
  task automatic next_cycle();
    @(negedge clk);
    if (start_remaining > 0) begin
      start_remaining--;
      if (start_remaining == 0) begin
        start = 1'b0;
        start_fell = $realtime;
      end
    end
  endtask

  task automatic present_requests(input int index);
    wide_request = case_wide[index][0];
    trim_request = case_trim[index][5:0];
    if (case_single[index] != 0) single = 1'b1;
  endtask

  // a single frame asks by START, a continuous one by SINGLE low
  task automatic request_frame(input int index);
    if (case_single[index] != 0) begin
      // a request is a rise of START, so two pulses without a low clock between are one request
      if (start === 1'b1 || start_fell == $realtime) begin
        $display("ERROR case %s: its START pulse joins the one before", case_name[index]);
        failures++;
      end
      start = 1'b1;
      start_remaining = case_start_cycles[index];
    end else begin
      single = 1'b0;
    end
  endtask

  // checks, each item counted once a case
  int case_failures;
  string failed_items;
  string label = "reset";

  task automatic check(input string item, input logic condition, input int cycle);
    if (!condition) begin
      if (!has_item(failed_items, item)) begin
        failed_items = {failed_items, " ", item, " "};
        case_failures++;
        $display("FAIL %s %s at cycle %0d (%0t)", label, item, cycle, $time);
      end
    end
  endtask

  function automatic bit has_item(input string list, input string item);
    string marked;
    marked = {" ", item, " "};
    for (int position = 0; position + marked.len() <= list.len(); position++)
      if (list.substr(position, position + marked.len() - 1) == marked) return 1'b1;
    return 1'b0;
  endfunction

  int held_raw = 0, held_code = 0, held_over = 0, held_under = 0;

  task automatic check_held(input int cycle);
    check("raw held", raw === 13'(held_raw), cycle);
    check("code held", code === 12'(held_code), cycle);
    check("over held", over === 1'(held_over), cycle);
    check("under held", under === 1'(held_under), cycle);
  endtask

  // idle cycles: capacitors held empty, no frame, results kept, range and trim follow their requests
  task automatic idle_cycle(input int cycle);
    check("idle clear", clear === 1'b1, cycle);
    check("idle integrate", integrate === 1'b0, cycle);
    check("idle ready", ready === 1'b0, cycle);
    check("idle busy", busy === 1'b0, cycle);
    check("idle range", wide === wide_request_sampled, cycle);
    check("idle trim", trim === trim_request_sampled, cycle);
    check_held(cycle);
  endtask

  task automatic frame_cycle(input int index, input int cycle);
    check("clear", clear === (cycle <= 3), cycle);
    check("integrate", integrate === (cycle >= 4 && cycle <= 259), cycle);
    check("ready", ready === (cycle == LOAD_CYCLE), cycle);
    check("busy", busy === 1'b1, cycle);
    check("range", wide === case_wide[index][0], cycle);
    check("trim", trim === case_trim[index][5:0], cycle);
    if (cycle == LOAD_CYCLE) begin
      $display("%-28s current %9.3f nA trim %3d wide %0d delay %6.3f ns folds %3d residue %7.5f V  raw %4d (model %4d) code %4d over %0d under %0d",
               case_name[index], case_current[index], case_trim[index], case_wide[index], case_delay[index],
               true_folds, residue_voltage, raw, case_raw[index], code, over, under);
      check("raw", raw === 13'(case_raw[index]), cycle);
      check("code", code === 12'(case_code[index]), cycle);
      check("over", over === 1'(case_over[index]), cycle);
      check("under", under === 1'(case_under[index]), cycle);
      held_raw = raw;
      held_code = code;
      held_over = over;
      held_under = under;
    end else if (cycle > LOAD_CYCLE) begin
      check_held(cycle);
    end
  endtask

  task automatic run_case(input int index);
    int cycle, following;
    label = case_name[index];
    case_failures = 0;
    failed_items = "";
    following = index + 1;
    if (case_ready[index] == 0) begin
      held_raw = case_raw[index];
      held_code = case_code[index];
      held_over = case_over[index];
      held_under = case_under[index];
    end

    // idle stretch before the frame, or the whole case
    for (cycle = 1; cycle <= case_idle_cycles[index]; cycle++) begin
      if (cycle == 1 && case_request_cycle[index] < 0) present_requests(index);
      if (cycle == 1 && case_ready[index] == 0) begin
        signal = case_current[index] - STANDING_CURRENT;
        -> input_change;
      end
      idle_cycle(cycle);
      if (cycle == case_idle_cycles[index] && case_ready[index] != 0) request_frame(index);
      next_cycle();
    end

    if (case_ready[index] != 0) begin
      comparator_delay = case_delay[index];
      signal = (case_current[index] - STANDING_CURRENT) / gm_gain(case_wide[index][0]);
      -> input_change;
      for (cycle = 0; cycle < FRAME_CYCLES; cycle++) begin
        frame_cycle(index, cycle);
        if (following < case_count && case_request_cycle[following] == cycle) begin
          present_requests(following);
          if (case_idle_cycles[following] == 0) request_frame(following);
        end
        next_cycle();
      end
    end else begin
      $display("%-28s idle %0d cycles, raw %4d code %4d over %0d under %0d held", case_name[index],
               case_idle_cycles[index], raw, code, over, under);
    end
    failures += case_failures;
  endtask

  task automatic check_reset_outputs();
    if ($isunknown(code))      reset_unknown++;
    if ($isunknown(raw))       reset_unknown++;
    if ($isunknown(ready))     reset_unknown++;
    if ($isunknown(over))      reset_unknown++;
    if ($isunknown(under))     reset_unknown++;
    if ($isunknown(wide))      reset_unknown++;
    if ($isunknown(trim))      reset_unknown++;
    if ($isunknown(busy))      reset_unknown++;
    if ($isunknown(integrate)) reset_unknown++;
    if ($isunknown(clear))     reset_unknown++;
  endtask

  initial begin
    read_cases();

    // reset with the clock running, the first case's requests already presented
    if (case_count > 0) present_requests(0);
    repeat (3) @(posedge clk);
    #1;
    check_reset_outputs();
    check("reset clear asserted", clear === 1'b1, 0);
    check("reset integrate low", integrate === 1'b0, 0);
    check("reset busy in continuous mode", busy === 1'b1, 0);
    failures += case_failures;
    @(negedge clk);
    rst_n = 1'b1;

    // the released reset leaves the bench in the middle of the first frame's cycle 0
    for (int index = 0; index < case_count; index++) run_case(index);

    // reset in single mode leaves the channel idle
    label = "single mode reset";
    case_failures = 0;
    failed_items = "";
    if (case_count > 0) begin
      rst_n = 1'b0;
      single = 1'b1;
      start = 1'b1;
      repeat (3) @(posedge clk);
      #1;
      check_reset_outputs();
      check("single reset busy low", busy === 1'b0, 0);
      @(negedge clk);
      rst_n = 1'b1;
      held_raw = 0;
      held_code = 0;
      held_over = 0;
      held_under = 0;
      // START held through reset is not a request
      repeat (FRAME_CYCLES) begin
        idle_cycle(0);
        next_cycle();
      end
      start = 1'b0;
      failures += case_failures;
    end

    $display("cases = %0d", case_count);
    $display("reset_unknown_outputs = %0d", reset_unknown);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
