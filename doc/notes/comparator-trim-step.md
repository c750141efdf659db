# Comparator: offset trim step

## 1. Observation

The first trim array had a bit step of one fin: a 1-fin NMOS with its gate on vm and its drain on dp, in series with a 1-fin source switch to the tail, and binary copies of it up to 32 fins. The vr side carries the same array at a fixed code of 32. The nominal comparator, bisected alone with vm and vr driven through 100 ohm into 190 fF, turned at +0.85 mV at code 24 and -0.85 mV at code 40 at tt. The step was 0.1 mV a code, so 32 codes reached ±3.2 mV, about one sigma of the offset.

## 2. Cause

A trim fin conducts through its source switch, so it carries far less current than a fin of the 240-fin input pair, whose sources sit on the tail directly. It moved the trip point by about a third of the 0.3 mV that one fin of the pair would.

## 3. Fix

The bit step is five fins (5 to 160 fins, with switches of the same size). At tt the nominal trip point is -0.05 mV at code 32, +3.05 mV at code 24 and -2.65 mV at code 40, which is 0.36 mV a code and ±11.4 mV over the range. The switches sit between the trim devices and the tail, so the drain load on dp and dq is the same at every code. The offset bench gives a step of 0.356 mV at tt, 0.275 mV at ss_cold and 0.469 mV at ff_hot, so the range is 3.7, 3.1 and 4.5 sigmas of the comparator's own offset (3.04, 2.87 and 3.37 mV over 20 seeds). A trim step is 0.109, 0.105 and 0.109 % of period in calibration mode. Regeneration from a 1 mV input to half the supply takes 38 ps at tt, 52 ps at ss_cold and 30 ps at ff_hot with the arrays in place.
