* =============================================================================
* pll_core.sp    Stravik loop, output buffer and idle compare path
* =============================================================================
* Leaves are netlisted from circuits/*.sch into build/.

.subckt pll_core vdd vss ref clk_out b0 b1 b2 b3 p0 p1 p2 s0 s1 s2 rc0 rc1 rc2 rc3
+ f0 f1 f2 f3 f4 f5 dir cal_en park pfd_rst div_rst det_rst det_en ofs_en mode0
+ mode1 thr0 thr1 int_rst cmp_clk t0 t1 t2 t3 t4 t5 cmp_q fb

* Bias
xiref  vdd vss ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb iref

* Phase detector, pump, filter, preset
xpfd   vdd vss ref fb pfd_rst up upb dn dnb pfd
xcp    vdd vss up upb dn dnb rc0 rc1 rc2 rc3 park ib_cp vctrl cp
xlf    vdd vss vctrl vpre cal_en rc0 rc1 rc2 rc3 lf
xdac   vdd vss vmid f0 f1 f2 f3 f4 f5 dir ib_pre vpre presetdac

* Regulated oscillator
xldo   vdd vss vctrl vmid vb ib_ldo vreg ldo
xring  vreg vss b0 b1 b2 b3 osc ring
xlr    vdd vss vreg osc ck lvlrest

* Feedback divider
xpre   vdd vss ck mc div_rst pck prescaler
xsw    vdd vss pck p0 p1 p2 s0 s1 s2 div_rst mc fb swallow

* Output
xob    vdd vss ck clk_out outbuf

* Frequency compare, idle while the loop runs
xfc    vdd vss ref fb det_rst det_en ofs_en mode0 mode1 thr0 thr1 int_rst cmp_clk
+ vmid ib_mpm ib_mpr rc0 rc1 rc2 rc3 t0 t1 t2 t3 t4 t5 cmp_q freq_compare

.ends pll_core
