* Loop gain by Tian's method for each case that the deck lists: modes (1 hold, 0 track),
* levels (input per side), loads (ohm to the arrays) and phase (180 differential, 0 common).
* The figures are printed only if every case's operating point is within 20 mV of its
* transient. The core's nodes are written out in full, without loop variables, so that they
* can be renamed for an extracted core.
.control
set worst_pm = 1000
set worst_fc = 1e12
set worst_err = 0
set beta_value = 0
set failed = 0
let case = 1
repeat $cases
  set mode = $modes[$&case]
  set level = $levels[$&case]
  set load = $loads[$&case]
  let case = case + 1
  alter vmode dc = $mode
  alter vhalf dc = $level
  alter rloadp resistance = $load
  alter rloadn resistance = $load
  alter vpaths dc = 0
  tran 0.1n 1.45u uic
  alter vpaths dc = 1

  * levels 45 ns into the last period, in the state under test
  meas tran yp_hold find v(xcore.yp) at=1.445u
  meas tran yn_hold find v(xcore.yn) at=1.445u
  meas tran cmc_hold find v(xcore.cmc) at=1.445u
  meas tran outp_hold find v(voutp) at=1.445u
  meas tran outn_hold find v(voutn) at=1.445u
  set yp_hold = "$&yp_hold"
  set yn_hold = "$&yn_hold"
  set cmc_hold = "$&cmc_hold"
  set outp_hold = "$&outp_hold"
  set outn_hold = "$&outn_hold"

  * operating point on the DC paths, checked against the transient
  alter vtargetyp dc = $yp_hold
  alter vtargetyn dc = $yn_hold
  alter vtargetcmc dc = $cmc_hold
  alter vtargetoutp dc = $outp_hold
  alter vtargetoutn dc = $outn_hold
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
  op
  let errors = vector(5)
  let errors[0] = abs(v(xcore.yp) - $yp_hold)
  let errors[1] = abs(v(xcore.yn) - $yn_hold)
  let errors[2] = abs(v(xcore.cmc) - $cmc_hold)
  let errors[3] = abs(v(voutp) - $outp_hold)
  let errors[4] = abs(v(voutn) - $outn_hold)
  let err = vecmax(errors)
  if err > $worst_err
    set worst_err = "$&err"
  end
  if err > 0.02
    set failed = 1
  end

  * voltage injection
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter vproben acphase = $phase
  ac dec 40 100k 10g
  let tv = -(v(otap) + $sign * v(otan)) / (v(voutp) + $sign * v(voutn))
  let betav = mag((v(xcore.yp) + $sign * v(xcore.yn)) / (v(voutp) + $sign * v(voutn)))
  meas ac beta_now find betav at=10e6
  set beta_value = "$&beta_now"
  set voltage_plot = "$curplot"
  alter vprobep acmag = 0
  alter vproben acmag = 0
  alter vproben acphase = 0

  * current injection
  alter iprobep acmag = 1
  alter iproben acmag = 1
  alter iproben acphase = $phase
  ac dec 40 100k 10g
  * Ti = -(1 + d) / d with d the probe current as ngspice reports it, checked against a
  * gm-Ro loop of known gain
  let d = (i(vprobep) + $sign * i(vproben)) / 2
  let ti = -(1 + d) / d
  let loop = ({$voltage_plot}.tv * ti - 1) / ({$voltage_plot}.tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac fc when loop_mag=1 fall=1
  meas ac phase_fc find loop_phase at=$&fc
  let pm_now = 180 + phase_fc
  alter iprobep acmag = 0
  alter iproben acmag = 0
  alter iproben acphase = 0
  if pm_now < $worst_pm
    set worst_pm = "$&pm_now"
  end
  if fc < $worst_fc
    set worst_fc = "$&fc"
  end
end

let op_err_mv = $worst_err * 1000
print op_err_mv
if $failed = 0
  let pm_deg = $worst_pm
  let fc_mhz = $worst_fc / 1e6
  let beta = $beta_value
  print pm_deg fc_mhz beta
end
.endc
