kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "loop_gain_ota2"
about = "OTA2 DC loop gain, extracted second integrator alone"
figure = "stability2.loop_gain_db"
min = 60
unit = "dB"
