`timescale 1ns/1fs

// The loop as a real-number model: the logic is the product RTL on the kit's
// functional cell models, and pfd, charge_pump, loop_filter and vco are the
// behavioural blocks of this folder, fed by tables measured at one corner.
module loop_model;

    import model_settings::*;

    localparam real CountNs = 3.125;

    logic       clk320 = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       divider_en = 1'b0;
    logic       load = 1'b0;
    logic [5:0] word = 6'd0;

    wire  ref_clk, fb, up, dn, vco_clk;
    real  icp, vctrl;
    int   segment;
    real  start_ns, level_v, slope_v_per_ns, excess_v, tau_ns;

    real  stop_ns, en_ns, divider_en_ns, clk_start_ns, gap_start_ns, gap_ns;
    real  disable_ns, disable_len_ns;
    int   log_file;
    bit   settings_read = 1'b0;

    phase_control control (
        .clk320 (clk320),
        .rst_n  (rst_n),
        .word   (word),
        .load   (load),
        .en     (en),
        .ref_out(ref_clk)
    );

    pfd detector (
        .ref_in(ref_clk),
        .fb    (fb),
        .en    (en),
        .up    (up),
        .dn    (dn)
    );

    charge_pump pump (
        .up   (up),
        .dn   (dn),
        .en   (en),
        .vctrl(vctrl),
        .icp  (icp)
    );

    loop_filter filter (
        .en            (en),
        .icp           (icp),
        .vctrl         (vctrl),
        .segment       (segment),
        .start_ns      (start_ns),
        .level_v       (level_v),
        .slope_v_per_ns(slope_v_per_ns),
        .excess_v      (excess_v),
        .tau_ns        (tau_ns)
    );

    vco oscillator (
        .segment       (segment),
        .start_ns      (start_ns),
        .level_v       (level_v),
        .slope_v_per_ns(slope_v_per_ns),
        .excess_v      (excess_v),
        .tau_ns        (tau_ns),
        .vco_clk       (vco_clk)
    );

    feedback_divider divider (
        .vco_clk(vco_clk),
        .rst_n  (rst_n),
        .en     (divider_en),
        .fb     (fb)
    );

    // run settings
    initial begin
        string log_path;
        if (!$value$plusargs("log=%s", log_path))
            $fatal(1, "+log is missing");
        log_file = $fopen(log_path, "w");
        if (log_file == 0)
            $fatal(1, "cannot open %s", log_path);
        stop_ns       = setting("stop_ns");
        en_ns         = setting_or("en_ns", 0.0);
        divider_en_ns = setting_or("divider_en_ns", en_ns);
        clk_start_ns  = setting("clk_start_ns");
        gap_start_ns  = setting_or("gap_start_ns", 0.0);
        gap_ns        = setting_or("gap_ns", 0.0);
        disable_ns     = setting_or("disable_ns", 0.0);
        disable_len_ns = setting_or("disable_len_ns", 0.0);
        if (disable_len_ns > 0.0 && disable_ns <= (en_ns > divider_en_ns ? en_ns : divider_en_ns))
            $fatal(1, "+disable_ns must come after en and the divider's enable have risen");
        if (clk_start_ns <= 0.2)
            $fatal(1, "+clk_start_ns must be after the reset pulse, which ends at 0.2 ns");
        en = en_ns <= 0.0;
        divider_en = divider_en_ns <= 0.0;
        settings_read = 1'b1;
    end

    // Icarus starts the RTL's registers at x, and their resets act on the
    // falling edge only, so rst_n starts high and pulses low.
    initial begin
        #0.1 rst_n = 1'b0;
        #0.1 rst_n = 1'b1;
    end

    initial begin
        wait (settings_read);
        if (en_ns > 0.0)
            #(en_ns) en = 1'b1;
    end

    initial begin
        wait (settings_read);
        if (divider_en_ns > 0.0)
            #(divider_en_ns) divider_en = 1'b1;
    end

    // en low once for disable_len_ns, for the loop and the divider alike
    initial begin
        wait (settings_read);
        if (disable_len_ns > 0.0) begin
            #(disable_ns);
            en = 1'b0;
            divider_en = 1'b0;
            #(disable_len_ns);
            en = 1'b1;
            divider_en = 1'b1;
        end
    end

    always @(en)
        if (settings_read)
            record($sformatf("en %.6f %0d", $realtime, en));

    // clk320 on its own grid. Rising edges inside the gap are lost, and the
    // clock stays low.
    initial begin
        wait (settings_read);
        #(clk_start_ns);
        forever begin
            if (gap_ns <= 0.0 || $realtime < gap_start_ns || $realtime >= gap_start_ns + gap_ns)
                clk320 = 1'b1;
            #(CountNs / 2) clk320 = 1'b0;
            #(CountNs / 2);
        end
    end

    // word changes, each with a 20 ns load pulse
    initial begin
        string words_path;
        int    file;
        real   at_ns;
        int    value;
        wait (settings_read);
        if ($value$plusargs("words=%s", words_path)) begin
            file = $fopen(words_path, "r");
            if (file == 0)
                $fatal(1, "cannot open %s", words_path);
            while ($fscanf(file, "%f %d", at_ns, value) == 2) begin
                if (at_ns < $realtime)
                    $fatal(1, "%s: word changes must ascend, at least 20 ns apart", words_path);
                if (value < 0 || value > 63)
                    $fatal(1, "%s: word %0d is not 0 to 63", words_path, value);
                #(at_ns - $realtime);
                word = value;
                load = 1'b1;
                record($sformatf("word %.6f %0d", $realtime, value));
                #20 load = 1'b0;
            end
            $fclose(file);
        end
    end

    // Every line is flushed, so a run stopped by $fatal leaves its log up to that time.
    task automatic record(input string line);
        $fwrite(log_file, "%s\n", line);
        $fflush(log_file);
    endtask

    always @(posedge ref_clk)
        record($sformatf("ref %.6f", $realtime));

    always @(posedge fb)
        record($sformatf("fb %.6f", $realtime));

    // The counter's register still holds 63 on the edge that wraps it.
    always @(posedge clk320)
        if (control.counter.count == 6'd63)
            record($sformatf("frame %.6f %.9f %.6f", $realtime,
                             oscillator.phase_at($realtime), filter.vctrl_at($realtime)));

    initial begin
        wait (settings_read);
        #(stop_ns);
        record($sformatf("end %.6f", $realtime));
        $fclose(log_file);
        $finish;
    end

endmodule
