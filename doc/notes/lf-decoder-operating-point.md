# Loop filter: operating point of the trim decoder

## 1. Observation

The first geometric R trim decoded rc[3:0] into one select a leg with NOR predecoders and a NAND and inverter for each leg. The filter's DC run at tt took 14 s for one operating point, and at ss_cold and ff_hot it found none: gmin and source stepping failed with "trouble with node xlf15.cal_b", with or without node sets on every gate output and stack node. Fifteen NAND and inverter pairs alone, driven by ideal levels, also failed at ss_cold with `rshunt=1e12`, and converged in 4.7 s through gmin stepping without it.

## 2. Cause

A NAND or NOR whose two series devices are both off leaves their shared node connected only through off devices. Nine of the fifteen NAND stacks are in that state at any code, and with the shunt option the Newton solution did not settle on them. The filter's inverters of the first cut never have such a node.

## 3. Fix

Every AND of the decoder is now a pass gate: the first input passes through a transmission gate that the second input opens, and a pull-down holds the output low while the gate is shut, so every node is driven from a rail or an input. The same filter DC run now converges in 0.1 s at ss_cold and in under 10 s for all 16 codes at every corner. The pump keeps static NAND and NOR gates in its steering drive, where speed matters, and converges through gmin stepping.
