# A sign-off configuration whose cells list is never closed
include = "signoff/primitives.limits.toml"

[library]
cells = [
  "guardring_small", "guardring_medium", "guardring_large",
layout = "build/gds/{cell}.gds"
