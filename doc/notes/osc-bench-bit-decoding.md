# Oscillator bench: band bit decoding

## 1. Observation

A scratch band sweep showed band 7 running slower than band 8 at tt, which looked like a non-monotonic capacitor bank.

## 2. Cause

The band bits were generated as `band / 2^i - 2 floor(band / 2^(i+1))`, which is not an integer for odd codes above bit 0. Band 7 drove b1 and b2 to 1.5 and 1.75 times vdd instead of vdd.

## 3. Fix

Each bit is now `floor(band / 2^i) - 2 floor(band / 2^(i+1))`, scaled by vdd. The product testbench uses this form, and its monotonic figure is checked by tests with a swapped band order.
