cosim_demo: rate_search in d_cosim with kit buffers
* ============================================================================
* cosim_demo.sp  Reset and one resume step of rate_search in d_cosim
* ============================================================================
*
* Clock edges rise at 5 ms + k x 10 ms. rst_n rises at 20 ms, so the lockout
* covers the edges from 25 to 655 ms. Resume is high from 700 to 720 ms and
* is taken at 705 ms; its step ends at 1445 ms with rate_hi held high, so
* the code moves from preset 12 to 13. signoff supplies the parameter vdd.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Supply
Vdd vdd 0 {vdd}

* Clock, 100 Hz through 1 kOhm
Vclk clk_src 0 PULSE(0 {vdd} 5m 1u 1u 5m 10m)
Rclk clk_src clk_a 1k

* Control and preset 12
Vrstn rstn_a 0 PWL(0 0 20m 0 20.001m {vdd})
Vstart start_a 0 0
Vresume resume_a 0 PWL(0 0 700m 0 700.001m {vdd} 720m {vdd} 720.001m 0)
Vtrack track_a 0 0
Vp5 p5_a 0 0
Vp4 p4_a 0 0
Vp3 p3_a 0 {vdd}
Vp2 p2_a 0 {vdd}
Vp1 p1_a 0 0
Vp0 p0_a 0 0

* rate_hi through a kit buffer
Vrate rate_src 0 PWL(0 0 100m 0 100.001m {vdd})
Xrate ratehi_a rate_src vdd 0 sg13g2_buf_1

* Analog to digital
Ain [clk_a rstn_a start_a resume_a track_a ratehi_a p5_a p4_a p3_a p2_a p1_a p0_a]
+   [clk_d rstn_d start_d resume_d track_d ratehi_d p5_d p4_d p3_d p2_d p1_d p0_d] inbridge
.model inbridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1u fall_delay=10u)

* Search logic, Verilator
* Keep delay above the first time step (about 1 us): a shorter one makes
* d_cosim warn of an impossible output delay at start-up.
Asearch [clk_d rstn_d start_d resume_d track_d ratehi_d p5_d p4_d p3_d p2_d p1_d p0_d]
+       [c5_d c4_d c3_d c2_d c1_d c0_d busy_d done_d] search
.model search d_cosim(simulation="$ROOT/build/cosim/rate_search_cosim.so" delay=10u)

* Digital to analog
Aout [c5_d c4_d c3_d c2_d c1_d c0_d busy_d done_d]
+    [c5_a c4_a c3_a c2_a c1_a c0_a busy done] outbridge
.model outbridge dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=1u t_fall=1u)

* Code buffers towards the DAC decoder
Xb5 code5 c5_a vdd 0 sg13g2_buf_1
Xb4 code4 c4_a vdd 0 sg13g2_buf_1
Xb3 code3 c3_a vdd 0 sg13g2_buf_1
Xb2 code2 c2_a vdd 0 sg13g2_buf_1
Xb1 code1 c1_a vdd 0 sg13g2_buf_1
Xb0 code0 c0_a vdd 0 sg13g2_buf_1
Cl5 code5 0 10f
Cl4 code4 0 10f
Cl3 code3 0 10f
Cl2 code2 0 10f
Cl1 code1 0 10f
Cl0 code0 0 10f

* Code read from the buffered bits
Bcode codev 0 V = 32*(v(code5) > 0.5*v(vdd)) + 16*(v(code4) > 0.5*v(vdd))
+ + 8*(v(code3) > 0.5*v(vdd)) + 4*(v(code2) > 0.5*v(vdd))
+ + 2*(v(code1) > 0.5*v(vdd)) + (v(code0) > 0.5*v(vdd))

.control
set num_threads=1
save v(codev) v(busy) v(done)
tran 100u 1.5
meas tran code_after_reset  find v(codev) at=600m
meas tran busy_in_step_v    find v(busy)  at=1.0
meas tran code_after_resume find v(codev) at=1.49
meas tran done_after_resume_v find v(done)  at=1.49
.endc

.end
