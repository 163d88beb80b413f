// sar4: SAR logic of the 4-bit quantizer (lab 6 reference), 1.2 V sg13g2_stdcell.
//
// One conversion = 6 clock cycles (12 MHz clock at 2 MS/s), counter c:
//   c = 0, 1   sample: samp = 1, trial code b = 8 (8 units at VSS, 7 at VREF)
//   c = 2..5   bit 3..0 trial: first half of the cycle the DAC settles, in the second half
//              (clk low) cmp_clk is high and the comparator decides; the decision is taken
//              at the next rising edge (cmp = 1: top plate above VCM, keep the trial bit).
// At the edge that ends c = 5: dout <= code, DWA pointer ptr <= (ptr + code) mod 15,
// b <= 8 for the next sample. Reset enters the second sample cycle (c = 1), so the first
// conversion after reset ends 5 edges later (short transistor-level benches start from the DC
// operating point, where the top plate already sits at VIN).
// Unit selection (DWA): sel[i] = 1 (bottom plate of unit i to VSS) for the b units
// ptr, ptr+1, ..., ptr+b-1 (mod 15). Every SAR trial and the sample state are the rotated
// thermometer of the trial code, so the units left at VSS after bit 0 are exactly the DWA
// selection of the output code.
module sar4 (
    input  wire        clk,
    input  wire        rst_n,     // asynchronous, active low: second sample cycle, pointer 0
    input  wire        cmp,       // comparator decision (1 = keep bit)
    output reg         samp,      // 1: sampling switch closed
    output wire        cmp_clk,   // 1: comparator evaluates
    output wire [14:0] sel,       // 1: unit bottom plate to VSS
    output reg  [3:0]  dout,      // last code
    output reg         valid      // pulses high for the cycle after a conversion ends
);
    reg [2:0] c;
    reg [3:0] b;
    reg [3:0] ptr;
    reg       en;                 // bit-cycle flag, gates the comparator clock

    wire [3:0]  code  = {b[3:1], cmp};   // result once bit 0 is decided (c = 5)
    wire [4:0]  sum   = ptr + code;
    wire [3:0]  nxt   = (sum >= 5'd15) ? sum - 5'd15 : sum[3:0];
    wire [14:0] therm = ~(15'h7fff << b);
    wire [29:0] twice = {therm, therm} << ptr;
    assign sel     = twice[29:15];
    assign cmp_clk = en & ~clk;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            c <= 3'd1; b <= 4'b1000; ptr <= 4'd0; samp <= 1'b1; en <= 1'b0;
            dout <= 4'd0; valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (c)
                3'd0: begin c <= 3'd1; end
                3'd1: begin c <= 3'd2; samp <= 1'b0; en <= 1'b1; end
                3'd2: begin c <= 3'd3; b <= {cmp, 3'b100}; end
                3'd3: begin c <= 3'd4; b <= {b[3], 1'b0, 2'b10}; end
                3'd4: begin c <= 3'd5; b <= {b[3:2], cmp, 1'b1}; end
                default: begin
                    c <= 3'd0; dout <= code; valid <= 1'b1; ptr <= nxt;
                    b <= 4'b1000; samp <= 1'b1; en <= 1'b0;
                end
            endcase
        end
    end
endmodule
