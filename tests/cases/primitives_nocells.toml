# A sign-off configuration whose [library] table has no cells list
include = "signoff/primitives.limits.toml"

[library]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"
