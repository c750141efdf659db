# RC ramp length of the logic and of the measure pump

**Seen.** The logic's compare step and the model's plant ramped the measure
pump for 8 reference periods before the strobe, while the measure pump is
sized to charge its integrator from the rail to near vmid in one period at
the nominal code. At 8 periods the integrator reaches the rail at every code,
every comparison reads high and the trim ends at code 0, leaving R*C1 56 %
high at tt.

**Cause.** The logic and the model were written against the plan before the
ramp was sized on transistors.

**Fix.** One period from the release of `int_rst` to the strobe in
`compare_step` (RAMP_CYCLES), in the model's parameters and in the plant.
The logic bench passes with it (0 failures of 60 cases).
