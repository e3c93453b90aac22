// ============================================================================
// pulse_former.va  One-shot pulse former, continuous-time ramp and latch
// ============================================================================

`include "disciplines.vams"

// A rising edge of det sets the latch, the ramp integrates while it is set,
// and the ramp's trip clears it. vpulse = vmid + idle + amplitude x latch.
module pulse_former_model(vdd, vss, vmid, det, vpulse, pulse);
    inout vdd, vss, vmid, det, vpulse, pulse;
    electrical vdd, vss, vmid, det, vpulse, pulse;
    electrical latch, ramp, armed;

    parameter real width     = 1e-3   from (0:inf);   // pulse width, s: ramp time from reset to trip
    parameter real amplitude = 40e-3  from (0:inf);   // pulse height above the idle level, V
    parameter real idle      = 0.0    from (-1.0:1.0); // idle level of vpulse above vmid, V
    parameter real t_latch   = 1e-6   from (0:inf);   // latch and ramp reset time constant, s
    parameter real t_edge    = 10e-6  from (0:inf);   // edge detector memory, s
    parameter real sharpness = 4.0    from (2:inf);   // latch loop gain, above 2 for two states
    parameter real smooth    = 1e-3   from (0:inf);   // width of the det, latch and trip steps, share of a swing

    real half, det_level, onset, trip, loop, held, clear;

    analog begin
        // det as a 0 to 1 level about half the supply. The floor of 0.25 V
        // keeps det low while the supply ramps up from zero.
        half = 0.5 * max(V(vdd, vss), 0.5);
        det_level = 0.5 * (1.0 + tanh((V(det, vss) - half) / (2.0 * smooth * half)));

        // Edge detector: det less its delayed copy
        I(armed) <+ V(armed) - det_level;
        I(armed) <+ t_edge * ddt(V(armed));
        onset = det_level * (1.0 - V(armed));

        // Ramp trip at 1
        trip = 0.5 * (1.0 + tanh((V(ramp) - 1.0) / smooth));

        // Latch: tanh of its own feedback, set by the edge, cleared by the trip
        loop = 0.5 * (1.0 + tanh(sharpness * (V(latch) - 0.5 + onset - trip)));
        I(latch) <+ V(latch) - loop;
        I(latch) <+ t_latch * ddt(V(latch));

        // Latch states as clean 0 and 1. The ramp resets only once the latch
        // is below a quarter, deep in its low state, so that the trip cannot
        // end before the latch has decided.
        held = 0.5 * (1.0 + tanh((V(latch) - 0.5) / smooth));
        clear = 0.5 * (1.0 + tanh((0.25 - V(latch)) / smooth));

        // Ramp: rises by 1 in width while set, resets while clear
        I(ramp) <+ -held / width + clear * V(ramp) / t_latch;
        I(ramp) <+ ddt(V(ramp));

        V(vpulse, vmid) <+ idle + amplitude * held;
        V(pulse, vss) <+ V(vdd, vss) * held;
    end
endmodule
