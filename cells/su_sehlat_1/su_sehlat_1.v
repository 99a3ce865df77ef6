// su_sehlat_1: soft-error-hardened (SEH) latch, transparent while GATE = 1, holds while GATE = 0.
// Functional model; `char` writes views/verilog/suhold.v with the specify delays from the Liberty file.
module su_sehlat_1 (D, GATE, Q);
  input D, GATE;
  output Q;
  reg q_state;
  always @(D or GATE)
    if (GATE) q_state <= D;
  assign Q = q_state;
endmodule
