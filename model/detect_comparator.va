// ============================================================================
// detect_comparator.va  Detection comparator, smooth tanh model
// ============================================================================

`include "disciplines.vams"

// det is high while vin is below vth + vos; its edges lag by tau
module detect_comparator_model(vdd, vss, vin, vth, det);
    inout vdd, vss, vin, vth, det;
    electrical vdd, vss, vin, vth, det;
    electrical state;

    parameter real vos    = 0.0    from (-1.0:1.0);   // input offset, V: trip at vin = vth + vos
    parameter real gain   = 1e3    from (0:inf);      // slope of the tanh argument, 1/V
    parameter real out_lo = 0.0    from [0:1];        // low output, share of the supply
    parameter real out_hi = 1.0    from (0:1];        // high output, share of the supply
    parameter real tau    = 1e-6   from (0:inf);      // output lag, s

    real drive;

    analog begin
        drive = 0.5 * (1.0 + tanh(gain * (V(vth) - V(vin) + vos)));

        // First-order lag on a unit node
        I(state) <+ V(state) - V(vdd, vss) * (out_lo + (out_hi - out_lo) * drive);
        I(state) <+ tau * ddt(V(state));

        V(det, vss) <+ V(state);
    end
endmodule
