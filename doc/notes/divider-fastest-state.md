# Divider: speed at the ring's fastest state

## 1. Observation

The first divider testbench ran N = 16 to 24 at 5.0 and 7.5 GHz and three ratios at 8 GHz, clocked from an ideal pulse through two inverters. The oscillator testbench, however, puts band 0 with vctrl at 0.8 VDD at 10.96 GHz at ss_cold, 15.24 GHz at tt and 21.08 GHz at ff_hot. A band search visits fast bands on its way down (band 4 at vmid is near 9.8 GHz at ff_hot), and a loop that runs away drives vctrl to the top of the window. A divider that drops counts there makes the oscillator read slow, so the search and the loop would run further up. Nothing showed that the divider counted above 8 GHz.

## 2. Cause

The limit of 8 GHz was a limit of the testbench, not of the circuit. No run went above it, and the clock did not come through the level restore that drives the divider in the loop.

## 3. Fix

The testbench now measures the ring's fastest state at the same corner through the oscillator tuning (band 0, vctrl at 0.8 VDD) and takes its frequency and regulator voltage. The divider is clocked through the level restore, which is fed by a copy of the ring's 16-fin output stage on that vreg, with ring-node transitions of a third of a period, and ck also drives the output buffer into 20 fF. fb carries the input gates of the PFD and the detector and 1 fF for the logic pin. Each run holds rst, releases it at a phase that moves from run to run, and is right only when the first fb edge is launched by ck edge N + 1 or N + 2 and the next period holds exactly N edges.

The search starts at 1.1 times the fastest state with N = 24, 21, 20 and 16, then bisects in log frequency, two steps, between there and three times the fastest state. `fmax_ghz` is the highest frequency at which all four ratios counted right, so the margin is a lower bound. The true limit lies between fmax and the first miss, or above the top of the search when no ratio missed. The prescaler and counters were not changed, because they count right far above the fastest state at every corner. The table below gives the figures of `signoff sim signoff/stravik.toml divider --corner X` on the schematic.

| Corner | Fastest state | fmax | Margin | First miss | Latency | Divider current at 7.5 GHz |
|---|---|---|---|---|---|---|
| tt | 15.24 GHz | 35.59 GHz | 133 % | none up to 45.7 GHz | 55.6 to 56.2 ps | 16.3 uA |
| ss_cold | 10.96 GHz | 25.59 GHz | 133 % | none up to 32.9 GHz | 64.3 to 64.8 ps | 14.0 uA |
| ff_hot | 21.08 GHz | 38.30 GHz | 81.7 % | 49.2 GHz | 49.5 to 50.2 ps | 20.8 uA |

At 7.5 GHz the prescaler and counters draw 11.4 uW at tt, and the output buffer into 20 fF draws 0.10 mW. Each corner takes 7 to 8 CPU minutes.

Single runs outside the search, of the same deck with a longer reset and at a fixed vreg of 0.55 V, gave the limits more closely. N = 24 counted right at 40 GHz at ff_hot and at 32 GHz at ss_cold, and missed at 55 GHz at ff_hot. At the slow end, where leakage at 125 C is greatest, N = 24 at 3.5 GHz and N = 21 at 2.0 GHz counted right at ff_hot, below the slowest band (3.54 GHz at 0.2 VDD).

## 4. Consequences

The latency from the launching ck edge to fb is 49 to 65 ps over the corners. The restart delay beyond N periods, which the loop sees at closing, adds the wait from the release to the next ck edge, up to one oscillator period, or two when the release falls in the setup window of F2. At the lock frequencies it ran from 112 to 233 ps over the corners. The `divider_speed` row holds the margin to at least 10 % at every corner.

With the wire load doubled (`--corner ff_hot --at cw=0.3e-15`) the fastest state stays at 21.05 GHz, because the ring's own capacitance dominates, while the divider slows. fmax falls to 29.76 GHz (margin 41.4 %, first miss at 38.25 GHz with N = 24 and 21), the latency rises to 60.0 to 60.5 ps and the divider current at 7.5 GHz to 30.1 uA.

The divider testbench was also run once at two crossings of the specification's ranges, outside CI, with the commands in the table below (schematic). Both keep the margin above the row's 10 %.

| Crossing | Command | Fastest state | fmax | Margin | Latency |
|---|---|---|---|---|---|
| slow, hot, 0.665 V, passives +20 % | `--corner ss_cold --at temp=125` | 9.68 GHz | 22.60 GHz | 133 % (no miss) | 74.9 to 75.5 ps |
| fast, cold, 0.665 V, passives -20 % | `--corner ff_hot --at temp=-40 --at vdd=0.665` | 20.98 GHz | 48.97 GHz | 133 % (no miss) | 47.3 to 47.8 ps |
