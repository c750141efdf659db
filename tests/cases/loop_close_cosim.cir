* loop_close under d_cosim: closing restart and lock with an aligned feedback
vref  refa 0 pulse(0 0.7 0 10p 10p 1.59n 3.2n)
vfb   fba  0 pulse(0 0.7 20p 10p 10p 1.59n 3.2n)
vlow  low  0 0

* Inputs and outputs, most significant bit first
abridge [low low fba refa] [coincide cmp_q fb ref] bridge_in
.model bridge_in adc_bridge in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p
alogic [coincide cmp_q fb ref]
+      [alarm locked s2 s1 s0 p2 p1 p0 cmp_clk int_rst ofs_en det_en det_rst div_rst
+       pfd_rst park cal_en dir f5 f4 f3 f2 f1 f0 r3 r2 r1 r0 b3 b2 b1 b0] logic
.model logic d_cosim simulation="ivlng" sim_args=["loop_close" "+band=5" "+fine=17" "+ndiv=20"]
aout [div_rst pfd_rst park cal_en locked b2 b0 f4 f0 s2 p2]
+    [v_div_rst v_pfd_rst v_park v_cal_en v_locked v_b2 v_b0 v_f4 v_f0 v_s2 v_p2] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p

.tran 10p 1.2u
.control
run
meas tran div_release when v(v_div_rst)=0.5 fall=1
meas tran pfd_release when v(v_pfd_rst)=0.5 fall=1
meas tran unpark when v(v_park)=0.5 fall=1
meas tran loop_closed when v(v_cal_en)=0.5 fall=1
meas tran lock_time when v(v_locked)=0.5 rise=1
meas tran band_2 find v(v_b2) at=1.1u
meas tran band_0 find v(v_b0) at=1.1u
meas tran fine_4 find v(v_f4) at=1.1u
meas tran fine_0 find v(v_f0) at=1.1u
meas tran s_2 find v(v_s2) at=1.1u
meas tran p_2 find v(v_p2) at=1.1u
.endc
.end
