`timescale 1ns/1fs

// The phase is the integral of f(vctrl) from the measured table along the
// filter's present segment. We integrate it one window of step_ns ahead and
// place the edges inside on the cubic that matches phase and frequency at both
// ends of the window. A new segment ends the window early. vco_clk rises at
// every whole cycle and falls at every half.
module vco (
    input  int   segment,
    input  real  start_ns,
    input  real  level_v,
    input  real  slope_v_per_ns,
    input  real  excess_v,
    input  real  tau_ns,
    output logic vco_clk
);

    import model_settings::*;

    localparam int MaxPoints = 4096;

    int  points;
    real table_v[MaxPoints], table_ghz[MaxPoints], kvco[MaxPoints];
    int  cursor = 0;

    real step_ns;

    // the segment in use
    real start, level, slope, excess, tau;

    // phase at base_ns, and the plan from there to end_ns
    real base_ns = 0.0, base_phase, base_ghz;
    real end_ns = 0.0, end_phase, end_ghz;
    real square, cube;
    int  plan = 0;

    // the next edge is at half-cycle count next_half / 2
    longint next_half;

    // VCO table
    initial begin
        string path;
        int    file;
        real   v, f;

        path = table_path("vco.txt");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        if ($fscanf(file, "%d", points) != 1 || points < 2 || points > MaxPoints)
            $fatal(1, "%s: first line must be the point count, 2 to %0d", path, MaxPoints);
        for (int i = 0; i < points; i++) begin
            if ($fscanf(file, "%f %f", v, f) != 2)
                $fatal(1, "%s: point %0d is missing or garbled", path, i + 1);
            if (i > 0 && v <= table_v[i - 1])
                $fatal(1, "%s: vctrl is not ascending at point %0d", path, i + 1);
            if (f < 0.0)
                $fatal(1, "%s: negative frequency at point %0d", path, i + 1);
            table_v[i] = v;
            table_ghz[i] = f * 1e-9;
        end
        $fclose(file);
        for (int i = 0; i + 1 < points; i++)
            kvco[i] = (table_ghz[i + 1] - table_ghz[i]) / (table_v[i + 1] - table_v[i]);

        step_ns = setting_or("step_ns", DefaultStepNs);
        base_phase = setting_or("phase0", 0.0);
        end_phase = base_phase;
        next_half = longint'($floor(2.0 * base_phase)) + 1;
        vco_clk = parity(next_half) == 1;
    end

    function automatic int parity(input longint half);
        return half - 2 * longint'($floor(half / 2.0));
    endfunction

    // Table interval that holds v, -1 below the table and points - 1 above it.
    // The interval of the last call is the starting guess, since vctrl moves
    // little between calls.
    function int interval(input real v);
        if (v < table_v[0])
            return -1;
        if (v >= table_v[points - 1])
            return points - 1;
        if (cursor < 0 || cursor >= points - 1)
            cursor = 0;
        while (v < table_v[cursor])
            cursor--;
        while (v >= table_v[cursor + 1])
            cursor++;
        return cursor;
    endfunction

    // linear in the table, held at its ends
    function real frequency(input real v);
        int i;
        i = interval(v);
        if (i < 0)
            return table_ghz[0];
        if (i >= points - 1)
            return table_ghz[points - 1];
        return table_ghz[i] + kvco[i] * (v - table_v[i]);
    endfunction

    function real vctrl_at(input real t);
        return level + slope * (t - start) + excess * $exp(-(t - start) / tau);
    endfunction

    // Cycles from t0 to t1 on the segment in use. While vctrl stays inside one
    // table interval f is linear in vctrl and the integral is exact; otherwise
    // a three-point Gauss-Legendre rule is used.
    function real cycles(input real t0, input real t1);
        real s0, s1, decay0, decay1, v0, v1, turn, middle, half, offset;
        int  i;
        s0 = t0 - start;
        s1 = t1 - start;
        decay0 = $exp(-s0 / tau);
        decay1 = $exp(-s1 / tau);
        v0 = level + slope * s0 + excess * decay0;
        v1 = level + slope * s1 + excess * decay1;
        i = interval(v0);
        // vctrl turns inside when its slope, slope - excess / tau exp(-s / tau), changes sign
        turn = excess != 0.0 ? slope * tau / excess : 0.0;
        if (i == interval(v1) && !(turn < decay0 && turn > decay1)) begin
            real base, rate;
            if (i < 0 || i >= points - 1) begin
                base = i < 0 ? table_ghz[0] : table_ghz[points - 1];
                rate = 0.0;
            end else begin
                base = table_ghz[i] - kvco[i] * table_v[i];
                rate = kvco[i];
            end
            return (base + rate * level) * (s1 - s0) + rate * slope * 0.5 * (s1 * s1 - s0 * s0)
                 + rate * excess * tau * (decay0 - decay1);
        end
        middle = 0.5 * (t0 + t1);
        half = 0.5 * (t1 - t0);
        offset = 0.7745966692414834 * half;
        return half * (5.0 / 9.0 * frequency(vctrl_at(middle - offset))
                     + 8.0 / 9.0 * frequency(vctrl_at(middle))
                     + 5.0 / 9.0 * frequency(vctrl_at(middle + offset)));
    endfunction

    // continuous phase in cycles, for the log
    function real phase_at(input real t);
        if (t == end_ns)
            return end_phase;
        return base_phase + cycles(base_ns, t);
    endfunction

    // Time at which the planned cubic reaches phase target, by Newton's method
    // kept inside the interval that brackets it.
    function real time_of(input real target);
        real span, low, high, s, error, rate, change;
        if (target <= base_phase)
            return base_ns;
        span = end_ns - base_ns;
        low = 0.0;
        high = span;
        s = span * (target - base_phase) / (end_phase - base_phase);
        for (int i = 0; i < 50; i++) begin
            error = base_phase + s * (base_ghz + s * (square + s * cube)) - target;
            if (error > 0.0)
                high = s;
            else
                low = s;
            rate = base_ghz + s * (2.0 * square + 3.0 * s * cube);
            if (rate > 0.0) begin
                change = error / rate;
                if (change < 1e-7 && change > -1e-7)
                    return base_ns + s - change;
                s = s - change;
            end
            if (s <= low || s >= high)
                s = 0.5 * (low + high);
        end
        return base_ns + s;
    endfunction

    // Integrates to the end of the next window and fits the cubic.
    task plan_window;
        real span, rise;
        end_ns = base_ns + step_ns;
        span = step_ns;
        end_phase = base_phase + cycles(base_ns, end_ns);
        end_ghz = frequency(vctrl_at(end_ns));
        rise = end_phase - base_phase;
        square = (3.0 * rise - (2.0 * base_ghz + end_ghz) * span) / (span * span);
        cube = ((base_ghz + end_ghz) * span - 2.0 * rise) / (span * span * span);
    endtask

    // Fires the planned edges one by one and moves on window by window, until
    // a new segment replaces the plan.
    task automatic run(input int id);
        real target, t;
        forever begin
            target = 0.5 * next_half;
            if (target <= end_phase) begin
                t = time_of(target);
                if (t > $realtime)
                    #(t - $realtime);
                if (id != plan)
                    return;
                vco_clk = parity(next_half) == 0;
                next_half++;
            end else begin
                if (end_ns > $realtime)
                    #(end_ns - $realtime);
                if (id != plan)
                    return;
                base_ns = end_ns;
                base_phase = end_phase;
                base_ghz = end_ghz;
                plan_window();
            end
        end
    endtask

    always @(segment) begin
        real now;
        now = $realtime;

        // phase to now on the old segment
        if (now == end_ns)
            base_phase = end_phase;
        else if (now > base_ns)
            base_phase = base_phase + cycles(base_ns, now);
        base_ns = now;

        start  = start_ns;
        level  = level_v;
        slope  = slope_v_per_ns;
        excess = excess_v;
        tau    = tau_ns;

        base_ghz = frequency(vctrl_at(now));
        plan_window();
        plan++;
        fork run(plan); join_none
    end

endmodule
