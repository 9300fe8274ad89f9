`timescale 1ns/1ps

// Reference generator of one channel: the shared 6-bit counter, one phase
// channel and the kit's integrated clock gate. The reference is clk320 gated
// by the channel's registered enable, so every ref edge is a clk320 edge
// through one cell, and the pulse is the clock's high half count. It rises
// L_in = 59 word mod 64 counts after the counter wraps, so the locked output
// sits at position 51 L_in mod 64 = word.
module phase_control (
    input  logic       clk320,
    input  logic       rst_n,
    input  logic [5:0] word,
    input  logic       load,
    input  logic       en,
    output logic       ref_out
);

    // en is not used here. The counter and the reference keep running while
    // the loop is disabled, so the reference phase is continuous across an
    // enable, and the PFD and the divider are the blocks held instead.
    logic [5:0] count;
    logic       ref_gate;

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

    // The latch in the cell is open while clk320 is low and holds the enable
    // through the high half, so the enable changing on the rising edge never
    // cuts a pulse.
    sky130_fd_sc_hd__dlclkp_1 ref_gate_cell (
        .CLK (clk320),
        .GATE(ref_gate),
        .GCLK(ref_out)
    );

endmodule
