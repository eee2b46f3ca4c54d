* Bias loops with th_core in hold as their load, for benches/biasloop.py
.include src/th_core.spice
.include benches/loopbench.spice
.param period=100n

xcore vinp vinn voutp voutn otap otan vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

* Tian probes at the four breaks that biasloop.py makes in the bias
vrefprobe xbias.ref_follow_gate xbias.ref_drive dc 0 ac 0
irefprobe 0 xbias.ref_drive dc 0 ac 0
vbetaprobe xbias.beta_n2_gate xbias.beta_gate_n dc 0 ac 0
ibetaprobe 0 xbias.beta_gate_n dc 0 ac 0
vvbnprobe xbias.vbn_follow_gate xbias.vbn_drive dc 0 ac 0
ivbnprobe 0 xbias.vbn_drive dc 0 ac 0
vcmrefprobe xbias.cmref_follow_gate xbias.cmref_drive dc 0 ac 0
icmrefprobe 0 xbias.cmref_drive dc 0 ac 0

.control
set num_threads=1

* hold at mid-scale with the arrays on, as the pm bench's first case
alter vpaths dc = 0
tran 0.1n 1.45u uic
alter vpaths dc = 1
meas tran yp_hold find v(xcore.yp) at=1.445u
meas tran yn_hold find v(xcore.yn) at=1.445u
meas tran cmc_hold find v(xcore.cmc) at=1.445u
meas tran outp_hold find v(voutp) at=1.445u
meas tran outn_hold find v(voutn) at=1.445u
meas tran top_xinp find v(xcore.xinp.top) at=1.445u
meas tran top_xinn find v(xcore.xinn.top) at=1.445u
meas tran top_xs3p find v(xcore.xs3p.top) at=1.445u
meas tran top_xs3n find v(xcore.xs3n.top) at=1.445u
meas tran top_xs4 find v(xcore.xs4.top) at=1.445u
set yp_hold = "$&yp_hold"
set yn_hold = "$&yn_hold"
set cmc_hold = "$&cmc_hold"
set outp_hold = "$&outp_hold"
set outn_hold = "$&outn_hold"
alter vtargetyp dc = $yp_hold
alter vtargetyn dc = $yn_hold
alter vtargetcmc dc = $cmc_hold
alter vtargetoutp dc = $outp_hold
alter vtargetoutn dc = $outn_hold
alter vtop_xinp dc = $&top_xinp
alter vtop_xinn dc = $&top_xinn
alter vtop_xs3p dc = $&top_xs3p
alter vtop_xs3n dc = $&top_xs3n
alter vtop_xs4 dc = $&top_xs4

* operating point on the DC paths, checked against the transient
op
let errors = vector(5)
let errors[0] = abs(v(xcore.yp) - $yp_hold)
let errors[1] = abs(v(xcore.yn) - $yn_hold)
let errors[2] = abs(v(xcore.cmc) - $cmc_hold)
let errors[3] = abs(v(voutp) - $outp_hold)
let errors[4] = abs(v(voutn) - $outn_hold)
let op_err_mv = vecmax(errors) * 1000
set op_err_mv = "$&op_err_mv"
print op_err_mv
print v(xbias.ref_drive) v(xbias.ref_node) v(vbp) v(xbias.beta_gate_n) v(xbias.beta_gate_p) v(xbias.start)

* reference loop, voltage and then current injection
alter vrefprobe acmag = 1
ac dec 40 1k 10g
let tv = -v(xbias.ref_drive) / v(xbias.ref_follow_gate)
set ref_voltage = "$curplot"
alter vrefprobe acmag = 0
alter irefprobe acmag = 1
ac dec 40 1k 10g
let d = i(vrefprobe)
let ti = -(1 + d) / d
let ref_loop = ({$ref_voltage}.tv * ti - 1) / ({$ref_voltage}.tv + ti + 2)
let ref_mag = mag(ref_loop)
let ref_phase = 180 / pi * cph(ref_loop)
let ref_gain_db = db(ref_loop)
meas ac ref_dc_db find ref_gain_db at=1e3
meas ac ref_fc when ref_mag=1 fall=1
meas ac ref_phase_fc find ref_phase at=$&ref_fc
let ref_pm = 180 + ref_phase_fc
let ref_fc_mhz = ref_fc / 1e6
set ref_pm = "$&ref_pm"
set ref_fc_mhz = "$&ref_fc_mhz"
alter irefprobe acmag = 0
wrdata biasloop_ref.txt ref_mag ref_phase

