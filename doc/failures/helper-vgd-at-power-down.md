# Helper Vgd reached -1.45 V on entering power-down

Seen at ff_cold, 1.95 V and -40 C, after the first fix of the wake-up order, in a schematic transient with the vce bench's sequence.

## Cause

With the head switch open, vcc_sw was still tied to vb2 through the upper leg of the cascode divider, and vb2 decays only through the 400 kohm hold divider. The helper drain therefore stayed near 1.5 V for microseconds, and the clamp grounded ref under it.

## Fix

Both legs of the cascode divider now open in power-down (two sg13_hv PMOS gated by pd), so the hold divider alone sets vb2. An sg13_hv NMOS grounds vcc_sw as soon as pd rises, and the helper drain follows through its 20 kohm filter resistor, falling together with ref. Every helper terminal sits at 0 V in power-down.
