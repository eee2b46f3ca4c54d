offset: held output for a zero differential input, started near its settled state
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param period=100n

* supply ramp of 5 ns from zero, en low until 400 ns, so the phase generator starts reset
vsupply vdd 0 pwl(0 0 5n {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 5n {vdd})
ven en 0 pwl(0 0 400n 0 400.1n {vdd})
vstretch stretch 0 0
bsourcep sp 0 v = v(vdd) / 2
bsourcen sn 0 v = v(vdd) / 2

xbed vdd vddc vss sp sn en stretch vinp vinn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b testbed period={period}
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

* Bench switches set every CMFB cap and the nodes that only hold charge to their designed
* levels from 300 to 390 ns, once the bias runs, and then let go. Nothing is stored between runs.
vpreset preset 0 pwl(0 0 300n 0 300.1n 1 390n 1 390.1n 0)
.model presetswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e15)
blevelcm levelcm 0 v = v(vcm)
blevelref levelref 0 v = v(vcmref)
blevelcmi levelcmi 0 v = v(vcmi)
spresetop voutp levelcm preset 0 presetswitch
spreseton voutn levelcm preset 0 presetswitch
spresetcmc xcore.cmc levelref preset 0 presetswitch
spresetrop xcore.xcmfb.refresh_outp levelcm preset 0 presetswitch
spresetron xcore.xcmfb.refresh_outn levelcm preset 0 presetswitch
spresetrcp xcore.xcmfb.refresh_cmcp levelref preset 0 presetswitch
spresetrcn xcore.xcmfb.refresh_cmcn levelref preset 0 presetswitch
spresetyp xcore.yp levelcmi preset 0 presetswitch
spresetyn xcore.yn levelcmi preset 0 presetswitch

* The first track phase starts at the 500 ns clock rise, so the fourth sample is taken at the
* 0.85 us clock fall and read 45 ns later. From the fourth to the tenth sample the offset of the
* drawn core moved by 0.002 mV at typ, and a strain shift by 0.001 mV.
.save v(voutp) v(voutn)
.control
set num_threads=1
tran 0.2n 0.9u uic
* read the difference itself, since a measure keeps about six digits of its value
let held = v(voutp) - v(voutn)
meas tran held_read find held at=0.895u
let offset_mv = held_read * 1000
print offset_mv
.endc
.end
