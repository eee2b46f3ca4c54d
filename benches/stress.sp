bootsw over-stress: input switch at both ends of its range, S3 under the array kick, skewed phases
.include ../src/bootsw.spice

* Skew of each complement against its phase at the switch gates, the complement's edge less the
* phase's at turn-on and at turn-off, as the restart bench measures it at each supply (1.08 V from
* two mismatch samples), less 20 ps for the early case and plus 20 ps for the late one.
* Negative means the complement is early.
.param late=0
.param p1on = {late > 0.5 ? (vdd < 1.14 ? 2p : (vdd < 1.26 ? 5p : 12p)) : (vdd < 1.14 ? -49p : (vdd < 1.26 ? -35p : -29p))}
.param p1off = {late > 0.5 ? (vdd < 1.14 ? 34p : (vdd < 1.26 ? 33p : 27p)) : (vdd < 1.14 ? -8p : (vdd < 1.26 ? -7p : -14p))}
.param p2on = {late > 0.5 ? (vdd < 1.14 ? 10p : (vdd < 1.26 ? 11p : 16p)) : (vdd < 1.14 ? -31p : (vdd < 1.26 ? -29p : -25p))}
.param p2off = {late > 0.5 ? (vdd < 1.14 ? 27p : (vdd < 1.26 ? 26p : 22p)) : (vdd < 1.14 ? -14p : (vdd < 1.26 ? -14p : -18p))}
.param period=100n gap=0.5n

* supply ramped from zero, so the operating point is trivial and every boost cap starts empty
vsup vdd 0 pwl(0 0 5n {vdd})
vy ynode 0 pwl(0 0 5n 0.3)

* p1 (track) from 20 ns and p2 (hold) between, 100 ps edges through 100 ohm
vw1 w1 0 pulse(0 1 20n 100p 100p {period/2 - 100p} {period})
vw1b w1b 0 pulse(1 0 {20n + p1on} 100p 100p {period/2 - 100p + p1off - p1on} {period})
vw2 w2 0 pulse(0 1 {20n + period/2 + gap} 100p 100p {period/2 - 100p - 2*gap} {period})
vw2b w2b 0 pulse(1 0 {20n + period/2 + gap + p2on} 100p 100p {period/2 - 100p - 2*gap + p2off - p2on} {period})
bp1 p1s 0 v = v(vdd)*v(w1)
bp1b p1bs 0 v = v(vdd)*v(w1b)
bp2 p2s 0 v = v(vdd)*v(w2)
bp2b p2bs 0 v = v(vdd)*v(w2b)
rp1 p1s p1 100
rp1b p1bs p1b 100
rp2 p2s p2 100
rp2b p2bs p2b 100

* a: input switch at the top of the range plus 50 mV, b: at the bottom less 50 mV
vina ina 0 pwl(0 0 5n {vdd/2 + 0.3})
rina ina a_in 100
xa a_in a_out p1 p1b vdd 0 bootsw
xcha a_out ynode cap_cmim w=25.7u l=25.7u
vinb inb 0 pwl(0 0 5n {vdd/2 - 0.3})
rinb inb b_in 100
xb b_in b_out p1 p1b vdd 0 bootsw
xchb b_out ynode cap_cmim w=25.7u l=25.7u

* c, d: S3 joins X to the output in hold. The OTA, taken as a source behind 1 kohm, moves the
* output from vcm to the sample, and 3 ns into hold the converter's array, precharged to the
* opposite side, is connected through its own switch.
vwh wh 0 pulse(0 1 {20n + period/2 + gap} 3n 3n {period/2 - 6n - 2*gap} {period})
vwc wc 0 pulse(0 1 {20n + period/2 + 3n} 100p 100p {period/2 - 5.2n} {period})
vwp wp 0 pulse(0 1 21n 100p 100p {period/2 - 3n} {period})
bconnect connect 0 v = v(vdd)*v(wc)
bconnectb connectb 0 v = v(vdd)*(1 - v(wc))
bprecharge precharge 0 v = v(vdd)*v(wp)
bprechargeb prechargeb 0 v = v(vdd)*(1 - v(wp))

