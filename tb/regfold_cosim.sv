`timescale 1ns / 1ps

// d_cosim takes one input and one output vector, most significant bit first
module regfold_cosim (
    input  wire [6:0] inputs,
    output wire [11:0] outputs
);

  // adc_bridge passes x while its input lies inside the threshold band, and Icarus takes
  // 0 to x and x to 1 as two edges, so every input is read as high only when it is a clean 1
  wire        clk          = (inputs[6] === 1'b1);
  wire        rst_n        = (inputs[5] === 1'b1);
  wire [2:0]  folds        = {inputs[4] === 1'b1, inputs[3] === 1'b1, inputs[2] === 1'b1};
  wire        comp         = (inputs[1] === 1'b1);
  wire        wide_request = (inputs[0] === 1'b1);

  wire [11:0] code;
  wire [12:0] raw;
  wire [5:0]  trim;
  wire        ready, over, under, wide, busy, integrate, clear;

  // continuous frames at trim code 0
  regfold_logic logic_block (
      .clk(clk), .rst_n(rst_n), .folds(folds), .comp(comp), .wide_request(wide_request),
      .trim_request(6'd0), .single(1'b0), .start(1'b0),
      .code(code), .raw(raw), .ready(ready), .over(over), .under(under),
      .wide(wide), .trim(trim), .busy(busy), .integrate(integrate), .clear(clear)
  );

  assign outputs = {integrate, clear, wide, ready, over, under, trim};

  // more than one fold a clock is never expected at mid scale, so the bench log shows it
  always @(posedge clk)
    if (logic_block.counting_folds && logic_block.folds_step > 1)
      $display("regfold fold step time_ns=%0.3f cycle=%0d step=%0d folds=%b",
               $realtime, logic_block.cycle, logic_block.folds_step, logic_block.folds_sync);

  // the conversion bench reads each result from the simulator log
  always @(posedge clk)
    if (ready)
      $display("regfold result time_ns=%0.3f raw=%0d code=%0d over=%0d under=%0d folds=%0d fine=%0d",
               $realtime, raw, code, over, under, logic_block.fold_count, logic_block.fine);

endmodule
