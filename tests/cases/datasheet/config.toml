include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["qarray", "bgres"]
schematic = "netlist/{cell}.spice"

[[cell]]
name = "qarray"
layout = "build/layout/qarray.gds"
parasitics = "c"

[[spec]]
name = "wake_level"
about = "Final mean VREF of the wake-up run"
figure = "wake.vref_final"
min = 0.55
max = 0.65
unit = "V"
