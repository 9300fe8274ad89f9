`timescale 1ns/1ps

// One reference channel: it turns the wanted output position (word) into the
// enable of the reference clock gate, high during the count before
// L_in = 59 word mod 64 of the shared counter. A new word is taken from a load
// strobe through a two-flop synchroniser, held in a staging register and
// moved to the compare target only before the counter wraps, so a cycle never
// sees half of two words.
module phase_channel (
    input  logic       clk320,
    input  logic       rst_n,
    input  logic [5:0] count,
    input  logic [5:0] word,
    input  logic       load,
    output logic       ref_gate
);

    // The clock gate passes the clk320 edge that ends the count in which
    // ref_gate is high, so ref_gate must be high during count L_in - 1 and is
    // registered from a compare one count ahead, at count L_in - 2. That is
    // 59 word - 2 = -(5 word + 1) - 1, which is ~(5 word + 1) in six bits, so
    // the target is kept as 5 word + 1 (one adder with its carry in) and the
    // counter is compared with its complement. For the same reason the new
    // target is taken two counts before the wrap (count 61 to 62): a word with
    // L_in = 0 is compared at count 62 and one with L_in = 63 at count 61.
    logic       load_meta, load_sync, load_seen, load_taken;
    logic       load_edge, pending, transfer;
    logic [5:0] word_held, staged_scaled, scaled;

    // load synchroniser and edge detect
    always_ff @(posedge clk320 or negedge rst_n)
        if (!rst_n) begin
            load_meta <= 1'b0;
            load_sync <= 1'b0;
            load_seen <= 1'b0;
        end else begin
            load_meta <= load;
            load_sync <= load_meta;
            load_seen <= load_sync;
        end

    assign load_edge = load_sync && !load_seen;

    // word staging, one cycle for the multiply, transfer before the wrap;
    // the reset values are those of word 0
    always_ff @(posedge clk320 or negedge rst_n)
        if (!rst_n) begin
            word_held     <= 6'd0;
            staged_scaled <= 6'd1;
            scaled        <= 6'd1;
            load_taken    <= 1'b0;
            pending       <= 1'b0;
            transfer      <= 1'b0;
        end else begin
            if (load_edge)
                word_held <= word;
            load_taken    <= load_edge;
            staged_scaled <= word_held * 6'd5 + 6'd1;
            transfer      <= count == 6'd60;

            if (transfer) begin
                if (pending)
                    scaled <= staged_scaled;
                pending <= 1'b0;
            end
            // A word staged on the transfer edge itself sets pending again,
            // so it waits for the next wrap instead of being torn.
            if (load_taken)
                pending <= 1'b1;
        end

    // Registered compare. Matches on two consecutive counts (word 13 to 0,
    // L_in 63 then 0) hold the enable high for two counts, and the gate then
    // passes two clock edges.
    always_ff @(posedge clk320 or negedge rst_n)
        if (!rst_n)
            ref_gate <= 1'b0;
        else
            ref_gate <= count == ~scaled;

endmodule
