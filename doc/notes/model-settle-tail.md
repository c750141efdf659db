# Settling over 1 us at every corner

## 1. Observation

The model bench (`signoff sim signoff/stravik.toml model --corner C`, model
fitted to the block schematics at the corner) gives a worst settling time over
N = 16 to 24, from the start of the band search to a phase error within 1 ps
of its final value, of 1066 ns at tt (N = 16), 1114 ns at ss_cold (N = 18)
and 1008 ns at ff_hot (N = 16), against 1000 ns. The bandwidth (5.9 to
7.3 MHz) and phase margin (at least 62.7 degrees) are inside their limits at
every corner. The logic's own sequence, run on the tt table, gives 1091 ns
(N = 24).

## 2. Cause

The search and the fine preset take 310 to 390 ns. After the closing the
loop starts from a phase error of 110 to 210 ps (divider latency plus up to
one ring period, because the divider restarts on the first ring edge after its
release) and from the preset's residual, which lies between 0 and one DAC step
on the fast side (0.45 to 0.6 % of frequency). The last picoseconds follow the
closed-loop pole beside the filter zero, whose time constant is near R C1
(160 ns), so 650 to 750 ns pass before the error stays within 1 ps. In the
model, a zero phase error at the closing saves only 16 ns and a preset step of
half the size 45 ns.

## 3. Fix

C1 in the filter schematic is lowered by 1.3, from 133 pF to 102 pF, which
puts the zero at about a third of the crossover. The model took the drawn
value from the filter's netlist, and the plant tables were written again by
the model bench at each corner (`make plant`). The worst settling is now
777.6 ns at tt (N = 17), 851.2 ns at ss_cold (N = 16) and 921.6 ns at ff_hot
(N = 16), with the phase margin at least 58.3 degrees and the bandwidth 5.5 to
6.8 MHz over N = 16 to 24 (model bench on the schematic, one lane, 15.5 CPU
minutes a corner). An earlier run of the model alone with the same C1 had
given 822, 883 and 746 ns, before the preset DAC's measured downward step and
the RC code were in the plant tables. The faster acquisition of the
architecture (higher pump current and lower R for a counted interval after the
closing) stays in reserve for the ff_hot margin of 8 %.
