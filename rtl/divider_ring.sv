`timescale 1ns/1ps

// Counting part of the feedback divider: gives fb_d, the D of the divider's
// last flop, high for 25 of every 51 vco_clk cycles. The count is a 26-stage
// Johnson ring with the NOR of its last two stages fed back, which steps
// through 2 x 26 - 1 = 51 states. A ring is used because every path is then
// at most one gate long at the VCO's highest frequency. While en
// (synchronised to vco_clk) is low the ring is cleared and fb_d is low, and
// fb_d first rises on the 28th vco_clk edge after en rises.
module divider_ring (
    input  logic vco_clk,
    input  logic rst_n,
    input  logic en,
    output logic fb_d
);

    localparam int Stages = 26;
    localparam int Groups = 4;
    localparam int GroupSize = (Stages + Groups - 1) / Groups;

    logic              en_meta;
    logic [Groups-1:0] run, gate;
    logic [Stages-1:0] ring;

    // The synchronised enable runs down a short delay line, and each group of
    // ring stages takes its own tap, so that no net drives more than eight
    // loads. A group starts or stops one cycle after the group before it,
    // long before the first one injected reaches it.
    always_ff @(posedge vco_clk or negedge rst_n)
        if (!rst_n) begin
            en_meta <= 1'b0;
            run     <= '0;
        end else begin
            en_meta <= en;
            run     <= {run[Groups-2:0], en_meta};
        end

    // Each group's gate is a copy of its run flop without reset, which drives
    // the group's AND gates. A reset flop with eight loads was too slow for one
    // gate and a setup at 650 MHz at ss_n40C_1v60. The gates and the ring have
    // no reset: the gates are low from the first vco_clk edge after reset,
    // the ring is clear on the second, and fb_d is held low through run until
    // well after that. Flops without reset are the faster ones at this rate.
    always_ff @(posedge vco_clk)
        gate <= {run[Groups-2:0], en_meta};

    always_ff @(posedge vco_clk)
        for (int i = 0; i < Stages; i++)
            if (i == 0)
                ring[i] <= gate[0] && !(ring[Stages-1] || ring[Stages-2]);
            else
                ring[i] <= gate[i / GroupSize] && ring[i-1];

    // one gate before the last flop
    assign fb_d = run[Groups-1] && ring[Stages-1];

endmodule
