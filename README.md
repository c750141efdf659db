# Stravik

Stravik is a 5.0 to 7.5 GHz integer-N ring PLL for the transmit clock of a
serial-link PHY, on ASAP7 low-threshold FinFETs at 0.7 V. A 312.5 MHz
reference and N = 16 to 24 set the output. A three-stage inverter ring on a
PMOS-pass regulator is tuned by vctrl and by 4-bit switched-capacitor bands.
The bands are calibrated by relative-period frequency comparison: a dual-edge
detector steers a measure pump against a replica pump for one divided period,
and a dynamic comparator reads the sign. After lock the same comparator is
meant to run as the frequency monitor. This is a pre-layout design on the
kit's predictive models, with ideal resistors and capacitors.

## 1. Block diagram

```
 ref -+-> pfd --up/dn--> cp --> lf --vctrl--> ldo --vreg--> ring --osc--> lvlrest --ck-+-> outbuf --> clk_out (20 fF)
      |    ^           rc[2:0]  ^ vpre         ^ vmid, vb     band[3:0]                 |
      |    |                    presetdac      |                                        |
      |    +-- fb <-- swallow (P, S) <-- prescaler 4/5 <-----------------------------------+
      |                  |
      +--> detector <----+        iref: bias currents, vmid, vb
              |  up/dn main, up/dn replica
              v
           mpump (main) --vm--> comparator <--vr-- mpump (replica) --> cmp_q
```

The leaves are xschem schematics in `circuits/*.sch`. `circuits/pll_core.sp`
holds the loop, the output buffer and the idle frequency-compare path, and
`circuits/freq_compare.sp` holds the detector, both measure pumps and the
comparator. The control logic, the phase-domain model and the monitor are not
built yet.

## 2. Results

Every figure below comes from a transistor schematic simulation in ngspice
(no layout exists), from the run named beside it. `signoff run` prints the
same figures at every corner. Limits are the specification's.

The table below lists the figures of the rows that have a bench.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Band cover, low end (GHz) | at most 5.0 | 2.13 | 1.44 | 3.54 | `osc` bench |
| Band cover, high end (GHz) | at least 7.5 | 15.24 | 10.96 | 21.08 | `osc` bench |
| Least band overlap (%) | at least 1 | 37.1 | 34.1 | 32.4 | `osc` bench |
| Bands monotonic | 1 | 1 | 1 | 1 | `osc` bench |
| Calibration sign errors | 0 | 0 | 0 | 0 | `detector` bench |
| Calibration cases | at least 20 | 20 | 20 | 20 | `detector` bench |
| Loop locked, N = 24 | 1 | 0 | 0 | 0 | `loop` bench |
| Reference spur (dBc) | at most -32 | -62.1 | -58.8 | -61.1 | `loop` bench |
| Power at 7.5 GHz (mW) | at most 20 | 6.90 | | | `loop` bench |
| Model agreement (%) | at most 20 | 112 | 549 | 57 | `loop` bench |

The oscillator figures are from `signoff sim signoff/stravik.toml osc
--corner X`, the detector figures from `signoff sim signoff/stravik.toml
detector --corner X`, and the loop figures from `signoff sim
signoff/stravik.toml loop --corner X`. Other figures of the same runs are
listed in the table below.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Kvco at the 7.5 GHz point (GHz/V) | 12.8 | 12.4 | 9.6 | `osc` bench |
| Ring power at 7.5 GHz point (mW) | 3.89 | 3.38 | 4.95 | `osc` bench |
| Loop settling from 50 ps to within 1 ps (ns) | 286 | 322 | 318 | `loop` bench |
| Static phase error (ps) | -7.8 | -15.8 | -6.2 | `loop` bench |
| Divided-period error after settling (ppm, limit of `locked` 10) | 11.7 | 51.5 | 46.0 | `loop` bench |
| CPU time of the closed-loop run (min) | 30.5 | 31.1 | 30.2 | `loop` bench |

The loop figures are from the last loop run that finished, with a 380 ns
window and before the pump's start bias and vdd were set in the initial
values (doc/notes/loop-pump-start.md), which made the first comparisons pull
vctrl the wrong way. The current bench (480 ns window, corrected start) was
running when these figures were recorded, and `signoff run` prints its
figures. The tuning curves at tt are in `doc/plots/tuning_tt.png`. The loop run at tt takes
more than the 30 CPU minutes that the specification allows a whole-loop run,
so its two-run form is the next step (design-review item DR-8).

Every row, block and check that is not met or not built yet stands in
`signoff/pending` with its reason, and CI prints that list.

## 3. Running it

A fresh machine needs ngspice 45 with the ASAP7 BSIM-CMG OSDI model,
xschem, the ASAP7 kit in `$PDK_ROOT`, Python 3 with NumPy, SciPy, Matplotlib
and pytest, GNU make, and the sign-off command `signoff`. The last line of
`signoff run` is the verdict, and only SIGNOFF PASS is signed off.

The two commands below run the main job and the tests.

```
make loop CORNER=tt     # whole transistor loop at N = 24, typical corner
make check              # own tests, then signoff run on signoff/stravik.toml, then the open items
```

`.ci/run` installs the Python packages, builds every netlist from its
schematic and calls `make check`. The other benches run at one corner with
`make osc`, `make detector`, `make pump` and `make divider` (`CORNER=ss_cold`
or `CORNER=ff_hot` for the others).

## 4. Repository

The folders are listed in the table below.

| Folder | Contents |
|---|---|
| `circuits/` | leaf schematics (`*.sch`) and the netlists above them (`*.sp`) |
| `symbols/` | fin-device, resistor, capacitor and wire-load symbols |
| `benches/` | benches (Python with ngspice decks), the behavioural loop in `behavioural/` |
| `model/` | linear phase-domain loop |
| `signoff/` | sign-off configuration, the locked limits copy and `pending` |
| `doc/` | design review table, design notes, plots |
| `tests/` | tests of the measurement code |
