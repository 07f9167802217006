// ==============================================================================
// burca_logic_tb.sv  self-checking testbench of the code latches
// ==============================================================================

`timescale 1ns / 1ps

module burca_logic_tb;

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
    // Reference model
    // ==========================================================================
    logic [6:0] model_t;
    logic [3:0] model_b;
    logic [6:0] held_code;

    function automatic logic [6:0] thermometer(input logic [6:0] value);
        return 7'b1111111 >> (3'd7 - value[6:4]);
    endfunction

    // ==========================================================================
    // Checks
    // ==========================================================================
    int  failures = 0;
    int  checks   = 0;
    bit  edge_window;

    task automatic check(input string label);
        checks++;
        if (sel_t !== model_t || sel_b !== model_b) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t ns %s: code %0d, sel_t %b sel_b %b, expected %b %b",
                         $time, label, held_code, sel_t, sel_b, model_t, model_b);
        end
    endtask

    // Outputs may move only just after a clock edge or a reset assertion.
    always @(sel_t, sel_b) begin
        if (!edge_window) begin
            failures++;
            if (failures <= 20)
                $display("FAIL %0t ns: outputs moved to %b %b with no clock edge",
                         $time, sel_t, sel_b);
        end
    end

    // ==========================================================================
    // Stimulus
    // ==========================================================================
    bit pairs_seen [128][128];
    int last_code = -1;

    // The code changes on the falling edge, half a period before it is
    // loaded, so the first check catches an output that follows the code.
    task automatic update(input logic [6:0] value);
        code = value;
        #5 check("hold");

        #5 edge_window = 1;
        clk = 1;
        model_t   = thermometer(value);
        model_b   = value[3:0];
        held_code = value;
        #4 check("update");
        edge_window = 0;

        // A transparent latch or a flop on both edges would pass a code that
        // only moves while clk is low, so it also moves in the high phase and
        // on the falling edge.
        #1 code = ~value;
        #2 check("high phase");
        #3 clk = 0;
        code = value ^ 7'b1010101;
        #1 check("falling edge");

        if (last_code >= 0)
            pairs_seen[last_code][value] = 1;
        last_code = value;
    endtask

    // Reset is asserted with a full-scale code on the inputs and clocked while
    // low, then released between edges, so only the next edge may load a code.
    task automatic reset_pulse();
        #2 edge_window = 1;
        rst_n = 0;
        model_t   = '0;
        model_b   = '0;
        held_code = 0;
        #4 check("reset");
        edge_window = 0;

        code = 7'd127;
        repeat (2) begin
            #5 clk = 1;
            #5 check("clock in reset");
            clk = 0;
        end

        #5 rst_n = 1;
        #4 check("release");
        last_code = 0;
    endtask

    // ==========================================================================
    // Sequence
    // ==========================================================================
    int pairs_missed = 0;

    initial begin
        clk         = 0;
        code        = 0;
        edge_window = 1;
        rst_n       = 0;
        reset_pulse();

        // Every code, up and down
        for (int value = 0; value < 128; value++)
            update(value);
        for (int value = 127; value >= 0; value--)
            update(value);

        // Thermometer carries
        update(15);  update(16);  update(15);
        update(63);  update(64);  update(63);
        update(111); update(112); update(111);

        // Binary steps inside one group
        update(16);  update(31);  update(17);
        update(64);  update(79);  update(64);

        // Full scale
        update(0);   update(127); update(0);
        reset_pulse();

        // Every code-to-code pair
        for (int from = 0; from < 128; from++) begin
            for (int to = 0; to < 128; to++) begin
                update(from);
                update(to);
            end
            if (from % 16 == 15) begin
                update(127);
                reset_pulse();
            end
        end

        for (int from = 0; from < 128; from++)
            for (int to = 0; to < 128; to++)
                if (!pairs_seen[from][to])
                    pairs_missed++;
        if (pairs_missed > 0)
            $display("FAIL %0d code pairs were never stepped", pairs_missed);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures + pairs_missed);
        $finish;
    end

endmodule
