function: whole circuit from power-up and after a restart, held samples against the input
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param tramp=100n period=100n fin={1/(32*period)}

* supplies, 100 ns ramp; the converter has its own supply
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 {tramp} {vdd})

* en follows the supply, drops for seven clocks and comes back at 5.57 us
vwindow window 0 pwl(0 1 4.87u 1 4.8701u 0 5.57u 0 5.5701u 1)
ben en 0 v = v(vdd) * v(window)

* a slow full-scale sine, sample 40 at its positive peak and the restart samples around
* its negative peak
bsourcep sp 0 v = v(vdd)/2 + 0.2 * sin(2 * pi * {fin} * (time - 3.95u) + pi/2)
bsourcen sn 0 v = v(vdd)/2 - 0.2 * sin(2 * pi * {fin} * (time - 3.95u) + pi/2)

vstretch stretch 0 0
xbed vdd vddc vss sp sn en stretch vinp vinn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b testbed period={period}
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

* Early in the stop, bench switches empty every CMFB cap, as a long stop would through leakage,
* and then leave the rest state to hold the outputs for 0.6 us.
vempty empty 0 pwl(0 0 4.9u 0 4.91u 1 4.95u 1 4.96u 0)
.model emptyswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
semptyp voutp xcore.cmc empty 0 emptyswitch
semptyn voutn xcore.cmc empty 0 emptyswitch
semptyrp xcore.xcmfb.refresh_outp xcore.xcmfb.refresh_cmcp empty 0 emptyswitch
semptyrn xcore.xcmfb.refresh_outn xcore.xcmfb.refresh_cmcn empty 0 emptyswitch

.save v(xbed.clk) v(en) v(p1e) v(sp) v(sn) v(voutp) v(voutn) v(vcm)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every node starts at 0 V under the supply ramp, so latches and caps start defined
tran 0.2n 9.31u uic
let clk = v(xbed.clk)
let en = v(en)
let p1e = v(p1e)
let inp = v(sp)
let inn = v(sn)
let outp = v(voutp)
let outn = v(voutn)
let vcm = v(vcm)
wrdata function.txt clk en p1e inp inn outp outn vcm
.endc
.end
