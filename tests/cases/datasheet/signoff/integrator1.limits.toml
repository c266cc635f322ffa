kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "loop_gain_ota1"
about = "OTA1 DC loop gain, extracted first integrator alone"
figure = "stability1.loop_gain_db"
min = 60
unit = "dB"
