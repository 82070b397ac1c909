// ==============================================================================
// phase_dco.va  phase-domain DCO and divider of the woltile model
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

// Voltages are plain numbers: freq in GHz, ratio as N, start in ps, run and
// count as 0 to 1 levels. shift is the reference phase in ps, later for a
// rise. err is the time error t_fb - t_ref in ps, wrapped into the
// reference period's half-open range (-T/2, T/2], and fb is the divided
// clock, held low unless count is high.
module phase_dco(freq, ratio, start, shift, run, count, err, wrapped, fb);
    inout freq, ratio, start, shift, run, count, err, wrapped, fb;
    electrical freq, ratio, start, shift, run, count, err, wrapped, fb;

    // divided phase (cycles of fb)
    electrical phase;

    parameter real period = 2500.0;   // reference period, ps
    parameter real tau    = 20.0;     // hold settling, ps
    parameter real fmin   = 0.1;      // GHz

    real cn, ghold, gleak, f, n, gate, hold, rate, x, lap;
    real error_start, phase_start;

    analog begin
        cn    = 1e-12;
        ghold = cn / (tau * 1e-12);
        gleak = 1e-18;

        f    = max(V(freq), fmin);
        n    = max(V(ratio), 1.0);
        gate = min(max(V(run), 0.0), 1.0);
        hold = 1.0 - gate;

        // Held values of a stopped ring. The first comparison, one reference
        // period after the firing edge, then sees start + (N - 1)/f - T, and
        // the first fb edge comes (N - 1)/f + start after that edge.
        error_start = V(start) - 1e3 / f;
        phase_start = (1.0 - V(start) * f * 1e-3) / n;

        // Time error, d(dt)/dt = N / (f T) - 1 - d(shift)/dt
        rate = n * 1e3 / (f * period) - 1.0;
        // The leak only keeps the matrix regular where run starts high.
        I(err) <+ cn * ddt(V(err)) - cn * 1e12 * rate * gate + cn * ddt(V(shift)) * gate
                  + hold * ghold * (V(err) - error_start) + gleak * V(err);

        // Divided phase, d(phase)/dt = f / N
        I(phase) <+ cn * ddt(V(phase)) - cn * f * 1e9 / n * gate + hold * ghold * (V(phase) - phase_start)
                    + gleak * V(phase);

        // ceil() crashes OpenVAF, so -floor(-x) is used
        x   = V(err);
        lap = -floor(-(x - 0.5 * period) / period);
        V(wrapped) <+ x - period * lap;

        // Clipped sine, rising through mid level at whole cycles
        // fb is held low while the phase is pulled back, so the reset sends
        // no burst of edges to the logic. A started ring's phase lies just
        // past a whole cycle, where the sine is high, so fb is also held low
        // until the phase has passed 0.75 of its first cycle, where the sine
        // is low: the divider gives no edge at the firing edge, as the
        // transistor divider gives none.
        V(fb) <+ (V(count) > 0.5 && gate > 0.999 && V(phase) > 0.75)
                 * (0.5 + 0.5 * min(max(4.0 * sin(2.0 * `M_PI * V(phase)), -1.0), 1.0));
    end
endmodule
