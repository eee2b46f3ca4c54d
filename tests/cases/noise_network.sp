sampling network of known noise, Ch = 1 pF and C_Y = 0.25 pF per side
.param ratio=1
* each side: X driven through 100 ohm, Ch from X to Y, C_Y on Y, S2 as 500 ohm to vcmi
rxp xp 0 100
chp xp yp 1p
cyp yp 0 0.25p
rsp yp 0 500
rxn xn 0 100
chn xn yn 1p
cyn yn 0 0.25p
rsn yn 0 500
* charge on each Y plate over Ch, from the measured plate capacitance
bq q 0 v = ratio * (v(yp) - v(yn)) - (v(xp) - v(xn))
iprobe 0 yp dc 0 ac 0
.control
set num_threads=1
alter iprobe acmag = 1
ac lin 1 1meg 1meg
let ctotal = imag(1 / v(yp)) / (2 * pi * 1e6)
let ratio_value = real(ctotal) / 1e-12
alterparam ratio = $&ratio_value
reset
alter iprobe acmag = 0
noise v(q) iprobe dec 20 1k 1t
setplot noise2
let sampled_v2 = onoise_total * onoise_total
print sampled_v2 > noise.txt
echo "hold_v2 = 0" >> noise.txt
.endc
.end
