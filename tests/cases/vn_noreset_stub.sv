module hual_vn4w (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       raw,
  input  logic       hold,
  output logic       sample,
  output logic [3:0] bits,
  output logic [2:0] nbits,
  output logic       valid
);

  // flops without reset: outputs stay unknown until raw has filled them
  logic [3:0] shift;
  assign sample = shift[0];
  always_ff @(posedge clk) begin
    shift <= {shift[2:0], raw};
    bits  <= shift & {4{valid}};
    nbits <= {1'b0, shift[1:0]};
    valid <= shift[3];
  end

endmodule
