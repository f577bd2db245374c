// a made-up comparator around sar_seq: X - VCM in LSB is VIN + P - 4096, P the bottom-plate pattern
// (the complement of B11..B0), decided as LATCH rises; SENSE = 0 gives a comparator of the wrong sense
`timescale 1ns/1ps

module tb;
    parameter real VIN_LSB = 2048.5;
    parameter SENSE = 1;

    wire rst, samp, az1, az2, conv, latch;
    wire [11:0] b;
    reg comp;
    real above;
    integer pattern;

    sar_seq dut (.comp(comp), .rst(rst), .samp(samp), .az1(az1), .az2(az2), .conv(conv), .latch(latch), .b(b));

    always @(posedge latch) begin
        pattern = ~b & 12'hfff;
        above = VIN_LSB + pattern - 4096.0;
        comp = SENSE ? (above > 0.0) : !(above > 0.0);
    end

    // the code in the output phase, and the bit lines 3 us into the next purge, once they are back
    initial begin
        comp = 1'b0;
        #496000 $display("code = %0d", b);
        $display("conv = %0d", conv);
        #7000 $display("purged = %0d", b);
        $display("rst = %0d", rst);
        $finish;
    end
endmodule
