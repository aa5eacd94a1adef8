* amplifier: the released amplifier, gain of ten about VMID
.subckt amplifier vdda vss vmid ibias inp out vm nb pb tails_ok trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 rel relb run runb en enb

* bias
xbias ibias nb pb vdda vss bias

* input and feedback switches, gain resistors
xgain inp plus minus out vmid run runb en enb vdda vss gain_network

* preamp
xpreamp plus minus read_p unread_p read_n unread_n ngate vmid tails_ok nb pb vdda vss preamp

* trim
xtrim read_n unread_n read_p unread_p trim5 trim4 trim3 trim2 trim1 trim0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 ngate vmid vdda vss trim_dac

* main stage
xmain read_p read_n vm vmid rel relb vdda vss main_stage

* output stage, unity follower VM to OUT
xoutput vm out en enb nb pb vdda vss output_stage
.ends amplifier
