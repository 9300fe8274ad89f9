`timescale 1ns/1ps

// phaseloop_logic, the d_cosim top, with the two kit cells that the benches
// add in transistors, against the product modules: ref and fb must agree at
// every moment through word changes, enables and a second reset.
module tb_logic_top;

    logic       clk320 = 1'b0;
    logic       vco_clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       en = 1'b0;
    logic [5:0] word = 6'd0;
    wire        ref_product, fb_product, ref_gate, fb_d, ref_top, fb_top;

    phase_control control (
        .clk320 (clk320),
        .rst_n  (rst_n),
        .word   (word),
        .load   (load),
        .en     (en),
        .ref_out(ref_product)
    );

    feedback_divider divider (
        .vco_clk(vco_clk),
        .rst_n  (rst_n),
        .en     (en),
        .fb     (fb_product)
    );

    phaseloop_logic top (
        .clk320  (clk320),
        .rst_n   (rst_n),
        .word    (word),
        .load    (load),
        .en      (en),
        .vco_clk (vco_clk),
        .ref_gate(ref_gate),
        .fb_d    (fb_d)
    );

    // as in benches/logic.spice
    sky130_fd_sc_hd__dlclkp_1 ref_cell (
        .CLK (clk320),
        .GATE(ref_gate),
        .GCLK(ref_top)
    );

    sky130_fd_sc_hd__dfrtp_1 fb_cell (
        .CLK    (vco_clk),
        .D      (fb_d),
        .RESET_B(rst_n),
        .Q      (fb_top)
    );

    always #1.5625 clk320 = !clk320;
    always #1.93 vco_clk = !vco_clk;

    int checks = 0;
    int errors = 0;
    int ref_rises = 0;
    int fb_rises = 0;
    logic checking = 1'b0;

    always @(posedge ref_product) ref_rises++;
    always @(posedge fb_product) fb_rises++;

    // compared after every change of either pair, once the change has settled
    always @(ref_product or ref_top or fb_product or fb_top)
        if (checking) begin
            #0.01;
            checks++;
            if (ref_product !== ref_top || fb_product !== fb_top) begin
                errors++;
                if (errors <= 20)
                    $display("ERROR at %0t: product ref %b fb %b, d_cosim top with cells ref %b fb %b",
                             $realtime, ref_product, fb_product, ref_top, fb_top);
            end
        end

    task automatic strobe(input logic [5:0] value);
        word = value;
        #0.7 load = 1'b1;
        #20 load = 1'b0;
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #20 rst_n = 1'b1;
        #1 checking = 1'b1;
        #300 en = 1'b1;

        // words in a fixed sequence, word 13 to 0 among them, one per frame or two
        for (int i = 0; i < 40; i++) begin
            strobe(6'((i * 37 + 13) % 64));
            #(i % 2 ? 180 : 380);
        end
        strobe(6'd13);
        #400 strobe(6'd0);
        #600 en = 1'b0;
        #300 en = 1'b1;
        #1000 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        #2000;

        checks++;
        if (ref_rises < 40 || fb_rises < 40) begin
            errors++;
            $display("ERROR: only %0d ref and %0d fb edges", ref_rises, fb_rises);
        end
        $display("tb_logic_top: %0d checks, %0d errors", checks, errors);
        $finish_and_return(errors != 0);
    end

endmodule
