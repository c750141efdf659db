# Logic: the d_cosim wrapper under ngspice

## 1. Observation

The first ngspice run of `tb/loop_close.sv` through `d_cosim` (`simulation="ivlng"`) ran for minutes without output. With the output narrowed it ran, but the logic stayed in reset, the lock detector counted two feedback edges a period, and with a 1 ps / 1 fs timescale the Verilog delays came out a thousand times long.

## 2. Cause

A small module with an output port of 33 bits or more stopped ngspice in the same way; 32 bits ran. The digital nodes of a vector are listed from the most significant bit, so the reference had been wired to `in[3]`. An `adc_bridge` passes through the unknown state between its thresholds, and Verilog takes both 0 to X and X to 1 as rising edges. The interface counts time in the timescale's unit, not its precision.

## 3. Fix

The output vector holds 32 bits (trim, mode and the threshold pins stay off it, as they are constant through a loop run), the documentation lists the nodes from the most significant bit, an input bit counts as 1 only when it is 1, and the wrapper's timescale is 1 ps / 1 ps. The test `tests/test_rtl_loop_close.py` runs the wrapper in ngspice and checks the restart, the release half a period later and the lock.
