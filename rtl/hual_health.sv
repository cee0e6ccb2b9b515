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

  // The sample comes from a falling-edge register, so it has half a cycle.
  // Every compare is made on the registers alone and the sample only
  // selects among the results.

  // repetition count
  logic       rct_last;
  logic [7:0] rct_run;
  logic [7:0] rct_up;
  logic       rct_same;
  logic       rct_fail;
  assign rct_up   = rct_run + 8'd1;
  assign rct_same = (sample == rct_last);
  assign rct_fail = rct_same ? (rct_up >= rct_cutoff) : (8'd1 >= rct_cutoff);

  // adaptive proportion, 1024-sample window from its first sample
  logic [9:0]  apt_index;
  logic        apt_ref;
  logic [10:0] apt_count;
  logic [10:0] apt_up;
  logic [10:0] apt_next;
  logic        apt_fail;
  assign apt_up   = apt_count + 11'd1;
  assign apt_next = (apt_index == 10'd0) ? 11'd1 : (sample == apt_ref) ? apt_up : apt_count;
  assign apt_fail = (apt_index == 10'd0) ? (11'd1 >= apt_cutoff)
                  : (sample == apt_ref)  ? (apt_up >= apt_cutoff)
                  :                        (apt_count >= apt_cutoff);

  logic fail;
  assign fail = rct_fail || apt_fail;

  // a failed test starts afresh with the next sample
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rct_last  <= 1'b0;
      rct_run   <= 8'd0;
      apt_index <= 10'd0;
      apt_ref   <= 1'b0;
      apt_count <= 11'd0;
    end else begin
      rct_last <= sample;
      rct_run  <= rct_fail ? 8'd0 : rct_same ? rct_up : 8'd1;
      if (apt_index == 10'd0) apt_ref <= sample;
      apt_count <= apt_next;
      apt_index <= apt_fail ? 10'd0 : apt_index + 10'd1;
    end

  // start-up: the first whole window in which neither test failed. A window
  // ends after 1024 samples or at a proportion failure, and the next one
  // starts clean even when a repetition failure came with its last sample.
  logic clean;
  logic window_end;
  assign window_end = apt_fail || apt_index == 10'd1023;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ready <= 1'b0;
      clean <= 1'b1;
    end else if (window_end) begin
      clean <= 1'b1;
      if (clean && !fail) ready <= 1'b1;
    end else if (fail) begin
      clean <= 1'b0;
    end

  // failure counts, saturating
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      rct_failures <= 16'd0;
      apt_failures <= 16'd0;
    end else begin
      if (rct_fail && rct_failures != 16'hffff) rct_failures <= rct_failures + 16'd1;
      if (apt_fail && apt_failures != 16'hffff) apt_failures <= apt_failures + 16'd1;
    end

  // persistent failure: alarm_count failures within alarm_window samples of
  // the first one; the alarm holds until reset
  logic [3:0]  recent;
  logic [15:0] elapsed;
  logic        expired;
  logic [3:0]  recent_next;
  assign expired     = (recent != 4'd0) && (elapsed + 16'd1 >= alarm_window);
  assign recent_next = (recent == 4'd0 || expired) ? 4'd1 : recent + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      recent  <= 4'd0;
      elapsed <= 16'd0;
      alarm   <= 1'b0;
    end else if (fail) begin
      if (recent == 4'd0 || expired) elapsed <= 16'd0;
      else elapsed <= elapsed + 16'd1;
      if (recent_next >= alarm_count) alarm <= 1'b1;
      if (recent != 4'hf) recent <= recent_next;
    end else if (expired) begin
      recent  <= 4'd0;
      elapsed <= 16'd0;
    end else if (recent != 4'd0) begin
      elapsed <= elapsed + 16'd1;
    end

endmodule
