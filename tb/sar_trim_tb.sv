// ----------------------------------------------------------------------------
// tb/sar_trim_tb.sv   self-checking bench of the offset trim search
// ----------------------------------------------------------------------------
// Sign: COMP is high while offset + (code - 32) LSB - LSB/2 (with CAL) > 0;
// the CAL unit sinks from DA4's OUTP (cells/trimdac.sp), and a high COMP
// clears the trial bit (the RTL keeps it while COMP is low).
// The kept code is the rounded one, round(32 - offset / LSB), clamped to 0..63.
`timescale 1ns / 1ps

module sar_trim_tb;

    localparam real LSB_FC     = 0.25;   // trim DAC step at the input
    localparam real PERIOD     = 100.0;  // 10 MHz clock
    localparam int  CYCLES     = 23;     // designed: release to DONE
    localparam int  CYCLE_MAX  = 64;     // specification limit
    localparam int  HOLD       = 200;    // cycles of frozen TRIM checked

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] trim;
    logic       cal;
    logic       done;

    int  failures = 0;
    int  cases    = 0;
    real offset_fc = 0.0;
    bit  toggle_comp = 1'b0;

    sar_trim dut (.clk(clk), .rst_n(rst_n), .comp(comp), .trim(trim), .cal(cal), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    // Comparator and trim DAC, 20 ns decision
    real trimmed_fc;
    always @* trimmed_fc = offset_fc + (real'(trim) - 32.0) * LSB_FC + (cal ? -LSB_FC / 2.0 : 0.0);
    always @(trimmed_fc or toggle_comp or clk)
        if (toggle_comp) comp <= #20 clk;
        else             comp <= #20 (trimmed_fc > 0.0);

    function automatic int expected_code(real offset);
        int code;
        code = $rtoi($floor(32.0 - offset / LSB_FC + 0.5));
        if (code < 0)  code = 0;
        if (code > 63) code = 63;
        return code;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL t=%0t offset=%0.4f fC: %s", $time, offset_fc, what);
    endtask

    // One calibration from reset release; checks timing, CAL, code, freeze
    task automatic run_case(real offset);
        int  cycle;
        int  kept;
        logic [5:0] frozen;
        cases++;
        offset_fc   = offset;
        toggle_comp = 1'b0;
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk);
        if (trim !== 6'b100000 || cal !== 1'b0 || done !== 1'b0) fail("reset state");
        @(negedge clk) rst_n = 1'b1;
        cycle = 0;
        while (done !== 1'b1 && cycle < CYCLE_MAX + 8) begin
            @(posedge clk); #1 cycle++;
            if (cycle < 3 && cal !== 1'b0) fail($sformatf("CAL high at release edge %0d", cycle));
            if (cycle == 3 && cal !== 1'b1) fail("CAL not high on the first clock after release");
            if (cycle > 3 && done !== 1'b1 && cal !== 1'b1) fail($sformatf("CAL low before DONE at edge %0d", cycle));
        end
        if (done !== 1'b1) fail("no DONE");
        if (cycle > CYCLE_MAX) fail($sformatf("%0d cycles, limit %0d", cycle, CYCLE_MAX));
        if (cycle != CYCLES) fail($sformatf("%0d cycles, designed %0d", cycle, CYCLES));
        if (cal !== 1'b0) fail("CAL does not fall with DONE");
        kept = trim;
        if (kept != expected_code(offset))
            fail($sformatf("kept code %0d, rounded code %0d", kept, expected_code(offset)));
        frozen = trim;
        toggle_comp = 1'b1;
        repeat (HOLD) begin
            @(posedge clk); #1;
            if (trim !== frozen || done !== 1'b1 || cal !== 1'b0) begin
                fail("TRIM, DONE or CAL moved after DONE");
                break;
            end
        end
        toggle_comp = 1'b0;
    endtask

    // Reset in the middle of a search, then a full search
    task automatic reset_mid_search(real offset, int edges);
        cases++;
        offset_fc = offset;
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
        repeat (edges) @(posedge clk);
        #30 rst_n = 1'b0;
        #1;
        if (trim !== 6'b100000 || cal !== 1'b0 || done !== 1'b0) fail("asynchronous reset mid-search");
        run_case(-offset);
    endtask

    initial begin
        int n;
        // Ascending then descending, n LSB +- 0.45 LSB over the whole range
        for (n = -32; n <= 32; n++) begin
            run_case((real'(n) - 0.45) * LSB_FC);
            run_case((real'(n) + 0.45) * LSB_FC);
        end
        for (n = 32; n >= -32; n--) begin
            run_case((real'(n) + 0.45) * LSB_FC);
            run_case((real'(n) - 0.45) * LSB_FC);
        end
        // Range ends and beyond (clamps)
        run_case(-7.75);
        run_case(8.0);
        run_case(-12.0);
        run_case(12.0);
        run_case(-40.0);
        run_case(40.0);
        // Resets during the search
        reset_mid_search(1.3, 5);
        reset_mid_search(-2.6, 12);
        reset_mid_search(0.6, 20);
        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
