bootsw over-stress, input switch at both ends of its range plus 50 mV
.include ../src/bootsw.spice

* supply and phases
vsup vdd 0 {vdd}
vphi phidrive 0 pulse(0 {vdd} 20n 100p 100p 49.9n 100n)
vphib phibdrive 0 pulse({vdd} 0 20n 100p 100p 49.9n 100n)
rphi phidrive phi 100
rphib phibdrive phib 100

* top of the range plus 50 mV, Ch to the held Y level
* Ch starts near vss, so the first track phase also covers a full step on X.
vhigh inhigh 0 {vdd/2 + 0.3}
rhigh inhigh vinhigh 100
xhigh vinhigh xnodehigh phi phib vdd 0 bootsw
xchhigh xnodehigh ynode cap_cmim w=25.7u l=25.7u

* bottom of the range minus 50 mV
vlow inlow 0 {vdd/2 - 0.3}
rlow inlow vinlow 100
xlow vinlow xnodelow phi phib vdd 0 bootsw
xchlow xnodelow ynode cap_cmim w=25.7u l=25.7u

vy ynode 0 0.3

.control
set num_threads=1
save vdd phi phib vinhigh xnodehigh vinlow xnodelow
+ xhigh.gate xhigh.top xhigh.bottom xhigh.control xhigh.tail
+ xlow.gate xlow.top xlow.bottom xlow.control xlow.tail
tran 10p 420n

* a device whose probe failed keeps the negative start value, and then no figure is printed
define larger(a, b) (a + b + abs(a - b))/2
define peak(d, g, s) larger(larger(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))
let peaks = vector(24)*0 - 1

* xhigh: drain, gate, source of every device
let peaks[0] = peak(v(xnodehigh), v(xhigh.gate), v(vinhigh))
let peaks[1] = peak(v(vdd), v(xhigh.gate), v(xhigh.top))
let peaks[2] = peak(v(xhigh.bottom), v(phib), 0*v(vdd))
let peaks[3] = peak(v(vinhigh), v(xhigh.gate), v(xhigh.bottom))
let peaks[4] = peak(v(vinhigh), v(phi), v(xhigh.bottom))
let peaks[5] = peak(v(xhigh.top), v(xhigh.control), v(xhigh.gate))
let peaks[6] = peak(v(xhigh.top), v(xhigh.gate), v(xhigh.control))
let peaks[7] = peak(v(xhigh.control), v(phi), v(xhigh.bottom))
let peaks[8] = peak(v(xhigh.control), v(xhigh.gate), v(xhigh.bottom))
let peaks[9] = peak(v(xhigh.gate), v(vdd), v(xhigh.tail))
let peaks[10] = peak(v(xhigh.tail), v(phib), v(xhigh.bottom))
let peaks[11] = peak(v(vdd), v(phib), v(xhigh.tail))

* xlow: drain, gate, source of every device
let peaks[12] = peak(v(xnodelow), v(xlow.gate), v(vinlow))
let peaks[13] = peak(v(vdd), v(xlow.gate), v(xlow.top))
let peaks[14] = peak(v(xlow.bottom), v(phib), 0*v(vdd))
let peaks[15] = peak(v(vinlow), v(xlow.gate), v(xlow.bottom))
let peaks[16] = peak(v(vinlow), v(phi), v(xlow.bottom))
let peaks[17] = peak(v(xlow.top), v(xlow.control), v(xlow.gate))
let peaks[18] = peak(v(xlow.top), v(xlow.gate), v(xlow.control))
let peaks[19] = peak(v(xlow.control), v(phi), v(xlow.bottom))
let peaks[20] = peak(v(xlow.control), v(xlow.gate), v(xlow.bottom))
let peaks[21] = peak(v(xlow.gate), v(vdd), v(xlow.tail))
let peaks[22] = peak(v(xlow.tail), v(phib), v(xlow.bottom))
let peaks[23] = peak(v(vdd), v(phib), v(xlow.tail))

if vecmin(peaks) ge 0
  let headroom = (vecmax(v(vdd)) + 0.05 - vecmax(peaks))*1000
  echo "headroom_mv = $&headroom"
end
.endc
.end
