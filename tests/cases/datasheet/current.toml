# Hand-made configuration for the datasheet tests: the current mode's rows beside two of the voltage mode's
name = "demo_current"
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

# Voltage mode
[[spec]]
name = "cal_time"
about = "Calibration time"
figure = "top.cal_time_us"
max = 100
unit = "us"

[[spec]]
name = "untrimmed_offset_sigma"
about = "Offset at code 32, sigma"
figure = "untrimmed.offset_mv"
unit = "mV"
stretch = true
samples = 3
statistic = "sigma"

# Current mode
[[spec]]
name = "stim_charge"
about = "Cathodic charge"
figure = "stim.charge_cathodic_nc"
min = 38.285
max = 42.315
unit = "nC"

[[spec]]
name = "stim_residual"
about = "Residual"
figure = "stim.residual_mv"
max = 1
unit = "mV"

[[spec]]
name = "stim_long_mismatch"
about = "Charge mismatch, PW 255"
figure = "stim.mismatch_pct"
at = {pw = 255, amp_gap = 63, pw_gap = 255}
max = 1
unit = "%"

[[spec]]
name = "stim_long_clipped"
about = "CLIP high, PW 255"
figure = "stim.clip_high"
at = {pw = 255, amp_gap = 63, pw_gap = 255}
min = 1
corners = ["typical", "slow_cold"]
reason = "at 3.3 and 3.0 V the electrode asks for more than the compliance"

[[spec]]
name = "stim_long_not_clipped"
about = "CLIP low, PW 255"
figure = "stim.clip_high"
at = {pw = 255, amp_gap = 63, pw_gap = 255}
max = 0
corners = ["fast_hot"]
reason = "only at 5.0 V does the pair stay inside the compliance"

[[spec]]
name = "stim_idle_current"
about = "Idle current"
figure = "stim.idle_ma"
max = 1.0
unit = "mA"
corners = ["typical"]
reason = "the quiescent current's own row binds at typical"

[[spec]]
name = "stim_dac_mismatch"
about = "Charge mismatch, short pulses, mismatch set"
figure = "stim_dac.mismatch_pct"
at = {amp = [1, 32]}
max = 1
unit = "%"
samples = 2

[[spec]]
name = "stim_dac_mismatch_sigma"
about = "Charge mismatch, short pulses, sigma"
figure = "stim_dac.mismatch_pct"
at = {amp = [1, 32]}
unit = "%"
stretch = true
samples = 2
statistic = "sigma"

[[spec]]
name = "dac_dnl"
about = "DNL"
figure = "stim_dnl.dnl_lsb"
max = 0.5
unit = "LSB"

[[spec]]
name = "watchdog_trip"
about = "Watchdog trip"
figure = "watchdog.trip_us"
max = 5
unit = "us"

[[spec]]
name = "stim_bench"
about = "Sequencer bench, failed checks"
figure = "stim_bench.failures"
max = 0
corners = ["typical"]
reason = "a logic simulation that no SPICE corner bears on"
