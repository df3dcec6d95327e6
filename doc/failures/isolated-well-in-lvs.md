# LVS refused the helper's isolated p-well

Seen on the first drawn core, in `signoff run signoff/lna_core.toml --only drc,lvs` and in `signoff extract`.

## Cause

The schematic held the kit's isolbox device for the isolated p-well of the helper and the start-up clamp. Magic's extraction for the kit has no isolbox, so LVS found a device with no counterpart and the extraction stopped.

## Fix

The isolbox line left the schematic. The well is still drawn: the inner p-well is contacted to hs and the n-type ring with its nBuLay to hd, so LVS checks both bodies of the sg13_lv devices. The junctions are no device in either netlist. The kit's model of the drawn well gives 0.26 pF from hd to hs and 0.05 pF from hd to vss, which the extraction carries only as 7 to 23 fF of wiring capacitance. That is a twentieth of Chd and Cf, and the pending list keeps the gap.
