sfdr: coherent 64-sample record at 31/64 of the clock, 0.8 Vpp differential
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param tramp=100n period=100n fin={31/(64*period)}

* supplies, 100 ns ramp; the converter has its own supply
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 {tramp} {vdd})
ben en 0 v = v(vdd)
vstretch stretch 0 0

* full-scale sine, a small phase offset keeps samples off the zero crossings
bsourcep sp 0 v = v(vdd)/2 + 0.2 * sin(2 * pi * {fin} * time + 0.3)
bsourcen sn 0 v = v(vdd)/2 - 0.2 * sin(2 * pi * {fin} * time + 0.3)

xbed vdd vddc vss sp sn en stretch vinp vinn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b testbed period={period}
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

* 40 clocks to start, then clocks 41 to 104 are read 45 ns into hold
.save v(xbed.clk) v(voutp) v(voutn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every node starts at 0 V under the supply ramp, so latches and caps start defined
tran 0.2n 10.4u uic
let clk = v(xbed.clk)
let outp = v(voutp)
let outn = v(voutn)
wrdata sfdr.txt clk outp outn
.endc
.end
