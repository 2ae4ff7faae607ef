`timescale 1ns / 1ps
`default_nettype none

module keyed_match_testbench;

    // one bit for each key that runs
    parameter [255:0] KEYS = {256{1'b1}};

    // sixteen vectors, a gated cycle and the cycle after it
    localparam CYCLES = 18;

    reg clk = 1'b0;
    reg enable = 1'b0;
    reg a = 1'b0;
    reg b = 1'b0;
    reg c = 1'b0;
    reg d = 1'b0;
    wire [255:0] y;
    wire [255:0] expected;

    genvar key;
    generate
        for (key = 0; key < 256; key = key + 1) begin : keys
            if (KEYS[key]) begin : chosen
                keyed_match #(.KEY(key)) block (
                    .clk(clk), .enable(enable), .a(a), .b(b), .c(c), .d(d), .y(y[key])
                );
                keyed_match_reference #(.KEY(key)) model (
                    .a(a), .b(b), .c(c), .d(d), .y(expected[key])
                );
            end else begin : left_out
                assign y[key] = 1'b0;
                assign expected[key] = 1'b0;
            end
        end
    endgenerate

    // cycle 0 in the leftmost bit
    reg [CYCLES - 1:0] block_trace [0:255];
    reg [CYCLES - 1:0] model_trace [0:255];
    reg [255:0] model_before;

    integer cycle, index, other, passed, failed, functions;
    reg new_function;

    // one clock cycle, inputs and enable changing while clk is low
    task run;
        input [3:0] vector;
        input gate;
        begin
            {a, b, c, d} = vector;
            enable = gate;
            #40 clk = 1'b1;
            #50 clk = 1'b0;
            #10;
        end
    endtask

    // y of the cycle just run, read once the output latch has closed
    task record;
        input integer number;
        input [255:0] model;
        integer position;
        begin
            for (position = 0; position < 256; position = position + 1) begin
                block_trace[position][CYCLES - 1 - number] = y[position];
                model_trace[position][CYCLES - 1 - number] = model[position];
            end
        end
    endtask

    initial begin
        #10;

        // every input vector
        for (cycle = 0; cycle < 16; cycle = cycle + 1) begin
            run(cycle, 1'b1);
            record(cycle, expected);
        end

        // gated cycle with new inputs, so y keeps the value of abcd 1111
        model_before = expected;
        run(4'b0000, 1'b0);
        record(16, model_before);

        // enabled again
        run(4'b0000, 1'b1);
        record(17, expected);

        // verdict of each key
        passed = 0;
        failed = 0;
        for (index = 0; index < 256; index = index + 1)
            if (KEYS[index]) begin
                if (block_trace[index] === model_trace[index]) begin
                    passed = passed + 1;
                    $display("key %b: y %b, expected %b, pass", index[7:0], block_trace[index], model_trace[index]);
                end else begin
                    failed = failed + 1;
                    $display("key %b: y %b, expected %b, FAIL", index[7:0], block_trace[index], model_trace[index]);
                end
            end

        // distinct functions over the sixteen vectors
        functions = 0;
        for (index = 0; index < 256; index = index + 1)
            if (KEYS[index]) begin
                new_function = 1'b1;
                for (other = 0; other < index; other = other + 1)
                    if (KEYS[other] && block_trace[other][CYCLES - 1:CYCLES - 16] === block_trace[index][CYCLES - 1:CYCLES - 16])
                        new_function = 1'b0;
                functions = functions + new_function;
            end

        $display("block-sim: %0d of %0d keys passed, %0d failed, %0d distinct functions of a, b, c, d",
                 passed, passed + failed, failed, functions);
        $finish(0);
    end

endmodule

`default_nettype wire
