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

None is in the circuits yet; the filter and the pump are not blocks of the
model. In the model, C1 lowered by 1.3 (133 pF to 102 pF, zero at about a
third of the crossover) brings the worst settling to 822 ns at tt, 883 ns at
ss_cold and 746 ns at ff_hot, with the phase margin at least 59.2 degrees and
the bandwidth 6.1 to 7.4 MHz over N = 16 to 24 (the regulator counted as its
equivalent pole). The faster acquisition of the architecture
(higher pump current and lower R for a counted interval after the closing) is
the other lever.
