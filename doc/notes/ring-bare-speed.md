# Ring: bare ring speed at ss_cold

## 1. Observation

Before any band capacitor was drawn, a three-stage ring of 2-fin LVT inverters with only its own device load and 0.15 fF of wire per node was simulated with an ideal supply. At ss_cold it ran at 24.9 GHz with 0.50 V and 35.7 GHz with 0.60 V. At tt it ran at 40.1 GHz with 0.60 V. The plan had expected a bare ring near 7 to 8 GHz at ss_cold, from the kit's Liberty delays.

## 2. Cause

The Liberty delays include the cell's layout parasitics and its output load, while the schematic models carry only the intrinsic device charge. The bare schematic ring is therefore three to five times faster than the estimate.

## 3. Consequence for the design

There is no shortfall at the fast end. The ring frequency is set by the fixed and switched capacitors (320 fF fixed and 105 fF units per node with 1000-fin inverters), and band 0 runs at 8.51 GHz at ss_cold with vctrl at vmid. An extracted ring will run slower than this schematic, so the fast-end margin must be checked again once layout parasitics are known.
