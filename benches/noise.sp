noise: charge frozen on Y in track, put on Ch in hold, and the closed loop in hold
.include src/bias.spice
.include benches/holdloop.spice
.include benches/loopbench.spice
.param period=100n

* probe current into Y for its capacitance, and the charge on each Y plate over Ch
iyprobe 0 yp dc 0 ac 0
vratio ratio 0 1
* a reference input that .noise needs, outside the circuit
vreference reference 0 dc 0 ac 1
rreference reference 0 1k noisy=0
bcharge charge 0 v = v(ratio) * (v(yp) - v(yn)) - (v(xloop.xp) - v(xloop.xn))

.control
set num_threads=1

* track: levels from a transient, then Ch + C_Y from the admittance of one Y plate
alter vmode dc = 0
tran 0.1n 1.05u
meas tran yp_track find v(yp) at=1.045u
meas tran yn_track find v(yn) at=1.045u
meas tran cmc_track find v(cmc) at=1.045u
meas tran outp_track find v(voutp) at=1.045u
meas tran outn_track find v(voutn) at=1.045u
alter vtargetyp dc = $&yp_track
alter vtargetyn dc = $&yn_track
alter vtargetcmc dc = $&cmc_track
alter vtargetoutp dc = $&outp_track
alter vtargetoutn dc = $&outn_track
foreach switch xinp xinn xs3p xs3n xs4
  meas tran top_level find v(xloop.{$switch}.top) at=1.045u
  alter vdctop_{$switch} dc = $&top_level
end
* Ch + C_Y is read just after the sampling instant, with S2 open, because through S2 the
* admittance of Y would also hold the decoupling cap of vcmi
alter vsampled dc = 1
alter iyprobe acmag = 1
ac lin 1 1meg 1meg
let c_total = imag(1 / v(yp)) / (2 * pi * 1e6)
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
tran 0.1n 1.05u
meas tran yp_hold find v(yp) at=1.045u
meas tran yn_hold find v(yn) at=1.045u
meas tran cmc_hold find v(cmc) at=1.045u
meas tran outp_hold find v(voutp) at=1.045u
meas tran outn_hold find v(voutn) at=1.045u
alter vtargetyp dc = $&yp_hold
alter vtargetyn dc = $&yn_hold
alter vtargetcmc dc = $&cmc_hold
alter vtargetoutp dc = $&outp_hold
alter vtargetoutn dc = $&outn_hold
foreach switch xinp xinn xs3p xs3n xs4
  meas tran top_level find v(xloop.{$switch}.top) at=1.045u
  alter vdctop_{$switch} dc = $&top_level
end
noise v(voutp, voutn) vreference dec 20 1k 100g
setplot noise4
let hold_v2 = onoise_total * onoise_total
print hold_v2 >> noise.txt
.endc
.end
