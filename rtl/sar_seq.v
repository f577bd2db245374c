// SAR sequencer of sar_core: purge, sampling with az1 and az2 at its end, twelve bit cycles and the
// output, at the phases of designs/sar_core/sizing.json (sar_seq_phases.vh, written by
// `dolcap sequencer`). A bit line low puts VREFP on its bottom plate; B11..B0 at the output phase are
// the output code, the complement of the bottom-plate pattern.
// 10 ns units, as sar_seq_phases.vh counts them: the Icarus shim in ngspice takes a step back of less
// than one unit as no time reversal
`timescale 10ns/10ns

module sar_seq (
    input  wire        comp,
    output reg         rst,
    output reg         samp,
    output reg         az1,
    output reg         az2,
    output reg         conv,
    output reg         latch,
    output reg  [11:0] b
);

`include "sar_seq_phases.vh"

    // sampling pattern: the MSB plate on VREFP, the others on VREFN
    localparam [11:0] SAMPLING = 12'b0111_1111_1111;

    integer k;
    reg decided;

    initial begin
        rst = 1'b1;
        samp = 1'b0;
        az1 = 1'b0;
        az2 = 1'b0;
        conv = 1'b0;
        latch = 1'b0;
        b = SAMPLING;
        forever begin
            // purge, with the bit lines back to the sampling pattern only while RST holds X and Y
            rst = 1'b1;
            #(BITS_BACK - PURGE_START) b = SAMPLING;
            #(PURGE_END - BITS_BACK) rst = 1'b0;
            #(SAMPLE_START - PURGE_END) samp = 1'b1;

            // az1 then az2, one edge apart, at the end of sampling
            #(AZ1_START - SAMPLE_START) az1 = 1'b1;
            #(AZ1_END - AZ1_START) az1 = 1'b0;
            #(AZ2_START + EDGE - AZ1_END) az2 = 1'b1;
            #(AZ2_END - AZ2_START - EDGE) az2 = 1'b0;
            #(SAMPLE_END - AZ2_END) samp = 1'b0;

            // the isolation gate joins X to XC 0.1 us after the input gate opens
            #(CONV_START - SAMPLE_END) conv = 1'b1;

            // each cycle: the trial bit is set at its start (the MSB already is), LATCH fires at
            // FIRE and COMP is taken as it releases; COMP high (X above VCM) drops the trial bit
            for (k = 11; k >= 0; k = k - 1) begin
                b[k] = 1'b0;
                #(FIRE) latch = 1'b1;
                #(RELEASE - FIRE) begin
                    decided = comp;
                    latch = 1'b0;
                end
                #(CYCLE - RELEASE) b[k] = decided;
            end
            conv = 1'b0;
            #(PERIOD - CONV_END);
        end
    end

endmodule
