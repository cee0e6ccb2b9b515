`timescale 1ns / 1ps

module hual_vn4w_reset_tb;

  localparam real PERIOD = 20.0;
  localparam real RAW_DELAY = 1.0;
  localparam int UNKNOWN_CYCLES = 6;
  localparam int TOGGLE_CYCLES = 6;
  localparam int RUN_CYCLES = 256;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       raw = 1'bx;
  logic [3:0] bits;
  logic [2:0] nbits;
  logic       valid;

  hual_vn4w dut (
    .clk   (clk),
    .rst_n (rst_n),
    .raw   (raw),
    .bits  (bits),
    .nbits (nbits),
    .valid (valid)
  );

  always #(PERIOD / 2) clk = ~clk;

  logic counting = 1'b0;
  int   unknown = 0;
  int   samples = 0;

  task automatic sample();
    foreach (bits[i])  if (bits[i]  !== 1'b0 && bits[i]  !== 1'b1) unknown++;
    foreach (nbits[i]) if (nbits[i] !== 1'b0 && nbits[i] !== 1'b1) unknown++;
    if (valid !== 1'b0 && valid !== 1'b1) unknown++;
    samples++;
  endtask

  // outputs sampled mid-cycle, away from the rising edge that moves them
  always @(negedge clk)
    if (counting) sample();

  // known raw bits after reset, from a 16-bit Fibonacci LFSR
  logic [15:0] lfsr = 16'hace1;

  initial begin
    // the reset is asynchronous, so the outputs must be known before any clock edge
    #(PERIOD / 4) rst_n = 1'b0;
    #(RAW_DELAY) sample();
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
