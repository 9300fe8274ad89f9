`timescale 1ns/1fs

// Word changes in phase_control: every edge counted and placed against the counter
module tb_phase_control;

    localparam realtime Period = 3.125;
    localparam int Cycles = 2000;

    logic       clk320 = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic       en = 1'b1;
    logic [5:0] word = 6'd0;
    wire        ref_out;

    phase_control dut (
        .clk320 (clk320),
        .rst_n  (rst_n),
        .word   (word),
        .load   (load),
        .en     (en),
        .ref_out(ref_out)
    );

    always #(Period / 2) clk320 = !clk320;

    int checks = 0;
    int errors = 0;

    task automatic fail(input string message);
        errors++;
        if (errors <= 20)
            $display("ERROR at %0t: %s", $realtime, message);
    endtask

    function automatic int inverse_position(input int position);
        return (59 * position) % 64;
    endfunction

    // counter edges since reset release, and the edges of ref per counter cycle
    realtime first_rise;
    int      rises = 0;
    int      edge_count[Cycles];
    int      edge_position[Cycles];
    realtime edge_time[Cycles];
    realtime last_ref_rise = 0;

    always @(posedge clk320)
        if (rst_n) begin
            if (rises == 0)
                first_rise = $realtime;
            rises++;
        end

    always @(posedge ref_out) begin
        real index;
        int  k;
        index = ($realtime - first_rise) / Period + 1.0;
        k = $rtoi(index + 0.5);
        if (index - k > 1e-6 || k - index > 1e-6)
            fail($sformatf("ref rose off a clock edge (index %f)", index));
        else if (k / 64 < Cycles) begin
            if (edge_count[k / 64] == 0) begin
                edge_position[k / 64] = k % 64;
                edge_time[k / 64] = $realtime;
            end
            edge_count[k / 64]++;
        end
        last_ref_rise = $realtime;
    end

    always @(negedge ref_out) if (rst_n && last_ref_rise > 0) begin
        checks++;
        if ($realtime - last_ref_rise > Period / 2 + 1e-6 || $realtime - last_ref_rise < Period / 2 - 1e-6)
            fail($sformatf("ref pulse %f ns wide", $realtime - last_ref_rise));
    end

    // Waits for the falling clock edge after counter edge n of cycle c.
    task automatic at_count(input int cycle, input int n);
        wait (rises >= 64 * cycle + n);
        @(negedge clk320);
    endtask

    // Strobes a new word at the given count; it takes effect at the next wrap
    // when the strobe is seen before count 62.
    task automatic strobe(input int cycle, input int n, input logic [5:0] value);
        at_count(cycle, n);
        word = value;
        load = 1'b1;
        repeat (4) @(negedge clk320);
        load = 1'b0;
    endtask

    // words under test, one per cycle
    int sequence_words[$];
    int expected[Cycles];

    task automatic add_pair(input int from, input int to);
        sequence_words.push_back(from);
        sequence_words.push_back(to);
    endtask

    // one expected position per cycle
    task automatic check_exact(input int first, input int last, input string name);
        for (int c = first; c <= last; c++) begin
            checks++;
            if (edge_count[c] != 1)
                fail($sformatf("%s: cycle %0d has %0d ref edges", name, c, edge_count[c]));
            else if (edge_position[c] != expected[c])
                fail($sformatf("%s: cycle %0d edge at count %0d, expected %0d",
                               name, c, edge_position[c], expected[c]));
        end
    endtask

    int cycle;
    int old_position, new_position, first_new;

    initial begin
        for (int c = 0; c < Cycles; c++)
            edge_count[c] = 0;

        // reset, released between clock edges
        #1 rst_n = 1'b0;
        #(10 * Period + Period / 4 - 1);
        rst_n = 1'b1;

        // every step of one up and down, every jump into and out of 0 and 13
        for (int w = 0; w < 64; w++) begin
            add_pair(w, (w + 1) % 64);
            add_pair(w, (w + 63) % 64);
        end
        for (int w = 0; w < 64; w++) begin
            if (w != 0) begin
                add_pair(w, 0);
                add_pair(0, w);
            end
            if (w != 13) begin
                add_pair(w, 13);
                add_pair(13, w);
            end
        end

        // The reset word 0 is active from cycle 1. Word i is strobed in
        // cycle i + 1 and is active in cycle i + 2.
        expected[1] = 0;
        cycle = 1;
        foreach (sequence_words[i]) begin
            strobe(cycle, 20, sequence_words[i]);
            expected[cycle + 1] = inverse_position(sequence_words[i]);
            cycle++;
        end
        at_count(cycle + 1, 0);
        check_exact(1, cycle, "word pairs");
        $display("word pairs: %0d transitions over %0d cycles", sequence_words.size() - 1, cycle);

        // Word 13 to 0 (L_in 63 then 0) on its own: the enable is high for
        // two counts in a row, and the gate must pass both clock edges, one
        // at count 63 of the last word 13 frame and one at count 0 of the
        // first word 0 frame, one count apart.
        cycle += 2;
        strobe(cycle, 20, 13);
        strobe(cycle + 1, 20, 0);
        at_count(cycle + 4, 0);
        checks++;
        if (edge_count[cycle + 1] != 1 || edge_position[cycle + 1] != 63)
            fail($sformatf("word 13 to 0: last word 13 frame has %0d edges, the first at count %0d",
                           edge_count[cycle + 1], edge_position[cycle + 1]));
        checks++;
        if (edge_count[cycle + 2] != 1 || edge_position[cycle + 2] != 0)
            fail($sformatf("word 13 to 0: first word 0 frame has %0d edges, the first at count %0d",
                           edge_count[cycle + 2], edge_position[cycle + 2]));
        checks++;
        if (edge_time[cycle + 2] - edge_time[cycle + 1] > Period + 1e-6
                || edge_time[cycle + 2] - edge_time[cycle + 1] < Period - 1e-6)
            fail($sformatf("word 13 to 0: edges %f ns apart", edge_time[cycle + 2] - edge_time[cycle + 1]));
        checks++;
        if (edge_count[cycle + 3] != 1 || edge_position[cycle + 3] != 0)
            fail($sformatf("word 13 to 0: second word 0 frame has %0d edges", edge_count[cycle + 3]));
        $display("word 13 to 0: edges at count %0d and %0d, %f ns apart", edge_position[cycle + 1],
                 edge_position[cycle + 2], edge_time[cycle + 2] - edge_time[cycle + 1]);
        cycle += 4;

        // A strobe at any count and clock phase takes effect at one wrap.
        // Each cycle holds either the old or the new position, never both
        // and never neither, and the change comes within two wraps.
        cycle += 2;
        for (int n = 0; n < 64; n++) begin
            for (int phase = 0; phase < 2; phase++) begin
                int from, to;
                from = (n % 2) ? 13 : 0;
                to = (n % 2) ? 0 : 13;
                strobe(cycle, 40, from);
                cycle += 2;
                old_position = inverse_position(from);
                new_position = inverse_position(to);
                at_count(cycle, n);
                if (phase)
                    @(posedge clk320);
                word = to;
                load = 1'b1;
                repeat (4) @(negedge clk320);
                load = 1'b0;
                at_count(cycle + 3, 0);
                first_new = -1;
                for (int c = cycle; c <= cycle + 2; c++) begin
                    checks++;
                    if (edge_count[c] != 1)
                        fail($sformatf("strobe at count %0d: cycle %0d has %0d ref edges", n, c, edge_count[c]));
                    else if (edge_position[c] == new_position) begin
                        if (first_new < 0)
                            first_new = c;
                    end else if (edge_position[c] != old_position || first_new >= 0)
                        fail($sformatf("strobe at count %0d: cycle %0d edge at %0d", n, c, edge_position[c]));
                end
                checks++;
                if (first_new < 0 || first_new > cycle + 2)
                    fail($sformatf("strobe at count %0d was not taken within two wraps", n));
                cycle += 3;
            end
        end

        $display("tb_phase_control: %0d checks, %0d errors", checks, errors);
        $finish_and_return(errors != 0);
    end

endmodule
