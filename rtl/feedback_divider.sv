`timescale 1ns/1ps

// Divides vco_clk by 51 and gives one rising edge of fb per 51 cycles, straight
// from the kit flop that ends the divider, so every fb edge is a vco_clk edge
// through one cell. While en (synchronised to vco_clk) is low fb is low, and
// the first fb edge comes on the 29th vco_clk edge after en rises: two
// synchroniser flops, 26 ring stages and this flop.
module feedback_divider (
    input  logic vco_clk,
    input  logic rst_n,
    input  logic en,
    output logic fb
);

    logic fb_d;

    divider_ring ring (
        .vco_clk(vco_clk),
        .rst_n  (rst_n),
        .en     (en),
        .fb_d   (fb_d)
    );

    sky130_fd_sc_hd__dfrtp_1 fb_flop (
        .CLK    (vco_clk),
        .D      (fb_d),
        .RESET_B(rst_n),
        .Q      (fb)
    );

endmodule
