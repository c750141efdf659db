# RC trim: ramp tracking over corners and crossings

## 1. Observation

The RC-trim testbench (`signoff sim signoff/stravik.toml rctrim --corner X`, schematic) chooses the right code at the three sign-off corners. The crossing is the fractional code at which the ramp meets vmid, the chosen code plus its margin. The table below gives the results, with the crossings of transistors and passives run by adding `--at rscale=S --at cscale=S`.

| Corner | Passives | Code | Residual | Margin (codes) | Crossing | Crossing from the passives alone |
|---|---|---|---|---|---|---|
| tt | 1.0 | 8 | -0.10 % | +0.35 | 8.35 | 8.35 |
| ss_cold | 1.2 | 15 | -2.73 % | +0.83 | 15.83 | 14.87 |
| ff_hot | 0.8 | 0 | 0.00 % | -0.60 | -0.60 | 0.37 |
| tt | 0.8 | 1 | -5.44 % | +0.13 | 1.13 | 0.37 |
| tt | 1.2 | 14 | +2.86 % | +0.38 | 14.38 | 14.87 |
| ss_cold | 0.8 | 2 | -10.58 % | +0.40 | 2.40 | 0.37 |
| ff_hot | 1.2 | 12 | +15.03 % | +0.48 | 12.48 | 14.87 |

At the sign-off corners the drift of about one code pushes the crossing past the end of the code range, so the code is still right. With tt transistors and passives -20 % it moves the crossing by 0.76 codes and the trim lands one code high. At the crossings of transistors and passives it moves the crossing by two codes towards the middle.

## 2. Cause

Three terms, measured in separate runs at code 8 and at the crossing codes.

1. The reference current. ib_mpm is 7.81 uA at ss_cold and 13.88 uA at ff_hot against 10.19 uA at tt, which is 3.2 % below and 3.8 % above a current that follows vdd/R.
2. The pump and comparator. With ib from an ideal source that follows vdd/rscale exactly (a diagnostic deck, not a testbench), the crossing was at 15.33 at ss_cold and 0.00 at ff_hot, so the pump and comparator move it by +0.46 and -0.37 codes (2.6 % and 2.1 %) from the passives alone.
3. Tracking of the passives themselves. At one transistor corner, going from passives 0.8 to 1.2 moves the crossing by 13.4 codes (ss_cold) and 13.1 codes (ff_hot), where the passives give 14.5, so the ramp follows (R C)^-0.91. Over the same span the ramp slope times C1 (cscale included), taken at one code-8 equivalent from 0.5 ns to 3.1 ns after the release, changed by 1.44 (ss_cold) and 1.41 (ff_hot), where R and C1 give 1.5. In a DC run at tt the reference delivered 12.65, 10.19 and 8.55 uA into the pump at passives 0.8, 1.0 and 1.2, a ratio of 1.48 over the span. The rest is consistent with capacitance on v that cscale does not scale (junctions of the switches, the comparator's input pair, wire), which was inferred and not measured on its own.

Items 1 and 2 and the slopes come from runs with 15 ps reference edges, which put the margins within 0.01 codes of the table.

Taken together, at one passive scale the crossing moves by 3.0 to 3.4 codes between ss_cold and ff_hot transistors, about 9 % of ramp each way from the middle, where half a code (2.8 %) is all a nearest-code trim can absorb.

## 3. Fix

Not fixed. The ramp would have to follow R C within half a code over process, supply and temperature. The reference current alone moves by 3.5 %, so it needs a current that follows vdd/R within about 1 % before the pump's share matters. A ramp DAC step chosen for the measured exponent (about 5.24 % a code instead of 5.75 %) would remove the third term, which alone puts tt with passives -20 % one code high, but not the first two. The control interface gives the ramp the filter's own factor, so that step would be a change of the interface.

Note also that with a step of 5.75 % a nearest-code trim leaves up to 2.83 % at a passive product midway between two codes, so a budget of ±3 % on R·C1 leaves 0.17 % for every other error. The sign-off corners sit at a code (tt, ff_hot) or midway between codes (ss_cold, +2.86 % at code 14 and -2.73 % at code 15), so they pass, but a general passive spread within ±20 % does not.
