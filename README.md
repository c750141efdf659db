# Stravik

Stravik is a 5.0 to 7.5 GHz integer-N ring PLL for the transmit clock of a
serial-link PHY, on ASAP7 low-threshold FinFETs at 0.7 V. A 312.5 MHz
reference and N = 16 to 24 set the output. A three-stage inverter ring on a
PMOS-pass regulator is tuned by vctrl and by 4-bit switched-capacitor bands.
The bands are calibrated by relative-period frequency comparison: a dual-edge
detector steers a measure pump against a replica pump for one divided period,
and a dynamic comparator reads the sign. The control logic trims the
comparator's offset and the loop's R*C1 at power-up, searches the band,
presets vctrl and closes the loop. After lock the same comparator is meant to
run as the frequency monitor. This is a pre-layout design on the kit's
predictive models, with ideal resistors and capacitors.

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
`doc/control_interface.rst`. The phase-domain model is in `model/`. The
frequency monitor's transistor bench and the noise part of the model are not
built yet.

## 2. Results

Every figure below names the run that made it and whether it comes from the
transistor schematic (no layout exists), a behavioural run or the model.
Limits are the specification's or, where marked, the project's own. `signoff
run` prints every row at every corner, and only SIGNOFF PASS is signed off.

The table below lists the rows with their figures at the three corners.

| Row | Limit | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|---|
| Band cover, low end (GHz) | at most 5.0 | 2.13 | 1.44 | 3.54 | schematic, `osc` bench |
| Band cover, high end (GHz) | at least 7.5 | 15.24 | 10.96 | 21.08 | schematic, `osc` bench |
| Least band overlap (%) | at least 1 | 37.1 | 34.1 | 32.4 | schematic, `osc` bench |
| Bands monotonic | 1 | 1 | 1 | 1 | schematic, `osc` bench |
| Calibration sign errors | 0 | 0 | 0 | 0 | schematic, `detector` bench |
| Calibration cases | at least 20 | 26 | 26 | 26 | schematic, `detector` bench |
| Loop locked, N = 24 | 1 | 1 | 1 | 1 | settling run and ten transistor cycles, `loop` bench |
| Reference spur (dBc) | at most -32 | -55.7 | -53.5 | -58.3 | ten transistor cycles, `loop` bench |
| Power at 7.5 GHz (mW) | at most 20 | 6.42 | 4.57 | 10.46 | ten transistor cycles, `loop` bench (limit at tt) |
| Model agreement (%) | at most 20 | 6.1 | 8.3 | 2.8 | settling run against the model, `loop` bench |
| Bandwidth, least (MHz) | at least 4 | 6.71 | 5.24 | 5.92 | model, `model` bench |
| Bandwidth, greatest (MHz) | at most 9 | 7.27 | 7.09 | 6.26 | model, `model` bench |
| Phase margin, least (deg) | at least 55 | 59.4 | 57.5 | 59.0 | model, `model` bench |
| Settling, worst N (ns) | at most 1000 | 819.2 | 998.4 | 838.4 | model and the logic's own sequence, `model` bench |
| Calibration failures | 0 | 0 | 0 | 0 | model, `model` bench |
| Logic bench failures | 0 | 0 | | | RTL and the model's plant, `logic` bench |
| Logic outputs unknown after reset | 0 | 0 | | | RTL, Icarus, `logic` bench |
| Divider margin over the fastest state (%) | at least 10 (project) | 133.4 | 133.4 | 81.7 | schematic, `divider` bench |
| Pump up/down mismatch 10 ns after unpark (%) | at most 2 (project) | 0.09 | 0.05 | 0.94 | schematic, `pump` bench |
| Pump incremental current against the DC leg (%) | at most 2 (project) | 0.88 | 1.09 | 0.91 | schematic, `pump` bench |
| R*C1 left by the RC trim (%) | within 3 (project) | -0.10 | -2.73 | 0.00 | schematic, `rctrim` bench |
| Offset residual at three sigma (% of period) | at most 0.3 (project) | 4.11 | 5.23 | 3.27 | schematic, `offset` bench, 20 seeds |
| Largest fine-preset step settled (ns) | at most 25.6 (project) | 7.0 | 11.2 | 4.7 | schematic, `preset` bench |

