# Loop run stopped at its start on the reference input

**Seen.** With the frequency-compare path carrying the comparator's trim
arrays, the detector's trim path and the measure pump's ramp legs, the second
open-loop run of the tt loop bench stopped 5 ps into the run with "timestep
too small" on `refin`, the node between the reference source's 200 ohm and
the first inverter. The first open-loop run, which differs only in vctrl,
finished.

**Cause.** Not traced. The run starts from `uic` with the supply named in
the initial values, and the first steps after 0.1 ps resolve the start of
every device at once. A standalone copy of the failing deck failed the same
way, and finished with either a 0.05 ps first step or a 3 ps largest step.

**Fix.** The loop bench takes a 0.05 ps first step and keeps its 4 ps
largest step.
