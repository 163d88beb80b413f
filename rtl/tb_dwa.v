// Testbench for dwa (RTL or gate netlist): drives codes read from a hex file, prints one line per clock.
// Defines (iverilog -D): CODES="path" (one hex code per line), NCODES=<count>.
// Protocol: code changes on the falling edge, dwa samples on the rising edge, the line for code k
// ("S <code> <sel hex>") is printed just before the falling edge after the edge that sampled it, so
// it holds the registered selection for code k (latency one clock).
`timescale 1ns/1ps
module tb_dwa;
    reg         clk = 1'b0;
    reg         rst_n = 1'b0;
    reg  [3:0]  code = 4'd0;
    wire [14:0] sel;
    reg  [3:0]  mem [0:`NCODES-1];
    integer     k;

    dwa dut (.clk(clk), .rst_n(rst_n), .code(code), .sel(sel));

    always #5 clk = ~clk;

    initial begin
        $readmemh(`CODES, mem);
        // reset over two rising edges; the selection must read 0 during reset
        #12;
        $display("R %h", sel);
        @(negedge clk) rst_n = 1'b1;
        for (k = 0; k < `NCODES; k = k + 1) begin
            code = mem[k];
            @(negedge clk);
            #0 $display("S %0d %h", code, sel);
        end
        $display("DONE");
        $finish;
    end
endmodule
