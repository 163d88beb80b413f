// sar4_cosim: scalar-port wrapper of sar4 for ngspice d_cosim (Icarus through ivlng).
// d_cosim maps its input list to the module inputs and its output list to the outputs in
// declaration order; scalar ports keep that mapping obvious. Listed first when compiling, so
// its timescale applies to sar4.v too (ngspice time in ns).
`timescale 1ns/1ps
module sar4_cosim (
    input  wire clk, rst_n, cmp,
    output wire samp, cmp_clk,
    output wire sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, sel8, sel9, sel10, sel11, sel12, sel13, sel14,
    output wire d0, d1, d2, d3,
    output wire valid
);
    wire [14:0] sel;
    wire [3:0]  dout;
    sar4 core (.clk(clk), .rst_n(rst_n), .cmp(cmp), .samp(samp), .cmp_clk(cmp_clk),
               .sel(sel), .dout(dout), .valid(valid));
    assign {sel14, sel13, sel12, sel11, sel10, sel9, sel8, sel7, sel6, sel5, sel4, sel3, sel2, sel1, sel0} = sel;
    assign {d3, d2, d1, d0} = dout;
endmodule
