# Offset bench: CPU time

## 1. Observation

Each of the 20 mismatch seeds of the offset bench costs seven runs of the whole compare path (six trim trials and the calibration decision) and two trip-point runs of the comparator alone. At tt, with one ngspice process at a time, a whole-path run of 5.45 ns took 10 to 13 CPU seconds and a trip run of nine passes 5.6 s, so the whole-path runs make up close to 90 % of the bench.

Two ways to cut the whole-path runs were tried on seed 1 at tt.

1. One window for all six trial codes, with the comparator clocked again after each code change while the integrators hold. Over six clocks the held vm - vr moved by up to 0.16 mV, because the trim devices' gates on vm take charge as a trim bit turns on. With the code held, six clocks moved it by 0.03 mV. The trim step is 0.36 mV and a trip point is resolved to 0.1 mV, so a shared window would change trial decisions. Note that each trial code also moves vm - vr before the clock by up to 0.024 mV through the comparator's input load, so the six windows of a seed are not the same state either.
2. A start-up hold of 0.8 ns in place of 1.5 ns moved vm - vr by +0.146 mV in the trim comparison and by +0.100 mV in the calibration decision, and saved no CPU time (11.75 s against 11.71 s), because the quiet start-up takes few iterations a point.

## 2. Cause

A whole-path run costs its window and the comparator's regeneration, not its idle parts, and neither can be shared between trials. In the trip runs, a comb of 5 ps breakpoints ran over the whole 0.5 ns pass. After each breakpoint ngspice restarts the step at a tenth of the spacing, so the reset half of every pass took about four steps per 5 ps to no purpose.

## 3. Fix

The trip run's comb starts 25 ps before the clock, as in the whole-path deck. The trimmed trip point is searched over ±3.2 mV around the path offset (6 passes) and the untrimmed one over ±6.4 mV around the trimmed trip less the trim (7 passes). Both spans lie on the 0.1 mV grid of the whole ±25.6 mV search, so they end in the same cell, and the whole search runs again when the turn lies at a span's edge or the trim ran out of range. The whole-path runs are unchanged.

The table compares the runs at tt (`signoff sim` of the offset bench on the schematic, one ngspice process at a time). The figures before come from the first 35 runs of the earlier bench, which sign-off stopped at its 40-minute limit while the runs queued one at a time, so its whole is projected from their mean times. The whole-path runs did not change, and their CPU time moved with the load of other jobs on the machine.

| Runs | Count | CPU each before | after |
|---|---|---|---|
| whole compare path | 143 | 11.9 s | 10.8 s |
| trip point, comparator alone | 42 | 5.4 s | 2.5 s |
| bench | 185 | 32.1 min (projected) | 27.6 min |

The 28 whole-path runs that both benches made had the same decks and the same waveforms, and the whole-span search of the earlier bench found the same trip points as the new one at the codes of the new run, for the nominal comparator and all 20 seeds. Every figure of the bench is therefore unchanged. Those 42 whole-span searches, rerun with the earlier bench's decks, took 4.7 CPU seconds each. Two seeds ran out of the trim range and took the whole span, and no narrowed search met the edge of its span. At ss_cold and ff_hot the trip points of the nominal comparator at codes 24 and 40, of seed 1 at codes 32 and 17 and of seed 2 at code 52 were the same, except seed 2 at ff_hot: its turn lies at the edge of a cell, and the shorter comb alone moved it by one 0.1 mV cell (-6.85 to -6.75 mV).

The bench cannot reach 10 CPU minutes a corner while each trial has its own window, since the whole-path runs alone take about 26 minutes at tt.
