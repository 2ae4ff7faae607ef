`timescale 1ns / 1ps
`default_nettype none

module domino_testbench;

    reg A = 1'b0;
    reg B = 1'b0;
    reg CLK = 1'b0;
    wire and_y, or_y;

    pavise_camo_and2_1 and_cell (.A(A), .B(B), .CLK(CLK), .Y(and_y));
    pavise_camo_or2_1 or_cell (.A(A), .B(B), .CLK(CLK), .Y(or_y));

    integer cases = 0;
    integer vector;
    reg [1:0] and_seen, or_seen;

    task report;
        input [8 * 24:1] cell_name;
        input [8 * 48:1] case_name;
        input integer samples;
        input [1:0] seen;
        input [1:0] expected;
        begin
            cases = cases + 1;
            if (samples == 1 && seen[0] === expected[0])
                $display("%0s %0s: Y %b, pass", cell_name, case_name, seen[0]);
            else if (samples == 1)
                $display("%0s %0s: Y %b, expected %b, FAIL", cell_name, case_name, seen[0], expected[0]);
            else if (seen === expected)
                $display("%0s %0s: Y %b %b, pass", cell_name, case_name, seen[1], seen[0]);
            else
                $display("%0s %0s: Y %b %b, expected %b %b, FAIL", cell_name, case_name, seen[1], seen[0], expected[1], expected[0]);
        end
    endtask

    task both;
        input [8 * 48:1] name;
        input integer samples;
        input [1:0] and_expected;
        input [1:0] or_expected;
        begin
            report("pavise_camo_and2_1", name, samples, and_seen, and_expected);
            report("pavise_camo_or2_1", name, samples, or_seen, or_expected);
        end
    endtask

    // a case starts and ends 20 ns into precharge
    task precharge;
        input [1:0] inputs;
        begin
            {A, B} = inputs;
            #10 and_seen[0] = and_y;
            or_seen[0] = or_y;
            both({"AB ", "0" + inputs[1], "0" + inputs[0], ", precharge"}, 1, 2'b00, 2'b00);
            #10;
        end
    endtask

    task evaluate;
        input [1:0] inputs;
        begin
            {A, B} = inputs;
            #10 CLK = 1'b1;
            #20 and_seen[0] = and_y;
            or_seen[0] = or_y;
            both({"AB ", "0" + inputs[1], "0" + inputs[0], ", evaluate"}, 1, {1'b0, &inputs}, {1'b0, |inputs});
            #20 CLK = 1'b0;
            #20;
        end
    endtask

    // which is 1 for A, 0 for B
    task rise;
        input [1:0] inputs;
        input which;
        reg [1:0] after;
        begin
            {A, B} = inputs;
            after = inputs | (which ? 2'b10 : 2'b01);
            #10 CLK = 1'b1;
            #10 {A, B} = after;
            #10 and_seen[0] = and_y;
            or_seen[0] = or_y;
            both({"AB ", "0" + inputs[1], "0" + inputs[0], which ? ", A" : ", B", " rises in evaluate"},
                 1, {1'b0, &after}, {1'b0, |after});
            #20 CLK = 1'b0;
            #20;
        end
    endtask

    // the input falls, stays low to the end of evaluate and comes back in precharge
    task fall;
        input [1:0] inputs;
        input which;
        begin
            {A, B} = inputs;
            #10 CLK = 1'b1;
            #10 {A, B} = inputs & (which ? 2'b01 : 2'b10);

            // unknown from the fall to the end of evaluate
            #5 and_seen[1] = and_y;
            or_seen[1] = or_y;
            #34 and_seen[0] = and_y;
            or_seen[0] = or_y;
            both({"AB ", "0" + inputs[1], "0" + inputs[0], which ? ", A" : ", B", " falls in evaluate"},
                 2, 2'bxx, 2'bxx);

            // known again from the next precharge on
            #1 CLK = 1'b0;
            #10 and_seen[1] = and_y;
            or_seen[1] = or_y;
            {A, B} = inputs;
            #10 CLK = 1'b1;
            #20 and_seen[0] = and_y;
            or_seen[0] = or_y;
            both({"AB ", "0" + inputs[1], "0" + inputs[0], ", the cycle after ", which ? "A" : "B", " fell"},
                 2, {1'b0, &inputs}, {1'b0, |inputs});
            #20 CLK = 1'b0;
            #20;
        end
    endtask

    initial begin
        #20;

        for (vector = 0; vector < 4; vector = vector + 1)
            precharge(vector);

        for (vector = 0; vector < 4; vector = vector + 1)
            evaluate(vector);

        rise(2'b00, 1'b1);
        rise(2'b01, 1'b1);
        rise(2'b00, 1'b0);
        rise(2'b10, 1'b0);

        fall(2'b10, 1'b1);
        fall(2'b11, 1'b1);
        fall(2'b01, 1'b0);
        fall(2'b11, 1'b0);

        $display("cell-sim: %0d cases run", cases);
        $finish(0);
    end

endmodule

`default_nettype wire
