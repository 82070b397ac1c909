// ==============================================================================
// tdc_core.va  edge time difference, four arbiters and clock copy
// ==============================================================================

`include "disciplines.vams"

module tdc_core(vdd, vss, ref, fb, th_lo, th_mid, th_hi, th_flag, lo, mid, hi, flag, clk_ref);
    inout vdd, vss, ref, fb, th_lo, th_mid, th_hi, th_flag, lo, mid, hi, flag, clk_ref;
    electrical vdd, vss, ref, fb, th_lo, th_mid, th_hi, th_flag, lo, mid, hi, flag, clk_ref;

    // time difference and timers (ps), latches and output levels (0..1)
    electrical difference, seen, since, since_rise, since_fall;
    electrical pick_lo, pick_mid, pick_hi, pick_flag;
    electrical out_lo, out_mid, out_hi, out_flag;

    (* type="instance" *) parameter real tau_o = 40e-12;  // arbiter base delay
    (* type="instance" *) parameter real tedge = 25e-12;  // output edge, 0 to 100 %
    (* type="instance" *) parameter real tclk  = 20e-12;  // ref to clk_ref
                          parameter real tau   = 1e-12;
                          parameter real range = 5000.0;  // ps

    real cn, gleak, gfast, supply, half;
    real ref_window, fb_window, both_low, both_high, ref_rising;
    real rate, update_ps, edge_ps, clk_ps, window, level;

    analog function real smooth;
        input u;
        real u, y;
        begin
            y = min(max(u, 0.0), 1.0);
            smooth = y * y * (3.0 - 2.0 * y);
        end
    endfunction

    // Timer drive, full rate until 1 ps short of the limit and no floor, so a
    // timer past its limit is pulled back. With a floor only the 1e-12 S leak
    // is left outside that 1 ps band, and at the operating point Newton swings
    // the timer between 0 and 1e12 without end.
    analog function real approach;
        input u;
        real u;
        begin
            approach = min(u, 1.0);
        end
    endfunction

    analog function real clip;
        input u;
        real u;
        begin
            clip = min(max(u, 0.0), 1.0);
        end
    endfunction

    analog begin
        cn    = 1e-12;
        gleak = 1e-12;
        gfast = cn / tau;

        // half is floored to keep the windows finite at zero supply
        // (first iteration, source stepping)
        supply     = V(vdd, vss);
        half       = max(0.5 * supply, 0.05);
        ref_window = smooth((V(ref, vss) - 0.5 * half) / half);
        fb_window  = smooth((V(fb, vss) - 0.5 * half) / half);
        both_low   = V(ref, vss) < 0.1 * supply && V(fb, vss) < 0.1 * supply;
        both_high  = V(ref, vss) > 0.8 * supply && V(fb, vss) > 0.8 * supply;
        ref_rising = V(ref, vss) > 0.5 * supply;
        update_ps  = (tau_o + 100e-12 - 0.5 * tedge) * 1e12;
        edge_ps    = tedge * 1e12;
        clk_ps     = (tclk - 0.5 * tedge) * 1e12;

        // t(fb) - t(ref), integrated while only one input is high and
        // cleared while both are low (the windows are symmetric about vdd/2)
        rate = ref_window - fb_window;
        rate = rate * (rate > 0.0 ? approach(range - V(difference, vss)) : approach(range + V(difference, vss)));
        I(difference, vss) <+ cn * ddt(V(difference, vss)) - cn * 1e12 * rate
                              + (both_low ? gfast * V(difference, vss) : 0.0) + gleak * V(difference, vss);

        // later edge seen
        I(seen, vss) <+ cn * ddt(V(seen, vss)) + gleak * V(seen, vss)
                        + (both_high ? gfast * (V(seen, vss) - 1.0) : 0.0)
                        + (both_low ? gfast * V(seen, vss) : 0.0);

        // time since the later edge
        rate = max(ref_window * fb_window, V(seen, vss) > 0.5) * approach(update_ps + edge_ps + 20.0 - V(since, vss));
        I(since, vss) <+ cn * ddt(V(since, vss)) - cn * 1e12 * rate
                         + (both_low ? gfast * V(since, vss) : 0.0) + gleak * V(since, vss);

        // arbiters, decided while both inputs are high
        I(pick_lo, vss)   <+ cn * ddt(V(pick_lo, vss)) + gleak * V(pick_lo, vss)
                             + (both_high ? gfast * (V(pick_lo, vss) - (V(difference, vss) > V(th_lo, vss))) : 0.0);
        I(pick_mid, vss)  <+ cn * ddt(V(pick_mid, vss)) + gleak * V(pick_mid, vss)
                             + (both_high ? gfast * (V(pick_mid, vss) - (V(difference, vss) > V(th_mid, vss))) : 0.0);
        I(pick_hi, vss)   <+ cn * ddt(V(pick_hi, vss)) + gleak * V(pick_hi, vss)
                             + (both_high ? gfast * (V(pick_hi, vss) - (V(difference, vss) > V(th_hi, vss))) : 0.0);
        I(pick_flag, vss) <+ cn * ddt(V(pick_flag, vss)) + gleak * V(pick_flag, vss)
                             + (both_high ? gfast * (V(pick_flag, vss) - (V(difference, vss) > V(th_flag, vss))) : 0.0);

        // outputs slew to the decisions once tau_o + 100 ps has passed
        window = V(since, vss) >= update_ps && V(since, vss) <= update_ps + edge_ps + 10.0;
        I(out_lo, vss)   <+ cn * ddt(V(out_lo, vss)) + gleak * V(out_lo, vss)
                            - window * cn / tedge * min(max((V(pick_lo, vss) - V(out_lo, vss)) / 0.02, -1.0), 1.0);
        I(out_mid, vss)  <+ cn * ddt(V(out_mid, vss)) + gleak * V(out_mid, vss)
                            - window * cn / tedge * min(max((V(pick_mid, vss) - V(out_mid, vss)) / 0.02, -1.0), 1.0);
        I(out_hi, vss)   <+ cn * ddt(V(out_hi, vss)) + gleak * V(out_hi, vss)
                            - window * cn / tedge * min(max((V(pick_hi, vss) - V(out_hi, vss)) / 0.02, -1.0), 1.0);
        I(out_flag, vss) <+ cn * ddt(V(out_flag, vss)) + gleak * V(out_flag, vss)
                            - window * cn / tedge * min(max((V(pick_flag, vss) - V(out_flag, vss)) / 0.02, -1.0), 1.0);
        V(lo, vss)   <+ supply * clip(V(out_lo, vss));
        V(mid, vss)  <+ supply * clip(V(out_mid, vss));
        V(hi, vss)   <+ supply * clip(V(out_hi, vss));
        V(flag, vss) <+ supply * clip(V(out_flag, vss));

        // clk_ref, each edge placed by the time since the matching ref edge
        I(since_rise, vss) <+ cn * ddt(V(since_rise, vss)) + gleak * V(since_rise, vss)
                              - cn * 1e12 * ref_window * approach(clk_ps + edge_ps + 10.0 - V(since_rise, vss))
                              + (V(ref, vss) < 0.1 * supply ? gfast * V(since_rise, vss) : 0.0);
        I(since_fall, vss) <+ cn * ddt(V(since_fall, vss)) + gleak * V(since_fall, vss)
                              - cn * 1e12 * (1.0 - ref_window) * approach(clk_ps + edge_ps + 10.0 - V(since_fall, vss))
                              + (V(ref, vss) > 0.9 * supply ? gfast * V(since_fall, vss) : 0.0);
        if (ref_rising)
            level = clip((V(since_rise, vss) - clk_ps) / edge_ps);
        else
            level = 1.0 - clip((V(since_fall, vss) - clk_ps) / edge_ps);
        V(clk_ref, vss) <+ supply * level;
    end
endmodule
