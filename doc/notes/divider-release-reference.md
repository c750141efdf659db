# Divider testbench: restart count read one edge late

## 1. Observation

The first full run at tt reported that the first feedback edge after the release was launched by oscillator edge N + 2 for N = 20 at 7.5 GHz and at 5.0 GHz. The waveforms showed the divider had restarted on edge N + 1.

## 2. Cause

The testbench took the release time from the corner of the reset source, while the divider sees rst after two driver inverters, about 20 ps later. In both runs an oscillator edge fell between the two times, so it was counted as the first edge.

## 3. Fix

The release time is now the falling crossing of rst at the divider pin. A release inside the setup window of F2 is caught one edge later, which is within one oscillator period and allowed. The testbench reports such cases as restart_late and fails only on a restart outside edges N + 1 and N + 2.
