# Preset DAC: settling at slow process, 125 C, low supply

## 1. Observation

The pump bench was run once outside CI at the crossing of slow process, 125 C, 0.665 V and passives at 1.2, on the earlier 5-bit DAC. The full-span step (code 0 to 31 and back) took 22.9 ns to bring C1 within 1 mV, against 20 ns. The step of the first fine-preset trial (code 0 to 16 and back) took 17.4 ns, and the start from an empty filter 39 ns.

## 2. Cause

Heat and the slow models both weaken the output inverter and raise the resistance of the preset switch, while C1 is at its largest (160 pF). The bench fed ib from an ideal 10 uA source, so RF at 1.2 times its value gave a span of 121 mV, a larger step than a reference whose current follows its resistor would give.

## 3. Fix

The 6-bit DAC takes its steps from resistor ratios and its bias from the current reference, and its buffer was enlarged (see the design note on upward steps). The preset bench was run once at this crossing outside CI, with the corner's header written by hand (ss models, 125 C, 0.665 V, rscale and cscale 1.2). The results are below, each the worst of C1 and vctrl coming within half an LSB.

| Figure | Value |
|---|---|
| Largest fine step (code 0 to 32 or back, either direction) | 15.7 ns |
| Full-span step (code 0 to 63 or back, either direction) | 25.1 ns |
| Start from an empty filter to code 0 | 24.8 ns |
| Output resistance, ±1 mA | 11.2 ohm |

A wait of eight reference periods (25.6 ns) after the largest fine step covers it here with 9.9 ns to spare, and a full-span return to code 0 with 0.5 ns.
