# Charge pump: linearity into the loop filter

## 1. Method

The pump bench's stepped run now drives the loop filter as the core does. PFD, pump and filter are instantiated with the core's pins, the reference block biases the pump, and the filter carries the trimmed rc code. The filter's vpre pin is tied to the reference block's vmid. cal_en is high at the start, so the operating point places C1 and vctrl at vmid through the filter's own preset switch, and it falls at 0.3 ns, before the first reference edge at 1 ns. From then on no source holds vctrl. The feedback offset steps each period as before: a warm-up period, the dead-zone offsets (0, ±1, ±2 and ±5 ps), a second warm-up period and the linearity offsets (-300 to +300 ps). Each offset's charge is read over the period centred on its reference edge. The dead zone, the offset and the PFD figures are read from the same run, and so now also come from the pump driving the filter.

The DC leg currents against which the increments are compared come from the bench's DC sweep (vctrl held, 14 mV steps). They are read at the time average of vctrl over the linearity block, because the filter does not stay at vmid. The large down pulses come first, and the average lay 1.2 to 1.5 mV below the preset (0.3487 V at tt against 0.3500 V).

The preset DAC is not in the deck. With the DAC at fine code 0 driving vpre, the operating point at ss_cold failed every gmin and source step, also with the reference block's other current outputs loaded by diodes (two runs of the pump bench at ss_cold). At code 0 the DAC only buffers vmid, and the open switch isolates vpre while the charge is read. The DAC deck's figures at tt and ff_hot are listed in section 3 beside the final ones.

## 2. Reading the charge

The charge of a period is read where it enters the filter. A 0 V source in series between the pump's output and the filter's vctrl pin acts as the meter, and its current is integrated over the period. It sets no voltage, so vctrl is the filter's own. C1 and C2 are read as a check: their charge is each capacitor's value, printed by the simulator in the same deck, times the change of its node voltage.

C1 and C2 alone do not hold all of the charge. Known current pulses (±40 uA, 0 to 300 ps, 10 ps edges) were driven into the filter at tt and code 8 in a scratch deck. The results are listed in the table below.

| Load                       | C1 and C2 against the meter                     | C1 and C2 against the pulse |
|----------------------------|-------------------------------------------------|-----------------------------|
| Ideal R, C1 and C2         | within 0.1 aC                                   | as the meter                |
| The filter (`lf`, code 8)  | 1.1 to 1.2 % low at 300 ps, -0.06 fC at no pulse | -3.0 to +1.8 %              |

The filter's switches (the preset pair of 2400 fins on c1top and the trim legs) hold about 1 % of the charge, and C1 and C2 drift by about 0.06 fC a period after the preset opens. Read from C1 and C2, the tt run gives 4.06 % on the down side and 2.05 % on the up side, which books the filter's own switch charge as a pump error. With the ideal load the meter and C1 and C2 agree to 0.1 aC, so the meter's integral is the charge that the simulator delivers. The bench fails when C1 and C2 differ from the meter in any period by more than 3 % of the period's charge plus 0.15 fC, which a reversed, halved or open meter exceeds. The largest gap in the runs of section 3 was 0.10 to 0.18 fC.

The run keeps the bench's 4 ps largest step. At tt the same run at 1 ps (scratch, DAC deck) gave increments within 0.08 uA (0.2 %) of the 4 ps run, and 2.65 % down and 1.43 % up against 2.71 and 1.35 %.

## 3. Results

All figures are from the schematic, each from one run of `signoff sim signoff/stravik.toml pump --corner C` on the tree before this change (vctrl held by a source in the stepped run) and after it (into the filter). The table below lists every figure that the bench prints.

