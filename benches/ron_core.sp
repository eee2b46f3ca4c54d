ron_core: on resistance of both input switches in the drawn core over the input range
.include src/th_core.spice

* supply and track phases at 10 MHz; the OTA and CMFB are unbiased, S3 stays open
vsup vdd 0 {vdd}
vss vss 0 0
vphi phidrive 0 pulse(0 {vdd} 10n 100p 100p 49.9n 100n)
vphib phibdrive 0 pulse({vdd} 0 10n 100p 100p 49.9n 100n)
rphi phidrive p1 100
rphib phibdrive p1b 100
vp1e p1e 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}
vbp vbp 0 {vdd}
vcp vcp 0 {vdd}
vcn vcn 0 0
vbn vbn 0 0
vcm vcm 0 {vdd/2}
vcmi vcmi 0 {vdd/2}
vcmref vcmref 0 {vdd/2}

* 1 mV across each switch, from the pin to plate X
vinputp vinp 0 0.5
vplatep xcore.xp 0 0.501
vinputn vinn 0 0.5
vplaten xcore.xn 0 0.501
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

.control
set num_threads=1
save vinp vinn vplatep#branch vplaten#branch

* sweep 0.29-0.79 V in 11 steps
let points = 11
let level = 0.29 + 0.05*vector(points)
let ronp = vector(points)*0 - 1
let ronn = vector(points)*0 - 1
let k = 0
while k < points
  let va = level[k] - 0.5m
  let vb = level[k] + 0.5m
  alter vinputp dc = $&va
  alter vplatep dc = $&vb
  alter vinputn dc = $&va
  alter vplaten dc = $&vb
  tran 20p 150n
  let window = time ge 140n
  let ronp[k] = -1m*mean(window)/mean(i(vplatep)*window)
  let ronn[k] = -1m*mean(window)/mean(i(vplaten)*window)
  let k = k + 1
end

if vecmin(ronp) gt 0
  if vecmin(ronn) gt 0
    let worst = max(vecmax(ronp), vecmax(ronn))
    echo "ron_ohm = $&worst"
  end
end
.endc
.end
