# Comparator: input drive of the trip-point testbench

## 1. Observation

The trip search of the offset bench drives vm and vr through 100 ohm into 190 fF each. At every trim trial of the sign-off runs of the offset bench on the schematic, its turn was held against the decision of the whole compare path at the same code and seed. Where the path decided against the sign of its vm - vr less the turn, the distance was 0.20 mV at most at tt, 0.30 mV at ss_cold and 0.80 mV at ff_hot (seed 13, code 60, 120 trials a corner). At ff_hot, seed 7 ended its search at code 15 with the path reading +8.35 mV and the trip search turning at +11.55 mV.

The same comparator with its inputs floating from start values set with `.ic` (1 Tohm to the sources only keeps a DC path) disagreed with the path by 0.24, 0.36 and 0.23 mV at most, over the 100 trials after code 32 a corner. At ff_hot a clock 1.75 ns after the supply ramp in place of 0.25 ns, or an input common mode equal to the path's, moved the turns by at most 0.3 mV and did not close the gap.

## 2. Cause

Not isolated beyond the drive. In the path the integrators float when the comparator is clocked, so the kickback of the input pair and the trim devices stays on vm and vr through the decision, while the 100 ohm source draws it off with a 19 ps time constant. Floating inputs moved the four ff_hot turns that were tried by 0.5 to 1.1 mV towards the path's decisions, so the drive accounts for most of the gap there. In the floating deck, vm - vr before the clock still moves from its start value by -0.85 to +1.0 mV at tt through the comparator's own start-up, so neither deck reproduces the path's state exactly.

## 3. Fix

The guarded trial decisions of the offset bench use the floating deck, with a 0.5 mV guard. The trip searches for the untrimmed and trimmed trip points, and through them residual_3sigma_pct and trip_disagreements, still use the 100 ohm deck, so every printed figure stays comparable with earlier runs. Their trimmed trip point can therefore differ from the threshold of the path's own decision by up to 0.8 mV at ff_hot, about 0.19 % of period at 4.29 mV per percent. Whether the trip searches should move to floating inputs is left to the design review, since the change moves printed figures.
