// ============================================================================
// rate_comparator.va  Rate comparator, smooth tanh model
// ============================================================================

`include "disciplines.vams"

// rate_hi is high while vrate is above vtarget + trip
module rate_comparator_model(vdd, vss, vrate, vtarget, rate_hi);
    inout vdd, vss, vrate, vtarget, rate_hi;
    electrical vdd, vss, vrate, vtarget, rate_hi;
    electrical state;

    parameter real trip   = 0.0    from (-1.0:1.0);   // trip point, vrate - vtarget, V
    parameter real gain   = 1e4    from (0:inf);      // slope of the tanh argument, 1/V
    parameter real out_lo = 0.0    from [0:1];        // low output, share of the supply
    parameter real out_hi = 1.0    from (0:1];        // high output, share of the supply
    parameter real tau    = 10e-6  from (0:inf);      // output lag, s

    real drive;

    analog begin
        drive = 0.5 * (1.0 + tanh(gain * (V(vrate) - V(vtarget) - trip)));

        // First-order lag on a unit node
        I(state) <+ V(state) - V(vdd, vss) * (out_lo + (out_hi - out_lo) * drive);
        I(state) <+ tau * ddt(V(state));

        V(rate_hi, vss) <+ V(state);
    end
endmodule
