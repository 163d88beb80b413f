// sar4_tb: behavioural check of sar4 (RTL or gate level) against an ideal quantizer model.
// The comparator is modelled from the charge on the top plate: with the sample state b = 8,
// trial code t gives vx = vin + (8 - t) * lsb, compared with vcm = 8 lsb, i.e. cmp = vin >= t.
// Input in LSB units (integer part is the expected code). Checks: every code, the selection
// count and DWA rotation on every trial, pointer advance, sample/strobe timing.
`timescale 1ns/1ps
module sar4_tb;
    reg clk = 0, rst_n = 0;
    reg [3:0] vin = 0;            // ideal input code (vin in [code, code+1) LSB)
    wire samp, cmp_clk, valid;
    wire [14:0] sel;
    wire [3:0] dout;
    integer t, i, k, n, errors = 0, conv = 0, expect_ptr = 0, ones;
    wire cmp = (vin >= t);
    always #41.667 clk = ~clk;    // 12 MHz
    sar4 dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .samp(samp), .cmp_clk(cmp_clk),
              .sel(sel), .dout(dout), .valid(valid));
    // trial code seen by the comparator = number of selected units
    always @* begin
        t = 0;
        for (i = 0; i < 15; i = i + 1) t = t + sel[i];
    end
    // selection must be contiguous from the pointer (DWA rotation)
    task check_rot;
        integer j, p;
        begin
            for (j = 0; j < 15; j = j + 1) begin
                p = (expect_ptr + j) % 15;
                if (sel[p] !== (j < t)) begin
                    errors = errors + 1;
                    $display("ERROR rotation: ptr %0d t %0d sel %b", expect_ptr, t, sel);
                    j = 15;
                end
            end
        end
    endtask
    always @(negedge clk) if (rst_n) begin
        check_rot;
        if (cmp_clk && samp) begin errors = errors + 1; $display("ERROR strobe while sampling"); end
        if (samp && t != 8) begin errors = errors + 1; $display("ERROR sample state t=%0d", t); end
    end
    initial begin
        #100 rst_n = 1;
        for (k = 0; k < 48; k = k + 1) begin
            vin = (k * 7 + 3) % 16;
            // wait for the end of this conversion, then advance the pointer model
            @(posedge valid); #1;
            conv = conv + 1;
            if (dout !== vin) begin
                errors = errors + 1; $display("ERROR vin %0d dout %0d", vin, dout);
            end
            expect_ptr = (expect_ptr + dout) % 15;
            @(negedge clk);
        end
        $display("sar4_tb: %0d conversions, %0d errors", conv, errors);
        if (errors == 0 && conv >= 48) $display("PASS"); else $display("FAIL");
        $finish;
    end
endmodule
