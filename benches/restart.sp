restart: power-up with en low, the rest state, and S3 and S4 when en returns
.include src/bias.spice
.include src/phasegen.spice
.include src/th_core.spice
.include benches/bench.spice
.param period=100n ton=2.52u

* boosh at the top level, so the probes inside th_core stay valid once it is drawn
xbias vdd vss vbp vcp vcn vbn vcmi vcmref vdd bias
xphase clk en p1e p1 p2 p1eb p1b p2b vdd vss phasegen
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b vdd vss th_core
cwp1e p1e vss 20f
cwp1 p1 vss 20f
cwp2 p2 vss 20f
cwp1eb p1eb vss 20f
cwp1b p1b vss 20f
cwp2b p2b vss 20f
cwvbp vbp vss 10f
cwvcp vcp vss 10f
cwvcn vcn vss 10f
cwvbn vbn vss 10f
cwvcmi vcmi vss 10f
cwvcmref vcmref vss 10f

* supplies, 100 ns ramp from zero with every cap empty; en low until ton
vsupply vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 100n {vdd})
vwindow window 0 pwl(0 0 {ton} 0 {ton + 0.1n} 1)
ben en 0 v = v(vdd) * v(window)
vstretch stretch 0 0

* full-scale input plus 50 mV, 100 ohm per side
bsourcep sp 0 v = v(vdd)/2 + 0.25
bsourcen sn 0 v = v(vdd)/2 - 0.25
rsourcep sp vinp 100
rsourcen sn vinn 100

* clock through 50 ohm, vcm through 1 kohm with 5 pF, the converter on each output
vwclock wclock vss pulse(0 1 0 100p 100p {period/2 - 100p} {period})
bclock clks vss v = v(vdd) * v(wclock)
rclock clks clk 50
bvcm vcms vss v = v(vdd) / 2
rvcm vcms vcm 1k
xvcm vcm vss cap_cmim w=57.7u l=57.7u
xtiming connect connectb precharge prechargeb stretch vddc vss converter_timing period={period}
bpresetp presetp vss v = v(vcm) - 0.2
bpresetn presetn vss v = v(vcm) + 0.2
xloadp voutp presetp connect connectb precharge prechargeb vddc vss converter
xloadn voutn presetn connect connectb precharge prechargeb vddc vss converter

.control
set num_threads=1
save vdd en clk p1 p1b p2 p2b sp vinp voutp voutn vcm xcore.xp xcore.xn
+ xcore.xs3p.gate xcore.xs3p.top xcore.xs3p.bottom xcore.xs3p.control xcore.xs3p.tail
+ xcore.xs3n.gate xcore.xs3n.top xcore.xs3n.bottom xcore.xs3n.control xcore.xs3n.tail
+ xcore.xs4.gate xcore.xs4.top xcore.xs4.bottom xcore.xs4.control xcore.xs4.tail
tran 0.2n 3.3u

* the rest state just before en returns
let half = vecmax(v(vdd))/2
meas tran ton when v(en)=$&half rise=1
let tend = ton - 1n
meas tran restp find v(voutp) at=$&tend
meas tran restn find v(voutn) at=$&tend
meas tran restcm find v(vcm) at=$&tend
let rest_diff_mv = (restp - restn)*1000
let rest_cm_mv = ((restp + restn)/2 - restcm)*1000
echo "rest_diff_mv = $&rest_diff_mv"
echo "rest_cm_mv = $&rest_cm_mv"

* every device of S3 and S4 from 100 ns before en returns to the end
define larger(a, b) (a + b + abs(a - b))/2
define peak(d, g, s) larger(larger(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))
let window = time ge (ton - 100n)

