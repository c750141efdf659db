# =============================================================================
# rctrim.py    Power-up RC trim by ramp against vmid
# =============================================================================

import math
import sys
from pathlib import Path

import numpy as np

import detector
import ngspice

# -----------------------------------------------------------------------------
# Trim and timing
# -----------------------------------------------------------------------------

CODES        = 16
FACTOR_FIRST = 0.64
FACTOR_STEP  = 1.0575
PERIOD       = 3.2e-9
RAMP_PERIODS = 1
RELEASE_EDGE = 6
FIRST_EDGE   = 1.0e-9
SUPPLY_RAMP  = 0.5e-9
EDGE         = 30e-12
DECISION     = 0.3e-9
STEP         = 5e-12        # 10 ps stopped at the first reference edge (timestep too small)
FINE_STEP    = 5e-12


def factor(code):
    """Trim factor k of a code: it divides the filter R and scales Icp and the ramp."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"rc code {code!r} is not a 4-bit code")
    return FACTOR_FIRST * FACTOR_STEP ** int(code)


def residual_pct(code, rscale, cscale):
    """R*C1 error left at a code: R is the schematic's value times rscale over k, C1 times cscale."""
    for name, value in (("rscale", rscale), ("cscale", cscale)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a scale")
    return round((rscale * cscale / factor(code) - 1) * 100, 6)


def margin_codes(ramp, vmid, rail=0.0):
    """Codes the ramp could still grow before it meets vmid; negative once it is above."""
    values = (ramp, vmid, rail)
    if not all(np.isfinite(value) for value in values):
        raise ValueError(f"ramp {ramp!r}, vmid {vmid!r} or rail {rail!r} is not a level")
    if ramp - rail <= 0 or vmid - rail <= 0:
        raise ValueError(f"ramp {ramp!r} or vmid {vmid!r} has not left the rail {rail!r}")
    return math.log((vmid - rail) / (ramp - rail)) / math.log(FACTOR_STEP)


def search(decide):
    """Successive approximation, MSB first: a bit stays set while cmp_q reads 0."""
    code, steps = 0, []
    for bit in reversed(range(4)):
        trial = code | (1 << bit)
        result = decide(trial)
        if result not in (0, 1):
            raise ValueError(f"comparison at code {trial} gave {result!r}, not a decision")
        steps.append((trial, result))
        if result == 0:
            code = trial
    return code, steps


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

# Master-slave flop of transmission gates in place of the logic's output
# registers, with a buffered output; q follows d at each rising clock edge.
# Every inner node carries cw: under uic a node with no capacitor of its own
# stopped the run with "timestep too small".
FLOP = """\
.subckt flop clk d q vdd
Np1 clkb clk  vdd vdd pmos_lvt nfin=1 l=20n
Nn1 clkb clk  0   0   nmos_lvt nfin=1 l=20n
Np2 clki clkb vdd vdd pmos_lvt nfin=1 l=20n
Nn2 clki clkb 0   0   nmos_lvt nfin=1 l=20n
Nn3 d    clkb m   0   nmos_lvt nfin=1 l=20n
Np3 d    clki m   vdd pmos_lvt nfin=1 l=20n
Np4 mb   m    vdd vdd pmos_lvt nfin=1 l=20n
Nn4 mb   m    0   0   nmos_lvt nfin=1 l=20n
Nn5 mb   clki s   0   nmos_lvt nfin=1 l=20n
Np5 mb   clkb s   vdd pmos_lvt nfin=1 l=20n
Np6 d1   s    vdd vdd pmos_lvt nfin=1 l=20n
Nn6 d1   s    0   0   nmos_lvt nfin=1 l=20n
Np7 d2   d1   vdd vdd pmos_lvt nfin=2 l=20n
Nn7 d2   d1   0   0   nmos_lvt nfin=2 l=20n
Np8 q    d2   vdd vdd pmos_lvt nfin=4 l=20n
Nn8 q    d2   0   0   nmos_lvt nfin=4 l=20n
cclkb clkb 0 {cw}
cclki clki 0 {cw}
cm    m    0 {cw}
cmb   mb   0 {cw}
cs    s    0 {cw}
cd1   d1   0 {cw}
cd2   d2   0 {cw}
.ends flop
"""


# Comparator pins in the deck, with the offset trim at code 32 (no correction)
COMPARATOR_PINS = {"vdd": "vdd", "vss": "0", "vm": "vm", "vr": "vr", "cmp_clk": "cmp_clk", "cmp_q": "cmp_q",
                   "t0": "0", "t1": "0", "t2": "0", "t3": "0", "t4": "0", "t5": "vdd"}


def subckt_ports(text, name):
    """Port names of a subcircuit in a netlist, continuation lines included."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name:
            ports = words[2:]
            for following in lines[index + 1:]:
                if not following.startswith("+"):
                    break
                ports += following[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise ValueError(f"no .subckt {name} in the netlist")


def comparator_line(text):
    ports = subckt_ports(text, "comparator")
    unknown = [port for port in ports if port not in COMPARATOR_PINS]
    if unknown:
        raise ValueError(f"comparator pins {unknown} have no connection in the RC-trim deck")
    return "xcmp  " + " ".join(COMPARATOR_PINS[port] for port in ports) + " comparator"


def edge_time(index):
    return FIRST_EDGE + index * PERIOD


def bits(code):
    factor(code)
    return [(code >> bit) & 1 for bit in range(4)]


def case_deck(corner, code, comparator=None):
    # uic: the supply ramps up from zero and the reference starts by itself,
    # as at power-up; a supply that was up at t = 0 stopped some runs at the
    # first time step. int_rst is released on a reference edge and cmp_clk rises
    # RAMP_PERIODS edges later, both through the same kind of flop.
    if comparator is None:
        comparator = comparator_line(Path(corner.netlist).read_text())
    release = edge_time(RELEASE_EDGE)
    strobe = edge_time(RELEASE_EDGE + RAMP_PERIODS)
    stop = strobe + DECISION
    levels = " ".join("vdd" if bit else "0" for bit in bits(code))
    count = int(round((DECISION + 5 * FINE_STEP) / FINE_STEP))
    comb = " ".join(f"{strobe - 5 * FINE_STEP + k * FINE_STEP:.6g} {k % 2}m" for k in range(count + 1))
    return f"""* rctrim bench: code {code}
{ngspice.includes(corner)}
{detector.DRIVER}
{FLOP}
vsup  vdd 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})

