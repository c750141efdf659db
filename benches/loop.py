# =============================================================================
# loop.py    Whole transistor loop at N = 24 from a preset start
# =============================================================================

import resource
import sys
from pathlib import Path

import numpy as np

import lockmeasure
import ngspice
import osc

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loopgain  # noqa: E402

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------

N_DIV       = 24
P_COUNT     = 5
S_COUNT     = 4
T_REF       = 3.2e-9
F_OUT       = N_DIV / T_REF
PHASE_STEP  = 50e-12        # feedback lags the reference at the first pair
T_RELEASE   = 18e-9         # divider reset released; reference start-up is 11 ns at ss_cold
T_PRE       = 26e-9         # open-loop run that finds the feedback edges
VREG_START  = 0.72          # regulator decap start voltage, share of vdd
TUNE_SPAN   = 0.15          # vctrl span either side of vmid, share of vdd
PRE_RUNS    = 2             # open-loop runs, each correcting vctrl by the frequency error
T_LOOP      = 480e-9        # closed-loop run from the start; the slow tail needs it
SETTLE_PS   = 1.0
HOLD_CYCLES = 10
PPM_LIMIT   = 10.0
MAX_STEP    = 4e-12         # 5 ps stopped on the reference path at ff_hot (timestep too small)
FIRST_STEP  = 0.05e-12      # 0.1 ps stopped at 5 ps on the reference input (timestep too small)
REF_EDGE    = 10e-12

# Pump's up-leg gate bias (V) at each corner, from pump-and-reference runs at
# vctrl near vmid. Its OTA slews there from zero in over 100 ns, and until it
# does the pump sinks net charge on every comparison.
PUMP_BIAS   = {"tt": 0.468, "ss_cold": 0.396, "ff_hot": 0.563}

# Pump and filter as drawn, before the corner's passive scale
ICP_UNIT    = 40e-6
R_FILTER    = 1.2e3
C1_FILTER   = 133e-12
C2_FILTER   = 5.6e-12


def operating_point(corner):
    """Band, vctrl (V) and Kvco (GHz/V) for F_OUT from the oscillator's own tuning.

    Every band is measured at vmid, then the band nearest F_OUT there is
    measured across a narrow vctrl span and interpolated."""
    vmid = corner.vdd / 2
    _, at_vmid, _ = osc.tuning(corner, grid=[vmid])
    band = int(np.argmin(np.abs(at_vmid[:, 0] - F_OUT / 1e9)))
    span = vmid + np.array([-1, 0, 1]) * TUNE_SPAN * corner.vdd
    _, freq, _ = osc.tuning(corner, bands=[band], grid=span)
    vctrl, kvco = interpolate(span, freq[0], F_OUT / 1e9)
    return band, vctrl, kvco


def interpolate(grid, freq, target):
    """vctrl and slope (GHz/V) where a rising tuning curve meets the target."""
    grid, freq = np.asarray(grid, float), np.asarray(freq, float)
    if grid.size < 2 or freq.shape != grid.shape or not np.all(np.isfinite(freq)) or np.any(np.diff(freq) <= 0):
        raise lockmeasure.MeasureError("tuning curve must rise over two points or more")
    if not freq[0] <= target <= freq[-1]:
        raise lockmeasure.MeasureError(f"band spans {freq[0]:.3f} to {freq[-1]:.3f} GHz, not {target:.3f}")
    index = min(np.searchsorted(freq, target), grid.size - 1)
    slope = (freq[index] - freq[index - 1]) / (grid[index] - grid[index - 1])
    return float(grid[index - 1] + (target - freq[index - 1]) / slope), float(slope)


