module keyed_match (a,
    clk,
    enable,
    y);
 input a;
 input clk;
 input enable;
 output y;

 wire a_q;
 wire \gate_1.CLK ;
 wire \gate_1.Y ;

 pavise_camo_and2_1 camouflaged_1 (.A(a_q),
    .B(a_q),
    .CLK(\gate_1.CLK ),
    .Y(\gate_1.Y ));
 pavise_clock_gate_4 clock_gate (.CLK(clk),
    .GATE(enable),
    .GCLK(\gate_1.CLK ));
 pavise_latch_high_1 latch_a (.D(a),
    .GATE(\gate_1.CLK ),
    .Q(a_q));
 p