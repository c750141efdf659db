# Stravik

Stravik is a 5.0 to 7.5 GHz integer-N ring PLL for the transmit clock of a
serial-link PHY, on ASAP7 low-threshold FinFETs at 0.7 V. A 312.5 MHz
reference and N = 16 to 24 set the output. A three-stage inverter ring on a
PMOS-pass regulator is tuned by vctrl and by 4-bit switched-capacitor bands.
The bands are calibrated by relative-period frequency comparison: a dual-edge
detector steers a measure pump against a replica pump for one divided period,
and a dynamic comparator reads the sign. The control logic trims the
comparator's offset and the loop's R*C1 at power-up, searches the band,
presets vctrl and closes the loop. After lock the same comparator is to run
as the frequency monitor, but the monitor does not work yet. The analog core
has no coincidence output, so no monitor comparison starts. It has no
-theta threshold either, so the logic's -theta comparisons are made at
+theta and would flag a locked loop as slow. The monitor's bench is not
built. This is a pre-layout design on the kit's predictive
models, with ideal resistors and capacitors.

## 1. Block diagram

```
 ref -+-> pfd --up/dn--> cp --> lf --vctrl--> ldo --vreg--> ring --osc--> lvlrest --ck-+-> outbuf --> clk_out (20 fF)
      |    ^           rc[3:0]  ^ vpre         ^ vmid, vb     band[3:0]                 |
      |    |                    presetdac (fine[5:0], dir)                              |
      |    +-- fb <-- swallow (P, S) <-- prescaler 4/5 <-----------------------------------+
      |                  |
      +--> detector <----+ (ofs_en: reference through a copy of the divider path)
              |  up/dn main, up/dn replica
              v
           mpump (main, RC ramp) --vm--> comparator (trim[5:0]) <--vr-- mpump (replica) --> cmp_q

 pll_ctrl (SystemVerilog): sequencer, offset and RC trims, band search, fine preset,
 closing, lock detector, reference watchdog, monitor scheduler, registers
```

The leaves are xschem schematics in `circuits/*.sch`. `circuits/pll_core.sp`
holds the loop, the output buffer and the idle frequency-compare path, and
`circuits/freq_compare.sp` holds the detector, both measure pumps and the
comparator. The control logic is in `rtl/` and is described in
`doc/logic.rst`, and its pins to the analog core in
`doc/control_interface.rst`. The phase-domain model is in `model/`.

## 2. Results

Every figure below names the run that made it and whether it comes from the
transistor schematic (no layout exists), a behavioural run or the model.
Limits are the specification's or, where marked, the project's own. `signoff
run` prints every row at every corner, and only SIGNOFF PASS is signed off.

