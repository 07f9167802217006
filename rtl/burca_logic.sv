// ==============================================================================
// burca_logic.sv  code latches and thermometer decoder
// ==============================================================================

module burca_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] code,
    output logic [6:0] sel_t,
    output logic [3:0] sel_b
);

    // Thermometer decode
    logic [6:0] thermometer;

    for (genvar k = 0; k < 7; k++) begin : decode
        assign thermometer[k] = (code[6:4] > 3'(k));
    end

    // Output flops
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel_t <= '0;
            sel_b <= '0;
        end else begin
            sel_t <= thermometer;
            sel_b <= code[3:0];
        end
    end

endmodule
