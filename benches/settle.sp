settle: full-scale steps each way, holds stretched to read settling against the droop line
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param tramp=100n period=100n

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 {tramp} {vdd})
ben en 0 v = v(vdd)

* input at -FS until clock 41 (fall at 4.05 us) takes +FS, whose hold is stretched to
* 5.19 us; the input goes back to -FS at 5.5 us for clock 57 (fall at 5.65 us), stretched to
* 6.79 us
vstep step 0 pwl(0 -1 3.9u -1 3.91u 1 5.5u 1 5.51u -1)
bsourcep sp 0 v = v(vdd)/2 + 0.2 * v(step)
bsourcen sn 0 v = v(vdd)/2 - 0.2 * v(step)
vstretch stretch 0 pwl(0 0 4.06u 0 4.0601u 1 5.19u 1 5.1901u 0 5.66u 0 5.6601u 1 6.79u 1 6.7901u 0)

xbed vdd vddc vss sp sn en stretch vinp vinn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b testbed period={period}
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

.save v(xbed.clk) v(voutp) v(voutn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every node starts at 0 V under the supply ramp, so latches and caps start defined
tran 0.2n 6.8u uic
let clk = v(xbed.clk)
let outp = v(voutp)
let outn = v(voutn)
wrdata settle.txt clk outp outn
.endc
.end