The table below lists the rows with their figures at the three corners.

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Band cover, low end (GHz) | at most 5.0 | 2.11 | 1.43 | 3.52 | schematic, `osc` bench |
| Band cover, high end (GHz) | at least 7.5 | 15.17 | 10.95 | 20.99 | schematic, `osc` bench |
| Least band overlap (%) | at least 1 | 37.2 | 34.5 | 32.4 | schematic, `osc` bench |
| Bands monotonic | 1 | 1 | 1 | 1 | schematic, `osc` bench |
| Calibration sign errors | 0 | 0 | 0 | 0 | schematic, `detector` bench |
| Calibration cases | at least 20 | 26 | 26 | 26 | schematic, `detector` bench |
| Loop locked, N = 24 | 1 | 1 | 1 | 1 | settling run and ten transistor cycles, `loop` bench |
| Reference spur (dBc) | at most -32 | -55.3 | -52.8 | -61.2 | ten transistor cycles, `loop` bench |
| Power at 7.5 GHz (mW) | at most 20 | 6.42 | 4.57 | 10.46 | ten transistor cycles, `loop` bench (limit at tt) |
| Model agreement (%) | at most 20 | 22.6 (missed) | 19.5 | 22.4 (missed) | settling run against the model, `loop` bench |
| Bandwidth, least (MHz) | at least 4 | 6.39 | 2.72 (missed) | 5.95 | model, `model` bench |
| Bandwidth, greatest (MHz) | at most 9 | 6.86 | 6.67 | 6.12 | model, `model` bench |
| Phase margin, least (deg) | at least 55 | 59.3 | 47.4 (missed) | 59.1 | model, `model` bench |
| Settling, worst N (ns) | at most 1000 | 976.0 | 2240.0 (missed, run length) | 969.6 | model and the logic's own sequence, `model` bench |
| Calibration failures | 0 | 0 | 1 (missed) | 0 | model, `model` bench |
| Jitter, 10 kHz to 100 MHz at 7.5 GHz (ps rms) | at most 4 (stretch 3) | 27.16 (missed) | | | model from schematic sensitivities and `.noise`, `model` bench (row at tt) |
| Logic bench failures | 0 | 10 (missed) | | | RTL and the model's plant at the three corners, `logic` bench |
| Logic outputs unknown after reset | 0 | 0 | | | RTL, Icarus, `logic` bench |
| Divider margin over the fastest state (%) | at least 10 (project) | 133.4 | 133.4 | 81.7 | schematic, `divider` bench |
| Pump up/down mismatch 10 ns after unpark (%) | at most 2 (project) | 0.09 | 0.05 | 0.94 | schematic, `pump` bench |
| Pump incremental current into the loop filter (%) | at most 2 (project) | 2.72 (missed) | 2.12 (missed) | 2.95 (missed) | schematic, `pump` bench |
| R*C1 left by the RC trim (%) | within 3 (project) | -0.10 | -2.73 | 0.00 | schematic, `rctrim` bench |
| Offset residual at three sigma (% of period) | at most 0.3 (project) | 4.24 (missed) | 6.23 (missed) | 2.95 (missed) | schematic, seed run of the `model` bench, 20 seeds |
| Largest fine-preset step settled (ns) | at most 25.6 (project) | 7.0 | 11.2 | 4.7 | schematic, `preset` bench |

Every figure of the table is from the clean-clone CI run of e1f941c
(`signoff run signoff/stravik.toml`), which runs each bench named at each
corner and ended SIGNOFF OPEN with 18 of 33 spec items met. Against the run
of 08e66ca the plant tables now hold the measured band and monitor
thresholds, so two met rows now miss: one calibration at ss_cold (N = 24,
residual at +3 sigma, where the search ends in band 0 and the end check
with the drawn 8.57 % threshold reads it still slow, so the settling row
prints its run length) and ten logic bench cases, each of which needs a
threshold towards slow that the drawn legs cannot make (pending
threshold_sign). Every other figure is unchanged. Every missed row
stands in `signoff/pending` with its cause.

The model rows take most of their inputs from block runs that the same bench
makes at the corner: the oscillator tuning (each point read with the
regulator settled), the regulator step, the pump and the PFD's reset width,
the RC trim, the preset DAC, the detector and the divider. The detector runs
give the calibration and monitor gains, the offset, the sign map and the
band and monitor thresholds, each threshold read with its leg asserted for
one reference period as the logic drives it. The drawn legs only raise `vr`,
so the plant ignores `thr_neg` (pending threshold_sign). The fine preset's
three-sigma residual, the comparator's offset sigma and the trim step come
from the bench's own seed run: the offset trim and a calibration decision on
transistors over 20 fixed seeds, with the measure pumps biased by `iref` and
every device of the path and of `iref` given its seeded threshold offset.
Five plant inputs are still first-cut values of the plan, and the model bench
prints each as a `not measured:` line: the band switch's time constant
(`band_tau_s`), the integrators' swing (`integrator_swing_v`), the mismatch
between the measure pumps (`measure_mismatch_sigma`), the sigma of the copy
path's latency (`copy_latency_sigma_s`) and the RC ramp's length
(`rc_ramp_periods`). The model figures in the table above come from plant
tables fitted before the reset width, both thresholds and the monitor gain
were measured, so those four inputs were first-cut in them too. Bandwidth and phase margin
take Kvco at every calibrated point from two settled oscillator runs 4 mV
either side of it. Settling comes from the logic's own sequence
(`tb/run.py settle`) over the fitted plant at plus and minus three sigma of
the residual, whose tuning is a monotone cubic through each band's five
points. At ss_cold the residual is 6.23 %, so at N = 21 the search ends in
band 0 at 0.172 V, where the gain is 4.72 GHz/V, and the loop there misses
settle, bandwidth and phase margin. The bench fails when its fresh plant
table differs from the committed `model/plant_CORNER.json` past a stated
tolerance, so the loop and logic benches, which read those tables, run on
the plant that the same CI run fitted.

