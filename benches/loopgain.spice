* Loop gain by Tian's method for each case that the deck lists: modes (1 hold, 0 track),
* levels (input per side), loads (ohm to the arrays) and phase (180 differential, 0 common).
* The figures are printed only if every case's operating point is within 20 mV of its
* transient and every OTA device is saturated.
.control
set worst_pm = 1000
set worst_fc = 1e12
set worst_err = 0
set worst_sat = 1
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
  tran 0.1n 1.05u

  * levels 45 ns into the last period, in the state under test
  meas tran yp_hold find v(yp) at=1.045u
  meas tran yn_hold find v(yn) at=1.045u
  meas tran cmc_hold find v(cmc) at=1.045u
  meas tran outp_hold find v(voutp) at=1.045u
  meas tran outn_hold find v(voutn) at=1.045u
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
  foreach switch xinp xinn xs3p xs3n xs4
    meas tran top_level find v(xloop.{$switch}.top) at=1.045u
    alter vdctop_{$switch} dc = $&top_level
  end
  op
  let errors = vector(5)
  let errors[0] = abs(v(yp) - $yp_hold)
  let errors[1] = abs(v(yn) - $yn_hold)
  let errors[2] = abs(v(cmc) - $cmc_hold)
  let errors[3] = abs(v(voutp) - $outp_hold)
  let errors[4] = abs(v(voutn) - $outn_hold)
  let err = vecmax(errors)
  let sat = 1
  foreach device xtail xinp xinn xcaspp xcaspn xsourcep xsourcen
    let margin = abs(@n.xloop.xota.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xloop.xota.{$device}.nsg13_lv_pmos[vdss])
    if margin < sat
      let sat = margin
    end
  end
  foreach device xsinkp xsinkn xcmcp xcmcn xcasnp xcasnn
    let margin = @n.xloop.xota.{$device}.nsg13_lv_nmos[vds] - @n.xloop.xota.{$device}.nsg13_lv_nmos[vdss]
    if margin < sat
      let sat = margin
    end
  end
  if err > $worst_err
    set worst_err = "$&err"
  end
  if sat < $worst_sat
    set worst_sat = "$&sat"
  end
  if err > 0.02
    set failed = 1
  end
  if sat < 0
    set failed = 1
  end

  * voltage injection
  alter vprobep acmag = 1
  alter vproben acmag = 1
  alter vproben acphase = $phase
  ac dec 40 100k 10g
  let tv = -(v(otap) + $sign * v(otan)) / (v(voutp) + $sign * v(voutn))
  let betav = mag((v(yp) + $sign * v(yn)) / (v(voutp) + $sign * v(voutn)))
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
let sat_margin_mv = $worst_sat * 1000
print op_err_mv sat_margin_mv
if $failed = 0
  let pm_deg = $worst_pm
  let fc_mhz = $worst_fc / 1e6
  let beta = $beta_value
  print pm_deg fc_mhz beta
end
.endc
