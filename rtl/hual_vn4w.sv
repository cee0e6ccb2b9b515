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

  // RAW moves 0.4 to 1.2 ns after the rising edge of clk, so it is taken on
  // the falling edge, half a period away from its own transitions
  logic raw_q;
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) raw_q <= 1'b0;
    else        raw_q <= raw;
  assign sample = raw_q;

  // block framing, first bit received is x3
  logic [1:0] count;
  logic [2:0] head;
  logic [3:0] block;
  logic       last;
  assign block = {head, raw_q};
  assign last  = (count == 2'd3);

  // direct table
  logic [1:0] pair;
  logic       single;
  logic [1:0] flag;
  logic [1:0] kind;
  localparam logic [1:0] NONE = 2'd0, TWO = 2'd1, WAIT = 2'd2;

  always_comb begin
    pair   = 2'b00;
    single = 1'b0;
    flag   = 2'd0;
    kind   = NONE;
    case (block)
      4'b0000, 4'b1111: kind = NONE;
      4'b0001: begin kind = TWO;  pair = 2'b00; end
      4'b0010: begin kind = TWO;  pair = 2'b01; end
      4'b0100: begin kind = TWO;  pair = 2'b10; end
      4'b1000: begin kind = TWO;  pair = 2'b11; end
      4'b0111: begin kind = TWO;  pair = 2'b00; end
      4'b1011: begin kind = TWO;  pair = 2'b01; end
      4'b1110: begin kind = TWO;  pair = 2'b10; end
      4'b1101: begin kind = TWO;  pair = 2'b11; end
      4'b0011: begin kind = WAIT; single = 1'b1; flag = 2'd0; end
      4'b0110: begin kind = WAIT; single = 1'b1; flag = 2'd1; end
      4'b0101: begin kind = WAIT; single = 1'b1; flag = 2'd2; end
      4'b1010: begin kind = WAIT; single = 1'b0; flag = 2'd0; end
      4'b1001: begin kind = WAIT; single = 1'b0; flag = 2'd1; end
      4'b1100: begin kind = WAIT; single = 1'b0; flag = 2'd2; end
      default: kind = NONE;
    endcase
  end

  // waiting table, 3^2 = 2^3 + 2^0: the flag pair (w1, w2) gives 3*w1 + w2
  // in three bits, and (2, 2) gives none
  logic       held;
  logic [1:0] w1;
  logic [3:0] code;
  logic [2:0] triple;
  logic       pair_out;
  assign code     = {w1, 1'b0} + {2'b00, w1} + {2'b00, flag};
  assign triple   = code[2:0];
  assign pair_out = held && (code != 4'd8);

  // block result, first bit of the stream in bits[nbits-1]
  logic [3:0] bits_next;
  logic [2:0] nbits_next;
  always_comb begin
    bits_next  = 4'b0000;
    nbits_next = 3'd0;
    if (kind == TWO) begin
      bits_next  = {2'b00, pair};
      nbits_next = 3'd2;
    end else if (kind == WAIT && pair_out) begin
      bits_next  = {single, triple};
      nbits_next = 3'd4;
    end else if (kind == WAIT) begin
      bits_next  = {3'b000, single};
      nbits_next = 3'd1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= 2'd0;
      head  <= 3'b000;
      held  <= 1'b0;
      w1    <= 2'd0;
      bits  <= 4'b0000;
      nbits <= 3'd0;
      valid <= 1'b0;
    end else if (hold) begin
      // held bits are dropped, and framing starts again with the next one
      count <= 2'd0;
      head  <= 3'b000;
      held  <= 1'b0;
      w1    <= 2'd0;
      bits  <= 4'b0000;
      nbits <= 3'd0;
      valid <= 1'b0;
    end else begin
      count <= count + 2'd1;
      head  <= {head[1:0], raw_q};
      if (last) begin
        bits  <= bits_next;
        nbits <= nbits_next;
        valid <= (nbits_next != 3'd0);
        if (kind == WAIT) begin
          held <= !held;
          w1   <= held ? 2'd0 : flag;
        end
      end else begin
        bits  <= 4'b0000;
        nbits <= 3'd0;
        valid <= 1'b0;
      end
    end

endmodule