The loop rows read the specification's two-run form, because the whole
transistor loop takes over 30 CPU minutes a corner. The settling run keeps
every block as transistors except the ring, level restore and dividers,
which are reduced to the oscillator's phase and fitted to the oscillator and
divider benches at the corner. It starts parked from the band, RC code and
fine preset that the model's calibration finds on the corner's plant table,
with the pump, its bias, vmid and the integrators starting from zero. The
control logic closes it under d_cosim in Icarus: the RTL holds the codes in
its parked wait, releases the divider on a reference edge and the PFD and
pump midway between edges. The reference reaches the core's `ref` pin
through 200 ohm with 10 ps edges, and the run ends 600 ns after the release.
The ten transistor cycles start on the whole core at the lock point that two
30 ns oscillator runs read once the regulator has settled, show the count
and the sign of the correction, and give the spur and the power. `locked`
is 1 only when the settling run has held within 1 ps for ten reference
periods at a divided period within 10 ppm, and the ten cycles counted 24
output periods each with a correction of the right sign. The agreement
compares the settling run's phase error with the linear model, which starts
from the run's phase error at closing and from the frequency offset of the
run's own first divided period, and carries the half-period sampling delay.
That first period already holds the pump's first correction, which the
model spreads over the period, so the model starts about 1000 ppm off and
the row misses at tt and ff_hot (design note on the model agreement from the
first divided period).

Other figures of the same CI run are listed in the table below.

| Figure | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|
| Kvco at the 7.5 GHz point (GHz/V) | 12.7 | 12.5 | 9.6 | schematic, `osc` bench |
| Kvco over the calibrated points (GHz/V) | 8.7 to 13.7 | 4.7 to 14.5 | 7.1 to 10.6 | schematic, settled runs of the `model` bench |
| Regulator equivalent pole (MHz) | 177.4 | 139.4 | 184.4 | schematic, `model` bench |
| Comparator offset sigma before trim (mV) | 3.04 | 2.87 | 3.37 | schematic, seed run of the `model` bench |
| Path offset sigma, iref included (mV) | 6.25 | 6.30 | 6.82 | schematic, seed run of the `model` bench |
| Seeds out of the trim range (of 20) | 3 | 5 | 3 | schematic, seed run of the `model` bench |
| RC-trim code | 8 | 15 | 0 | schematic, `rctrim` bench |
| Icp*R at the trimmed code, from design (%) | -0.9 | -12.6 | 16.3 | schematic, `pump` bench |
| Divider latency, ck edge to fb (ps) | 55.6 to 56.2 | 64.3 to 64.8 | 49.5 to 50.2 | schematic, `divider` bench |
| Loop start codes: band, rc, fine (down) | 2, 8, 26 | 0, 15, 28 | 7, 0, 1 | model calibration on the plant table, `loop` bench |
| Settling run: settled after release (ns) | 430 | 414 | 306 | settling run, `loop` bench |
| Settling run: divided period error (ppm) | 3.0 | 2.1 | -0.7 | settling run, `loop` bench |
| Settling run: phase error at closing (ps) | 126 | 215 | 145 | settling run, `loop` bench |
| Settling run: first divided period's offset (ppm) | +5269 | +6846 | -2259 | settling run, `loop` bench |
| Ten cycles: phase error first and last (ps) | 111, 109 | 70, 126 | 61, 68 | ten transistor cycles, `loop` bench |
| Settling run, CPU (min) | 19.7 | 19.8 | 19.7 | `loop` bench |
| Ten-cycle run, CPU (min) | 9.8 | 10.3 | 8.9 | `loop` bench |
| Model bench, CPU (min): whole, seed run, Kvco runs | 73.6, 39.8, 8.4 | 70.6, 43.5, 8.1 | 70.0, 41.3, 7.4 | `model` bench |
| Jitter estimate, CPU (min) | 5.7 | | | `model` bench at tt |

