* ota open-loop gain, loop crossover and margins with its hold load
.include src/ota.spice

.param cload=1.6p

* supplies
vdd vdd 0 {vdd}
vddota vddota 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 0.3

* bias references: unit diodes fed by ideal 10 uA
ibn vdd vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
ibp vbp 0 10u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
icmref vdd vcmref 10u
xcmref vcmref vcmref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* Cascode gates: the unit cascode diode sits on 0.2 V (0.23 V for PMOS), which
* puts about Vdsat + 70 mV across the unit source under it at slow.
vwsn wsn 0 0.2
icn vdd vcn 10u
xcn vcn vcn wsn 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
vwsp vdd wsp 0.23
icp vcp 0 10u
xcp vcp vcp wsp vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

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
bcm cm 0 v = v(vcmref) + 20 * ((v(outp) + v(outn)) / 2 - v(vcm))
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

* balanced operating point
op
let idd = -i(vddota)
let gm = @n.xota.xinp.nsg13_lv_pmos[gm]
let cgg_ff = @n.xota.xinp.nsg13_lv_pmos[cgg] * 1e15
let vocm = (v(outp) + v(outn)) / 2
print cgg_ff vocm v(cmc) v(vcmref) v(xota.foldp) v(xota.refn) v(xota.sourcep) v(xota.refp) v(xota.tail) v(xota.gatenp) v(xota.gatepp)
let idd_ua = idd * 1e6
let gm_ms = gm * 1e3
echo "idd_ua = $&idd_ua"
echo "gm_ms = $&gm_ms"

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

* gain at vcm +- 0.2 V per side
alter @vaccm[acmag] = 0
alter @vacp[acmag] = 0.5
alter @vacn[acmag] = 0.5
alter vodset dc = 0.4
ac dec 10 10 10k
let gain = db(v(outp) - v(outn))
meas ac gain_swing_db find gain at=100
echo "gain_swing_db = $&gain_swing_db"
.endc
.end
