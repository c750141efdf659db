# Band search read a slow band as fast at N = 16

**Seen.** In the model's calibration at tt the search for N = 16 ended at
band 8 (4.46 GHz at vmid), and the fine preset then found every code slow. The
loop still locked, at vctrl 0.42 V with the preset at code 0, and took 1320 ns.

**Cause.** The offset trim compares with the feedback input taken from the
reference, so it leaves the feedback divider running. The first band
comparison then released `div_rst` that was already low: the divider was never
restarted, its edges fell at an arbitrary phase, and the rising pair's pulse
filled the integrator in the fast direction.

**Fix.** A calibration comparison holds `div_rst` for at least one reference
period before its restart period. The plant's sequence rules state this, and
the model's sequence asserts `div_rst` before a comparison whenever it finds
the divider running.
