# A sign-off configuration whose cells list has a name without quotes
include = "signoff/primitives.limits.toml"

[library]
cells = [
  "guardring_small", guardring_medium, "guardring_large",
]
layout = "build/gds/{cell}.gds"