* Reference through its driver, and the logic's flops
vrefs refs 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
xdref refs ref vdd driver
vdrst drst 0 pwl(0 {{vdd}} {release - PERIOD / 2:.6g} {{vdd}} {release - PERIOD / 2 + EDGE:.6g} 0)
vdclk dclk 0 pwl(0 0 {strobe - PERIOD / 2:.6g} 0 {strobe - PERIOD / 2 + EDGE:.6g} {{vdd}})
xfrst ref drst int_rst vdd flop
xfclk ref dclk cmp_clk vdd flop

* Reference currents and vmid, the other outputs into their consumers' inputs
xiref vdd 0 ib_cp ib_ldo ib_pre ib_mpm ib_mpr vmid vb iref
ndcp  ib_cp  ib_cp  0 0 nmos_lvt nfin=2 l=20n
ndldo ib_ldo ib_ldo 0 0 nmos_lvt nfin=2 l=20n
ndpre ib_pre ib_pre 0 0 nmos_lvt nfin=2 l=20n
ngvb  0      vb     0 0 nmos_lvt nfin=2 l=20n

* Main pump in ramp mode, replica holding vmid as in the frequency compare
xmain vdd 0 0 0 0 vdd     0 0 int_rst vmid ib_mpm {levels} vm mpump
xrep  vdd 0 0 0 0 0       0 0 int_rst vmid ib_mpr 0 0 0 0 vr mpump

* Comparator and the synchroniser input it drives
{comparator}
xsync cmp_q sync vdd driver

