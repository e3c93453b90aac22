// ============================================================================
// rate_filter.va  Unity-feedback Gm-C rate filter with compression
// ============================================================================

`include "disciplines.vams"

// C dv/dt = Gm vlin tanh(e / vlin), with the pair difference
// e = vos + gain_dc (vin - vmid) - (vrate - vmid): settled, vrate follows
// vin with gain_dc and sits vos above vmid at vin = vmid.
module rate_filter_model(vmid, vin, vrate);
    inout vmid, vin, vrate;
    electrical vmid, vin, vrate;

    parameter real gm_c    = 55.0   from (0:inf);      // Gm / C, 1/s: inverse small-signal time constant
    parameter real vlin    = 0.1    from (0:inf);      // compression voltage of the pair, V
    parameter real gain_dc = 1.0    from (0:inf);      // follower gain at DC
    parameter real vos     = 0.0    from (-1.0:1.0);   // output above vmid at vin = vmid, V

    real e;

    analog begin
        e = vos + gain_dc * V(vin, vmid) - V(vrate, vmid);

        // Normalised to a 1 F capacitor: the node charges at Gm/C times the compressed difference
        I(vrate) <+ -gm_c * vlin * tanh(e / vlin);
        I(vrate) <+ ddt(V(vrate));
    end
endmodule
