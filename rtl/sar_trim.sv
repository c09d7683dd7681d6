// ----------------------------------------------------------------------------
// rtl/sar_trim.sv   power-up offset trim search, six bits
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sar_trim #(
    parameter int SETTLE_CYCLES = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic [5:0] trim,
    output logic       cal,
    output logic       done
);

    localparam logic [5:0] RESET_CODE = 6'b100000;
    localparam int         LAST_STEP  = SETTLE_CYCLES + 11;

    // Reset synchroniser
    // Assertion reaches every register at once; release waits two clock edges.
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // Search state
    logic [4:0] step;
    logic [4:0] trial_index;
    logic [2:0] bit_index;

    assign trial_index = step - 5'(SETTLE_CYCLES);
    assign bit_index   = 3'd5 - 3'(trial_index[4:1]);

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            trim <= RESET_CODE;
            cal  <= 1'b0;
            done <= 1'b0;
            step <= '0;
        end else if (!cal && !done) begin
            cal  <= 1'b1;
            step <= '0;
        end else if (cal) begin
            step <= step + 5'd1;
            if (step >= 5'(SETTLE_CYCLES)) begin
                if (!trial_index[0]) begin
                    trim[bit_index] <= 1'b1;
                end else begin
                    // Keep the trial bit only while the comparator still reads low
                    if (comp) trim[bit_index] <= 1'b0;
                    if (step == 5'(LAST_STEP)) begin
                        cal  <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
