# No operating point for the whole loop at ss_cold

**Seen.** At ss_cold the loop deck's operating point failed in gmin stepping,
source stepping and ngspice's transient fallback ("Transient op failed"),
with or without a 1 Tohm shunt, a 10 Gohm shunt, or `.nodeset` on the bias
nets. The oscillator path alone converges.

**Cause.** The TSPC divider and the latches of the detector hold nodes with
no DC path, and at -40 C the stepping does not find a consistent state for
them. The divider and detector benches met the same and start from zero.

**Fix.** The loop deck starts from zero (`uic`) at every corner. vctrl and
the C1 node start at the oscillator's tuning point, vreg at 0.72 vdd, vmid and
both integrators at vdd/2, and the ring one stage out of step. The reference
and regulator then settle under divider reset for 18 ns, set by the 11 ns
start-up of the current reference at ss_cold. Setting every reference and
regulator node from the oscillator path's own operating point was tried
first. The integrators, which reset to vmid, then pulled vmid to 45 mV and the
reference restarted from scratch.