The CPU rows are each ngspice process's own CPU time in that CI run, with
every bench side by side on 8 cores, so they read higher than on a quiet
machine. The run (`.ci/run` on a clean clone of e1f941c, 8 cores, no other
jobs) took 3595 s of wall time, over the specification's aim of 30 minutes (pending
ci_wall_time): the sign-off took 3568 s, the planted logic fault 19 s, and
the model bench with its seed run and, at tt, the jitter estimate ended
last. In that run 815 tests passed and one failed, a model bench test that
expected the PFD reset width to be first-cut in the committed plant table;
it was mended in 5640717. A second clean-clone run, of 02bf8d1 (the test
mended and the jitter docs), ended with the same verdict and figures in
3523 s, with 816 tests passed. A third, of 737e38d (documents only), ended
with the same verdict and figures in 4145 s (sign-off 4088 s, planted fault
32 s), with 816 tests passed.

The jitter row is an estimate from simulated sensitivities and device noise,
never a measured jitter: ngspice has no periodic noise analysis and its
devices are silent in a transient. At tt the model bench takes the N = 24
point of its own calibration (band 2, vctrl 0.291 V) and runs the ring with
its regulator three times with 48 charge kicks of 5 fC, 16 a ring node at
phases spread over the cycle, once unkicked and once with each sign. The
odd part of each kick's edge delay gives the node's phase shift per coulomb,
fitted as a Fourier series over the cycle. Each ring device is then held at
32 bias points of the cycle and its drain noise current is read by `.noise`,
so its thermal and flicker noise enter the ring's phase noise through the
sensitivity at the same phase. The regulator's noise at vreg comes from
`.noise` of the reference block and the regulator with the ring as its
incremental load, through the ring's measured gain from vreg. The pump (with
both legs on for the PFD's reset overlap), the loop filter, the edges at the
PFD (reference input, PFD, divider, pump switch drivers), the level restore
and the output buffer come from `.noise` of their own stages
(`benches/noise_sources.py`; the edge figures are a first-order upper
estimate from each stage held at mid-rail). Every source goes through its
own closed-loop transfer of the model at tt (`model/noise.py`). The table
below lists the sources from the model bench at tt in the clean-clone CI run
of e1f941c (schematic inputs, model combination).

| Source at 7.5 GHz, tt, 10 kHz to 100 MHz | Jitter (ps rms) | Share (%) |
|---|---|---|
| Regulator (reference block and regulator at vreg) | 27.14 | 99.88 |
| Loop filter | 0.82 | 0.09 |
| Ring devices | 0.42 | 0.02 |
| Pump | 0.21 | 0.006 |
| Edges at the PFD | 0.16 | 0.003 |
| Level restore and output buffer | 0.046 | 0.0003 |
| Total | 27.16 | 100 |

The row misses by a factor of about seven, and the regulator sets it. The
noise at vreg is about 50 nV/sqrt(Hz) at 1 MHz, led by the reference block's
unfiltered vb leg, and the ring's gain from vreg is 39.8 GHz/V. Three
attempts on the regulator's noise deck alone (a low-pass on vb, quartered
feedback resistors, a doubled OTA) bring the regulator's share to 7.7, 5.0
and 4.5 ps, and none of them is drawn yet (design note on the regulator's
noise at vreg). The ring's own phase noise is -93.1 dBc/Hz at 1 MHz
free-running (-94.5 dBc/Hz for its thermal part). A transient of the ring
with seeded noise sources sized from the same `.noise` runs (`make
ring-jitter`, eight seeds of 300 cycles, thermal noise only) gives -95.1
dBc/Hz at 1 MHz, 0.6 dB from the estimate's thermal part (design note on the
ring phase noise from a seeded noise transient). The phase noise by source
is plotted in `doc/plots/phase_noise_tt.png`.