bsamplec samplec 0 v = v(vdd)/2 + 0.3*v(wh)
routc samplec c_in 1k
xc c_in c_out p2 p2b vdd 0 bootsw wcb=20u
xe e_in e_out p1 p1b vdd 0 bootsw
valiase e_out c_out 0
vine ine 0 pwl(0 0 5n {vdd/2 + 0.3})
rine ine e_in 100
xchc c_out ynode cap_cmim w=25.7u l=25.7u
bpresetc presetc 0 v = v(vdd)*(0.5 - 0.3/{vdd})
xconnectc c_in arrayc connect connectb vdd 0 bootsw wcb=20u
xprechargec presetc arrayc precharge prechargeb vdd 0 bootsw wcb=20u
xarrayc arrayc 0 cap_cmim w=25.8u l=25.8u

bsampled sampled 0 v = v(vdd)/2 - 0.3*v(wh)
routd sampled d_in 1k
xd d_in d_out p2 p2b vdd 0 bootsw wcb=20u
xf f_in f_out p1 p1b vdd 0 bootsw
valiasf f_out d_out 0
vinf inf 0 pwl(0 0 5n {vdd/2 - 0.3})
rinf inf f_in 100
xchd d_out ynode cap_cmim w=25.7u l=25.7u
bpresetd presetd 0 v = v(vdd)*(0.5 + 0.3/{vdd})
xconnectd d_in arrayd connect connectb vdd 0 bootsw wcb=20u
xprecharged presetd arrayd precharge prechargeb vdd 0 bootsw wcb=20u
xarrayd arrayd 0 cap_cmim w=25.8u l=25.8u

.control
set num_threads=1
save vdd p1 p1b p2 p2b ina a_in a_out b_in b_out c_in c_out d_in d_out e_in e_out f_in f_out
+ xa.gate xa.top xa.bottom xa.control xa.tail xb.gate xb.top xb.bottom xb.control xb.tail
+ xc.gate xc.top xc.bottom xc.control xc.tail xd.gate xd.top xd.bottom xd.control xd.tail
+ xe.gate xe.top xe.bottom xe.control xe.tail xf.gate xf.top xf.bottom xf.control xf.tail

* largest gate-source, gate-drain or drain-source voltage of a device
define larger(a, b) (a + b + abs(a - b))/2
define peak(d, g, s) larger(larger(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))

* the complements early, then late
let worst = 1e9
let runs = 0
foreach skew early late
  if runs gt 0
    alterparam late=1
    reset
  end
  tran 50p 225n
  let runs = runs + 1

  * kick into the input pin when the input switch opens at 170 ns
  let pin = v(a_in) - v(ina)
  let kick = 1
  meas tran kick min pin from=169.5n to=173n
  if kick lt 0
    let kick_mv = -kick*1000
    echo "kick_{$skew}_mv = $&kick_mv"
  end

  * a device whose probe failed keeps the negative start value, and then no figure is printed
  let peaks = vector(78)*0 - 1
  let k = 0
  foreach c a b e f c d
    let second = k ge 52
    let phi = v(p1)*(1 - second) + v(p2)*second
    let phib = v(p1b)*(1 - second) + v(p2b)*second
    let vout = v({$c}_out)
    let vin = v({$c}_in)
    let gate = v(x{$c}.gate)
    let top = v(x{$c}.top)
    let bottom = v(x{$c}.bottom)
    let control = v(x{$c}.control)
    let tail = v(x{$c}.tail)
    let supply = v(vdd)
    let ground = 0*v(vdd)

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
    let headroom = (vecmax(v(vdd)) + 0.05 - vecmax(peaks))*1000
    let worst = worst - larger(worst - headroom, 0)
    echo "headroom_{$skew}_mv = $&headroom"
  else
    let runs = -10
  end
end

if runs eq 2
  let headroom_mv = worst
  echo "headroom_mv = $&headroom_mv"
end
.endc
.end
