* ota open-loop gain, loop crossover, margins and saturation at full scale with its hold load
.include src/ota.spice
.include src/bias.spice

.param cload=1.6p

* supplies; the ota has its own, so its current can be read
vdd vdd 0 {vdd}
vddota vddota 0 {vdd}
vcm vcm 0 {vdd/2}
xbias vdd 0 vbp vcp vcn vbn vcmi vcmref vdd bias

* device under test
xota inp inn outp outn cmc vbp vcp vcn vbn vddota 0 ota
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* DC loops, open above a few uHz
* The differential loop holds v(outp) - v(outn) at v(vodset), and the common-mode
* loop holds the output CM at vcm through cmc.
vodset vodset 0 0
bdiff diff 0 v = v(outp) - v(outn) - v(vodset)
rdiff diff diffslow 1meg
cdiff diffslow 0 1
vcmtrim cmtrim 0 dc 0
bcm cm 0 v = v(vcmref) + v(cmtrim) + 20 * ((v(outp) + v(outn)) / 2 - v(vcm))
rcm cm cmslow 1meg
ccm cmslow 0 1

* stimulus
binp inpdc 0 v = v(vcmi) - 0.5 * v(diffslow)
binn inndc 0 v = v(vcmi) + 0.5 * v(diffslow)
vacp inp inpdc dc 0 ac 0.5
vacn inn inndc dc 0 ac 0.5 180
vaccm cmc cmslow dc 0 ac 0

.control
set num_threads=1
save all

* balanced operating point; the CM servo then starts from the cmc that the ota needs, so that its
* finite gain leaves no CM error at the full-scale points
op
let trim = v(cmc) - v(vcmref)
alter vcmtrim dc = $&trim
op
let idd = -i(vddota)
let gm = @n.xota.xinp.nsg13_lv_pmos[gm]
let cgg_ff = @n.xota.xinp.nsg13_lv_pmos[cgg] * 1e15
let vocm = (v(outp) + v(outn)) / 2
print cgg_ff vocm v(cmc) v(vcmref) v(vcmi) v(xota.foldp) v(xota.refn) v(xota.sourcep) v(xota.refp) v(xota.tail) v(xota.gatenp) v(xota.gatepp)
let idd_ua = idd * 1e6
let gm_ms = gm * 1e3
* the ota's own share of the output CM error: the SC loop holds cmc - vcmref across the sense caps
let cmc_err_mv = (v(cmc) - v(vcmref)) * 1e3
echo "idd_ua = $&idd_ua"
echo "gm_ms = $&gm_ms"
echo "cmc_err_mv = $&cmc_err_mv"

* differential loop
ac dec 40 10 10g
let a = v(outp) - v(outn)
let t = a * 0.65
let tmag = mag(t)
let tph = 180 / pi * cph(t)
let gain = db(a)
meas ac gain_db find gain at=100
let fc = -1
meas ac fc when tmag=1 fall=1
let pm = -999
if fc > 0
  meas ac phase_fc find tph at=fc
  let pm = 180 + phase_fc
  let fc_mhz = fc / 1e6
  echo "fc_mhz = $&fc_mhz"
  echo "pm_deg = $&pm"
end
echo "gain_db = $&gain_db"

* common-mode loop in hold: sense caps from both outputs to cmc
alter @vacp[acmag] = 0
alter @vacn[acmag] = 0
alter @vaccm[acmag] = 1
ac dec 40 10 10g
let acm = (v(outp) + v(outn)) / 2 / v(cmc)
let ycmc = -i(vaccm) / v(cmc)
let s = 2 * pi * frequency * j(1)
let csense = 253e-15
let tcm = -acm * 2 * csense * s / (2 * csense * s + ycmc)
let tcmmag = mag(tcm)
let tcmph = 180 / pi * cph(tcm)
let fccm = -1
meas ac fccm when tcmmag=1 fall=1
if fccm > 0
  meas ac phase_cm find tcmph at=fccm
  let cm_pm = 180 + phase_cm
  let cm_fc_mhz = fccm / 1e6
  echo "cm_fc_mhz = $&cm_fc_mhz"
  echo "cm_pm_deg = $&cm_pm"
