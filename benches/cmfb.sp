* cmfb start-up from empty caps with the ota and its hold load
.include src/ota.spice
.include src/cmfb.spice

.param cload=1.6p cfeedback=1p

* supplies
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vcmi vcmi 0 0.3

* bias references: unit diodes fed by ideal 10 uA
ibn vdd vbn 10u
xbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
ibp vbp 0 10u
xbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
icmref vdd vcmref 10u
xcmref vcmref vcmref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
vwsn wsn 0 0.2
icn vdd vcn 10u
xcn vcn vcn wsn 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
vwsp vdd wsp 0.23
icp vcp 0 10u
xcp vcp vcp wsp vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* phases: p1 while clk is high, p2 while it is low, 1 ns apart
vp1 p1 0 pulse(0 {vdd} 0.5n 0.1n 0.1n 48.8n 100n)
vp1b p1b 0 pulse({vdd} 0 0.5n 0.1n 0.1n 48.8n 100n)
vp2 p2 0 pulse(0 {vdd} 50.5n 0.1n 0.1n 48.8n 100n)
vp2b p2b 0 pulse({vdd} 0 50.5n 0.1n 0.1n 48.8n 100n)

* device under test
xota inp inn outp outn cmc vbp vcp vcn vbn vdd 0 ota
xcmfb outp outn cmc vcm vcmref p1 p1b p2 p2b vdd 0 cmfb
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* flip-around loop around the ota, bench switches
* The 1 Gohm paths give the inputs a DC level before the first track phase.
cfeedbackp outp inn {cfeedback}
cfeedbackn outn inp {cfeedback}
sresetp inp vcmi p1 0 switch
sresetn inn vcmi p1 0 switch
sshort outp outn p1 0 switch
rleakp inp vcmi 1g
rleakn inn vcmi 1g
.model switch sw vt=0.5 vh=0.05 ron=500 roff=1e12

* every cmfb cap starts empty
.ic v(outp)=0 v(outn)=0 v(cmc)=0
+ v(xcmfb.refresh_outp)=0 v(xcmfb.refresh_cmcp)=0 v(xcmfb.refresh_outn)=0 v(xcmfb.refresh_cmcn)=0

.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(cmc)
tran 0.1n 4u

* output CM 45 ns into each hold phase
let cm = (v(outp) + v(outn)) / 2 - v(vcm)
let err = abs(cm) * 1e3
let last = 0
let err30 = -1
let clock = 1
while clock <= 40
  let tsample = (clock - 1) * 100e-9 + 95.5e-9
  let e = -1
  meas tran e find err at=$&tsample
  if e < 0
    let last = -1
    break
  end
  if e >= 20
    let last = clock
  end
  if clock = 30
    let err30 = e
  end
  let clock = clock + 1
end
if last >= 0
  let cm_clock = last + 1
  echo "cm_clock = $&cm_clock"
end
if err30 >= 0
  echo "cm_err_mv = $&err30"
end
.endc
.end
