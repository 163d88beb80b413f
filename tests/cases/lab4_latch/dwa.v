// Planted error: the selection is held by a level-sensitive latch (incomplete assignment).
module dwa (input wire clk, input wire rst_n, input wire [3:0] code, output reg [14:0] sel);
    reg [3:0] ptr;
    wire [14:0] therm = ~(15'h7fff << code);
    wire [29:0] twice = {therm, therm} << ptr;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) ptr <= 4'd0;
        else ptr <= (ptr + code >= 15) ? ptr + code - 15 : ptr + code;
    always @(*)
        if (clk) sel = twice[29:15];   // no else: a latch transparent while clk is high
endmodule