cwref ref     0 {{cw}}
cwrst int_rst 0 {{cw}}
cwclk cmp_clk 0 {{cw}}
cwq   cmp_q   0 {{cw}}
cwvm  vm      0 {{cw}}
cwvr  vr      0 {{cw}}

* Breakpoints through the decision
vcomb comb 0 pwl(0 0 {comb})
rcomb comb 0 1k

.tran 1p {stop:.6g} 0 {STEP:.3g} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata case.txt v(vm) v(vr) v(vmid) v(int_rst) v(cmp_clk) v(cmp_q) v(xcmp.on) v(xcmp.op)
.endc
.end
""", release, strobe, stop


# -----------------------------------------------------------------------------
# One comparison
# -----------------------------------------------------------------------------

def levels_at_strobe(wave, vdd):
    """vm, vr and vmid at the last point before the strobe, and the ramp time.

    The flops start from nothing under uic, so edges are counted from the
    release of int_rst on, which must be the one fall after its first rise.
    """
    time = wave["time"]
    rises = ngspice.crossings(time, wave["v(int_rst)"], vdd / 2, "rise")
    falls = ngspice.crossings(time, wave["v(int_rst)"], vdd / 2, "fall")
    if rises.size == 0 or falls[falls > rises[0]].size != 1:
        raise ValueError("int_rst was not asserted and then released once")
    release = falls[falls > rises[0]][0]
    strobes = ngspice.crossings(time, wave["v(cmp_clk)"], vdd / 2, "rise")
    strobes = strobes[strobes > release]
    if strobes.size != 1:
        raise ValueError(f"cmp_clk rose {strobes.size} times after the release, not once")
    index = np.nonzero(time < strobes[0])[0][-1]
    return (float(wave["v(vm)"][index]), float(wave["v(vr)"][index]),
            float(wave["v(vmid)"][index]), float(strobes[0] - release))


def compare(corner, code, folder):
    deck, _, _, stop = case_deck(corner, code)
    ngspice.run(deck, folder, "case")
    wave = ngspice.table(folder / "case.txt", stop=stop)
    try:
        vm, vr, vmid, ramp_time = levels_at_strobe(wave, corner.vdd)
        bit = detector.latched_bit(wave["v(cmp_q)"][-1], wave["v(xcmp.on)"][-1],
                                   wave["v(xcmp.op)"][-1], corner.vdd)
    except (KeyError, ValueError) as failure:
        raise ngspice.SimulationError(f"{folder}: {failure}") from None
    if bit is None:
        raise ngspice.SimulationError(f"{folder}: comparator undecided at code {code}")
    return {"code": code, "bit": bit, "vm": vm, "vr": vr, "vmid": vmid, "ramp_time": ramp_time}


# -----------------------------------------------------------------------------
# Search at the corner
# -----------------------------------------------------------------------------

def measure(corner):
    """Four comparisons MSB first, then the ramp at the chosen code."""
    runs = []

    def decide(code):
        result = compare(corner, code, corner.folder / f"step{len(runs)}_code{code:02d}")
        runs.append(result)
        return result["bit"]

    code, _ = search(decide)
    chosen = next((run for run in runs if run["code"] == code), None)
    if chosen is None:
        chosen = compare(corner, code, corner.folder / f"final_code{code:02d}")
        runs.append(chosen)
    return {
        "code":         code,
        "residual_pct": residual_pct(code, corner.params["rscale"], corner.params["cscale"]),
        "margin_codes": margin_codes(chosen["vm"], chosen["vr"]),
        "runs":         runs,
    }


def main():
    corner = ngspice.corner()
    result = measure(corner)
    for run in result["runs"]:
        print(f"# code {run['code']:2d}: vm {run['vm']:.4f} vr {run['vr']:.4f} vmid {run['vmid']:.4f} "
              f"ramp {run['ramp_time'] * 1e9:.3f} ns cmp_q {run['bit']}", file=sys.stderr)
    ngspice.report({
        "code":            result["code"],
        "rc_residual_pct": result["residual_pct"],
        "margin_codes":    result["margin_codes"],
    })


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"rctrim: {failure}", file=sys.stderr)
        sys.exit(1)
