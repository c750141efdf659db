# Comparator: residual of the trim comparison

## 1. Observation

The trim should leave the comparison it was trimmed in within one step of its turn, about 0.11 % of period at every corner. Over the seeds whose search stayed inside the range, the offset bench found vm - vr of the trim comparison below the trimmed comparator's trip point by 0.157 % on average with a sigma of 0.102 % at tt (17 seeds), 0.148 % and 0.097 % at ss_cold (15 seeds), and 0.085 % and 0.174 % at ff_hot (20 seeds). Mean plus three sigma is 0.46, 0.44 and 0.61 %. One seed at tt and one at ff_hot read the calibration decision against the sign that its comparator-alone trip point predicted.

## 2. Cause

Two causes, not yet separated. The trim devices are small against their binary weight: the 160-fin bit 5 device and its switch each have 2.7 mV of threshold sigma, which moves the bit's current by about 3 %, or one step of 32. A search that crosses the bit 5 or bit 4 boundary can therefore land more than one step from the turn. The trip point is also bisected with the comparator alone, driven through 100 ohm into 190 fF, while in the trim comparison the integrators are driven by the pump switches, so kickback settles differently.

## 3. Fix

None yet. Decoding bits 5 and 4 into three equal units still leaves the carry from bit 3 into them, so it brings the error only down to that of bit 4. A stack of two equal devices in place of each trim device, at twice the fins, halves the current of a fin and so about halves the error in steps, at four times the fins of the array. The bench prints the calibration-mode residual, where the pump mismatch of the note on the offset the trim cannot reach is larger still.
