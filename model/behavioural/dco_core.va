// ==============================================================================
// dco_core.va  ring oscillator phase integrator with start and stop
// ==============================================================================

`include "disciplines.vams"

module dco_core(vdd, vss, ctl, dly, ref, arm, osc, run);
    inout vdd, vss, ctl, dly, ref, arm, osc, run;
    electrical vdd, vss, ctl, dly, ref, arm, osc, run;

    // phase (cycles), start timer (ps), latches (0..1)
    electrical phase, elapsed, ready, running, run_level;

    (* type="instance" *) parameter real tramp   = 25e-12;  // osc edge, 0 to 100 %
    (* type="instance" *) parameter real trun    = 25e-12;  // run edge, 0 to 100 %
    (* type="instance" *) parameter real advance = 15e-12;  // run ahead of the first osc edge
                          parameter real tau     = 1e-12;   // latch settling
                          parameter real fmin    = 1e8;

    // Node capacitance and leak. The phase node has no leak because it
    // would pull the phase, and its stop pull gives the operating point.
    real cn, gleak, gfast;

    real supply, half, f, dly_ps, start_ps;
    real ref_window, arm_high, ref_low;
    real enable, enable_early, drive, pull, park, offset, stop_margin;
    real cycle, position, triangle, safe_low;
    real ready_target, ready_gate, running_target, running_gate;
    real rate, level;

    analog function real smooth;
        input u;
        real u, y;
        begin
            y = min(max(u, 0.0), 1.0);
            smooth = y * y * (3.0 - 2.0 * y);
        end
    endfunction

    analog begin
        cn    = 1e-12;
        gleak = 1e-12;
        gfast = cn / tau;

        // Inputs. half is floored to keep the window finite at zero supply
        // (first iteration, source stepping).
        supply     = V(vdd, vss);
        half       = max(0.5 * supply, 0.05);
        f          = max(V(ctl, vss) * 1e9, fmin);
        dly_ps     = V(dly, vss);
        ref_window = smooth((V(ref, vss) - 0.5 * half) / half);
        arm_high   = V(arm, vss) > half;
        ref_low    = V(ref, vss) < 0.2 * supply;

        // Phase starts this long after the ref crossing, so that the first
        // osc edge crosses vdd/2 exactly at dly.
        start_ps = max(dly_ps - (advance + 0.5 * tramp) * 1e12, 5.0);

        // ready: armed and ref seen low
        ready_target = 0.0;
        ready_gate   = 0.0;
        if (!arm_high) begin
            ready_gate = 1.0;
        end else if (ref_low) begin
            ready_target = 1.0;
            ready_gate   = 1.0;
        end
        I(ready, vss) <+ cn * ddt(V(ready, vss)) + ready_gate * gfast * (V(ready, vss) - ready_target)
                         + gleak * V(ready, vss);

        // Start timer, time since the ref crossing (the window is symmetric).
        // The drive has no floor, as in tdc_core.va, so Newton is never left
        // with only the leak on this node at the operating point.
        rate = (V(ready, vss) > 0.5) * ref_window * min(start_ps + 100.0 - V(elapsed, vss), 1.0);
        I(elapsed, vss) <+ cn * ddt(V(elapsed, vss)) - cn * 1e12 * rate
                           + (arm_high ? 0.0 : gfast * V(elapsed, vss)) + gleak * V(elapsed, vss);

        // The park pull is released 2 ps before the enable ramp, so that it
        // cannot bend the first cycle.
        enable       = smooth((V(elapsed, vss) - start_ps) / 2.0 + 0.5);
        enable_early = smooth((V(elapsed, vss) - start_ps) / 2.0 + 2.5);

        // phase position and stop window
        cycle     = floor(V(phase, vss));
        position  = V(phase, vss) - cycle;
        stop_margin = f * (0.5 * tramp + advance);
        safe_low  = position >= 0.5 + f * (0.5 * tramp + 2e-12) && position <= 1.0 - stop_margin;

        // running: set after the start, cleared only while osc is low
        running_target = 0.0;
        running_gate   = 0.0;
        if (enable > 0.999) begin
            running_target = 1.0;
            running_gate   = 1.0;
        end else if (!arm_high && safe_low) begin
            running_gate = 1.0;
        end
        I(running, vss) <+ cn * ddt(V(running, vss)) + running_gate * gfast * (V(running, vss) - running_target)
                           + gleak * V(running, vss);

        // Phase integrator. While stopped the phase is parked just before a
        // rising edge, so every start gives the same first edge.
        drive = max(enable, min(max(V(running, vss), 0.0), 1.0));
        pull  = 1.0 - max(enable_early, min(max(V(running, vss), 0.0), 1.0));
        // ceil() crashes OpenVAF, so -floor(-x) is used
        park  = -floor(-V(phase, vss)) - stop_margin;
        I(phase, vss) <+ cn * ddt(V(phase, vss)) - cn * f * drive + pull * gfast * (V(phase, vss) - park);

        // osc, rising edge centred on whole cycles
        offset   = V(phase, vss) - floor(V(phase, vss) + 0.25);
        triangle = 0.25 - abs(offset - 0.25);
        level    = min(max(0.5 + triangle / (f * tramp), 0.0), 1.0);
        V(osc, vss) <+ supply * level;

        // run, slew limited
        I(run_level, vss) <+ cn * ddt(V(run_level, vss))
                             - cn / trun * min(max((drive - V(run_level, vss)) / 0.02, -1.0), 1.0)
                             + gleak * V(run_level, vss);
        V(run, vss) <+ supply * V(run_level, vss);
    end
endmodule
