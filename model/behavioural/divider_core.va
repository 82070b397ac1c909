// ==============================================================================
// divider_core.va  clock edge counter with feedback and sigma-delta outputs
// ==============================================================================

`include "disciplines.vams"

module divider_core(vdd, vss, clk, run, ratio, fb, sd);
    inout vdd, vss, clk, run, ratio, fb, sd;
    electrical vdd, vss, clk, run, ratio, fb, sd;

    // half-cycle count: k while clk is low after k rising edges, k - 0.5 while high
    electrical count;

    (* type="instance" *) parameter integer first = 0;      // first fb edge, 0 gives N
                          parameter real    tau   = 1e-12;
                          parameter real    upper = 0.95;
                          parameter real    lower = 0.05;

    real cn, gleak, gfast;
    real supply, clk_level, running, gate, target, residue;
    integer n, start, high, clk_edge, clk_high_phase;
    integer fb_before, fb_after, sd_before, sd_after;
    real fb_level, sd_level;

    // level after rising edge e: fb high for floor(N/2) clk periods from
    // edge start + k*N, sd high for two periods from edge 1 + 4*k
    analog function integer fb_state;
        input e, s, m, h;
        integer e, s, m, h;
        begin
            if (e < s)
                fb_state = 0;
            else
                fb_state = ((e - s) % m) < h;
        end
    endfunction

    analog function integer sd_state;
        input e;
        integer e;
        begin
            if (e < 1)
                sd_state = 0;
            else
                sd_state = ((e - 1) % 4) < 2;
        end
    endfunction

    analog begin
        cn    = 1e-12;
        gleak = 1e-12;
        gfast = cn / tau;

        supply    = V(vdd, vss);
        clk_level = V(clk, vss) / max(supply, 0.1);
        running   = V(run, vss) > 0.5 * supply;
        n         = max(floor(V(ratio, vss) + 0.5), 2);
        start     = (first > 0) ? first : n;
        high      = n / 2;

        // count steps only once a clk edge is complete, so it is steady
        // through every edge and the outputs can follow clk exactly
        gate   = 0.0;
        target = 0.0;
        if (clk_level > upper) begin
            gate   = 1.0;
            target = running ? floor(V(count, vss) + 0.25) + 0.5 : -0.5;
        end else if (clk_level < lower) begin
            gate   = 1.0;
            target = running ? floor(V(count, vss) + 0.75) : 0.0;
        end
        I(count, vss) <+ cn * ddt(V(count, vss)) + gate * gfast * (V(count, vss) - target)
                         + gleak * V(count, vss);

        // edge index and phase of clk
        clk_edge       = floor(V(count, vss) + 0.25) + 1;
        residue        = V(count, vss) - floor(V(count, vss) + 0.25);
        clk_high_phase = residue > 0.25;

        fb_before = fb_state(clk_edge - 1, start, n, high);
        fb_after  = fb_state(clk_edge, start, n, high);
        sd_before = sd_state(clk_edge - 1);
        sd_after  = sd_state(clk_edge);

        // Outputs. Before a rising clk edge that toggles an output, the output
        // follows clk (or its inverse), so both edges cross together.
        if (clk_high_phase) begin
            fb_level = fb_after;
            sd_level = sd_after;
        end else begin
            if (fb_after == fb_before)
                fb_level = fb_before;
            else
                fb_level = fb_after ? clk_level : 1.0 - clk_level;
            if (sd_after == sd_before)
                sd_level = sd_before;
            else
                sd_level = sd_after ? clk_level : 1.0 - clk_level;
        end
        if (!running) begin
            fb_level = 0.0;
            sd_level = 0.0;
        end

        V(fb, vss) <+ supply * min(max(fb_level, 0.0), 1.0);
        V(sd, vss) <+ supply * min(max(sd_level, 0.0), 1.0);
    end
endmodule
