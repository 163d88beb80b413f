// Planted error: a combinational loop (an inverter ring gated by rst_n) that never settles.
module dwa (input wire clk, input wire rst_n, input wire [3:0] code, output reg [14:0] sel);
    wire ring;
    assign ring = ~(ring & rst_n);
    reg [3:0] ptr;
    wire [14:0] therm = ~(15'h7fff << code);
    wire [29:0] twice = {therm, therm} << ptr;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin ptr <= 4'd0; sel <= 15'd0; end
        else begin
            ptr <= (ptr + code >= 15) ? ptr + code - 15 : ptr + code;
            sel <= twice[29:15] ^ {14'd0, ring};
        end
endmodule
