bootsw on resistance over the input range
.include ../src/bootsw.spice

* supply and phases, 10 MHz
vsup vdd 0 {vdd}
vphi phidrive 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
vphib phibdrive 0 pulse({vdd} 0 10n 100p 100p 49.9n 100n)
rphi phidrive phi 100
rphib phibdrive phib 100

* 1 mV across the switch
vinput inputa 0 0.5
voutput inputb 0 0.501
xdut inputa inputb phi phib vdd 0 bootsw

.control
set num_threads=1
save vdd inputa inputb voutput#branch xdut.gate

* sweep 0.29-0.79 V in 11 steps
let points = 11
let level = 0.29 + 0.05*vector(points)
let ron = vector(points)*0 - 1
let ratio = vector(points)*0 - 1
let k = 0
while k < points
  let va = level[k] - 0.5m
  let vb = level[k] + 0.5m
  alter vinput dc = $&va
  alter voutput dc = $&vb
  tran 20p 150n
  let window = time ge 140n
  let ron[k] = -1m*mean(window)/mean(i(voutput)*window)
  let boost = mean((v(xdut.gate) - v(inputa))*window)/mean(window)
  let ratio[k] = boost/(v(vdd)[0] - boost)
  let k = k + 1
end

* quadratic part from an orthogonal fit over u in [-1, 1]
let u = (level - 0.54)/0.25
let bow = u*u - mean(u*u)
let quad = mean(ron*bow)/mean(bow*bow)
let quadpct = 100*abs(quad)/mean(ron)

if vecmin(ron) gt 0
  let worst = vecmax(ron)
  echo "ron_ohm = $&worst"
  echo "ron_quad_pct = $&quadpct"
end
* boost capacitor over the parasitics it drives, from the boost it delivers
if vecmin(ratio) gt 0
  let cbratio = vecmin(ratio)
  echo "cb_ratio = $&cbratio"
end
.endc
.end
