// suhold_block: a small test block around six su_dynlat_1 and three su_sehlat_1 latches.
//
// clk clocks every flop (rising edge). phi is a second clock of the same period, high only in
// the middle of the clock cycle (from a quarter to a half period after the rising edge of clk,
// see constraint.sdc). Latch i is opened by phi & en[i] (phi & enh[i] for the hardened ones);
// the enables and the latch data change only just after the rising edge of clk, while phi is
// low, so a latch is either transparent during phi (Q = its data) or holds its last value for
// whole cycles while its data goes on changing. The latch outputs are sampled on the next
// rising edge of clk into cap and caph, folded into acc and also reach dout[7] through logic.
module suhold_block (
  input  wire       clk,
  input  wire       phi,
  input  wire       rst_n,
  input  wire [3:0] din,
  output wire [7:0] dout
);
  localparam N = 6;      // su_dynlat_1
  localparam M = 3;      // su_sehlat_1

  reg  [15:0] lfsr;
  reg  [N-1:0] en;
  reg  [N-1:0] cap;
  reg  [6:0]  acc;
  wire [N-1:0] d, g, q;
  reg  [M-1:0] enh;
  reg  [M-1:0] caph;
  wire [M-1:0] dh, gh, qh;

  // Galois LFSR (x^16 + x^14 + x^13 + x^11 + 1), stirred by din.
  wire [15:0] step = {1'b0, lfsr[15:1]} ^ (lfsr[0] ? 16'hB400 : 16'h0000);

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lfsr <= 16'hACE1;
      en   <= {N{1'b1}};      // every latch open during reset, so none is left unknown
      enh  <= {M{1'b1}};
      cap  <= {N{1'b0}};
      caph <= {M{1'b0}};
      acc  <= 7'd0;
    end else begin
      lfsr <= step ^ {12'd0, din};
      en   <= lfsr[N+3:4] ^ lfsr[15:16-N];
      enh  <= lfsr[M+10:11] ^ lfsr[M-1:0];
      cap  <= q;
      caph <= qh;
      acc  <= {acc[5:0], acc[6]} ^ {1'b0, cap} ^ {4'd0, caph} ^ {6'd0, ^din};
    end

  assign d = lfsr[N-1:0] ^ {lfsr[9:8], din};
  assign dh = lfsr[14:12] ^ din[2:0];

  genvar i;
  generate
    for (i = 0; i < N; i = i + 1) begin : lat
      assign g[i] = phi & en[i];
      su_dynlat_1 u_lat (.D(d[i]), .GATE(g[i]), .Q(q[i]));
    end
    for (i = 0; i < M; i = i + 1) begin : seh
      assign gh[i] = phi & enh[i];
      su_sehlat_1 u_lat (.D(dh[i]), .GATE(gh[i]), .Q(qh[i]));
    end
  endgenerate

  assign dout = {^q ^ ^qh ^ lfsr[15], acc};
endmodule
