# Hand-made configuration for the datasheet tests, shaped like the whole circuit's
name = "demo_circuit"
kind = "models"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 37
params = {vlogic = 1.8}

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -20
res = "high"
cap = "high"
params = {vlogic = 1.71}

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 5.0
temp = 85
res = "low"
cap = "low"
params = {vlogic = 1.89}

[[spec]]
name = "gain"
about = "Closed-loop gain"
figure = "top.gain_vv"
min = 9.5
max = 10.5
unit = "V/V"

[[spec]]
name = "cal_time"
about = "Calibration time"
figure = "top.cal_time_us"
max = 100
unit = "us"

[[spec]]
name = "offset_mismatch"
about = "Offset after calibration, mismatch set"
figure = "top.offset_mv"
max = 10
unit = "mV"
samples = 3

[[spec]]
name = "untrimmed_offset"
about = "Offset at code 32"
figure = "untrimmed.offset_mv"
unit = "mV"
stretch = true

[[spec]]
name = "untrimmed_offset_sigma"
about = "Offset at code 32, sigma"
figure = "untrimmed.offset_mv"
unit = "mV"
stretch = true
samples = 3
statistic = "sigma"

[[spec]]
name = "por_release"
about = "POR release"
figure = "por.release_v"
min = 2.4
max = 2.9
unit = "V"

[[spec]]
name = "model_trim_code"
about = "Final trim code, model against transistors"
figure = "model.code_error"
max = 1
unit = "codes"
