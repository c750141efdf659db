# Oscillator bench: tuning read before the regulator settled

## 1. Observation

The oscillator testbench read each of its 80 tuning points from 1.5 to 4.5 ns
after the ring started. At band 2, vmid, tt, the same deck run for 40 ns reads
8.3786 GHz from 20 to 40 ns, against 8.4309 GHz in the testbench's window, so
the point read 0.62 % fast. The tuning functions also give the model bench its
plant table, so the model's calibration and the committed plant tables carry
the same bias.

## 2. Cause

The ring starts from an operating point with one node (`xring.n1`) held low.
There the inverter that drives the held node sinks its whole drive current,
and the ring draws about 1.75 times its running current from vreg (14.4 mA
against 8.2 mA at band 2, tt). When the ring starts, the regulator sees a
load step of about 6 mA and rings for some 10 ns. At band 2, tt, vreg rises
4.7 mV from its operating point within 2.5 ns, 1.6 mV above its final level,
and then falls 0.4 mV below it at 6 ns. The frequency follows vreg.

The deck was run for 24 or 40 ns at four points, started as before, and read
in 3 ns windows. The table gives the error of each window against the mean
frequency of the second half of the run.

| Corner  | Band | vctrl (V) | Settled (GHz) | 1.5-4.5 ns | 3-6 ns   | 6-9 ns   | 9-12 ns  | 12-15 ns |
|---------|------|-----------|---------------|------------|----------|----------|----------|----------|
| tt      | 2    | 0.350     | 8.3786        | +0.624 %   | +0.198 % | -0.104 % | +0.045 % | +0.003 % |
| ss_cold | 15   | 0.133     | 1.4310        | +0.493 %   | +0.454 % | -0.045 % | -0.078 % | +0.014 % |
| ss_cold | 0    | 0.532     | 10.948        | +0.107 %   | +0.286 % | +0.013 % | -0.026 % | +0.007 % |
| ff_hot  | 0    | 0.588     | 20.992        | +0.439 %   | +0.070 % | -0.051 % | +0.013 % | -0.002 % |

Nothing else settles slowly enough to matter. The nodes behind the open band
switches pump up over tens of nanoseconds (at band 2, tt, from 0.12 V at 10 ns
to 0.15 V at 40 ns), but the frequency stayed within 0.01 % from 15 to 40 ns.
A smaller drift of about 0.1 %, which fades within about 5 ns, remains once the
regulator starts settled. Its source was not found, and holding the open
switch nodes at 0.12 V or 0.3 V at the operating point did not remove it.

## 3. Fix

The testbench now starts the regulator under the running load, runs each
point longer and checks that the point has settled.

1. A behavioural current source injects 0.43 of the ring's own current into
   vreg at the operating point and is off 10 ps into the run, so the pass
   device carries the running current from the start. The share is the
   held current less the running current, over the held current, which read
   0.43, 0.44, 0.45 and 0.41 at the four points above. The ring and level
   restore take vreg through a 0 V source (`vload`) that senses that current.
2. Each point runs for 6 ns. The frequency is read from the rising edges of
   the later window, 4.5 to 6 ns, and the earlier window, 3 to 4.5 ns, must
   agree with it within 0.05 %. Each window needs two rising edges or more,
   and its periods must lie within 3 % of their mean.
3. A point that has not settled is run again for 12 ns. A point with too few
   edges is run again for 9 ns, or long enough to give each quarter of the
   run 2.4 periods, at most 12 ns. The second run is read in the same way,
   in the two quarters of its second half. A point that still fails stops
   the testbench.
4. vreg and the supply currents are averaged over the whole periods of the
   later window.

The testbench prints two more figures, the largest change between the two
windows over all points (`settle_change_max_pct`) and the number of points
run again (`points_run_long`). The loop bench's two settled oscillator runs
use the same deck and read from 10 ns, so they start the same way. The
regulator step testbench had the same start and applies its step at 4 ns, in
the ringing, so it starts under the running load too.

A plain run read late needs about 12 ns a point to pass the same check, 2.7
times the old CPU. A short run that measures the ring's current for the start
source added 0.5 to 1.0 CPU seconds a point, for no better read than the fixed
share.

## 4. Figures

The five points below were read by the testbench before and after the fix,
and compared with the second half of a 24 or 40 ns run. The first four long
runs use the old start, the last one the new start.

| Corner  | Band | vctrl (V) | Settled (GHz) | Before (GHz) | Error    | After, 3-4.5 ns | After, 4.5-6 ns (read) | Error    |
|---------|------|-----------|---------------|--------------|----------|-----------------|------------------------|----------|
| tt      | 2    | 0.350     | 8.3786        | 8.4309       | +0.624 % | 8.3807          | 8.3796                 | +0.012 % |
| ss_cold | 15   | 0.133     | 1.4310        | 1.4380       | +0.493 % | 1.4313          | 1.4312                 | +0.015 % |
| ss_cold | 0    | 0.532     | 10.948        | 10.960       | +0.107 % | 10.952          | 10.948                 | -0.002 % |
| ff_hot  | 0    | 0.588     | 20.992        | 21.084       | +0.439 % | 20.991          | 20.990                 | -0.012 % |
| ff_hot  | 6    | 0.588     | 10.611        | 10.663       | +0.489 % | 10.607          | 10.612                 | +0.010 % |

Every point of the table moved down: by 0.48 to 0.65 % at tt (mean 0.58 %),
0.04 to 0.63 % at ss_cold (mean 0.44 %) and 0.42 to 0.52 % at ff_hot (mean
0.48 %). The table below gives the testbench's figures before (06314b3) and
after the fix (`signoff sim signoff/stravik.toml osc --corner C`, schematic,
run folders /work/runs/osc/before_C, and /work/runs/osc/final_tt,
after2_ss_cold and final_ff_hot with the testbench of 29d2635).

