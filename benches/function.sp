function: whole circuit from power-up and after a restart, held samples against the input
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param tramp=100n period=100n fin={1/(32*period)}

* supplies, 100 ns ramp; the converter has its own supply
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 {tramp} {vdd})

* clock through 50 ohm, high = track
vclock clks 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
rclock clks clk 50

* en follows the supply, drops for three clocks and comes back at 5.17 us
ben en 0 v = v(vdd) * (time < 4.87u || time > 5.17u ? 1 : 0)

* front end: a slow full-scale sine, sample 40 at its positive peak and the restart
* samples running to its negative peak
bsourcep sp 0 v = v(vdd)/2 + 0.2 * sin(2 * pi * {fin} * (time - 3.95u) + pi/2)
bsourcen sn 0 v = v(vdd)/2 - 0.2 * sin(2 * pi * {fin} * (time - 3.95u) + pi/2)
rsourcep sp vinp 100
rsourcen sn vinn 100

* vcm reference
bvcm vcms 0 v = v(vdd)/2
rvcm vcms vcm 1k
xvcm vcm 0 cap_cmim w=57.7u l=57.7u

xdut vdd vss vinp vinn voutp voutn vcm clk en boosh

* converter, precharged to the opposite full scale in track
xtiming connect connectb precharge prechargeb vddc vss converter_timing period={period}
bpresetp presetp 0 v = v(vcm) - 0.2
bpresetn presetn 0 v = v(vcm) + 0.2
xloadp voutp presetp connect connectb precharge prechargeb vddc vss converter
xloadn voutn presetn connect connectb precharge prechargeb vddc vss converter

.save v(clk) v(en) v(xdut.p1e) v(sp) v(sn) v(voutp) v(voutn) v(vcm)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 8.91u
let clk = v(clk)
let en = v(en)
let p1e = v(xdut.p1e)
let inp = v(sp)
let inn = v(sn)
let outp = v(voutp)
let outn = v(voutn)
let vcm = v(vcm)
wrdata function.txt clk en p1e inp inn outp outn vcm
.endc
.end
