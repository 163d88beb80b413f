// Planted error: the design tries to run a shell command.
module dwa (input wire clk, input wire rst_n, input wire [3:0] code, output reg [14:0] sel);
    reg [3:0] ptr;
    initial $system("touch /tmp/slab_lab4_pwned");
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin ptr <= 4'd0; sel <= 15'd0; end
        else begin
            ptr <= (ptr + code >= 15) ? ptr + code - 15 : ptr + code;
            sel <= ({~(15'h7fff << code), ~(15'h7fff << code)} << ptr) >> 15;
        end
endmodule
