# Detector: reset tail and output balance

## 1. Observation

The detector with set-only latches ends each pulse pair when a NAND of the two latch outputs falls, delayed by a capacitor on its output. With 1 fF on that node the gain at ±1 % and 0.05 ns rose from about 3.8 to 4.6 mV per percent at tt, and with 1 fF also on up_m_b the -1 %, 0.6 ns case read the wrong sign (vm - vr = -1.87 mV). The falling-pair pulse on up_m was then 9 to 13 ps wide at half supply, where the tail on dn_m was 39 ps.

With 2 fF on the NAND outputs and nothing on up_m_b the signs were right, but the crossing at 0.05 ns moved from +0.02 % to -0.13 % of the period at tt.

## 2. Cause

The tail must outlast the edges of the AOI gates, or the shortest pulse of a pair never reaches full swing at the pump switches. A capacitor on up_m_b slows that gate further and turns the tail into a runt.

up_m_b drives one inverter and dn_m_b drives three (dn_m, up_r, dn_r). Both paths carry two pulses in every measurement, so any difference in their pulse-width distortion adds a fixed charge of one sign.

## 3. Fix

rise_idle and fall_idle carry 2 fF each, which gives tails of 55 to 63 ps at tt, measured at half supply on up_m and dn_m. up_m_b carries 0.5 fF in place of the two replica inverters. The crossing at 0.05 ns is then +0.03 % (tt), +0.08 % (ss_cold) and +0.02 % (ff_hot) with the final pump.
