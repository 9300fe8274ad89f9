`timescale 1ns/1ps

// The logic of one channel as the one d_cosim top level of the whole-loop
// benches: the counter and the channel in the clk320 domain and the divider's
// ring in the vco_clk domain. They share only the reset and the enable, which
// each domain synchronises on its own. The two kit cells that end the blocks,
// the reference clock gate and the divider's last flop, are left out, and
// their inputs are the outputs here, so that the benches simulate those cells
// as transistors (an XSPICE bridge places an edge only to within a time step).
// phase_control and feedback_divider are the same logic with the two cells.
module phaseloop_logic (
    input  logic       clk320,
    input  logic       rst_n,
    input  logic [5:0] word,
    input  logic       load,
    input  logic       en,
    input  logic       vco_clk,
    output logic       ref_gate,
    output logic       fb_d
);

    // en is not used in the clk320 domain, as in phase_control.
    logic [5:0] count;

    phase_counter counter (
        .clk320(clk320),
        .rst_n (rst_n),
        .count (count)
    );

    phase_channel channel (
        .clk320  (clk320),
        .rst_n   (rst_n),
        .count   (count),
        .word    (word),
        .load    (load),
        .ref_gate(ref_gate)
    );

    divider_ring ring (
        .vco_clk(vco_clk),
        .rst_n  (rst_n),
        .en     (en),
        .fb_d   (fb_d)
    );

endmodule