Every figure of the table is from the clean-clone CI run of 330a015
(`signoff run signoff/stravik.toml`), which runs each bench named at each
corner. The loop rows read the specification's two-run form, because the
whole transistor loop takes over 30 CPU minutes a corner. The settling run
keeps every block as transistors except the ring, level restore and
dividers, which are reduced to the oscillator's phase and fitted to the
oscillator and divider benches at the corner. It starts parked from the
band, RC code and fine preset that the model's calibration finds on the
corner's plant table, with the pump, its bias, vmid and the integrators
starting from zero. The control logic closes it under d_cosim in Icarus: the
RTL holds the calibrated codes in its parked wait, releases the divider on a
reference edge and the PFD and pump midway between edges. The reference
reaches the core's `ref` pin through 200 ohm with 10 ps edges. The parked
wait is 35, 45 and 30 ns at tt, ss_cold and ff_hot, which covers the pump's
start from zero, and the run ends 600 ns after the release. The ten
transistor cycles start on the whole core at the lock point that two 30 ns
oscillator runs read once the regulator has settled, show the count and the
sign of the correction, and give the spur and the power. `locked` is 1 only when the settling run has held within
1 ps for ten reference periods at a divided period within 10 ppm, and the
ten cycles counted 24 output periods each with a correction of the right
sign. The model rows take the oscillator tuning, the regulator step, the
pump, the RC trim, the preset DAC, the detector and the divider from their
benches at the corner, and the offset residual at its 0.3 % budget, since
the `offset` bench measures it over that budget. Each band's tuning is a
monotone cubic through its five measured points. Settling is taken from the
logic's own sequence (`tb/run.py settle`) over the fitted plant.

Other figures of the same runs are listed in the table below.

| Figure | tt | ss_cold | ff_hot | Source, run |
|---|---|---|---|---|
| Kvco at the 7.5 GHz point (GHz/V) | 12.8 | 12.4 | 9.6 | schematic, `osc` bench |
| Regulator equivalent pole (MHz) | 169.8 | 135.6 | 175.6 | schematic, `model` bench |
| Comparator offset sigma before trim (mV) | 3.04 | 2.87 | 3.37 | schematic, `offset` bench |
| RC-trim code | 8 | 15 | 0 | schematic, `rctrim` bench |
| Icp*R at the trimmed code, from design (%) | -0.9 | -12.6 | 16.3 | schematic, `pump` bench |
| Divider latency, ck edge to fb (ps) | 55.6 to 56.2 | 64.3 to 64.8 | 49.5 to 50.2 | schematic, `divider` bench |
| Loop start codes: band, rc, fine (down) | 2, 8, 27 | 0, 15, 29 | 7, 0, 2 | model calibration on the plant table, `loop` bench |
| Settling run: settled after release (ns) | 424 | 395 | 306 | settling run, `loop` bench |
| Settling run: divided period error (ppm) | 4.2 | 3.7 | 0.6 | settling run, `loop` bench |
| Settling run: phase error at closing (ps) | 173 | 180 | 210 | settling run, `loop` bench |
| Settling run: frequency offset at closing (ppm) | 1497 | 1473 | -4529 | settling run, `loop` bench |
| Ten cycles: phase error first and last (ps) | 115, 111 | 76, 129 | 64, 68 | ten transistor cycles, `loop` bench |
| Settling run, CPU (min) | 26.2 | 26.6 | 27.0 | `loop` bench |
| Ten-cycle run, CPU (min) | 13.9 | 14.4 | 11.9 | `loop` bench |
| Offset bench, CPU (min) | 21.9 | 20.2 | 21.7 | `offset` bench |

The whole transistor loop (`make loop`: every block as transistors, started
parked from the same codes with the pump and its bias from zero, closed by
PWL sources in the logic's timing) was run once at each corner outside CI,
on the tree with C1 at 102 pF but before the pump's start-up change, its
own dump node, the cubic tuning curves, the d_cosim closing and the start of
vmid from zero. Its figures are listed in
the table below (`signoff sim signoff/stravik.toml wholeloop --corner C`,
800 ns window after the release, schematic). The bench computed its
agreement against plant tables that still held C1 at 133 pF. The row below
is computed again from the runs' saved waveforms against the current tables
(C1 at 102 pF) with the Kvco of the `loop` bench's fit at the corner, with no
new simulation.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Locked | 1 | 1 | 1 |
| Settled after the release (ns) | 529.6 | 625.6 | 417.6 |
| Divided period error (ppm) | -2.67 | +6.22 | -1.08 |
| Phase error at closing (ps) | 172 | 265 | 216 |
| Reference spur (dBc) | -64.8 | -58.5 | -63.5 |
| Power at 7.5 GHz (mW) | 6.33 | 4.49 | 10.32 |
| Agreement with the model (%) | 23.3 | 22.3 | 10.6 |
| CPU (min) | 190.4 | 198.3 | 179.5 |

The CPU rows are each ngspice process's own CPU time in that CI run, with
every bench side by side on 8 cores, so they read higher than on a quiet
machine. The run (`.ci/run` on a clean clone of 330a015, the tree before
these notes, 8 cores, no other jobs) took 2893 s of wall time, over the 45
minutes aimed at (pending ci_wall_time), and ended SIGNOFF OPEN: 25 of 33
spec items met, with jitter, the monitor rows, the flow rows and
offset_residual in `signoff/pending`, and the planted logic fault caught.
The settling run is closed by the logic under d_cosim (`closed_by_logic = 1`
at every corner).

Every row, block and check that is not met or not built stands in
`signoff/pending` with its reason, and CI prints that list. The plot
`doc/plots/lock_tt.png` is written by the `loop` bench at tt (settling run
against the linear model).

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
transistors.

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
