# Detector and measure pumps: offset that the trim cannot reach

## 1. Observation

Over 20 mismatch seeds the offset bench found vm - vr of the trim comparison (every step of a seed reads the same value) with a sigma of 6.2 mV at tt, 6.7 mV at ss_cold and 5.8 mV at ff_hot, against 3.0, 2.9 and 3.4 mV for the comparator alone. After the trim, a calibration comparison at +0.3 % and 0.15 ns of latency turned at a period error whose mean plus three sigma was 4.2 % (tt), 5.2 % (ss_cold) and 3.3 % (ff_hot), while the trim comparison itself was left within 0.46, 0.44 and 0.61 % over the seeds whose search stayed in range. In a first run at tt (10 seeds), vm - vr of the calibration comparison differed from the trimmed trip point by -1.4 mV on average with a sigma of 3.9 mV, about 1 % of period.

The integrator steps of the main pump in that run showed the cause. In the trim comparison the nominal up step (rising pair) is +5.5 mV and the down step (falling pair) -5.3 mV. Over the seeds the up step ran from +3.7 to +11.2 mV and the down step from -1.8 to -7.9 mV, and in the calibration comparison from +14 to +30 mV and -11 to -24 mV. The replica, which should stay still, moved by up to +7 mV in the trim comparison and +15 mV in the calibration comparison.

## 2. Cause

Each pulse pair of the detector drives the main pump for about the divider latency d in both directions, so an up-down current mismatch of the pumps adds a charge proportional to d. The calibration sources of the measure pumps are 12-fin stacks at about 20 uA, mirrored through 6-fin stacks, and their currents differ by about 25 % (one sigma) from seed to seed. The replica cancels the main pump's mismatch only as far as the two pumps match each other, which they do not. The trim comparison runs at the copy's latency (40 ps), the calibration comparison at the divider's (0.15 ns here), so the trim removes the width-dependent part only at the wrong width.

## 3. Fix

None inside the detector or the comparator. A copy with the full latency would still leave the oscillator phase at the restart, which moves d by up to one oscillator period from one comparison to the next; at the present mismatch that alone is about 0.3 % of period (one sigma). The measure pumps' calibration sources and their mirrors must match to a few percent (about ten times the fins) before the residual can reach 0.3 % at three sigma. The offset bench prints the residual in calibration mode (`residual_3sigma_pct`), the residual of the trim comparison alone (`trim_residual_3sigma_pct`) and the sigmas of the comparator, the path and their sum, so it will show the gain when the pumps are resized.
