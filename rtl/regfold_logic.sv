`timescale 1ns / 1ps

module regfold_logic #(
    parameter int FRAME_CYCLES = 340,
    parameter int CLEAR_END = 3,
    parameter int INTEGRATE_START = 4,
    parameter int INTEGRATE_END = 259,
    parameter int RESIDUE_START = 264,
    parameter int RESIDUE_SAMPLES = 64,
    parameter int SYNC_LATENCY = 2,
    parameter int LOAD_CYCLE = 330,
    parameter int CODE_OFFSET = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  folds,
    input  logic        comp,
    input  logic        wide_request,
    input  logic [5:0]  trim_request,
    input  logic        single,
    input  logic        start,
    output logic [11:0] code,
    output logic [12:0] raw,
    output logic        ready,
    output logic        over,
    output logic        under,
    output logic        wide,
    output logic [5:0]  trim,
    output logic        busy,
    output logic        integrate,
    output logic        clear
);

  localparam int FOLD_MAX = 127;
  localparam int RAW_MAX = 8191;
  localparam int CODE_MAX = 4095;

  logic [8:0] cycle;
  logic [8:0] next_cycle;
  logic       idle, next_idle;
  logic       frame_done, frame_start;
  logic       start_previous, start_seen, start_pending;

  logic [2:0] folds_meta, folds_sync;
  logic       comp_meta, comp_sync;

  logic [2:0] folds_binary, folds_previous, folds_step;
  logic [7:0] fold_sum;
  logic [6:0] fold_count;
  logic       fold_saturated;
  logic [6:0] fine;

  logic       counting_folds, counting_fine;
  logic [13:0] raw_sum;

  // frame counter
  // an idle channel parks in cycle 0, so clear stays asserted and the requests keep loading
  assign start_seen  = start && !start_previous;
  assign frame_done  = idle || (cycle == FRAME_CYCLES - 1);
  assign frame_start = frame_done && (!single || start_seen || start_pending);
  assign next_idle   = frame_done && !frame_start;
  assign next_cycle  = frame_done ? 9'd0 : cycle + 9'd1;

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      cycle <= 9'd0;
      idle  <= single;
    end else begin
      cycle <= next_cycle;
      idle  <= next_idle;
    end
  end

  assign busy = !idle;

  // start requests
  // a START held high through reset is not a request, only a rise after it is
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      start_previous <= 1'b1;
      start_pending  <= 1'b0;
    end else begin
      start_previous <= start;
      if (!single || frame_start) start_pending <= 1'b0;
      else if (start_seen)        start_pending <= 1'b1;
    end
  end

  // phase outputs, registered so that the analog switches see clean edges
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      clear     <= 1'b1;
      integrate <= 1'b0;
      wide      <= wide_request;
      trim      <= trim_request;
    end else begin
      clear     <= (next_cycle <= CLEAR_END);
      integrate <= (next_cycle >= INTEGRATE_START) && (next_cycle <= INTEGRATE_END);
      if (next_cycle == 9'd0) begin
        wide <= wide_request;
        trim <= trim_request;
      end
    end
  end

  // two-flop synchronisers
  always_ff @(posedge clk) begin
    if (!rst_n) begin
      folds_meta <= 3'b000;
      folds_sync <= 3'b000;
      comp_meta  <= 1'b0;
      comp_sync  <= 1'b0;
    end else begin
      folds_meta <= folds;
      folds_sync <= folds_meta;
      comp_meta  <= comp;
      comp_sync  <= comp_meta;
    end
  end

  // gray difference, up to seven folds a clock
  assign folds_binary = {folds_sync[2],
                         folds_sync[2] ^ folds_sync[1],
                         folds_sync[2] ^ folds_sync[1] ^ folds_sync[0]};
  assign folds_step = folds_binary - folds_previous;
  assign fold_sum = {1'b0, fold_count} + {5'b0, folds_step};

  assign counting_folds = (cycle >= INTEGRATE_START) && (cycle < LOAD_CYCLE);

  // the sample of cycle n reaches comp_sync at the edge that ends cycle n + 1
  assign counting_fine = (cycle >= RESIDUE_START + SYNC_LATENCY - 1) &&
                         (cycle < RESIDUE_START + SYNC_LATENCY - 1 + RESIDUE_SAMPLES);

  always_ff @(posedge clk) begin
    if (!rst_n || cycle <= CLEAR_END) begin
      folds_previous <= 3'b000;
      fold_count     <= 7'd0;
      fold_saturated <= 1'b0;
      fine           <= 7'd0;
    end else begin
      if (counting_folds) begin
        folds_previous <= folds_binary;
        if (fold_sum > FOLD_MAX) begin
          fold_count     <= 7'(FOLD_MAX);
          fold_saturated <= 1'b1;
        end else begin
          fold_count <= fold_sum[6:0];
        end
      end
      if (counting_fine && comp_sync) fine <= fine + 7'd1;
    end
  end

  // result
  assign raw_sum = {fold_count, 6'b000000} + {7'b0, fine};

  always_ff @(posedge clk) begin
    if (!rst_n) begin
      raw   <= 13'd0;
      code  <= 12'd0;
      over  <= 1'b0;
      under <= 1'b0;
      ready <= 1'b0;
    end else begin
      ready <= 1'b0;
      if (cycle == LOAD_CYCLE - 1) begin
        ready <= 1'b1;
        raw   <= (raw_sum > RAW_MAX) ? 13'(RAW_MAX) : raw_sum[12:0];
        if (fold_saturated || raw_sum > CODE_OFFSET + CODE_MAX) begin
          code  <= 12'(CODE_MAX);
          over  <= 1'b1;
          under <= 1'b0;
        end else if (raw_sum < CODE_OFFSET) begin
          code  <= 12'd0;
          over  <= 1'b0;
          under <= 1'b1;
        end else begin
          code  <= 12'(raw_sum - CODE_OFFSET);
          over  <= 1'b0;
          under <= 1'b0;
        end
      end
    end
  end

endmodule
