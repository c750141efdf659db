# Charge pump: Icp over corners at the trimmed code

## 1. Observation

The pump bench reads the up current at vmid at the code whose R·C1 is nearest its design value, with the reference block as the bias. Icp·R against its design value (40 uA times 1.2 kohm) was -0.95 % at tt (code 8, 39.67 uA) and +16.2 % at ff_hot (code 0, 37.2 uA against 32 uA intended). R·C1 at the same codes was within 0.13 %.

## 2. Cause

The RC trim removes the spread of the passives only. Icp also follows the reference current, which moves with process and temperature as well as with rscale, and the pump mirror's gain at `l = 20n`, which depends on the Vds of the legs and so on the process.

## 3. Status

Not mended. The loop bandwidth scales with Icp·R, so the model takes Icp and R at each corner from the pump bench's `measure()` and not from their design values. Holding Icp·R within 3 % would need a reference current set against the filter's own resistor, or a trim of Icp alone.
