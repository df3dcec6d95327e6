# vss_rf strip too close to a TopMetal2 route

Seen in `.ci/run` on a clean clone of commit daf16c6 on 2026-12-25, which stopped at `make rules`: TM2.bR, 1 violation at (232.5, 49.0) in lna_core, 2.0 um of space over a 60.4 um run. The kit's DRC deck had passed the same drawing in `signoff run signoff/lna_core.toml`.

## Cause

The core's vss_rf strip was widened on TopMetal2 to 10.5 um (x 233.5 to 244) over the capacitors. Wide TopMetal2 needs 5 um to a parallel run longer than 50 um, and the 2.4 um route at x 230 (y 29.5 to 87.5) ran beside it at 2 um. Only the project's own rule measure checks that rule.

## Fix

The strip's TopMetal2 starts at x 236.5 (7.5 um wide), 5.3 um from the route. `make rules` is clean on every drawn cell, and DRC and LVS of lna_core pass.
