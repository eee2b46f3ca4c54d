noise: charge frozen on Y in track, put on Ch in hold, and the closed loop in hold
.include src/bias.spice
.include src/th_core.spice
.include benches/loopbench.spice
.param period=100n

* the core under test, its OTA outputs apart from voutp and voutn for the probes
xcore vinp vinn voutp voutn otap otan vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

* probe current into Y for its capacitance, and the charge on each Y plate over Ch
iyprobe 0 xcore.yp dc 0 ac 0
vratio ratio 0 1
* a reference input that .noise needs, outside the circuit
vreference reference 0 dc 0 ac 1
rreference reference 0 1k noisy=0
bcharge charge 0 v = v(ratio) * (v(xcore.yp) - v(xcore.yn)) - (v(xcore.xp) - v(xcore.xn))

.control
set num_threads=1

* track: levels from a transient, then Ch + C_Y from the admittance of one Y plate
alter vmode dc = 0
alter vpaths dc = 0
tran 0.1n 1.45u uic
alter vpaths dc = 1
meas tran yp_track find v(xcore.yp) at=1.445u
meas tran yn_track find v(xcore.yn) at=1.445u
meas tran cmc_track find v(xcore.cmc) at=1.445u
meas tran outp_track find v(voutp) at=1.445u
meas tran outn_track find v(voutn) at=1.445u
alter vtargetyp dc = $&yp_track
alter vtargetyn dc = $&yn_track
alter vtargetcmc dc = $&cmc_track
alter vtargetoutp dc = $&outp_track
alter vtargetoutn dc = $&outn_track
meas tran top_xinp find v(xcore.xinp.top) at=1.445u
meas tran top_xinn find v(xcore.xinn.top) at=1.445u
meas tran top_xs3p find v(xcore.xs3p.top) at=1.445u
meas tran top_xs3n find v(xcore.xs3n.top) at=1.445u
meas tran top_xs4 find v(xcore.xs4.top) at=1.445u
alter vtop_xinp dc = $&top_xinp
alter vtop_xinn dc = $&top_xinn
alter vtop_xs3p dc = $&top_xs3p
alter vtop_xs3n dc = $&top_xs3n
alter vtop_xs4 dc = $&top_xs4
* Ch + C_Y is read just after the sampling instant, with S2 open, because through S2 the
* admittance of Y would also hold the decoupling cap of vcmi
alter vsampled dc = 1
alter iyprobe acmag = 1
ac lin 1 1meg 1meg
let c_total = imag(1 / v(xcore.yp)) / (2 * pi * 1e6)
let ratio_value = real(c_total) / 1p
print c_total
alter iyprobe acmag = 0
alter vsampled dc = 0
alter vratio dc = $&ratio_value
noise v(charge) vreference dec 20 1k 100g
* the integrated totals are in the second plot of each noise run
setplot noise2
let sampled_v2 = onoise_total * onoise_total
print sampled_v2 > noise.txt

* hold: the closed loop with the arrays
alter vmode dc = 1
alter vpaths dc = 0
tran 0.1n 1.45u uic
alter vpaths dc = 1
meas tran yp_hold find v(xcore.yp) at=1.445u
meas tran yn_hold find v(xcore.yn) at=1.445u
meas tran cmc_hold find v(xcore.cmc) at=1.445u
meas tran outp_hold find v(voutp) at=1.445u
meas tran outn_hold find v(voutn) at=1.445u
alter vtargetyp dc = $&yp_hold
alter vtargetyn dc = $&yn_hold
alter vtargetcmc dc = $&cmc_hold
alter vtargetoutp dc = $&outp_hold
alter vtargetoutn dc = $&outn_hold
meas tran top_xinp find v(xcore.xinp.top) at=1.445u
meas tran top_xinn find v(xcore.xinn.top) at=1.445u
meas tran top_xs3p find v(xcore.xs3p.top) at=1.445u
meas tran top_xs3n find v(xcore.xs3n.top) at=1.445u
meas tran top_xs4 find v(xcore.xs4.top) at=1.445u
alter vtop_xinp dc = $&top_xinp
alter vtop_xinn dc = $&top_xinn
alter vtop_xs3p dc = $&top_xs3p
alter vtop_xs3n dc = $&top_xs3n
alter vtop_xs4 dc = $&top_xs4
noise v(voutp, voutn) vreference dec 20 1k 100g
setplot noise4
let hold_v2 = onoise_total * onoise_total
print hold_v2 >> noise.txt
.endc
.end