The whole transistor loop (`make loop`: every block as transistors, started
parked from the model's codes with the pump and its bias from zero, closed by
PWL sources in the logic's timing) was run once at each corner outside CI,
on an older tree: C1 at 102 pF, but before the pump's start-up change, its
own dump node, the cubic tuning curves, the d_cosim closing, the start of
vmid from zero and the settled tuning tables. Its figures are listed in the
table below (`signoff sim signoff/stravik.toml wholeloop --corner C`, 800 ns
window after the release, schematic). The agreement row was computed from
the runs' saved waveforms with the closing offset from the fitted Kvco, the
form that the `loop` bench has since dropped, so it is not comparable with
the table above. The present tree has not been run whole (pending
whole_loop_runs).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Locked | 1 | 1 | 1 |
| Settled after the release (ns) | 529.6 | 625.6 | 417.6 |
| Divided period error (ppm) | -2.67 | +6.22 | -1.08 |
| Phase error at closing (ps) | 172 | 265 | 216 |
| Reference spur (dBc) | -64.8 | -58.5 | -63.5 |
| Power at 7.5 GHz (mW) | 6.33 | 4.49 | 10.32 |
| Agreement with the model, older form (%) | 23.3 | 22.3 | 10.6 |
| CPU (min) | 190.4 | 198.3 | 179.5 |

Every row, block and check that is not met or not built stands in
`signoff/pending` with its reason, and CI prints that list. The plot
`doc/plots/lock_tt.png` is written by the `loop` bench at tt (settling run
against the linear model), `doc/plots/tuning_tt.png` by the `osc` bench at
tt, and `doc/plots/phase_noise_tt.png` by the `model` bench at tt.

## 3. Running it

A fresh machine needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model, xschem,
Icarus Verilog 13, Yosys with `read_slang`, the ASAP7 kit in `$PDK_ROOT`,
Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb, GNU make, and the
sign-off command `signoff`. The last line of `signoff run` is the verdict,
and only SIGNOFF PASS is signed off.

The two commands below run the main job and the tests.

```
make loop CORNER=tt     # whole transistor loop at N = 24, typical corner (about three CPU hours)
make check              # own tests beside signoff run on signoff/stravik.toml, then the open items
```

`.ci/run` installs the Python packages, builds every netlist from its
schematic, calls `make check` and prints its own wall time. The other benches
run at one corner with `make BENCH` (`osc`, `detector`, `rctrim`,
`pump`, `preset`, `divider`, `model`), `make tworun` runs the `loop` bench's two runs, with
`CORNER=ss_cold` or `CORNER=ff_hot` for the others. `make logic` runs the
logic bench, `make plant` rewrites the model's plant tables and `make
rctrim-crossings` runs the RC trim with the passives against the
transistors. `make jitter` runs the phase-noise estimate alone at the
committed table's N = 24 point (about 5 CPU minutes), and `make ring-jitter`
the seeded noise transient of the ring (about 23 CPU minutes).

The planted band-search slip (`tests/faults/band_search_order.patch`) is
aimed at the logic bench's cold-start cases at tt (`tb/run.py cases`), which
pass on the clean tree, because the logic bench row misses there while the
slow-side threshold leg is not drawn (pending logic_bench).

## 4. Repository

The folders are listed in the table below.

| Folder | Contents |
|---|---|
| `circuits/` | leaf schematics (`*.sch`) and the netlists above them (`*.sp`) |
| `symbols/` | fin-device, resistor, capacitor and wire-load symbols |
| `rtl/` | control logic, SystemVerilog |
| `tb/` | cocotb bench of the logic around the model's plant, reset test, d_cosim wrapper |
| `benches/` | benches (Python with ngspice decks), behavioural blocks in `behavioural/` |
| `model/` | phase-domain model, plant and its tables |
| `signoff/` | sign-off configuration, the locked limits copy and `pending` |
| `doc/` | control interface, logic, design review table, design notes, plots |
| `tests/` | tests of the measurement code and the logic, cases, planted faults |
