* =============================================================================
* ring_divider.sp    Phase-domain ring, level restore and feedback divider
* =============================================================================

* Frequency and ring current are quadratics in vreg about vfit, fitted at the
* corner. The oscillator phase is kept as its deviation from fnom, in cycles,
* so that the integrating node stays small. It integrates 1 pA per Hz into
* 1 pF: with 1 A per Hz into 1 F the current check failed on rounding noise
* and every time point took two to four times the Newton iterations.

.subckt ring_divider vdd vss vreg div_rst ck fb
+ fnom=7.5e9 vfit=0.5 f0=7.5e9 f1=1e10 f2=0 i0=5m i1=10m i2=0
+ ndiv=24 latency=0.25n fbslope=40

* Ring supply current and phase deviation from fnom
bring vreg vss i={i0} + {i1}*(v(vreg)-{vfit}) + {i2}*(v(vreg)-{vfit})^2
bdev vss dev i=1p*(({f0} - {fnom}) + {f1}*(v(vreg)-{vfit}) + {f2}*(v(vreg)-{vfit})^2)
cdev dev vss 1p

* Restored clock held low. The oscillator exists here only as its phase, so
* the run can step from one feedback edge to the next. The output buffer's
* input sits at a static level, and spur and power are not read from this
* run.
rck ck vss 200

* Divider reset: the held node follows the phase while div_rst is high, and
* the first count starts at the next whole cycle after the release.
bhold vss held i=1m*0.5*(1 + tanh((v(div_rst) - 0.5*v(vdd))/20m))*({fnom}*time + v(dev) - v(held))
chold held vss 1f

* Feedback rises launched by edges N + 1, 2N + 1, ... after the release, one
* latency later. It is high through the reset and until the first count's
* midpoint. One expression, because a node holding the count would jump at
* every cycle during the reset and cost Newton iterations. The output drives
* its gates through a resistor: an ideal source straight onto a gate stopped
* the run on its branch current.
bfb fbsrc vss v=v(vdd)*(0.5*(1 + tanh((v(div_rst) - 0.5*v(vdd))/20m))
+ + 0.5*(1 - tanh((v(div_rst) - 0.5*v(vdd))/20m))
+ * 0.5*(1 + tanh({fbslope}*sin(2*pi*max(({fnom}*time + v(dev) - ceil(v(held))
+ - {latency}*({f0} + {f1}*(v(vreg)-{vfit}) + {f2}*(v(vreg)-{vfit})^2))/{ndiv}, 0.02))))))
rfb fbsrc fb 500

* Step guide: a 1 pF copy of the feedback clock that loads nothing. Its
* charge is large enough for the truncation-error control to resolve every
* feedback edge at a large step, which the gate charges alone never do.
bguide guidesrc vss v=v(fbsrc)
rguide guidesrc guide 1
cguide guide vss 1p

.ends ring_divider
