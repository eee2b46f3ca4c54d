power: supply current of boosh over 10 clocks of a full-scale 4.84 MHz input
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param tramp=100n period=100n fin={31/(64*period)}

* the converter and the front end have supplies of their own, so only boosh is counted
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 {tramp} {vdd})
ben en 0 v = v(vdd)
vstretch stretch 0 0
bsourcep sp 0 v = v(vdd)/2 + 0.2 * sin(2 * pi * {fin} * time)
bsourcen sn 0 v = v(vdd)/2 - 0.2 * sin(2 * pi * {fin} * time)

xbed vdd vddc vss sp sn en stretch vinp vinn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b testbed period={period}
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

.save i(vsupply) v(vdd)
.control
set num_threads=1
* every node starts at 0 V under the supply ramp, so latches and caps start defined
tran 0.2n 2u uic
meas tran current avg i(vsupply) from=1u to=2u
let power_mw = -current * vecmax(v(vdd)) * 1000
print power_mw
* CPU time of the run, for the time per clock
rusage trantime totanalysis
.endc
.end
