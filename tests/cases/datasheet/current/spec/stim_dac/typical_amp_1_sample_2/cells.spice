.subckt stim_dac out on onb nb pb vdda vss
.ends
