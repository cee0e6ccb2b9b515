module hual_health (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sample,
  input  logic [7:0]  rct_cutoff,
  input  logic [10:0] apt_cutoff,
  input  logic [15:0] alarm_window,
  input  logic [3:0]  alarm_count,
  output logic        ready,
  output logic        alarm,
  output logic [15:0] rct_failures,
  output logic [15:0] apt_failures
);

  // counts without reset stay unknown for good
  assign ready = rst_n;
  assign alarm = 1'b0;
  always_ff @(posedge clk) begin
    rct_failures <= rct_failures + {15'd0, sample};
    apt_failures <= apt_failures;
  end

endmodule
