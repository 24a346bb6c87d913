`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD = 20.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       load = 1'bx;
    logic [2:0] code_in = 3'bxxx;
    wire  [2:0] code;
    wire        ready;

    int unknown_outputs = 0;
    int samples = 0;
    int ready_rises = 0;
    bit counting = 1'b0;
    int seed = 7;

    apf_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // OUTPUT MONITOR
    // Sample on both edges and just after each rising edge, so that a glitch to
    // X that settles within a cycle is still seen.
    task automatic sample_outputs;
        if (counting) begin
            samples++;
            for (int bit_index = 0; bit_index < 3; bit_index++)
                if ($isunknown(code[bit_index])) unknown_outputs++;
            if ($isunknown(ready)) unknown_outputs++;
        end
    endtask

    always @(negedge clk) sample_outputs();
    always @(posedge clk) begin
        sample_outputs();
        #1 sample_outputs();
    end
    always @(posedge ready) if (counting) ready_rises++;

    // STIMULUS
    task automatic idle(input int cycles);
        repeat (cycles) begin
            @(negedge clk);
            load = 1'b0;
            code_in = 3'($urandom(seed));
        end
    endtask

    task automatic load_code(input logic [2:0] value);
        @(negedge clk);
        code_in = value;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    initial begin
        // reset with every input unknown, released mid-cycle
        #(3.3 * PERIOD);
        rst_n = 1'b0;
        #1 counting = 1'b1;
        repeat (4) @(posedge clk);
        @(negedge clk);
        load = 1'b1;
        code_in = 3'bxzx;
        repeat (3) @(negedge clk);
        load = 1'b0;
        code_in = 3'b101;
        #(0.3 * PERIOD) rst_n = 1'b1;

        // loads with random codes and gaps, some shorter than the settle time
        for (int step = 0; step < 24; step++) begin
            load_code(3'($urandom(seed)));
            idle(($urandom(seed) % 3 == 0) ? 200 : 1100);
        end

        // reset in the middle of a settle, inputs unknown again
        load_code(3'd6);
        idle(300);
        #(0.6 * PERIOD) rst_n = 1'b0;
        load = 1'bx;
        code_in = 3'bxxx;
        repeat (5) @(posedge clk);
        @(negedge clk);
        load = 1'b0;
        code_in = 3'b000;
        #(0.45 * PERIOD) rst_n = 1'b1;
        idle(1100);
        load_code(3'd7);
        idle(1100);

        $display("samples = %0d", samples);
        $display("ready_rises = %0d", ready_rises);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
