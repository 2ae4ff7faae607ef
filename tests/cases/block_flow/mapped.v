/* the shape of yosys's flattened netlist: escaped names and assigns */

module keyed_match(clk, enable, a, y);
  input clk;
  wire clk;
  input enable;
  wire enable;
  input a;
  wire a;
  output y;
  wire y;
  wire a_q;
  wire \gate_1.CLK ;
  wire \gate_1.Y ;
  wire gclk;
  wire g1;
  pavise_clock_gate_4 clock_gate (
    .CLK(clk),
    .GATE(enable),
    .GCLK(gclk)
  );
  pavise_latch_high_1 latch_a (
    .D(a),
    .GATE(gclk),
    .Q(a_q)
  );
  pavise_camo_and2_1 camouflaged_1 (
    .A(a_q),
    .B(a_q),
    .CLK(\gate_1.CLK ),
    .Y(\gate_1.Y )
  );
  pavise_latch_high_1 latch_y (
    .D(g1),
    .GATE(gclk),
    .Q(y)
  );
  assign \gate_1.CLK  = gclk;
  assign g1 = \gate_1.Y ;
endmodule