def trim_code(corner):
    # The loop run takes the code that the RC-trim comparison chooses at
    # each corner (rctrim bench: 8, 15 and 0), the code nearest this
    # corner's passive scale, k = 0.64 * 1.0575**code.
    scale = corner.params["rscale"] * corner.params["cscale"]
    return int(np.clip(round(np.log(scale / 0.64) / np.log(1.0575)), 0, 15))


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(corner, band, vctrl, rc, ref_delay, pfd_release, stop, record):
    vdd = corner.vdd
    levels = {f"b{i}": bit for i, bit in enumerate(bits(band, 4))}
    levels |= {f"p{i}": bit for i, bit in enumerate(bits(P_COUNT, 3))}
    levels |= {f"s{i}": bit for i, bit in enumerate(bits(S_COUNT, 3))}
    levels |= {f"rc{i}": bit for i, bit in enumerate(bits(rc, 4))}
    levels |= {f"f{i}": 0 for i in range(6)} | {"dir": 0}
    levels |= {f"t{i}": bit for i, bit in enumerate(bits(32, 6))}
    levels |= {"cal_en": 0, "det_rst": 1, "det_en": 0, "ofs_en": 0, "mode0": 0,
                "mode1": 0, "thr0": 0, "thr1": 0, "int_rst": 1, "cmp_clk": 0}
    sources = "\n".join(f"v{name} {name}_src 0 {level * vdd}\nr{name} {name}_src {name} 1k"
                        for name, level in levels.items())
    edge = REF_EDGE
    vreg = VREG_START * vdd
    if corner.name not in PUMP_BIAS:
        raise ngspice.SimulationError(f"no pump start bias for corner {corner.name}")
    bias = PUMP_BIAS[corner.name]
    return f"""* loop deck, N = {N_DIV}, band {band}, rc {rc}
{ngspice.includes(corner)}
vdd vdd 0 {vdd}
vss vss 0 0

* Reference with real edges: source, 200 ohm and 10 fF, then an inverter
* pair. The ideal source's edge on a gate, or through 50 ohm onto the PFD and
* detector inputs, stopped trap integration at 5 ps steps (timestep too small).
vrefsrc refsrc 0 pulse(0 {vdd} {ref_delay:.6e} {edge} {edge} {T_REF / 2 - edge:.6e} {T_REF:.6e})
rrefin refsrc refin 200
crefin refin 0 10f
nrefp1 refb refin vdd vdd pmos_lvt nfin=4 l=20n
nrefn1 refb refin 0 0 nmos_lvt nfin=4 l=20n
nrefp2 ref refb vdd vdd pmos_lvt nfin=8 l=20n
nrefn2 ref refb 0 0 nmos_lvt nfin=8 l=20n
cwrefb refb 0 {corner.params["cw"]:.3e}
cwref ref 0 {corner.params["cw"]:.3e}

* Control levels through 1 kohm. Ideal sources straight onto gates stopped
* the run with "timestep too small" on their branch currents.
{sources}
vdiv_rst div_rst_src 0 pwl(0 {vdd} {T_RELEASE:.6e} {vdd} {T_RELEASE + edge:.6e} 0)
rdiv_rst div_rst_src div_rst 1k
vpfd_rst pfd_rst_src 0 pwl(0 {vdd} {pfd_release:.6e} {vdd} {pfd_release + edge:.6e} 0)
rpfd_rst pfd_rst_src pfd_rst 1k
vpark park_src 0 pwl(0 {vdd} {pfd_release:.6e} {vdd} {pfd_release + edge:.6e} 0)
rpark park_src park 1k

xdut vdd vss ref clk_out b0 b1 b2 b3 p0 p1 p2 s0 s1 s2 rc0 rc1 rc2 rc3
+ f0 f1 f2 f3 f4 f5 dir cal_en park pfd_rst div_rst det_rst det_en ofs_en mode0
+ mode1 thr0 thr1 int_rst cmp_clk t0 t1 t2 t3 t4 t5 cmp_q fb pll_core
cload clk_out 0 20f

* Preset start from zero. The whole deck has no DC operating point at
* ss_cold (dynamic divider and latch nodes), so every corner starts this way:
* filter at the oscillator's own tuning point, the large capacitors near their
* working voltage, the ring one stage out of step, the rest settling under
* reset before the divider is released. vdd is named so that capacitors tied
* to it start with the supply across them.
.ic v(vdd)={vdd} v(xdut.vctrl)={vctrl:.6f} v(xdut.xlf.c1top)={vctrl:.6f}
.ic v(xdut.vreg)={vreg:.4f} v(xdut.vmid)={vdd / 2:.4f} v(xdut.xfc.vm)={vdd / 2:.4f} v(xdut.xfc.vr)={vdd / 2:.4f}
.ic v(xdut.xring.n1)=0 v(xdut.xring.n2)={vreg:.4f} v(xdut.xring.n3)=0
.ic v(xdut.xcp.vrep)={vctrl:.6f} v(xdut.xcp.vbp)={bias:.4f} v(xdut.xcp.comp)={bias:.4f}

.option method=trap
.save v(ref) v(fb) v(xdut.vctrl) v(clk_out) i(vdd)
.tran {FIRST_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {record} v(ref) v(fb) v(xdut.vctrl) v(clk_out) i(vdd)
.endc
.end
"""


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def open_loop(corner, band, vctrl, rc, run):
    """Open-loop run with the PFD held reset.

    Gives the oscillator frequency in the whole deck and the feedback edges
    after the restart."""
    record = f"pre{run}.txt"
    text = deck(corner, band, vctrl, rc, T_REF / 2, T_PRE * 2, T_PRE, record)
    ngspice.run(text, corner.folder, f"loop_pre{run}")
    wave = ngspice.table(corner.folder / record, stop=T_PRE)
    half = corner.vdd / 2
    rises = ngspice.crossings(wave["time"], wave["v(fb)"], half)
    rises = rises[rises > T_RELEASE]
    out = ngspice.crossings(wave["time"], wave["v(clk_out)"], half)
    out = out[out > T_RELEASE]
    if rises.size < 2 or out.size < 2 * N_DIV:
        raise ngspice.SimulationError(f"open loop made {rises.size} feedback and {out.size} output edges after the restart")
    count = round((rises[1] - rises[0]) * (out.size - 1) / (out[-1] - out[0]))
    if count != N_DIV:
        raise ngspice.SimulationError(f"feedback period is {count} output periods, not {N_DIV}")
    ref = ngspice.crossings(wave["time"], wave["v(ref)"], half)
    if ref.size < 2:
        raise ngspice.SimulationError("open loop made no reference edges")
    # Delay of the reference buffer, from the source edge to the ref crossing
    buffer = (ref[-1] - T_REF / 2) % T_REF
    return (out.size - 1) / (out[-1] - out[0]), rises, buffer


