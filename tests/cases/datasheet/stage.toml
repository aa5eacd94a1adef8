# Hand-made configuration for the datasheet tests, shaped like the drawn stage's
name = "demo_stage"
kind = "analog"
kit = "sky130"

[[corner]]
name = "typical"
process = "tt"
vdd = 3.3
temp = 37

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "stage_output_impedance"
about = "Stage output impedance"
figure = "follower.zout_ohm"
max = 150
unit = "ohm"