end

* gain at vcm +- 0.2 V per side, the worse of the two polarities
alter @vaccm[acmag] = 0
alter @vacp[acmag] = 0.5
alter @vacn[acmag] = 0.5
set swing_worst = 1000
foreach level 0.4 -0.4
  alter vodset dc = $level
  ac dec 10 10 10k
  let gain = db(v(outp) - v(outn))
  let swing_now = 1000
  meas ac swing_now find gain at=100
  if swing_now < $swing_worst
    set swing_worst = "$&swing_now"
  end
end
if $swing_worst < 1000
  echo "gain_swing_db = $swing_worst"
end

* saturation at the full-scale hold levels, outputs at vcm +- 0.2 V per side
* Each margin is Vds - vdss (PSP), in magnitude for PMOS. A probe that fails leaves its
* margin at 1e9, and an operating point off its levels also voids the figure.
set sat_failed = 0
set sat_worst = 1e6
set sat_device = none
foreach level 0.4 -0.4
  alter vodset dc = $level
  op
  let vod_err = abs(v(outp) - v(outn) - $level)
  let cm_err = abs((v(outp) + v(outn)) / 2 - v(vcm))
  if vod_err > 1e-3
    set sat_failed = 1
  end
  if cm_err > 1e-3
    set sat_failed = 1
  end
  foreach device xtail xinp xinn xsourcep xsourcen xcaspp xcaspn xrefp_source xrefp_cas
    let margin = 1e9
    let margin = abs(@n.xota.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_pmos[vdss])
    if margin > 1e8
      set sat_failed = 1
    end
    let margin_mv = margin * 1000
    if margin_mv < $sat_worst
      set sat_worst = "$&margin_mv"
      set sat_device = "$device"
    end
  end
  foreach device xsinkp xsinkn xcmcp xcmcn xcasnp xcasnn xrefn_sink xrefn_cas
    let margin = 1e9
    let margin = abs(@n.xota.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_nmos[vdss])
    if margin > 1e8
      set sat_failed = 1
    end
    let margin_mv = margin * 1000
    if margin_mv < $sat_worst
      set sat_worst = "$&margin_mv"
      set sat_device = "$device"
    end
  end
  foreach device xboostnp.xtail xboostnp.xsense xboostnp.xref xboostnp.xload_mirror xboostnp.xload_out xboostnn.xtail xboostnn.xsense xboostnn.xref xboostnn.xload_mirror xboostnn.xload_out xboostpp.xdiode_sense xboostpp.xdiode_ref xboostpp.xsource_out xboostpp.xsource_mirror xboostpn.xdiode_sense xboostpn.xdiode_ref xboostpn.xsource_out xboostpn.xsource_mirror
    let margin = 1e9
    let margin = abs(@n.xota.{$device}.nsg13_lv_pmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_pmos[vdss])
    if margin > 1e8
      set sat_failed = 1
    end
    let margin_mv = margin * 1000
    if margin_mv < $sat_worst
      set sat_worst = "$&margin_mv"
      set sat_device = "$device"
    end
  end
  foreach device xboostnp.xsink_out xboostnp.xsink_mirror xboostnp.xcas_out xboostnp.xcas_mirror xboostnn.xsink_out xboostnn.xsink_mirror xboostnn.xcas_out xboostnn.xcas_mirror xboostpp.xtail xboostpp.xsense xboostpp.xref xboostpp.xload_mirror xboostpp.xload_out xboostpn.xtail xboostpn.xsense xboostpn.xref xboostpn.xload_mirror xboostpn.xload_out
    let margin = 1e9
    let margin = abs(@n.xota.{$device}.nsg13_lv_nmos[vds]) - abs(@n.xota.{$device}.nsg13_lv_nmos[vdss])
    if margin > 1e8
      set sat_failed = 1
    end
    let margin_mv = margin * 1000
    if margin_mv < $sat_worst
      set sat_worst = "$&margin_mv"
      set sat_device = "$device"
    end
  end
end
echo "smallest margin at $sat_device"
if $sat_failed = 0
  echo "sat_margin_mv = $sat_worst"
end
.endc
.end
