rest: restart from the state that a long rest with en low leaves, boost caps leaked and cmc at a rail
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param tramp=100n period=100n cmrail=0

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 {tramp} {vdd})

* en low from power-up until 1.07 us
vwindow window 0 pwl(0 0 1.07u 0 1.0701u 1)
ben en 0 v = v(vdd) * v(window)
bsourcep sp 0 v = v(vdd)/2 + 0.2 * sin(2 * pi * 1.5625e6 * (time - 1.07u))
bsourcen sn 0 v = v(vdd)/2 - 0.2 * sin(2 * pi * 1.5625e6 * (time - 1.07u))

vstretch stretch 0 0
xbed vdd vddc vss sp sn en stretch vinp vinn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b testbed period={period}
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

* Leakage over a millisecond at 125 C, in 0.4 us: bench switches empty the boost caps of the
* switches that are closed at rest (the input switches and S4) and take cmc to ground
* (cmrail = 0) or to vdd (cmrail = 1), then let go 0.27 us before en returns.
vleak leak 0 pwl(0 0 0.4u 0 0.41u 1 0.79u 1 0.8u 0)
.model leakswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
bcmrail rail 0 v = v(vdd) * {cmrail}
scmc xcore.cmc rail leak 0 leakswitch
sleakinp xcore.xinp.top xcore.xinp.bottom leak 0 leakswitch
sleakinn xcore.xinn.top xcore.xinn.bottom leak 0 leakswitch
sleaks4 xcore.xs4.top xcore.xs4.bottom leak 0 leakswitch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd en p1 p1b p2 p2b vinp vinn voutp voutn vcm xbed.clk xcore.xp xcore.xn
+ xcore.xinp.gate xcore.xinp.top xcore.xinp.bottom xcore.xinp.control xcore.xinp.tail
+ xcore.xinn.gate xcore.xinn.top xcore.xinn.bottom xcore.xinn.control xcore.xinn.tail
+ xcore.xs3p.gate xcore.xs3p.top xcore.xs3p.bottom xcore.xs3p.control xcore.xs3p.tail
+ xcore.xs3n.gate xcore.xs3n.top xcore.xs3n.bottom xcore.xs3n.control xcore.xs3n.tail
+ xcore.xs4.gate xcore.xs4.top xcore.xs4.bottom xcore.xs4.control xcore.xs4.tail

define larger(a, b) (a + b + abs(a - b))/2
define peak(d, g, s) larger(larger(vecmax(abs(g - s)), vecmax(abs(g - d))), vecmax(abs(d - s)))
let headroom = vector(2)
let case = 0
foreach rail low high
  if case eq 1
    alterparam cmrail=1
    reset
  end

  * every node starts at 0 V under the supply ramp
  tran 0.2n 4.71u uic

  let clk = v(xbed.clk)
  let en = v(en)
  let outp = v(voutp)
  let outn = v(voutn)
  let vcm = v(vcm)
  wrdata rest_{$rail}.txt clk en outp outn vcm

  * every device of the five switches from 50 ns before en returns, in the order of
  * src/bootsw.spice; inner nodes written out in full, so that they are renamed with the drawn core
  let window = time ge 1.02u
  let supply = v(vdd)*window
  let ground = 0*window
  let gate_inp = v(xcore.xinp.gate)
  let top_inp = v(xcore.xinp.top)
  let bottom_inp = v(xcore.xinp.bottom)
  let control_inp = v(xcore.xinp.control)
  let tail_inp = v(xcore.xinp.tail)
  let gate_inn = v(xcore.xinn.gate)
  let top_inn = v(xcore.xinn.top)
  let bottom_inn = v(xcore.xinn.bottom)
  let control_inn = v(xcore.xinn.control)
  let tail_inn = v(xcore.xinn.tail)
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
  let peaks = vector(65)*0 - 1
  let k = 0
  foreach s inp inn s3p s3n s4
    if k lt 26
      let phi = v(p1)*window
      let phib = v(p1b)*window
    else
      let phi = v(p2)*window
      let phib = v(p2b)*window
    end
    if k eq 0
      let vin = v(vinp)*window
      let vout = v(xcore.xp)*window
    end
    if k eq 13
      let vin = v(vinn)*window
      let vout = v(xcore.xn)*window
    end
    if k eq 26
      let vin = v(voutp)*window
      let vout = v(xcore.xp)*window
    end
    if k eq 39
      let vin = v(voutn)*window
      let vout = v(xcore.xn)*window
    end
    if k eq 52
      let phi = v(p1)*window
      let phib = v(p1b)*window
      let vin = v(voutp)*window
      let vout = v(voutn)*window
    end
    let gate = gate_{$s}*window
    let top = top_{$s}*window
    let bottom = bottom_{$s}*window
    let control = control_{$s}*window
    let tail = tail_{$s}*window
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
  let headroom[case] = (vecmax(v(vdd)) + 0.05 - vecmax(peaks))*1000
  let value = headroom[case]
  echo "headroom_mv_{$rail} = $&value"
  let case = case + 1
end
let worst = vecmin(headroom)
echo "headroom_mv = $&worst"
.endc
.end
