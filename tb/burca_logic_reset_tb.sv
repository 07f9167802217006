// ==============================================================================
// burca_logic_reset_tb.sv  reset test of the code latches
// ==============================================================================

`timescale 1ns / 1ps

module burca_logic_reset_tb;

    logic       clk;
    logic       rst_n;
    logic [6:0] code;
    wire  [6:0] sel_t;
    wire  [3:0] sel_b;

    burca_logic dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .sel_t (sel_t),
        .sel_b (sel_b)
    );

    // ==========================================================================
    // Unknown outputs
    // ==========================================================================
    int unknowns = 0;
    int checks   = 0;

    task automatic check(input string label);
        logic [10:0] outputs;
        outputs = {sel_t, sel_b};
        checks++;
        for (int bit_index = 0; bit_index < 11; bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknowns++;
        if ($isunknown(outputs))
            $display("FAIL %0t ns %s: sel_t %b sel_b %b", $time, label, sel_t, sel_b);
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================
    // rst_n falls by an assignment at time zero, not by a variable
    // initialiser, because an initialiser gives the asynchronous reset no
    // falling edge. Clock and code stay unknown until the first checks.
    initial rst_n = 1'b0;

    initial begin
        #5 check("reset, clock and code unknown");

        code = 7'd127;
        #5 check("reset, clock unknown");

        code = 7'bx;
        repeat (3) begin
            #5 clk = 1'b1;
            #5 check("reset, clock running, code unknown");
            clk = 1'b0;
        end

        code = 7'd85;
        repeat (3) begin
            #5 clk = 1'b1;
            #5 check("reset, clock running");
            clk = 1'b0;
        end

        // Release between edges
        #5 rst_n = 1'b1;
        #5 check("released");
        code = 7'd42;
        #5 check("released, code changed");
        #5 clk = 1'b1;
        #5 check("first update");
        clk = 1'b0;

        // Unknown state cleared by a second reset
        code = 7'bx;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
        #5 rst_n = 1'b0;
        #5 check("reset from unknown state");
        clk = 1'bx;
        #5 check("reset, clock unknown again");

        $display("checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
