* Bench surroundings of boosh: the front end, the vcm reference and the converter

* one side of the converter: its 1 pF array connects in hold and is precharged in track
.subckt converter out preset connect connectb precharge prechargeb vdd vss
xconnect out array connect connectb vdd vss bootsw wcb=20u
xprecharge preset array precharge prechargeb vdd vss bootsw wcb=20u
xarray array vss cap_cmim w=25.8u l=25.8u
.ends

* The converter's timing from the bench clock: the array is on from 3 ns after clk fall, once
* p2 is up and S4 is open, to 2 ns before clk rise, and precharged through the track phase.
* While stretch is 1 the clock stays low, so the array stays on.
.subckt converter_timing connect connectb precharge prechargeb stretch supply vss period=100n
bconnect connect vss v = v(supply) * max(v(wconnect), v(stretch))
bconnectb connectb vss v = v(supply) * (1 - max(v(wconnect), v(stretch)))
bprecharge precharge vss v = v(supply) * v(wprecharge) * (1 - v(stretch))
bprechargeb prechargeb vss v = v(supply) * (1 - v(wprecharge) * (1 - v(stretch)))
vwconnect wconnect vss pulse(0 1 {period/2 + 3n} 0.1n 0.1n {period/2 - 5.2n} {period})
vwprecharge wprecharge vss pulse(0 1 {1n} 0.1n 0.1n {period/2 - 3n} {period})
.ends

* The surroundings of boosh: 100 ohm front end, vcm through 1 kohm with 5 pF, clock through
* 50 ohm (high = track, held low while stretch is 1), bias and phase generator, the converter on
* each output. The deck places th_core itself on the core nets, as boosh does, so that every
* node of the core it names starts at its own top level.
.subckt testbed vdd vddc vss sp sn en stretch vinp vinn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b period=100n
vwclock wclock vss pulse(0 1 0 100p 100p {period/2 - 100p} {period})
bclock clks vss v = v(vdd) * v(wclock) * (1 - v(stretch))
rclock clks clk 50
rsourcep sp vinp 100
rsourcen sn vinn 100
bvcm vcms vss v = v(vdd) / 2
rvcm vcms vcm 1k
xvcm vcm vss cap_cmim w=57.7u l=57.7u
xperiphery vdd vss clk en p1e p1 p2 p1eb p1b p2b vbp vcp vcn vbn vcmi vcmref boosh_periphery
xtiming connect connectb precharge prechargeb stretch vddc vss converter_timing period={period}
bpresetp presetp vss v = v(vcm) - 0.2
bpresetn presetn vss v = v(vcm) + 0.2
xloadp voutp presetp connect connectb precharge prechargeb vddc vss converter
xloadn voutn presetn connect connectb precharge prechargeb vddc vss converter
.ends
