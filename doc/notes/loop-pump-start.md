# Loop pulled the wrong way after the PFD release

**Seen.** In the first runs started from zero, every comparison in the first
20 ns after the PFD release lowered vctrl by about 0.9 mV, although UP was
50 ps longer than DN (87 ps against 36 ps at tt). The phase error grew from
50 to 85 ps before the loop turned, settling took 286 ns instead of 216 ns,
and the window ended before the divided period was within 10 ppm.

**Cause.** The pump's replica OTA starts from zero with the run. Its output
carries the 2 pF compensation capacitor and slews at a few mV/ns from its 4 uA
tail, so the up leg has almost no current for over 100 ns. A pump and
filter run with a normal operating point gave the right sign.

A second cause was found with a pump, filter and reference deck started the
same way. With `uic`, a node without an initial value starts at 0 V, and that
includes vdd, so the compensation capacitors tied to vdd in the pump and in
the reference started with their node's whole voltage across them, and the
node jumped above the supply at the first step.

**Fix.** The loop deck names vdd in its initial values, starts the replica
node at vctrl and starts the up-leg gate bias at its value for the corner,
taken from pump-and-reference runs (0.468, 0.396 and 0.563 V at tt, ss_cold
and ff_hot). The pump deck then gave +0.66 mV over three comparisons with
the feedback 50 ps late, against +0.63 mV from a normal operating point. The
window was also lengthened to 480 ns.
