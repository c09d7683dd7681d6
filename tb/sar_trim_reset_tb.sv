// ----------------------------------------------------------------------------
// tb/sar_trim_reset_tb.sv   reset from unknown registers, no unknown outputs
// ----------------------------------------------------------------------------
// Registers start at x (no initial values). From the first clock edge after
// each reset assertion, any x or z on TRIM, CAL or DONE counts one unknown.
`timescale 1ns / 1ps

module sar_trim_reset_tb;

    localparam real PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       rst_n;          // starts unknown
    logic       comp;           // starts unknown
    logic [5:0] trim;
    logic       cal;
    logic       done;

    int unknowns = 0;
    int asserts  = 0;
    bit watching = 1'b0;
    bit toggling = 1'b0;

    sar_trim dut (.clk(clk), .rst_n(rst_n), .comp(comp), .trim(trim), .cal(cal), .done(done));

    always #(PERIOD / 2) clk = ~clk;
    always @(posedge clk) if (toggling) comp <= #20 ~comp;

    // Output watch at every edge and half period
    always @(clk) if (watching) begin
        #1;
        if ((^{trim, cal, done}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN t=%0t trim=%b cal=%b done=%b", $time, trim, cal, done);
        end
    end

    task automatic assert_reset();
        asserts++;
        rst_n = 1'b0;
        @(posedge clk);
        watching = 1'b1;
    endtask

    initial begin
        // Before the first clock, COMP unknown
        #7 assert_reset();
        repeat (20) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        comp = 1'b0;
        // Mid-search, COMP toggling
        toggling = 1'b1;
        repeat (12) @(posedge clk);
        #33 assert_reset();
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        // After DONE, COMP toggling
        repeat (40) @(posedge clk);
        #41 assert_reset();
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        // Mid-search with COMP unknown during the reset
        repeat (15) @(posedge clk);
        toggling = 1'b0;
        comp = 1'bx;
        #12 assert_reset();
        repeat (4) @(posedge clk);
        comp = 1'b1;
        toggling = 1'b1;
        @(negedge clk) rst_n = 1'b1;
        repeat (60) @(posedge clk);
        // Reset asserted right at a clock edge
        @(posedge clk) assert_reset();
        @(negedge clk) rst_n = 1'b1;
        repeat (60) @(posedge clk);
        if (done !== 1'b1) begin
            unknowns++;
            $display("UNKNOWN: no DONE after the last reset");
        end
        $display("asserts = %0d", asserts);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
