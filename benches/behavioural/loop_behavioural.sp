* loop_behavioural.sp    Behavioural Stravik loop, N = 24

* -----------------------------------------------------------------------------
* Settings
* -----------------------------------------------------------------------------
.param vdd=0.7 tref=3.2n ndiv=24 icp=40u rf=1.2k c1=133p c2=5.6p
.param kvco=12e9 fvco0=7.5e9 vmid={vdd/2} phase0=50p tstop=600n

* Reference with real edges
vref refi 0 pulse(0 {vdd} {tref/2-phase0} 10p 10p {tref/2-10p} {tref})
rref refi ref 100

* -----------------------------------------------------------------------------
* Oscillator phase in cycles, divided feedback
* -----------------------------------------------------------------------------
bphase 0 phase i={fvco0 + kvco*(v(vctrl)-vmid)}
cphase phase 0 1
.ic v(phase)={ndiv/2} v(vctrl)={vmid} v(c1top)={vmid}
bfb fbi 0 v={vdd/2*(1 + tanh(20*sin(2*pi*v(phase)/ndiv)))}
rfb fbi fb 100
cfb fb 0 2f

* -----------------------------------------------------------------------------
* Tri-state PFD on XSPICE flops, delays set explicitly
* -----------------------------------------------------------------------------
aref [ref fb] [dref dfb] adc
.model adc adc_bridge(in_low={vdd*0.45} in_high={vdd*0.55} rise_delay=1p fall_delay=1p)
aup one dref dnull dclr dup dupb dff1
adn one dfb dnull dclr ddn ddnb dff1
.model dff1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0)
aone one onesrc
.model onesrc d_pullup
aclr [dup ddn] dclr and1
.model and1 d_and(rise_delay=30p fall_delay=5p)
anull dnull zero
.model zero d_pulldown
aout [dup ddn] [up dn] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

* -----------------------------------------------------------------------------
* Pump and filter
* -----------------------------------------------------------------------------
bcp 0 vctrl i={icp*(v(up)-v(dn))/vdd}
rfilt vctrl c1top {rf}
cf1 c1top 0 {c1}
cf2 vctrl 0 {c2}

.option method=trap
.tran 2.5p {tstop} 0 2.5p uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(ref) v(fb) v(vctrl)
.endc
.end
