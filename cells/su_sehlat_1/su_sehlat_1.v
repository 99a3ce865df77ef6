// su_sehlat_1: soft-error-hardened (SEH) latch, transparent while GATE = 1, holds while GATE = 0.
// Functional model; `char` writes views/verilog/suhold.v with its specify block from the Liberty files.
module su_sehlat_1 (D, GATE, Q);
  input D, GATE;
  output Q;
  reg q_state;
  reg notifier;             // toggled by the specify block's timing checks: the state is lost
  always @(D or GATE)
    if (GATE) q_state <= D;
  always @(notifier)
    q_state <= 1'bx;
  assign Q = q_state;
endmodule
