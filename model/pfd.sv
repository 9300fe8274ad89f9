`timescale 1ns/1fs

// Tri-state phase-frequency detector. A ref edge sets up after up_delay_ns and
// an fb edge sets dn after dn_delay_ns. Once the later of the two has risen,
// both clear overlap_ns after it, and only then can the next edge set either
// again. While en is low both are held clear and edges are ignored.
module pfd (
    input  logic ref_in,
    input  logic fb,
    input  logic en,
    output logic up = 1'b0,
    output logic dn = 1'b0
);

    import model_settings::*;

    real up_delay_ns, dn_delay_ns, overlap_ns;
    logic up_set = 1'b0, dn_set = 1'b0;
    int   cycle = 0;

    initial begin
        up_delay_ns = setting("up_delay_ns");
        dn_delay_ns = setting("dn_delay_ns");
        overlap_ns  = setting("overlap_ns");
    end

    // A rise or a clear scheduled before a reset carries the old cycle and is dropped.
    task automatic clear_after(input int id);
        #(overlap_ns);
        if (id == cycle)
            reset_both();
    endtask

    task automatic reset_both;
        up = 1'b0;
        dn = 1'b0;
        up_set = 1'b0;
        dn_set = 1'b0;
        cycle++;
    endtask

    task automatic raise_up(input int id);
        #(up_delay_ns);
        if (id == cycle) begin
            up = 1'b1;
            if (dn)
                fork clear_after(id); join_none
        end
    endtask

    task automatic raise_dn(input int id);
        #(dn_delay_ns);
        if (id == cycle) begin
            dn = 1'b1;
            if (up)
                fork clear_after(id); join_none
        end
    endtask

    always @(posedge ref_in)
        if (en === 1'b1 && !up_set) begin
            up_set = 1'b1;
            fork raise_up(cycle); join_none
        end

    always @(posedge fb)
        if (en === 1'b1 && !dn_set) begin
            dn_set = 1'b1;
            fork raise_dn(cycle); join_none
        end

    always @(negedge en)
        reset_both();

endmodule
