# Detector testbench: operating point

## 1. Observation

1. At ss_cold the operating point of the detector, pump and comparator deck failed through gmin stepping and source stepping, with NaN node voltages. The detector alone failed the same way; the pump alone and the comparator alone converged.
2. A shunt of 1e10 or 1e11 ohm on every node (`rshunt`) made it converge at ss_cold, but the fix did not hold. Decks at tt, ss_cold and ff_hot then reported a singular matrix at an internal thermal node of a kit device (`#t`) in roughly one deck in twenty, during the plain Newton solve or during gmin stepping; the shared run function counts that report as a failure. Skipping the plain solve (`noopiter`) or loosening the pivot limits removed the report from some decks and made the operating point fail again at ss_cold in another.
3. A separate comparator deck that set vm and vr with `.ic` reported a singular matrix at vr, because the integrators float in DC once the pumps are off.
4. In a comparator deck at ss_cold the output latch came out of the operating point half-way (cmp_q at 0.54 V) and settled before the clock edge, despite a nodeset.

## 2. Cause

At -40 C a node between off devices has next to no conductance, and the thermal nodes of the kit devices carry almost none with self-heating off. The output latch holds either state while the comparator is in reset.

## 3. Fix

The testbench skips the operating point. Each case is one deck that starts from zero on every node except vmid and the two integrators, which start at vdd/2, and holds det_rst and the integrator reset for 1.5 ns while the bias settles. As the gates settle from zero, the detector outputs glitch and kick both integrators up by the same amount; with a 10 kohm vmid string, close to the reference's own, they were still 17 mV high at ff_hot when released. The testbench's vmid string is therefore 2 kohm / 2 kohm; the integrators are off the string through the measurement. A decision counts only when cmp_q and the StrongARM outputs agree, so a latch state left over from the start cannot pass for a decision.
