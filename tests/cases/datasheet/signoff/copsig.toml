include = "signoff/copsig.limits.toml"

[[bench]]
name = "modulator"
command = "true"

[[bench]]
name = "steps"
deck = "steps.sp"
post = "true"

[[bench]]
name = "model"
command = "true"

[[bench]]
name = "stability1"
deck = "stability1.sp"

[[bench]]
name = "stability2"
deck = "stability2.sp"

[[bench]]
name = "noise"
command = "true"

[[bench]]
name = "clockgen"
deck = "clockgen.sp"
post = "true"

[[bench]]
name = "comparator"
deck = "comparator.sp"

[[bench]]
name = "latches"
deck = "latches.sp"
post = "true"

[[bench]]
name = "decimator"
command = "true"
no_corners = "logic simulation"

[[bench]]
name = "flow"
command = "true"
no_corners = "the flow's own corners"

[[spec]]
name = "clock_gap"
about = "Non-overlap gap between phi1 and phi2"
figure = "clockgen.gap_ns"
min = 5
unit = "ns"

[[spec]]
name = "comparator_decision"
about = "Comparator decision time for a 5 mV input. It must fit inside the gap"
figure = "comparator.decide_ns"
max = 4
unit = "ns"

[[spec]]
name = "dacdrv_hold"
about = "Largest move of the closed dacdrv latch"
figure = "latches.dacdrv_hold_mv"
max = 100
unit = "mV"

[[spec]]
name = "loop_gain_ota2_low_supply"
about = "OTA2 dc loop gain at the low supply"
figure = "stability2.loop_gain_db"
min = 60
unit = "dB"
corners = ["ss_cold"]
at = { vdd = 1.62 }

[[spec]]
name = "reversal_high"
about = "Highest first-integrator output through full-scale reversals"
figure = "steps.vout1_max_v"
max = 1.3
unit = "V"

[[fault]]
name = "strobe_on_phi1"
patch = "strobe_on_phi1.patch"
fails = "spec:clock_gap"
