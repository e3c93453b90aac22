* ============================================================================
* logic_cosim.spice  rate_search in d_cosim with kit buffers on its pins
* ============================================================================

.subckt logic_cosim vdd vss clk rstn start resume track p5 p4 p3 p2 p1 p0
+ rate_hi code5 code4 code3 code2 code1 code0 busy done

* rate_hi through a kit buffer
xbr ratehi_a rate_hi vdd vss sg13g2_buf_1

ain [clk rstn start resume track ratehi_a p5 p4 p3 p2 p1 p0]
+   [clk_d rstn_d start_d resume_d track_d ratehi_d p5_d p4_d p3_d p2_d p1_d p0_d] inbridge
.model inbridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1u fall_delay=1u)

* Keep the delay above the first time step: a shorter one makes d_cosim warn
* of an impossible output delay at start-up.
asearch [clk_d rstn_d start_d resume_d track_d ratehi_d p5_d p4_d p3_d p2_d p1_d p0_d]
+       [c5_d c4_d c3_d c2_d c1_d c0_d busy_d done_d] search
.model search d_cosim(simulation="$ROOT/build/cosim/rate_search_cosim.so" delay=10u)

* Ramp the bridge outputs over 10 us. With 1 us ramps a code change stops
* the whole channel on 'timestep too small' at the bridge's output event in
* most transitions; the buffers still give the decoder sharp edges.
aout [c5_d c4_d c3_d c2_d c1_d c0_d busy_d done_d]
+    [c5_a c4_a c3_a c2_a c1_a c0_a busy done] outbridge
.model outbridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10u t_fall=10u)

* Code buffers towards the DAC decoder
xb5 code5 c5_a vdd vss sg13g2_buf_1
xb4 code4 c4_a vdd vss sg13g2_buf_1
xb3 code3 c3_a vdd vss sg13g2_buf_1
xb2 code2 c2_a vdd vss sg13g2_buf_1
xb1 code1 c1_a vdd vss sg13g2_buf_1
xb0 code0 c0_a vdd vss sg13g2_buf_1
.ends
