# Datasheet test limits

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "trim_error"
about = "VREF error after trim, 27 C, every mismatch sample"
figure = "trim.error_mv"
min = -2
max = 2
unit = "mV"
samples = 3
at = {temp = 27}

[[spec]]
name = "untrimmed_sigma"
about = "Untrimmed VREF spread, 27 C (reported)"
figure = "trim.untrimmed_mv"
unit = "mV"
samples = 3
statistic = "sigma"
at = {temp = 27}
stretch = true

[[spec]]
name = "tc"
about = "Temperature coefficient, box method"
figure = "tc.tc_ppm"
max = 70
unit = "ppm/C"

[[spec]]
name = "psrr_10k"
about = "PSRR at 10 kHz"
figure = "psrr.psrr_10k_db"
min = 40
unit = "dB"

[[spec]]
name = "model_track"
about = "Verilog-A model against transistors"
figure = "model.track_mv"
max = 1
unit = "mV"
corners = ["tt"]
reason = "typical only"
