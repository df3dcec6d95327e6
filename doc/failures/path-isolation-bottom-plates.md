# Drawn bypass path loses its own isolation to the DC blocks' bottom plates

Seen in the first `signoff run signoff/bypass_switch.toml` of the drawn bypass_switch on 2026-12-25: the open path's own S12 reached -13.75, -13.67 and -13.93 dB at 20 GHz at tt, ss_cold and ff_cold on the extracted cell, against the path_s12 row's -26 dB. The schematic of the same cell gives -33.6 dB with the same bench. The row is unmet and stays in signoff/pending.

## Cause

Each 9.6 pF DC block is about 80 um square of cap_cmim, and its Metal5 bottom plate lies over the substrate. The extraction puts 61 fF from rf_out (Cb2's bottom plate) and 64 fF from n1 (Cb1's, which at 20 GHz sits on rf_in through the block's 0.8 ohm) to vss. With the switches' junctions and gates, which sit on vss too, the two pins form a high-pass T through the 0.1 nH that the bench puts in vss. The extracted S12 peaks at -5.6 dB near 29 GHz, with S11 at -5.3 dB there, and the row reads the skirt of that resonance at 20 GHz. The failure note "Open path's own S12 above its bound at 20 GHz" found the same mechanism with the switches' own capacitance, and the design then had room for about 15 fF from each pin side to vss: the schematic with 10, 15, 20 and 60 fF added at each pin side gives -28.8, -26.8, -25.0 and -15.7 dB.

## Attempts

Each run is the path bench on a copy of the extracted cell at tt, edited by hand.

| Attempt | path_s12 at 20 GHz |
|---|---|
| As drawn | -13.75 dB |
| vss grounded directly, for the cause | -38.3 dB |
| Top-plate fringe and the mid to n1 and n2 coupling cut to 5 fF each | -14.4 dB |
| A vss_rf shield under one DC block, with 100 fF from shield to substrate | -22.6 dB |
| The same shield with 360 fF, about what Metal1 under an 80 um plate gives | -13.7 dB |
| A shield with no coupling to the substrate, which can't be drawn | -28.3 dB |

No drawing of this path holds the row: a shield only moves the bottom plate's capacitance onto its own coupling to the substrate, and the blocks can't shrink without retuning the bypass match. The fix is in the plan, not in the drawing: either less capacitance from each pin side to the substrate (the path's order, with a series switch rather than a block at each pin, at the cost of the pins' DC blocking), or a substrate return that does not share the 0.1 nH. Both are open.

## In the IP

The whole IP with the drawn path and mode_control met every rf row at tt (`signoff sim signoff/caelum_lna.toml rf --corner tt`, 2026-12-25): s12 -51.0 dB, k_ground 1.68 with 0.1 nH in each return, byp_s21 -4.1 dB, byp_s11 -15.0 dB and byp_s22 -11.1 dB, against -51.1, -4.1, -11.2 and -15.0 dB with both cells as schematics in the same bench on the circuit of commit a6e1c2b. The locked corners run with no ground inductance, so the bottom plates show in the path's own row and not in s12. They do load the pins: the high-gain S22 at tt went from -18.8 to -14.1 dB, and the bypass S11 and S22 traded places.

## Fix

The path's order changed rather than its drawing: rf_in, S1, Cb1, Cb2, S2, rf_out, with S3 on the node between the blocks and both bottom plates on that node. Each pin now sees only its series switch's outer junction and a short TopMetal2 lead, and in high gain S3 shorts the bottom plates together with the middle node. The extraction of the redrawn cell carries 3.1 fF from each pin to vss, 117 fF from mid to vss and nothing from rf_in to rf_out, and `signoff run signoff/bypass_switch.toml` on 2026-12-25 gave path_s12 at -32.4, -32.7 and -31.7 dB at tt, ss_cold and ff_cold. Each pin now carries a switch drain, held at 0 V through 100 kohm while the path is closed, so the pin table states that rf_in and rf_out must carry no DC from the board. The two blocks still keep DC from passing between the pins.
