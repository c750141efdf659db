# Detector: reference path for the offset trim

## 1. Observation

With ofs_en the detector's fb input is taken from the reference through a copy of the divider's retiming path, so that the trim comparison carries the same latency term as a calibration comparison. The first copy held the pck buffer (a 1-fin and a 2-fin inverter, with the gate load of the counters' clocked gates) and the feedback flop's slave pass gate, output NOR and 2-fin output inverter. Its delay from the reference to the detector input was 29 ps at tt. The divider bench gives 56 ps at tt and 64 ps at ss_cold from an oscillator edge to fb.

## 2. Cause

The first copy began at pck and left out the prescaler stages that a restart edge passes before pck rises.

## 3. Fix

The copy now starts with the evaluate and output stages of the prescaler's F2 flop, with the reference as their clock and ofs_en in place of the sampled data, so the copy is held like the prescaler in reset. Its delay averages 39 ps at tt, 46 ps at ss_cold and 36 ps at ff_hot over 20 mismatch seeds (offset bench), and stayed within 38 to 42 ps over the seeds of a first run at tt. The rest of the latency of a calibration comparison cannot be copied: the wait for the first oscillator edge after the restart (up to one oscillator period, 80 ps on average at 6.25 GHz) and the release of div_rst by the logic. The offset bench makes its calibration decision at a latency of 0.15 ns, so these stay in its residual.

The fb input of the detector is now an AOI22 that selects fb or the copy, sized so that fb still sees one 2-fin inverter of load. It adds the same delay to both, and the trim removes it with the rest of the common latency.
