* pump_blocks.sp    Behavioural pfd, cp, lf and presetdac, same ports as the leaves

* -----------------------------------------------------------------------------
* Tri-state PFD on XSPICE flops, 40 ps reset delay
* -----------------------------------------------------------------------------
.subckt pfd vdd vss ref fb rst up upb dn dnb
aref [ref fb rst] [dref dfb drst] adc
aup one dref dnull dclr dup dupb dff1
adn one dfb dnull dclr ddn ddnb dff1
aclr [dboth drst] dclr or1
aboth [dup ddn] dboth and1
aone one onesrc
anull dnull zerosrc
aout [dup dupb ddn ddnb] [up upb dn dnb] dac
.model adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model dff1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0)
.model and1 d_and(rise_delay=35p fall_delay=5p)
.model or1 d_or(rise_delay=1p fall_delay=1p)
.model onesrc d_pullup
.model zerosrc d_pulldown
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=5p t_fall=5p)
.ends pfd

* -----------------------------------------------------------------------------
* Pump: Icp = 40 uA * (0.64 + 0.12 code), off when parked
* -----------------------------------------------------------------------------
.subckt cp vdd vss up upb dn dnb rc0 rc1 rc2 park ib vctrl
rib ib vss 30k
bcp vss vctrl i={40u*(0.64 + 0.12*(v(rc0)+2*v(rc1)+4*v(rc2))/v(vdd))
+ * (v(up)-v(dn))/v(vdd) * (1 - v(park)/v(vdd))}
.ends cp

* -----------------------------------------------------------------------------
* Filter: R = 1.2 kohm / k in series with C1, C2 shunt; preset switch
* -----------------------------------------------------------------------------
.subckt lf vdd vss vctrl vpre cal_en rc0 rc1 rc2
brf vctrl c1top i={(v(vctrl)-v(c1top)) * (0.64 + 0.12*(v(rc0)+2*v(rc1)+4*v(rc2))/v(vdd)) / (1.2k*rscale)}
cf1 c1top vss {133p*cscale}
cf2 vctrl vss {5.6p*cscale}
bsw vpre c1top i={(v(vpre)-v(c1top)) * v(cal_en)/v(vdd) / 20}
.ends lf

* -----------------------------------------------------------------------------
* Preset DAC: vmid less 3.2 mV a code
* -----------------------------------------------------------------------------
.subckt presetdac vdd vss vmid f0 f1 f2 f3 f4 ib vpre
rib ib vss 30k
bdac vpre vss v={v(vmid) - 3.2m*(v(f0)+2*v(f1)+4*v(f2)+8*v(f3)+16*v(f4))/v(vdd)}
.ends presetdac
