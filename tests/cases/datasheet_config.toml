include = "tests/cases/datasheet_limits.toml"

[library]
cells = ["lna_core"]
schematic = "circuit/{cell}.spice"
layout = "build/layout/{cell}.gds"
parasitics = "c"

[[spec]]
name = "viref"
figure = "idd.viref_v"
max = 1.35
unit = "V"
about = "Voltage at the iref pin"

[[spec]]
name = "wake"
figure = "tran.wake_us"
max = 2
unit = "us"
about = "Wake-up time"

[[spec]]
name = "vce"
figure = "vce.vce_max_v"
max = 1.5
unit = "V"
at = {vdd = 1.95, temp = [-40, 85]}
about = "Greatest HBT collector-emitter voltage"

[[spec]]
name = "k_ground"
figure = "rf.k_min"
min = 1
at = {lgnd = [5e-11, 1e-10]}
about = "Least Rollett k with a ground return"
