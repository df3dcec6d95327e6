# Open path's own S12 above its bound at 20 GHz

Seen in the rf bench's open-path run at tt, the bypass_switch alone with 0.1 nH in its vss (design review, case 22).

## Cause

The first series switches were 100 um sg13_lv, chosen for a low on-resistance. The open path's own S12 was -23.5 dB at 20 GHz, against -26 dB. Runs of the path alone showed that its ground return sets the isolation: without the 0.1 nH the same path reached -51 dB, a shunt switch of twice the width changed nothing, and leaving out the junctions of S1 and S2 or the gate pull-downs moved it by under 1 dB. Every capacitance from a port to vss injects into the same 0.1 nH, so the series switches' own capacitance sets how much crosses it.

## Fix

S1 and S2 went to 50 um and S3 to 50 um. The open path's own S12 is -28.8 to -29.6 dB at 20 GHz over the locked corners, and the loss that the narrower switches cost in bypass is made up by the collector shunt (failure note "The output tank takes the bypass power"). A series switch between Cout and rf_out was tried before the collector shunt: it lifted the bypass S21 to -3.2 dB but put its channel's capacitance to vss at rf_out, and the open path's S12 rose to -21.5 dB.