* inner nodes written out in full, so that they are renamed with the drawn core
let gate_s3p = v(xcore.xs3p.gate)
let top_s3p = v(xcore.xs3p.top)
let bottom_s3p = v(xcore.xs3p.bottom)
let control_s3p = v(xcore.xs3p.control)
let tail_s3p = v(xcore.xs3p.tail)
let gate_s3n = v(xcore.xs3n.gate)
let top_s3n = v(xcore.xs3n.top)
let bottom_s3n = v(xcore.xs3n.bottom)
let control_s3n = v(xcore.xs3n.control)
let tail_s3n = v(xcore.xs3n.tail)
let gate_s4 = v(xcore.xs4.gate)
let top_s4 = v(xcore.xs4.top)
let bottom_s4 = v(xcore.xs4.bottom)
let control_s4 = v(xcore.xs4.control)
let tail_s4 = v(xcore.xs4.tail)

let peaks = vector(39)*0 - 1
let k = 0
foreach s s3p s3n s4
  let second = k ge 26
  let phi = (v(p2)*(1 - second) + v(p1)*second)*window
  let phib = (v(p2b)*(1 - second) + v(p1b)*second)*window
  let vin = (v(voutp)*(k lt 13) + v(voutn)*(k ge 13)*(k lt 26) + v(voutp)*second)*window
  let vout = (v(xcore.xp)*(k lt 13) + v(xcore.xn)*(k ge 13)*(k lt 26) + v(voutn)*second)*window
  let gate = gate_{$s}*window
  let top = top_{$s}*window
  let bottom = bottom_{$s}*window
  let control = control_{$s}*window
  let tail = tail_{$s}*window
  let supply = v(vdd)*window
  let ground = 0*window

  * drain, gate, source of every device, in the order of src/bootsw.spice
  let peaks[k] = peak(vout, gate, vin)
  let peaks[k + 1] = peak(supply, gate, top)
  let peaks[k + 2] = peak(bottom, phib, ground)
  let peaks[k + 3] = peak(vin, gate, bottom)
  let peaks[k + 4] = peak(bottom, supply, bottom)
  let peaks[k + 5] = peak(vin, phi, bottom)
  let peaks[k + 6] = peak(top, control, gate)
  let peaks[k + 7] = peak(top, gate, control)
  let peaks[k + 8] = peak(control, phi, bottom)
  let peaks[k + 9] = peak(control, gate, bottom)
  let peaks[k + 10] = peak(gate, supply, tail)
  let peaks[k + 11] = peak(tail, phib, bottom)
  let peaks[k + 12] = peak(supply, phib, tail)
  let k = k + 13
end
if vecmin(peaks) ge 0
  let headroom_mv = (vecmax(v(vdd)) + 0.05 - vecmax(peaks))*1000
  echo "headroom_mv = $&headroom_mv"
end

* skew of each complement against its phase at the core's pins, phib edge less phi edge, in ps
let t0 = ton + 520n
meas tran p1on when v(p1)=$&half rise=1 td=$&t0
meas tran p1bon when v(p1b)=$&half fall=1 td=$&t0
meas tran p1off when v(p1)=$&half fall=1 td=$&t0
meas tran p1boff when v(p1b)=$&half rise=1 td=$&t0
meas tran p2on when v(p2)=$&half rise=1 td=$&t0
meas tran p2bon when v(p2b)=$&half fall=1 td=$&t0
meas tran p2off when v(p2)=$&half fall=1 td=$&t0
meas tran p2boff when v(p2b)=$&half rise=1 td=$&t0
let skew_p1_on_ps = (p1bon - p1on)*1e12
let skew_p1_off_ps = (p1boff - p1off)*1e12
let skew_p2_on_ps = (p2bon - p2on)*1e12
let skew_p2_off_ps = (p2boff - p2off)*1e12
echo "skew_p1_on_ps = $&skew_p1_on_ps"
echo "skew_p1_off_ps = $&skew_p1_off_ps"
echo "skew_p2_on_ps = $&skew_p2_on_ps"
echo "skew_p2_off_ps = $&skew_p2_off_ps"

* kick into the input pin when the input switches open at the 3.25 us clock fall
let pin = v(vinp) - v(sp)
meas tran kick min pin from=3.249u to=3.26u
let kick_mv = -kick*1000
echo "kick_mv = $&kick_mv"
.endc
.end
