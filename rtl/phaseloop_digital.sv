`timescale 1ns/1ps

// The logic of one channel as one placed block: phase_control and
// feedback_divider side by side, each with its kit cell at the output.
module phaseloop_digital (
    input  logic       clk320,
    input  logic       rst_n,
    input  logic [5:0] word,
    input  logic       load,
    input  logic       en,
    input  logic       vco_clk,
    output logic       ref_out,
    output logic       fb
);

    phase_control control (
        .clk320 (clk320),
        .rst_n  (rst_n),
        .word   (word),
        .load   (load),
        .en     (en),
        .ref_out(ref_out)
    );

    feedback_divider divider (
        .vco_clk(vco_clk),
        .rst_n  (rst_n),
        .en     (en),
        .fb     (fb)
    );

endmodule
