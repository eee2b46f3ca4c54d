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
* 6 us; the input goes back to -FS at 6.3 us for clock 65 (fall at 6.45 us), stretched to 8.4 us
vstep step 0 pwl(0 -1 3.9u -1 3.91u 1 6.3u 1 6.31u -1)
bsourcep sp 0 v = v(vdd)/2 + 0.2 * v(step)
bsourcen sn 0 v = v(vdd)/2 - 0.2 * v(step)
vstretch stretch 0 pwl(0 0 4.06u 0 4.0601u 1 5.99u 1 5.9901u 0 6.46u 0 6.4601u 1 8.39u 1 8.3901u 0)

xbed vdd vddc vss sp sn en stretch voutp voutn vcm testbed period={period}

.save v(xbed.clk) v(voutp) v(voutn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 8.4u
let clk = v(xbed.clk)
let outp = v(voutp)
let outn = v(voutn)
wrdata settle.txt clk outp outn
.endc
.end
