// Gate-level simulation of suhold_block against its RTL.
// dut: the routed netlist (module suhold_block); gold: the RTL, compiled as suhold_block_ref with
// each latch cell as <cell>_ref (its functional model under another name), so that the
// reference does not depend on the netlist or on the cell model the netlist is simulated with.
// Fixed seed; outputs are compared three times a cycle: before phi rises, while phi is high
// and before clk rises. Prints one line "GLSIM cycles=... compares=... mismatches=..." and more.
`timescale 1ns/10ps
module tb_block;
  parameter integer CYCLES = 2000;
  parameter integer SEED = 20261216;
  parameter real T = 10.0;

  reg clk = 1'b0, phi = 1'b0, rst_n = 1'b0;
  reg [3:0] din = 4'd0;
  wire [7:0] dout_gl, dout_ref;
  integer seed, cyc, compares, mismatches, xs, first_bad;
  reg [7:0] last_ref;
  integer toggles [0:7];
  integer b;

  suhold_block     dut (.clk(clk), .phi(phi), .rst_n(rst_n), .din(din), .dout(dout_gl));
  suhold_block_ref gold (.clk(clk), .phi(phi), .rst_n(rst_n), .din(din), .dout(dout_ref));

  task compare;
    begin
      if (cyc >= 4) begin
        compares = compares + 1;
        if (^dout_gl === 1'bx) xs = xs + 1;
        if (dout_gl !== dout_ref) begin
          mismatches = mismatches + 1;
          if (first_bad < 0) first_bad = cyc;
        end
        for (b = 0; b < 8; b = b + 1)
          if (dout_ref[b] !== last_ref[b]) toggles[b] = toggles[b] + 1;
        last_ref = dout_ref;
      end
    end
  endtask

  initial begin
    seed = SEED; compares = 0; mismatches = 0; xs = 0; first_bad = -1; last_ref = 8'd0;
    for (b = 0; b < 8; b = b + 1) toggles[b] = 0;
    for (cyc = 0; cyc < CYCLES; cyc = cyc + 1) begin
      clk = 1'b1;                       // t = 0: rising edge of clk
      #(0.1 * T);
      din = $random(seed);              // inputs change after the edge
      if (cyc == 3) rst_n = 1'b1;
      #(0.1 * T); compare;              // t = 0.2 T: before phi rises
      #(0.05 * T); phi = 1'b1;          // t = 0.25 T
      #(0.2 * T); compare;              // t = 0.45 T: latches open
      #(0.05 * T); phi = 1'b0; clk = 1'b0;  // t = 0.5 T
      #(0.4 * T); compare;              // t = 0.9 T: before the next rising edge
      #(0.1 * T);
    end
    $write("GLSIM cycles=%0d compares=%0d mismatches=%0d x=%0d first_bad_cycle=%0d toggles=",
           CYCLES, compares, mismatches, xs, first_bad);
    for (b = 0; b < 8; b = b + 1) $write("%0d%s", toggles[b], b < 7 ? "," : "\n");
    $finish;
  end
endmodule
