include = "signoff/dickson_pump.limits.toml"

[library]
cells = ["stage1", "stage2", "output_stage", "cap_stage1", "cap_stage2", "cap_output", "oscillator", "clock_driver"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

# The clock cells as signoff extract writes them stand in for their schematics
[[cell]]
name = "oscillator"
schematic = "build/extracted/oscillator.spice"

[[cell]]
name = "clock_driver"
schematic = "build/extracted/clock_driver.spice"

[[cell]]
name = "dickson_pump"
layout = ""

[[bench]]
name = "load"
deck = "benches/load.sp"
post = ".venv/bin/python benches/load_figures.py"

[[bench]]
name = "startup"
deck = "benches/startup.sp"
post = ".venv/bin/python benches/startup_figures.py"

[[bench]]
name = "off"
deck = "benches/off.sp"

[[bench]]
name = "light"
deck = "benches/light.sp"
post = ".venv/bin/python benches/light_figures.py design/dickson_pump.yaml"
