include = "signoff/dickson_pump.limits.toml"

[library]
cells = ["stage1", "stage2", "output_stage", "cap_stage1", "cap_stage2", "cap_output", "oscillator", "clock_driver"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"

[[cell]]
name = "dickson_pump"
layout = ""
schematic = "build/cases/no_nesting/cells/dickson_pump.spice"

[[bench]]
name = "load"
deck = "build/cases/no_nesting/load.sp"
post = ".venv/bin/python benches/load_figures.py tests/cases/pump/no_nesting/dickson_pump.yaml build/cases/no_nesting/load.sp"