| Figure                   | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|--------------------------|------------|-----------|-----------------|----------------|----------------|---------------|
| cover_low_ghz            | 2.1261     | 2.1135    | 1.4380          | 1.4312         | 3.5352         | 3.5194        |
| cover_high_ghz           | 15.244     | 15.171    | 10.960          | 10.948         | 21.084         | 20.990        |
| overlap_min_pct          | 37.121     | 37.212    | 34.058          | 34.468         | 32.402         | 32.370        |
| monotonic                | 1          | 1         | 1               | 1              | 1              | 1             |
| settle_change_max_pct    |            | 0.031     |                 | 0.042          |                | 0.048         |
| points_run_long          |            | 0         |                 | 0              |                | 0             |
| vmid_fastest_ghz         | 11.764     | 11.696    | 8.5061          | 8.4602         | 16.765         | 16.688        |
| vmid_slowest_ghz         | 2.8622     | 2.8447    | 1.9172          | 1.9067         | 4.5719         | 4.5491        |
| target_band              | 3          | 3         | 1               | 1              | 7              | 7             |
| target_vctrl_v           | 0.36125    | 0.36485   | 0.37410         | 0.37716        | 0.36053        | 0.36442       |
| kvco_ghz_per_v           | 12.798     | 12.744    | 12.415          | 12.455         | 9.6442         | 9.6036        |
| vreg_v                   | 0.48538    | 0.48416   | 0.48896         | 0.48799        | 0.47880        | 0.47755       |
| ring_power_mw            | 3.8856     | 4.0805    | 3.3754          | 3.2815         | 4.9454         | 5.2360        |
| regulator_power_mw       | 5.6037     | 5.8996    | 4.5907          | 4.4718         | 7.5915         | 8.0587        |
| iref_lvlrest_power_mw    | 0.0956     | 0.0955    | 0.0702          | 0.0701         | 0.1360         | 0.1359        |

The power figures moved by up to 6 % because the old window averaged the
pass device's current during the regulator's ringing, while the decap carried
part of the load.

The regulator step testbench (`ldo.measure`, the model bench's function)
was run alone at the band nearest 7.5 GHz at vmid, before and after it
started under the running load (scratch runs in /work/runs/osc/exp, with the
sign-off header at tt and copies of it with the other corners' values, which
reproduce the equivalent poles of the clean-clone CI run before the change).
The table gives its figures. At tt a step at 14 ns from the new start gave
0.3794, 176.7 MHz, 143.1 MHz and 0.405, so the step at 4 ns is now read
settled.

| Figure                   | tt, before | tt, after | ss_cold, before | ss_cold, after | ff_hot, before | ff_hot, after |
|--------------------------|------------|-----------|-----------------|----------------|----------------|---------------|
| Band                     | 3          | 3         | 1               | 1              | 7              | 7             |
| regulator_gain           | 0.3250     | 0.3791    | 0.2996          | 0.3507         | 0.3212         | 0.3691        |
| Equivalent pole (MHz)    | 169.8      | 177.4     | 135.6           | 139.4          | 175.6          | 184.4         |
| Natural frequency (MHz)  | 131.8      | 142.6     | 117.1           | 124.5          | 147.1          | 161.7         |
| Damping                  | 0.388      | 0.402     | 0.432           | 0.447          | 0.419          | 0.439         |
| Step Kvco (GHz/V)        | 11.15      | 13.03     | 11.42           | 13.35          | 9.26           | 10.79         |

The cost of the oscillator testbench is given below as CPU time (user and
system time of the whole command, one ngspice process at a time) and as the
time points that ngspice wrote, which the machine's load does not move. Other
jobs loaded the machine throughout. The after column at tt and ff_hot is from
runs of 12f26a0 (after_tt, after_ff_hot), which ran the same decks and printed
the same figures as final_tt and final_ff_hot, and those two took 323.5 s and
340.7 s under a heavier load.

| Corner  | CPU before (s) | CPU after (s) | Time points before | Time points after |
|---------|----------------|---------------|--------------------|-------------------|
| tt      | 164.0          | 224.0         | 144 720            | 192 720           |
| ss_cold | 136.5          | 192.4         | 144 720            | 192 720           |
| ff_hot  | 146.6          | 202.5         | 144 734            | 192 737           |
| total   | 447.1          | 618.9         | 434 174            | 578 177           |

The added cost is a third of the testbench, 2.9 CPU minutes over the three
corners in these runs, and comes from the longer runs (6 ns against 4.5 ns a
point). The regulator step testbench's run is as long as before.

The model bench was run once with both changes at tt (`PLL_JOBS=1 signoff sim
signoff/stravik.toml model --corner tt`, run folder /work/runs/osc/model_tt,
model on the schematic's measured blocks, 17.0 CPU minutes). Its fresh plant
table differs from the committed `model/plant_tt.json` by -0.48 to -0.63 % in
every tuning point and by +4.5 % in the regulator pole. The table gives its
figures beside those of the clean-clone CI run of 330a015.

| Figure                   | tt, before | tt, after |
|--------------------------|------------|-----------|
| bw_min_mhz               | 6.71       | 6.59      |
| bw_max_mhz               | 7.27       | 7.27      |
| pm_min_deg               | 59.4       | 59.4      |
| settle_ns (worst N)      | 819.2 (17) | 809.6 (19)|
| cal_failures             | 0          | 0         |
| regulator_pole_mhz       | 169.8      | 177.4     |

The model bench was not run at ss_cold or ff_hot, and the committed plant
tables, the loop bench and the whole transistor loop were not run again with
these testbenches.
