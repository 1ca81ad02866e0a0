// ----------------------------------------------------------------------------
// csd_mult_tb.v: exhaustive check of csd_mult against the reference
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`default_nettype none

module csd_mult_tb;

    reg  [7:0]  x;
    wire [21:0] p;
    reg  [29:0] expected [0:255];
    reg  [21:0] want;
    reg  [7:0]  code;
    integer     index;
    integer     misses;
    integer     lines;

    csd_mult dut (.x(x), .p(p));

    // ---- reference table ---------------------------------------------------

    // Every table entry must be read, so a short or garbled file fails
    // instead of leaving x entries that compare as a miss-free run.
    initial begin
        for (index = 0; index < 256; index = index + 1)
            expected[index] = 30'bx;
        $readmemh(`REFERENCE, expected);
        lines = 0;
        for (index = 0; index < 256; index = index + 1)
            if (^expected[index] !== 1'bx)
                lines = lines + 1;
        if (lines != 256) begin
            $display("CSD_MULT FAIL: %0d of 256 reference entries read", lines);
            $finish;
        end
    end

    // ---- sweep -------------------------------------------------------------

    initial begin
        misses = 0;
        #1;
        for (index = 0; index < 256; index = index + 1) begin
            x = index;
            #10;
            code = expected[index][29:22];
            want = expected[index][21:0];
            if (code !== index[7:0]) begin
                $display("CSD_MULT FAIL: reference line %0d is for x=%02h", index, code);
                $finish;
            end
            if (p !== want) begin
                misses = misses + 1;
                if (misses <= 8)
                    $display("miss: x=%02h p=%06h expected %06h", x, p, want);
            end
        end
        if (misses == 0)
            $display("CSD_MULT PASS: 256 of 256 inputs");
        else
            $display("CSD_MULT FAIL: %0d of 256 inputs", misses);
        $finish;
    end

endmodule

`default_nettype wire
