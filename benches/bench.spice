* Bench surroundings of boosh: the front end, the vcm reference and the converter

* one side of the converter: its 1 pF array connects in hold and is precharged in track
.subckt converter out preset connect connectb precharge prechargeb vdd vss
xconnect out array connect connectb vdd vss bootsw
xprecharge preset array precharge prechargeb vdd vss bootsw
xarray array vss cap_cmim w=25.8u l=25.8u
.ends

* the converter's timing from the bench clock: array on from clk fall to 2 ns before clk rise,
* precharged to the opposite full scale through the track phase
.subckt converter_timing connect connectb precharge prechargeb supply vss period=100n
bconnect connect vss v = v(supply) * v(wconnect)
bconnectb connectb vss v = v(supply) * (1 - v(wconnect))
bprecharge precharge vss v = v(supply) * v(wprecharge)
bprechargeb prechargeb vss v = v(supply) * (1 - v(wprecharge))
vwconnect wconnect vss pulse(0 1 {period/2 + 0.2n} 0.1n 0.1n {period/2 - 2.4n} {period})
vwprecharge wprecharge vss pulse(0 1 {1n} 0.1n 0.1n {period/2 - 3n} {period})
.ends
