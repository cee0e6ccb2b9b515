module hual_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        raw,
  // defaults 57, 859, 16384 and 6, from scripts/health_cutoffs.py
  input  logic [7:0]  rct_cutoff,
  input  logic [10:0] apt_cutoff,
  input  logic [15:0] alarm_window,
  input  logic [3:0]  alarm_count,
  output logic [3:0]  bits,
  output logic [2:0]  nbits,
  output logic        valid,
  output logic        ready,
  output logic        alarm,
  output logic [15:0] rct_failures,
  output logic [15:0] apt_failures
);

  logic sample;
  logic hold;
  assign hold = !ready || alarm;

  hual_vn4w post (
    .clk    (clk),
    .rst_n  (rst_n),
    .raw    (raw),
    .hold   (hold),
    .sample (sample),
    .bits   (bits),
    .nbits  (nbits),
    .valid  (valid)
  );

  hual_health health (
    .clk          (clk),
    .rst_n        (rst_n),
    .sample       (sample),
    .rct_cutoff   (rct_cutoff),
    .apt_cutoff   (apt_cutoff),
    .alarm_window (alarm_window),
    .alarm_count  (alarm_count),
    .ready        (ready),
    .alarm        (alarm),
    .rct_failures (rct_failures),
    .apt_failures (apt_failures)
  );

endmodule
