// one path of each race of the keyed match block, for the hand calculation of tests/test_block_sta.py
module race (clk, enable, a, b, c, d, y);
  input clk;
  input enable;
  input a;
  input b;
  input c;
  input d;
  output y;
  wire gclk;
  wire gclk_n;
  wire b_q;
  wire b_n;
  wire g;
  pavise_clock_gate_4 clock_gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
  pavise_inv_8 clock_inverter (.A(gclk), .Y(gclk_n));
  pavise_latch_high_1 latch_b (.D(b), .GATE(gclk_n), .Q(b_q));
  pavise_inv_8 complement_b (.A(b_q), .Y(b_n));
  pavise_camo_and2_1 camouflaged (.A(b_n), .B(c), .CLK(gclk), .Y(g));
  pavise_latch_high_1 latch_y (.D(g), .GATE(gclk), .Q(y));
endmodule
