sampling network of known noise, Ch = 1 pF and C_Y = 0.25 pF per side
* each side: X driven through 100 ohm, Ch from X to Y, C_Y on Y, S2 as 500 ohm to vcmi,
* which has 4 pF of decoupling and 4 kohm to ground
rxp xp 0 100
chp xp yp 1p
cyp yp 0 0.25p
rsp yp vcmi 500
rxn xn 0 100
chn xn yn 1p
cyn yn 0 0.25p
rsn yn vcmi 500
cvcmi vcmi 0 4p
rvcmi vcmi 0 4k

* charge on each Y plate over Ch, as in noise.sp
iyprobe 0 yp dc 0 ac 0
vratio ratio 0 1
* a reference input that .noise needs, outside the circuit
vreference reference 0 dc 0 ac 1
rreference reference 0 1k noisy=0
bcharge charge 0 v = v(ratio) * (v(yp) - v(yn)) - (v(xp) - v(xn))

.control
set num_threads=1
* S2 open while Ch + C_Y is read, as in noise.sp
alter rsp resistance = 1e15
alter iyprobe acmag = 1
ac lin 1 1meg 1meg
let c_total = imag(1 / v(yp)) / (2 * pi * 1e6)
let ratio_value = real(c_total) / 1p
alter iyprobe acmag = 0
alter rsp resistance = 500
alter vratio dc = $&ratio_value
noise v(charge) vreference dec 20 1k 100g
setplot noise2
let sampled_v2 = onoise_total * onoise_total
print sampled_v2 > noise.txt
echo "hold_v2 = 0" >> noise.txt
.endc
.end
