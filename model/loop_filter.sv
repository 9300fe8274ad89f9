`timescale 1ns/1fs

// R in series with C1 runs from vctrl (v2) to ground with C2 across, and v1
// is the node between R and C1. With icp constant, vm = (C1 v1 + C2 v2) / (C1 + C2) ramps
// as icp t / (C1 + C2) and d = v2 - v1 relaxes to icp R C1 / (C1 + C2) with
// tau = R C1 C2 / (C1 + C2), so every stretch between changes of icp is solved
// exactly and handed to the VCO as one segment,
// vctrl(t) = level + slope (t - start) + excess exp(-(t - start) / tau).
module loop_filter (
    input  logic en,
    input  real  icp,
    output real  vctrl,
    output int   segment = 0,
    output real  start_ns,
    output real  level_v,
    output real  slope_v_per_ns,
    output real  excess_v,
    output real  tau_ns
);

    import model_settings::*;

    real r_ohm, c1_f, c2_f, total_f, vdd_v, precharge_v, step_ns;

    // the two nodes at start_ns, as mean and difference, and the icp since then
    real mean_v, difference_v;
    real current_a = 0.0;

    function automatic real vctrl_at(input real t);
        return level_v + slope_v_per_ns * (t - start_ns) + excess_v * $exp(-(t - start_ns) / tau_ns);
    endfunction

    // vctrl may pass a rail by 1 mV, which covers the rounding of the tables
    // at the rails.
    task automatic set_vctrl(input real v);
        if (v < -1e-3 || v > vdd_v + 1e-3)
            $fatal(1, "vctrl = %.4f V at %.6f ns, outside 0 V to vdd = %.3f V by more than 1 mV",
                   v, $realtime, vdd_v);
        vctrl = v;
    endtask

    // Both nodes follow the precharge divider while en is low.
    task automatic start_segment;
        real elapsed, settled_v;
        elapsed = $realtime - start_ns;
        settled_v = current_a * r_ohm * c1_f / total_f;
        if (en !== 1'b1) begin
            mean_v = precharge_v;
            difference_v = 0.0;
        end else if (elapsed > 0.0) begin
            mean_v = mean_v + current_a / total_f * elapsed * 1e-9;
            difference_v = settled_v + (difference_v - settled_v) * $exp(-elapsed / tau_ns);
        end

        current_a = en === 1'b1 ? icp : 0.0;
        settled_v = current_a * r_ohm * c1_f / total_f;
        start_ns = $realtime;
        level_v = mean_v + c1_f / total_f * settled_v;
        slope_v_per_ns = current_a / total_f * 1e-9;
        excess_v = c1_f / total_f * (difference_v - settled_v);
        segment++;
        set_vctrl(mean_v + c1_f / total_f * difference_v);
    endtask

    initial begin
        r_ohm       = setting("r");
        c1_f        = setting("c1");
        c2_f        = setting("c2");
        vdd_v       = setting("vdd");
        precharge_v = setting("precharge");
        step_ns     = setting_or("step_ns", DefaultStepNs);
        total_f     = c1_f + c2_f;
        tau_ns      = r_ohm * c1_f * c2_f / total_f * 1e9;
        mean_v      = setting_or("vstart", precharge_v);
        difference_v = 0.0;
        start_ns    = 0.0;

        // after every block has set its level at time 0
        #0 start_segment();
    end

    // A change that leaves icp as it is (the pump recomputing from a fresh
    // vctrl) starts no segment, so the pump and the filter settle at once.
    always @(icp or en)
        if (segment > 0 && ((en === 1'b1 ? icp : 0.0) != current_a || (en !== 1'b1 && mean_v != precharge_v)))
            start_segment();

    // vctrl for the pump, which follows it between segments
    initial begin
        #0;
        forever begin
            #(step_ns);
            set_vctrl(vctrl_at($realtime));
        end
    end

endmodule