def closed_loop(corner, band, vctrl, rc, fb_edges, buffer):
    # The reference crossing is placed PHASE_STEP ahead of the second feedback
    # crossing, and the PFD is released half a period before that edge.
    aligned = fb_edges[1] - PHASE_STEP
    ref_delay = (aligned - buffer) % T_REF
    pfd_release = aligned - T_REF / 2
    record = "loop.txt"
    text = deck(corner, band, vctrl, rc, ref_delay, pfd_release, T_LOOP, record)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    ngspice.run(text, corner.folder, "loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    return ngspice.table(corner.folder / record, stop=T_LOOP), pfd_release, cpu


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(corner, wave, start, kvco, rc):
    time, half = wave["time"], corner.vdd / 2
    ref = ngspice.crossings(time, wave["v(ref)"], half)
    fb = ngspice.crossings(time, wave["v(fb)"], half)
    ref, fb = ref[ref > start], fb[fb > start]
    times, errors = lockmeasure.phase_errors(ref, fb, T_REF)
    settle, final, count = lockmeasure.settling(times, errors * 1e12, SETTLE_PS, HOLD_CYCLES)

    values = {"settle_ns": float("nan"), "phase_error_ps": final, "period_ppm": float("nan")}
    locked = 0
    if settle is not None:
        held = times >= settle
        ppm = lockmeasure.period_error_ppm(times[held], errors[held], T_REF)
        values |= {"settle_ns": (settle - start) * 1e9, "period_ppm": ppm}
        locked = int(abs(ppm) < PPM_LIMIT)
        window = (time >= settle) & (time <= times[-1])
    else:
        window = time >= times[-1] - HOLD_CYCLES * T_REF
    values["locked"] = locked

    out = ngspice.crossings(time, wave["v(clk_out)"], half)
    t0, t1 = time[window][0], time[window][-1]
    periods = int((t1 - t0) / T_REF)
    out = out[(out >= t0)][: periods * N_DIV + 1]
    values["spur_dbc"] = lockmeasure.spur_dbc(out, N_DIV)

    span = (time >= t0) & (time <= t0 + periods * T_REF)
    supply = -np.trapezoid(wave["i(vdd)"][span], time[span]) / (time[span][-1] - time[span][0])
    values["power_mw"] = supply * corner.vdd * 1e3

    # Model of the same loop, from the first aligned pair
    k = 0.64 * 1.0575 ** rc
    loop = loopgain.Loop(icp=ICP_UNIT * k, r=R_FILTER / k * corner.params["rscale"],
                         c1=C1_FILTER * corner.params["cscale"], c2=C2_FILTER * corner.params["cscale"],
                         kvco=kvco, n=N_DIV)
    model = loopgain.phase_step(loop, times - times[0], errors[0] - errors[-HOLD_CYCLES:].mean())
    model += errors[-HOLD_CYCLES:].mean()
    values["agree_pct"] = 100 * np.max(np.abs(errors - model)) / abs(errors[0])
    return values, times, errors, model


def plot(path, wave, times, errors, model, start):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot((times - start) * 1e9, errors * 1e12, ".-", markersize=3, label="transistors")
    top.plot((times - start) * 1e9, model * 1e12, "--", label="linear model")
    top.set_ylabel("phase error (ps)")
    top.legend()
    top.grid(True)
    bottom.plot((wave["time"] - start) * 1e9, wave["v(xdut.vctrl)"] * 1e3)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time from PFD release (ns)")
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    corner = ngspice.corner()
    band, vctrl, kvco_ghz = operating_point(corner)
    rc = trim_code(corner)
    for run in range(PRE_RUNS):
        frequency, fb_edges, buffer = open_loop(corner, band, vctrl, rc, run)
        print(f"open loop {run}: vctrl {vctrl:.4f} V gives {frequency / 1e9:.4f} GHz")
        if run + 1 < PRE_RUNS:
            vctrl += (F_OUT - frequency) / (kvco_ghz * 1e9)
    wave, release, cpu = closed_loop(corner, band, vctrl, rc, fb_edges, buffer)
    values, times, errors, model = figures(corner, wave, release, kvco_ghz * 1e9, rc)
    plot(corner.folder / "lock.png", wave, times, errors, model, release)
    print(f"loop run: band {band}, vctrl {vctrl:.4f} V, rc {rc}, CPU {cpu / 60:.1f} min")
    ngspice.report({"band": band, "vctrl_start_v": vctrl, "kvco_ghz_per_v": kvco_ghz,
                    "cpu_min": cpu / 60, **{key: value for key, value in values.items() if np.isfinite(value)}})
    missing = [key for key, value in values.items() if not np.isfinite(value)]
    if missing:
        print("not measured: " + " ".join(missing) + " (the loop did not settle)")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, lockmeasure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
