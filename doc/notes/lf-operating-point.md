# Loop filter: operating point in benches

## 1. Observation

DC sweeps that hold the filter with cal_en low stopped with "singular matrix: check node xlf.rc0_b" and recovered only through gmin stepping, which the shared run check treats as a failed run. At ss_cold the idle and parked pump in the same deck stopped with "timestep too small" on node ib, in the first point of a sweep from 0.15 V and later in the middle of a sweep, and the DAC settling transient went singular on an internal node of the DAC's PMOS bias diode. The ripple transient, which started the filter from `.ic` on vctrl and the C1 node, went singular on internal nodes of the preset switch devices at tt, ff_hot and the slow, hot crossing.

## 2. Cause

The 1-fin trim inverters face switch gates of up to 1200 fins, and the first Newton step from zero left their outputs without a defined conductance. The idle pump and the DAC bias at -40 C have nodes in deep weak inversion whose conductance is below the default gmin. An open switch with no voltage across it, or an `.ic` that holds a node tied to the large open switches, leaves the internal nodes of those devices without a defined solution.

## 3. Fix

Every deck of the pump bench sets `rshunt=1e12`, `gmin=1e-14`, `itl1=1000` and `itl2=1000`, the leakage of the pump and of the open filter is swept in separate decks from vmid outward, with vpre 5 mV under vmid so that no open switch starts with zero voltage across it, and every deck gives the filter's inverter outputs a `.nodeset` from their known inputs. The shunt adds under 1 pA at any node here, three orders below the largest leakage that the bench reports. The ripple transient now presets the filter through its own switch, with cal_en high for the first 0.3 ns as at loop closing, instead of `.ic`. The circuits were not changed.
