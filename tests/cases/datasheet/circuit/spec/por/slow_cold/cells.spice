.subckt por vdda vss por_n
.ends
