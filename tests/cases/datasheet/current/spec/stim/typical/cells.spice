* output_stage, extracted by Magic
.subckt output_stage vm out en enb nb pb vdda vss
.ends