* vbn loop: the follower from vbn_drive, the unit and its cascode, voltage and then current injection
alter vvbnprobe acmag = 1
ac dec 40 1k 10g
let tv = -v(xbias.vbn_drive) / v(xbias.vbn_follow_gate)
set vbn_voltage = "$curplot"
alter vvbnprobe acmag = 0
alter ivbnprobe acmag = 1
ac dec 40 1k 10g
let d = i(vvbnprobe)
let ti = -(1 + d) / d
let vbn_loop = ({$vbn_voltage}.tv * ti - 1) / ({$vbn_voltage}.tv + ti + 2)
let vbn_mag = mag(vbn_loop)
let vbn_phase = 180 / pi * cph(vbn_loop)
let vbn_gain_db = db(vbn_loop)
meas ac vbn_dc_db find vbn_gain_db at=1e3
meas ac vbn_fc when vbn_mag=1 fall=1
meas ac vbn_phase_fc find vbn_phase at=$&vbn_fc
let vbn_pm = 180 + vbn_phase_fc
let vbn_fc_mhz = vbn_fc / 1e6
set vbn_pm = "$&vbn_pm"
set vbn_fc_mhz = "$&vbn_fc_mhz"
alter ivbnprobe acmag = 0
wrdata biasloop_vbn.txt vbn_mag vbn_phase

* vcmref loop: the follower from cmref_drive, the cmc unit and its cascode, voltage and then current injection
alter vcmrefprobe acmag = 1
ac dec 40 1k 10g
let tv = -v(xbias.cmref_drive) / v(xbias.cmref_follow_gate)
set cmref_voltage = "$curplot"
alter vcmrefprobe acmag = 0
alter icmrefprobe acmag = 1
ac dec 40 1k 10g
let d = i(vcmrefprobe)
let ti = -(1 + d) / d
let cmref_loop = ({$cmref_voltage}.tv * ti - 1) / ({$cmref_voltage}.tv + ti + 2)
let cmref_mag = mag(cmref_loop)
let cmref_phase = 180 / pi * cph(cmref_loop)
let cmref_gain_db = db(cmref_loop)
meas ac cmref_dc_db find cmref_gain_db at=1e3
meas ac cmref_fc when cmref_mag=1 fall=1
meas ac cmref_phase_fc find cmref_phase at=$&cmref_fc
let cmref_pm = 180 + cmref_phase_fc
let cmref_fc_mhz = cmref_fc / 1e6
set cmref_pm = "$&cmref_pm"
set cmref_fc_mhz = "$&cmref_fc_mhz"
alter icmrefprobe acmag = 0
wrdata biasloop_cmref.txt cmref_mag cmref_phase

* Beta multiplier. Its loop is positive feedback, stable while its gain stays below 1 at
* every frequency, so the margin is how far the largest gain stays below 0 dB.
alter vbetaprobe acmag = 1
ac dec 40 1k 10g
let tv = -v(xbias.beta_gate_n) / v(xbias.beta_n2_gate)
set beta_voltage = "$curplot"
alter vbetaprobe acmag = 0
alter ibetaprobe acmag = 1
ac dec 40 1k 10g
let d = i(vbetaprobe)
let ti = -(1 + d) / d
let beta_loop = ({$beta_voltage}.tv * ti - 1) / ({$beta_voltage}.tv + ti + 2)
let beta_mag = mag(beta_loop)
let beta_phase = 180 / pi * cph(beta_loop)
let beta_gain_db = db(beta_loop)
meas ac beta_dc_db find beta_gain_db at=1e3
meas ac beta_peak_db max beta_gain_db
let beta_margin = -beta_peak_db
set beta_margin = "$&beta_margin"
alter ibetaprobe acmag = 0
wrdata biasloop_beta.txt beta_mag beta_phase

if $op_err_mv <= 20
  echo "ref_pm_deg = $ref_pm"
  echo "ref_fc_mhz = $ref_fc_mhz"
  echo "beta_margin_db = $beta_margin"
  echo "vbn_pm_deg = $vbn_pm"
  echo "vbn_fc_mhz = $vbn_fc_mhz"
  echo "cmref_pm_deg = $cmref_pm"
  echo "cmref_fc_mhz = $cmref_fc_mhz"
end
.endc
