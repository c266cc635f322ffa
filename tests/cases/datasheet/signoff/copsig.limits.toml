kind = "models"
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
name = "mean_error"
about = "Weighted-mean error, extracted first integrator, every corner"
figure = "modulator.mean_error_pct"
max = 3
unit = "% FS"
at = { xin = [-0.6, 0.6] }

[[spec]]
name = "loop_gain_ota1"
about = "OTA1 DC loop gain in feedback, extracted"
figure = "stability1.loop_gain_db"
min = 60
unit = "dB"

[[spec]]
name = "loop_gain_ota2"
about = "OTA2 DC loop gain in feedback"
figure = "stability2.loop_gain_db"
min = 60
unit = "dB"

[[spec]]
name = "noise"
about = "In-band input-referred noise, 10 Hz to 1 kHz"
figure = "noise.inband_uv"
max = 20
unit = "uV rms"

[[spec]]
name = "noise_stretch"
about = "In-band input-referred noise, stretch"
figure = "noise.inband_uv"
max = 12
unit = "uV rms"
stretch = true

[[spec]]
name = "decimator_bench"
about = "Failures of the decimator bench"
figure = "decimator.failures"
max = 0
unit = "failures"
corners = ["tt"]

[[spec]]
name = "flow_setup_slack"
about = "Worst setup slack of the decimator"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]

[[spec]]
name = "sndr"
about = "Peak SNDR in 1 kHz, model at each corner's block parameters"
figure = "model.sndr_peak_db"
min = 74
unit = "dB"

[[spec]]
name = "agreement"
about = "Model against transistors on the weighted mean"
figure = "modulator.model_difference_pct"
max = 1
unit = "% FS"
at = { xin = [-0.6, 0.6] }
