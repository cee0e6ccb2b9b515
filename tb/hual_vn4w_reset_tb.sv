`timescale 1ns / 1ps

module hual_vn4w_reset_tb;

  localparam real PERIOD = 20.0;
  localparam real RAW_DELAY = 1.0;
  localparam int UNKNOWN_CYCLES = 6;
  localparam int TOGGLE_CYCLES = 6;
  // past the health tests' start-up window of 1024 samples
  localparam int RUN_CYCLES = 1536;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       raw = 1'bx;
  logic [3:0] bits;
  logic [2:0] nbits;
  logic       valid;
  logic       sample;

  hual_vn4w dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .raw    (raw),
    .hold   (1'b0),
    .sample (sample),
    .bits   (bits),
    .nbits  (nbits),
    .valid  (valid)
  );

  // the post-processor behind the health tests, at the default cutoffs
  logic [3:0]  top_bits;
  logic [2:0]  top_nbits;
  logic        top_valid;
  logic        ready;
  logic        alarm;
  logic [15:0] rct_failures;
  logic [15:0] apt_failures;

  hual_logic top (
    .clk          (clk),
    .rst_n        (rst_n),
    .raw          (raw),
    .rct_cutoff   (8'd57),
    .apt_cutoff   (11'd859),
    .alarm_window (16'd16384),
    .alarm_count  (4'd6),
    .bits         (top_bits),
    .nbits        (top_nbits),
    .valid        (top_valid),
    .ready        (ready),
    .alarm        (alarm),
    .rct_failures (rct_failures),
    .apt_failures (apt_failures)
  );

  always #(PERIOD / 2) clk = ~clk;

  logic counting = 1'b0;
  int   unknown = 0;
  int   samples = 0;

  function automatic int unknown_bits(logic [63:0] value, int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
    return count;
  endfunction

  task automatic check();
    unknown += unknown_bits(bits, 4) + unknown_bits(nbits, 3) + unknown_bits(valid, 1)
               + unknown_bits(sample, 1);
    unknown += unknown_bits(top_bits, 4) + unknown_bits(top_nbits, 3) + unknown_bits(top_valid, 1);
    unknown += unknown_bits(ready, 1) + unknown_bits(alarm, 1);
    unknown += unknown_bits(rct_failures, 16) + unknown_bits(apt_failures, 16);
    samples++;
  endtask

  // outputs sampled mid-cycle, away from the rising edge that moves them
  always @(negedge clk)
    if (counting) check();

  // known raw bits after reset, from a 16-bit Fibonacci LFSR
  logic [15:0] lfsr = 16'hace1;

  initial begin
    // the reset is asynchronous, so the outputs must be known before any clock edge
    #(PERIOD / 4) rst_n = 1'b0;
    #(RAW_DELAY) check();
    counting = 1'b1;

    repeat (UNKNOWN_CYCLES) @(posedge clk);
    repeat (TOGGLE_CYCLES) begin
      @(posedge clk);
      #(RAW_DELAY) raw = (raw === 1'b1) ? 1'b0 : 1'b1;
    end

    @(posedge clk);
    #(RAW_DELAY);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      raw  = lfsr[0];
      lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
      @(posedge clk);
      #(RAW_DELAY);
    end

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
