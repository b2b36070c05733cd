// ---------------------------------------------------------------------------
// gumbal_cal_reset_tb.sv    Reset test of the balance calibration logic
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module gumbal_cal_reset_tb;

    localparam real CLOCK_NS     = 20.0;
    localparam int  HOLD_CYCLES  = 4;
    localparam int  AFTER_CYCLES = 64;
    localparam int  OUTPUTS      = 13;

    logic       clk, rst_n, cal, manual, en, dec;
    logic [3:0] trim;
    logic [3:0] code;
    logic       half, det_en, zero, selp, seln, sampp, sampn, strobe, done, fail;

    gumbal_cal dut (
        .CLK(clk), .RST_N(rst_n), .CAL(cal), .MANUAL(manual), .EN(en), .TRIM(trim),
        .DEC(dec), .CODE(code), .HALF(half), .DET_EN(det_en), .ZERO(zero), .SELP(selp), .SELN(seln),
        .SAMPP(sampp), .SAMPN(sampn), .STROBE(strobe), .DONE(done), .FAIL(fail)
    );

    bit clock_on;

    initial begin
        clk = 1'b0;
        forever begin
            #(CLOCK_NS / 2.0);
            if (clock_on)
                clk = ~clk;
        end
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    logic [OUTPUTS-1:0] outputs, unknown;
    int                 failures;

    assign outputs = {code, half, det_en, zero, selp, seln, sampp, sampn, strobe, done, fail};

    // Every output bit found X or Z once is counted once.
    task automatic check(input string when);
        for (int index = 0; index < OUTPUTS; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1 && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown: output bit %0d is %b %s", index, outputs[index], when);
            end
        if (code !== 4'd8 || half !== 1'b1 || done !== 1'b0 || fail !== 1'b0
                || det_en !== 1'b0 || zero !== 1'b0 || selp !== 1'b0 || seln !== 1'b0
                || sampp !== 1'b0 || sampn !== 1'b0 || strobe !== 1'b0) begin
            failures++;
            $display("failure: CODE %b HALF %b DONE %b FAIL %b DET_EN %b ZERO %b SEL %b%b SAMP %b%b STROBE %b %s",
                     code, half, done, fail, det_en, zero, selp, seln, sampp, sampn, strobe, when);
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        unknown  = '0;
        failures = 0;
        clock_on = 1'b0;
        rst_n    = 1'b1;
        cal      = 1'b0;
        manual   = 1'b0;
        en       = 1'b1;
        dec      = 1'b0;
        trim     = 4'd5;

        // The reset must act with no clock running.
        #(CLOCK_NS);
        rst_n = 1'b0;
        #(CLOCK_NS);
        check("in reset with no clock");

        clock_on = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(negedge clk);
            check("in reset");
        end

        #(CLOCK_NS / 4.0);
        rst_n = 1'b1;
        #(CLOCK_NS / 8.0);
        check("at the release");
        repeat (AFTER_CYCLES) begin
            @(negedge clk);
            check("after the release");
        end

        $display("reset_unknown = %0d", $countones(unknown));
        $display("failures = %0d", failures);
        $display("cases = 1");
        $finish(0);
    end

endmodule
