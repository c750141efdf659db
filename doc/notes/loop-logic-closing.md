# Settling run closed by the logic under d_cosim

## 1. Observation

A first settling run closed by the logic under d_cosim had been stopped after 8.5 CPU minutes short of the end of a 65 ns window, against about 3 CPU minutes with the closing played by PWL sources, and the loop bench had kept the PWL closing. Over the first 200 ns of the tt settling deck, the logic under d_cosim took 463 CPU seconds and 16,245 time points against 437 seconds and 15,880 points with PWL sources, so d_cosim itself costs about 6 %. In that run the logic released the PFD 8.6 ns earlier than the PWL sources, and every output changed 1.01 ns after its reference edge. The logic's dir, rc[3] and fine[5] outputs reached no pin.

With those repaired, the settling run at tt stopped with "timestep too small" 13 ps after the logic loaded its codes (12.85 ns into the run), at the 20 ps largest step.

## 2. Cause

The d_cosim model delays every output by 1 ns unless its `delay` is given, so the divider and PFD releases moved by 1 ns and the closing step counted from the wrong edge. The pin table of the bench still had the 3-bit RC code and the 5-bit fine code, so three gate inputs of the core floated. The wrapper reset the logic for four reference edges, so the codes stood at their reset values (band 8, fine 0, rc 0) for 12.8 ns, and the switch of every code pin at once, with the preset DAC and the filter's trim decoder moving, stopped the run.

## 3. Fix

The bench gives the logic's 40 ps clock-to-output as the model's delay, drives every code pin, and counts the closing from the wrapper's own timing (codes loaded four reference edges from the start, divider released on the third edge after the hold). The wrapper puts the calibrated codes on its outputs from the start and the logic's registers take them over at the load, so no code switches in the parked wait. The loop bench prints `closed_by_logic = 1`.
