include = "signoff/integrator1.limits.toml"

[[bench]]
name = "stability1"
deck = "stability1_core.sp"

[[bench]]
name = "wiring"
command = "true"
no_corners = "reads the extraction"

[[spec]]
name = "sum1_wiring"
about = "Wiring from sum1 to every net but vout1 and cf1_g"
figure = "wiring.sum1_wiring_ff"
max = 300
unit = "fF"
corners = ["tt"]

[[fault]]
name = "cs_plates_swapped"
patch = "cs_plates_swapped.patch"
fails = "lvs"
