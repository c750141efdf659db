* =============================================================================
* freq_compare.sp    Relative-period compare: detector, pumps, comparator
* =============================================================================
* Leaves are netlisted from circuits/*.sch into build/.

.subckt freq_compare vdd vss ref fb det_rst det_en ofs_en mode0 mode1 thr0 thr1
+ int_rst cmp_clk vmid ib_m ib_r rc0 rc1 rc2 rc3 t0 t1 t2 t3 t4 t5 cmp_q

* Dual-edge detector
xdet   vdd vss ref fb det_rst det_en ofs_en up_m dn_m up_r dn_r detector

* Main pump into vm, replica pump with the threshold legs into vr. The
* replica never ramps, so vr holds vmid while the main pump runs its RC ramp.
xmain  vdd vss up_m dn_m mode0 mode1 vss  vss  int_rst vmid ib_m rc0 rc1 rc2 rc3 vm mpump
xrep   vdd vss up_r dn_r mode0 vss   thr0 thr1 int_rst vmid ib_r vss vss vss vss vr mpump

* Comparator with its offset trim
xcmp   vdd vss vm vr cmp_clk t0 t1 t2 t3 t4 t5 cmp_q comparator

* Wire load between blocks
cwupm  up_m  0 { cw }
cwdnm  dn_m  0 { cw }
cwupr  up_r  0 { cw }
cwdnr  dn_r  0 { cw }
cwvm   vm    0 { cw }
cwvr   vr    0 { cw }

.ends freq_compare
