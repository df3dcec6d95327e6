# Extraction split the Q1 array into single emitters

Seen in `signoff extract` of the first drawn core.

## Cause

Q1 was five Nx=10 instances and one Nx=9. The extraction merges parallel devices and then writes a group of mixed Nx as single emitters, so the 59-emitter array came out as 59 Nx=1 devices. Each takes its own mismatch draw, so the array's mismatch would have read about 1.3 % where the design has 4.1 %.

## Fix

Q1 is six Nx=10 instances, 60 emitters. M goes from 29.5 to 30 and Rref from 148 to 150 kohm, the stack runs 1.7 % higher, and Re(Zsopt) of the array moves from 50.3 to 49.5 ohm at tt.
