# A sign-off configuration whose cells list lacks mimarray_6x6 and names nokit_cell
include = "signoff/primitives.limits.toml"

[library]
cells = [
  "guardring_small", "guardring_medium", "guardring_large",
  "guardring_n_small", "guardring_n_medium", "guardring_n_large",
  "ccpair_small", "ccpair_medium", "ccpair_large",
  "mirror_ratio1", "mirror_ratio2", "mirror_ratio4",
  "mirror_p_ratio1", "mirror_p_ratio2", "mirror_p_ratio4",
  "tgate_w1", "tgate_w2", "tgate_w4",
  "mimarray_2x2", "mimarray_4x4", "mimarray_frontend", "nokit_cell",
  "resistor_l20", "resistor_l90", "resistor_pair_l90",
]
layout = "build/gds/{cell}.gds"