| Figure                   | tt before   | tt after | ss_cold before | ss_cold after | ff_hot before | ff_hot after |
|--------------------------|-------------|----------|----------------|---------------|---------------|--------------|
| `rc_code`                | 8           | 8        | 15             | 15            | 0             | 0            |
| `r_trim_ohm`             | 1198.8      | 1198.8   | 974.18         | 974.18        | 1499.8        | 1499.8       |
| `r_spread_pct`           | 0.16655     | 0.16655  | 0.4279         | 0.4279        | 1.6063        | 1.6063       |
| `rc1_error_pct`          | -0.10117    | -0.10117 | -2.582         | -2.582        | -0.010546     | -0.010546    |
| `icp_code0_ua`           | 25.544      | 25.544   | 18.811         | 18.811        | 37.212        | 37.212       |
| `icp_code15_ua`          | 58.367      | 58.367   | 43.072         | 43.072        | 83.831        | 83.831       |
| `icp_trim_ua`            | 39.667      | 39.667   | 43.072         | 43.072        | 37.212        | 37.212       |
| `icpr_error_pct`         | -0.9339     | -0.9339  | -12.585        | -12.585       | 16.276        | 16.276       |
| `icp_ratio_error_pct`    | -1.2195     | -1.2195  | -1.0166        | -1.0166       | -2.6105       | -2.6105      |
| `mismatch_pct`           | 0.14881     | 0.14881  | 0.11202        | 0.11202       | 0.43203       | 0.43203      |
| `unpark_mismatch_pct`    | 0.087917    | 0.087917 | 0.054425       | 0.054425      | 0.94142       | 0.94142      |
| `unpark_first_pct`       | 0.10432     | 0.10432  | 0.014834       | 0.014834      | 0.91594       | 0.91594      |
| `park_mismatch_pct`      | 0.19437     | 0.19437  | 0.048838       | 0.048838      | 1.0469        | 1.0469       |
| `reset_ps`               | 36.53       | 36.53    | 41.458         | 41.457        | 33.544        | 33.544       |
| `deadzone_ps`            | 1           | 1        | 5              | 5             | 1             | 1            |
| `offset_ps`              | 5.5398      | 5.4152   | 8.1849         | 8.0408        | 3.6716        | 3.6215       |
| `ripple_uv`              | 1.4665      | 1.5757   | 1.106          | 1.112         | 2.4659        | 2.476        |
| `restart_stale`          | 0           | 0        | 0              | 0             | 0             | 0            |
| `pfd_power_uw`           | 1.3019      | 1.3019   | 1.0397         | 1.0396        | 1.823         | 1.823        |
| `icp_up_linearity_pct`   | 0.87736     | 1.3538   | 0.90484        | 1.1563        | 0.90855       | 1.6113       |
| `icp_down_linearity_pct` | 0.50812     | 2.716    | 1.0866         | 2.1191        | 0.59104       | 2.9483       |
| `icp_linearity_pct`      | 0.87736     | 2.716    | 1.0866         | 2.1191        | 0.90855       | 2.9483       |
| `linearity_vctrl_v`      | not printed | 0.34866  | not printed    | 0.33128       | not printed   | 0.36598      |
| `filter_charge_gap_fc`   | not printed | 0.12899  | not printed    | 0.095252      | not printed   | 0.17713      |
| `cp_power_uw`            | 122.77      | 122.77   | 101.69         | 101.69        | 186.16        | 186.16       |
| `leak_idle_na`           | 0.036484    | 0.036484 | 0.025225       | 0.025225      | 0.68189       | 0.68189      |
| `leak_park_na`           | 0.036484    | 0.036484 | 0.025239       | 0.025239      | 0.68098       | 0.68098      |
| `leak_filter_na`         | 25.343      | 25.343   | 13.464         | 13.464        | 171.6         | 171.6        |

The row `pump_linearity` (at most 2 %) is missed at every corner, by the down side: 2.72 % at tt, 2.12 % at ss_cold and 2.95 % at ff_hot. The up side reads 1.35, 1.16 and 1.61 %. Every increment is low except the first on the up side (0 to 50 ps) at tt and ff_hot. The corners order as C2 does (6.72 pF at ss_cold, 5.6 pF at tt and 4.48 pF at ff_hot). The worst down increment is the one from -200 to -100 ps at tt and ss_cold and the one from -300 to -200 ps at ff_hot. Only the figures of the stepped run and the ripple run, which is set at the stepped run's offset, moved. The bench's user time rose from 174 to 279 s at tt, from 202 to 337 s at ss_cold and from 149 to 278 s at ff_hot, because the stepped run into the filter takes 109 to 136 s against 34 to 39 s held.

The deck with the preset DAC driving vpre (section 1) gave the figures listed in the table below at tt and ff_hot, before it failed at ss_cold.

| Figure                   | tt      | ff_hot  |
|--------------------------|---------|---------|
| `icp_up_linearity_pct`   | 1.3529  | 1.6133  |
| `icp_down_linearity_pct` | 2.7148  | 2.9437  |
| `linearity_vctrl_v`      | 0.34859 | 0.36278 |
| `filter_charge_gap_fc`   | 0.12897 | 0.17602 |

## 4. Cause

During a pulse the pump's charge lands first on C2, because R·C2 (6.7 ns at code 8) is longer than the pulse. A 300 ps down pulse lowers vctrl by about 2.1 mV. The down legs' switch node nx, which carries the drains of the four trim enable devices (156 fins) and the sources of both steering switches (32 fins), follows vctrl through the conducting switch. As nx falls, its own capacitance supplies part of the leg current, which the filter then does not supply. After the pulse nx is returned to vdump by the follower, not by vctrl, so the filter keeps the deficit. The filter thus receives I·t less about Cnx·ΔV, with ΔV close to I·t/C2, a loss of Cnx/C2 on every increment. The up side can lose charge the same way on px.

With C2 doubled in a scratch copy of the filter (tt, code 8, the stepped run with the preset DAC), the down side read 1.79 % and the up side 1.06 %, against 2.71 and 1.35 % at 5.6 pF. About 1.8 points of the down side therefore scale with 1/C2, which puts about 100 fF on nx, and the remaining 0.9 points do not. With vctrl held the down increments lie within 0.5 % of the DC current. On the up side only 0.3 points scale with 1/C2, and why px loses less was not found.

## 5. Fix

No circuit was changed. The row needs nx's capacitance well below its present 100 fF, and 30 fF would bring the 1/C2 share to about 0.5 %. C2 is set by the loop's third pole and cannot carry the fix. By the same account a faster dump follower would not help, since nx is refilled from vdump whatever vdump's level. This was not simulated. The trim enable devices' drains could be taken off nx by a common-gate device between the legs and the steering pair, so that nx holds one drain and the two switches. Such a device must keep the legs' headroom at 0.8 VDD and be checked against the unpark and DC mismatch rows.
