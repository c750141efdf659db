# Preset DAC: settling at slow process, 125 C, low supply

## 1. Observation

The pump bench was run once outside CI at the crossing of slow process, 125 C, 0.665 V and passives at 1.2. The full-span step (code 0 to 31 and back) took 22.9 ns to bring C1 within 1 mV, against 20 ns. The step of the first fine-preset trial (code 0 to 16 and back) took 17.4 ns, and the start from an empty filter 39 ns.

## 2. Cause

Heat and the slow models both weaken the output inverter and raise the resistance of the preset switch, while C1 is at its largest (160 pF). The bench feeds ib from an ideal 10 uA source, so RF at 1.2 times its value gave a span of 121 mV, a larger step than a reference whose current follows its resistor would give.

## 3. Status

Listed, not mended. At tt, ss_cold and ff_hot the full-span step settles in 9.8, 14.9 and 7.8 ns. The fine preset makes its largest step first (code 16, half the span), and that step meets 20 ns at this crossing. A larger output stage and preset switch are the fix. They were not tried here, since both raise the buffer current and the switch leakage.
