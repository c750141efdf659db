# Preset DAC: upward steps near 0.8 VDD

## 1. Observation

The preset DAC now spans 0.2 VDD below `vmid` and up to 0.8 VDD above it, in 63 steps each way, from resistor legs into a summing node held at `vmid`. With the earlier buffer (100 uA OTA tail, 120-fin output inverter on a 1-fin replica) a full-span step into the filter at ss_cold took 20.6 ns downward and 29.5 ns upward to come within half an LSB on C1 and vctrl. At the crossing of slow process, 125 C and 0.665 V it took 28.6 ns downward and 37 ns upward, the latter still short of its final value at the end of the 40 ns window.

## 2. Cause

Near 0.8 VDD the output PMOS has little source-drain voltage, and the preset switch's NMOS half has about 0.13 V of gate drive, so the switch is its PMOS half alone. The step first slews at the output stage's full current (about 2 mA, 12 mV/ns), then settles with a time constant of 4 ns, of which the buffer's own resistance is about half.

## 3. Fix

The OTA tail was raised to 200 uA (280-fin pair, 20-fin mirror) and the output inverter to 240 fins on a 1-fin replica. In scratch decks of this circuit, with legs of 420 and 315 kohm a unit where the schematic now has 465 and 307.5 kohm, at the slow, hot, 0.665 V crossing the full-span step then took 13.7 ns downward, 14.3 ns back to `vmid`, 23.8 ns upward and 13.6 ns back. The quiescent current of the buffer rose to about 1.5 mA at tt (1.06 mW), because the output inverter's trip point sets it and the buffer has no power-down input. These figures are not from the preset bench, which does not yet finish (see the design note on the code-edge time step).

The preset bench on the committed schematic, through the filter's preset switch, gives the times below for C1 and vctrl to come within half an LSB. It was run outside sign-off, with the bench's own code and the corner's header.

| Step | tt | ss_cold |
|---|---|---|
| code 0 to 32, down | 5.5 ns | 8.8 ns |
| code 0 to 63, down | 7.0 ns | 10.3 ns |
| code 63 to 0, down | 7.5 ns | 12.0 ns |
| code 0 to 32, up | 7.9 ns | 12.4 ns |
| code 0 to 63, up | 12.0 ns | 16.1 ns |
| code 63 to 0, up | 7.8 ns | 13.2 ns |

