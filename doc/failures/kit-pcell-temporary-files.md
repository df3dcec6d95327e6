# Fault builds side by side deleted each other's kit PCell modules

Seen in the `.ci/run` of commit 5466760 in a clean clone on 2026-12-27: bypass_switch's fault s3_gate_on_sw failed as "the fault's build failed, which is no catch". Its `make layout` stopped in `layout/kit_cells.py pcells` with a FileNotFoundError for the kit's NoFillerStack_code.py, which is in the kit.

## Cause

The kit's KLayout PCell library preprocesses each of its modules into the temporary folder as MODULE_pre.py, loads that file and deletes it, and its error message prints the kit's path in place of the temporary one. signoff builds each fault in a copy of the project, and with the leaf cells' configurations started together, the builds of bypass_switch, lna_core and stack_shunts all ran `make layout` at once: one run deleted the file that another was loading. Six runs of `kit_cells.py pcells` at once on this machine: five failed.

## Fix

layout/kit_cells.py points Python's temporary folder at a folder of its own before it imports the kit's library, and removes it at exit. Six runs at once: none failed, and the GDS is equal to the earlier one by a KLayout layout comparison. tests/test_kit_cells.py runs four at once and checks that the folder is private and removed.
