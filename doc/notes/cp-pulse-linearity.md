# Charge pump: up current rising through a pulse

## 1. Observation

The loop bench's model agreement read 36.8 % at tt, 36.1 % at ss_cold and 11.9 % at ff_hot once the replica OTA had been made faster for its start-up (design note on the pump's start-up), against 10.9, 17.5 and 6.1 % before. A fit of the tt settling run gave an effective pump current of 44.4 uA, against the 39.6 uA that the pump bench measures.

PFD and pump were then run alone at tt, rc code 8, with vctrl held at vdd/2 by a source, one run for each feedback offset (the pump bench's PFD deck). The charge of the third reference period was:

| fb offset (ps) | -300   | -200  | -100  | -50   | 0     | 50   | 100  | 200  | 300   |
|----------------|--------|-------|-------|-------|-------|------|------|------|-------|
| Charge (fC)    | -12.61 | -8.51 | -4.37 | -2.29 | -0.25 | 1.79 | 3.94 | 8.85 | 14.68 |

The incremental up current, the charge step over the offset step, rose from 40.7 uA (0 to 50 ps) to 58.4 uA (200 to 300 ps), 47 % above the DC leg current of 39.67 uA. The down side read 40.9 to 41.6 uA, 3 to 5 % high.

## 2. Cause

Both main legs dumped into the replica node vrep, which the OTA holds at vctrl. During an up pulse the up leg feeds vctrl, while the down leg keeps drawing its 40 uA from vrep's 1 pF, so vrep fell about 12 mV in 300 ps. The OTA answers through RZ straight into vbp, and the replica loop crosses over at 383 MHz, so the up legs' current rose within the pulse. The same node also carried two slower errors:

- Across periods the OTA holds vrep's average charge at zero, so it raises the up current by the difference of the pulse widths over 1.25 T (design note on the replica node balance), 7.5 % in steady state at 300 ps.
- A dump node that dips shares the switch source node's charge (px or nx) with vctrl when the leg switches back. With the dump node held by an ideal source in a scratch run, every increment stayed within 1 % of the DC current. Held by 1 pF and a slow source, they read 3.5 to 4.2 % low.

In the closed loop vctrl itself ramps during a pulse (Icp over C2, about 7 mV/ns), and a replica loop fast enough to make vrep follow draws about four times CR·dvctrl/dt from the main up legs. The pump bench holds vctrl with a source and does not show this part.

## 3. Fix

The dump node is now separate from the replica node. The main legs' dump switches (NSUD, NSDD) feed vdump, which carries 3 pF (CD) and is held at vctrl by a unity follower. The follower is a copy of the OTA's rail-to-rail folded stage at twice the current (24 uA tails) with its mirrors stacked two high. A 300 ps pulse at 40 uA dips vdump by 4 mV, about 0.4 % of the pulse's charge through px or nx, and the follower (0.85 mS, 45 MHz with CD) returns most of it within the period.

vrep now carries only the quarter-size replica legs, which never switch. CR was lowered from 1 pF to 250 fF, which keeps the replica loop's crossover near 300 MHz with a fifth of the leg current on the node, and keeps vrep's start-up near its old time. The OTA and the follower take vctrl through 20 kohm and 100 fF (2 ns), so that neither chases vctrl's ripple within a pulse. Park still acts on the steering drive only and now sends both main legs into vdump. The replica loop no longer sees park at all.

The follower's first drawing with single mirror devices sat 7.7 mV above vctrl at tt and 13.9 mV at ff_hot, with vctrl at 0.28 and 0.29 V (idle pump, DC sweep), because its output and its mirror diodes stand at different drain voltages. The parked legs then differed by 1.6 % at ff_hot (pump bench), as they dump at that level. Two-high stacks halved the offset (3.8 and 7.3 mV at the same points, 1.05 % parked at ff_hot). The first drawing also stopped the pump bench at ss_cold with a singular-matrix warning in the first Newton step of the DC deck at rc code 0 (node xiref.vset), which the stacked drawing does not give.

## 4. Results

All figures below are from the schematic. The pump bench (`signoff sim signoff/stravik.toml pump --corner C`) now prints the linearity from one run in which the feedback offset steps each period from -300 to +300 ps, after the dead-zone offsets of the same run. The linearity is the largest deviation of an incremental current from the DC leg current of its side.

The pump bench before (tree before this change; the linearity of the old pump from the same stepped run in a scratch folder) and after:

| Figure                        | tt before | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|-------------------------------|-----------|----------|----------------|---------------|---------------|--------------|
| Up linearity (%)              | 47.7      | 0.88     | 60.0           | 0.90          | 39.9          | 0.91         |
| Down linearity (%)            | 5.1       | 0.51     | 7.3            | 1.09          | 3.4           | 0.59         |
| Unpark mismatch (%)           | 1.153     | 0.088    | 1.112          | 0.054         | 0.542         | 0.941        |
| First period after unpark (%) | 1.364     | 0.104    | 1.284          | 0.015         | 0.797         | 0.916        |
| Parked mismatch (%)           | 0.0035    | 0.194    | not run        | 0.049         | not run       | 1.047        |
| Icp at trim code (uA)         | 39.667    | 39.667   | 43.072         | 43.072        | 37.212        | 37.212       |
| Dead zone (ps)                | 1         | 1        | 5              | 5             | 1             | 1            |
| Offset (ps)                   | 6.21      | 5.54     | 8.41           | 8.18          | 4.99          | 3.67         |
| Pump power (uW)               | 71.2      | 122.8    | 63.3           | 101.7         | 96.8          | 186.2        |

Every row the bench feeds is met at all three corners. The unpark mismatch at ff_hot rose from 0.54 to 0.94 % and the parked mismatch to 1.05 %, because the parked and idle legs now dump at vdump, which the follower holds 5.4 mV above vctrl there, and the legs' current follows their drain voltage. Only the legs' current while dumping moves, since the switch node meets vctrl within a few picoseconds of a pulse's start. The pump's power rises by 52 uW at tt, 38 uW at ss_cold and 89 uW at ff_hot, almost all in the follower, whose tails follow the pump bias. The bench takes 276.6 CPU seconds at tt against 284.7 s before (user time of `signoff sim ... pump --corner tt` under `/usr/bin/time`), because the dead-zone offsets now share the stepped run, and 346.9 s at ss_cold and 188.7 s at ff_hot.

The linearity over the rc codes and the control window was taken in a scratch folder with the bench's stepped run and DC sweep, vctrl held by a source at each level (up / down, %):

| Corner  | rc code | vctrl 0.25 V | vctrl 0.35 V | vctrl 0.50 V |
|---------|---------|--------------|--------------|--------------|
| tt      | 0       | 1.09 / 0.47  | 0.58 / 0.50  | 0.47 / 0.95  |
| tt      | 8       | 1.37 / 0.32  | 0.88 / 0.51  | 0.53 / 1.53  |
| tt      | 15      | 1.62 / 0.33  | 1.19 / 0.65  | 0.61 / 1.90  |
| ss_cold | 0       | 0.38 / 0.58  | 0.59 / 0.31  | 1.01 / 0.93  |
| ss_cold | 8       | 0.61 / 0.38  | see below    | 1.10 / 1.25  |
| ss_cold | 15      | 0.83 / 0.64  | 0.98 / 1.53  | 0.97 / 1.31  |
| ff_hot  | 0       | 0.85 / 0.92  | 0.79 / 0.62  | 0.78 / 0.53  |
| ff_hot  | 8       | 1.33 / 0.97  | 1.27 / 0.67  | 1.07 / 1.06  |
| ff_hot  | 15      | 1.81 / 0.84  | 1.74 / 0.58  | 1.34 / 1.61  |

Every case read is within 2 %, with the least margin at code 15 (1.90 % at tt, 1.81 % at ff_hot). At ss_cold and code 8 the run at 0.35 V found no transient operating point ("timestep too small" at the initial time point on the reference driver), where the old pump's run did. At 0.36 V it read 1.17 / 1.14 %. The largest step is again the first one on the up side, 0 to 50 ps, where the up pulse grows out of the reset overlap.

With the loop filter in place of the source (the same stepped run, pump output through an ammeter into the filter, tt, code 8), vctrl moves by up to 2.6 mV within a period and the old pump's up increments rose to 62.4 uA, 57 % high. The new pump read 1.4 % low on the up side and 2.8 % low on the down side. The same pump without the 2 ns filter (20 kohm replaced by 1 ohm) read 4.1 % high on the up side and 1.9 % low on the down side. The filter thus removes the replica loop's answer to vctrl's ripple, and what is left on the down side is the switch nodes' charge shared with vctrl after vctrl has moved and vdump has not. These loaded figures exceed 2 %. The bench then held vctrl for the row, and it now reads the row from the stepped run into the filter (design note on the pump's linearity into the loop filter).

After ten periods at a fixed offset (tt, code 8, vctrl held), the old pump's average increment over 0 to 300 ps was 49.7 uA up and 41.2 uA down, and the new pump's 39.4 uA up and 39.5 uA down, against 39.67 uA. The slow balance of the replica node is gone.

The start-up deck of the design note on the pump's start-up was run on the new schematic from zero. The parked start now equals the unparked start, because the replica node no longer receives the main legs:

| Corner  | vrep within 2 mV of vctrl, unparked before | parked before | after (either) | vbp within 2 mV | vdump within 2 mV of its final value |
|---------|--------------------------------------------|---------------|----------------|-----------------|--------------------------------------|
| tt      | 12.7 ns                                    | 96.1 ns       | 15.2 ns        | 6.9 ns          | 19.8 ns                              |
| ss_cold | 18.3 ns                                    | 141.5 ns      | 18.4 ns        | 7.2 ns          | 26.8 ns                              |
| ff_hot  | 8.2 ns                                     | about 65 ns   | 14.5 ns        | 7.8 ns          | 13.2 ns                              |

The unparked start is 2.5 ns longer at tt and 6.3 ns longer at ff_hot, mostly because the OTA's reference now follows vctrl through the 2 ns filter from zero. At ff_hot the OTA's offset of 1.9 mV nearly closes the 2 mV window, and vrep is within 2 mV of its own final value after 9.3 ns. vdump settles 3.7 mV above vctrl at tt, 2.0 mV at ss_cold and 5.4 mV at ff_hot (the follower's offset), and within 2 mV of that level inside the loop bench's unparked waits of 25, 30 and 20 ns. At ss_cold the deck stopped at 44 ps with "timestep too small" on the reference node at its 20 ps largest step, and ran at 10 ps. The settling run's start at ss_cold, with this pump and its 20 ps step, ran through its first 4 ns in a scratch copy.

The replica loop gain was taken on the schematic with the loop broken at the OTA's replica inputs, the pump idle, vctrl at the locked value and 80 mV either side, parked and unparked (the two give the same figures). The follower's loop was broken at its own feedback inputs:

| Corner  | Replica crossover | Phase margin (worst) | Gain margin | Follower crossover | Follower phase margin |
|---------|-------------------|----------------------|-------------|--------------------|-----------------------|
| tt      | 266 to 317 MHz    | 73.4 deg             | 29.0 dB     | 39 to 43 MHz       | 93.0 deg              |
| ss_cold | 256 to 410 MHz    | 72.8 deg             | 26.2 dB     | 23 to 36 MHz       | 92.4 deg              |
| ff_hot  | 250 to 268 MHz    | 71.6 deg             | 32.2 dB     | 63 to 64 MHz       | 93.3 deg              |

The follower's own gain is 21 to 24 dB, which is why it keeps the offset above.

The loop bench at tt (`signoff sim signoff/stravik.toml loop --corner tt`, settling run and ten transistor cycles, on the plant table that the model bench made from this pump) gave:

| Figure               | Before | After |
|----------------------|--------|-------|
| Model agreement (%)  | 36.8   | 10.95 |
| Settled after (ns)   | 472    | 420.7 |
| Reference spur (dBc) | -50.3  | -49.1 |
| Power (mW)           | 6.35   | 6.40  |
| Locked               | 1      | 1     |

The same bench at ss_cold, on the committed ss_cold plant table (made on the old pump, whose DC currents are unchanged), gave a model agreement of 7.3 % (36.1 % before), settling after 363 ns, a spur of -45.5 dBc, 4.59 mW and lock. ff_hot was not run.

## 5. Capacitance

Every capacitor is ideal and scaled by cscale, and the PDK has no capacitor device, so the cost is counted as capacitance. The pump now holds CR 250 fF (was 1 pF), CD 3 pF and CF 100 fF (new) and CC 667 fF, 4.02 pF in all against 1.67 pF before. The added 2.35 pF is 2.3 % of C1 (102 pF).
