* The hold loop of th_core with its bias, Tian probes at the OTA output ports and bench-only DC paths
* The deck places th_core as xcore with its OTA outputs on otap and otan, while the rest of the
* loop hangs on voutp and voutn. The probes join them, and the DC paths reach into xcore.
vsupply vdd 0 dc {vdd} pwl(0 0 5n {vdd})
vss vss 0 0
xbias vdd vss vbp vcp vcn vbn vcmi vcmref vdd bias
* An operating point can land on the bias's zero-current state, which the start-up branch
* leaves only in a transient, so Newton starts from the multiplier's running levels.
.nodeset v(xbias.beta_gate_n)=0.25 v(xbias.beta_gate_p)={vdd-0.3}

* Phases start in hold while mode is 1 and in track while it is 0, so the operating
* point is the state under test. In both, a read 45 ns into a period sees that state.
vmode mode 0 1
* sampled = 1 holds p1e low, the state just after the sampling instant
vsampled sampled 0 0
vhold1e hold1e 0 pulse(0 1 {period/2 + 2n} 100p 100p {period/2 - 4n} {period})
vhold1 hold1 0 pulse(0 1 {period/2 + 1.5n} 100p 100p {period/2 - 3n} {period})
vhold2 hold2 0 pulse(1 0 {period/2} 100p 100p {period/2} {period})
vtrack1e track1e 0 pulse(1 0 {period/2 - 1.9n} 100p 100p {period/2 + 4n} {period})
vtrack1 track1 0 pulse(1 0 {period/2 - 1.4n} 100p 100p {period/2 + 3n} {period})
vtrack2 track2 0 pulse(0 1 {period/2} 100p 100p {period/2} {period})
bp1e p1e 0 v = v(vdd) * (v(mode) * v(hold1e) + (1 - v(mode)) * v(track1e)) * (1 - v(sampled))
bp1 p1 0 v = v(vdd) * (v(mode) * v(hold1) + (1 - v(mode)) * v(track1))
bp2 p2 0 v = v(vdd) * (v(mode) * v(hold2) + (1 - v(mode)) * v(track2))
bp1eb p1eb 0 v = v(vdd) - v(p1e)
bp1b p1b 0 v = v(vdd) - v(p1)
bp2b p2b 0 v = v(vdd) - v(p2)

* input at DC, the held level per side is vcm + offset
vhalf half 0 0
bsourcep sp 0 v = v(vdd)/2 + v(half)
bsourcen sn 0 v = v(vdd)/2 - v(half)
rsourcep sp vinp 100
rsourcen sn vinn 100
bvcm vcms 0 v = v(vdd)/2
rvcm vcms vcm 1k
xvcm vcm 0 cap_cmim w=57.7u l=57.7u

* the converter arrays, on in hold; the bench opens rload for track
rloadp voutp arrayp 1
rloadn voutn arrayn 1
xloadp arrayp 0 cap_cmim w=25.8u l=25.8u
xloadn arrayn 0 cap_cmim w=25.8u l=25.8u

* The transient starts from 0 V on every node (uic) under a 5 ns supply ramp. Once the bias
* runs, bench switches set the CMFB caps, Y and the outputs to their designed levels from 300
* to 390 ns and let go, so the loop starts defined and settles within the run.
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

* Tian probes
vprobep voutp otap dc 0 ac 0
vproben voutn otan dc 0 ac 0
iprobep 0 otap dc 0 ac 0
iproben 0 otan dc 0 ac 0

* Bench-only DC paths for the nodes of the core that hold only charge in hold (Y, cmc). Each is a
* 10 Mohm path to its level from a hold-phase transient, plus a servo of gain 10 on the output error
* (differential for Y, common mode for cmc) that closes the loop at DC, since the open-loop gain
* would rail the outputs for a microvolt of error. The paths are 10 Mohm rather than 1 Gohm
* because about 50 pA of input-pair gate leakage would move Y by 50 mV across 1 Gohm. They are
* noiseless so that their kT/C is not counted. While paths is 0 (in every transient) the far end
* of each path follows its node, so no current flows and the transient sees the core alone.
vpaths paths 0 1
rdcyp xcore.yp dcyp 10meg noisy=0
rdcyn xcore.yn dcyn 10meg noisy=0
rdccmc xcore.cmc dccmc 10meg noisy=0
vtargetyp targetyp 0 0.3
vtargetyn targetyn 0 0.3
vtargetcmc targetcmc 0 0.4
vtargetoutp targetoutp 0 0.6
vtargetoutn targetoutn 0 0.6
bdcyp dcyp 0 v = v(paths) * (v(targetyp) + 5 * (v(voutp) - v(voutn) - v(targetoutp) + v(targetoutn)))
+ + (1 - v(paths)) * v(xcore.yp)
bdcyn dcyn 0 v = v(paths) * (v(targetyn) - 5 * (v(voutp) - v(voutn) - v(targetoutp) + v(targetoutn)))
+ + (1 - v(paths)) * v(xcore.yn)
bdccmc dccmc 0 v = v(paths) * (v(targetcmc) + 5 * (v(voutp) + v(voutn) - v(targetoutp) - v(targetoutn)))
+ + (1 - v(paths)) * v(xcore.cmc)
* The boost caps of the switches hold their charge in the same way, so their top plates
* get plain paths to their transient levels.
rdctop_xinp xcore.xinp.top dctop_xinp 10meg noisy=0
rdctop_xinn xcore.xinn.top dctop_xinn 10meg noisy=0
rdctop_xs3p xcore.xs3p.top dctop_xs3p 10meg noisy=0
rdctop_xs3n xcore.xs3n.top dctop_xs3n 10meg noisy=0
rdctop_xs4 xcore.xs4.top dctop_xs4 10meg noisy=0
vtop_xinp top_xinp 0 1
vtop_xinn top_xinn 0 1
vtop_xs3p top_xs3p 0 1
vtop_xs3n top_xs3n 0 1
vtop_xs4 top_xs4 0 1
bdctop_xinp dctop_xinp 0 v = v(paths) * v(top_xinp) + (1 - v(paths)) * v(xcore.xinp.top)
bdctop_xinn dctop_xinn 0 v = v(paths) * v(top_xinn) + (1 - v(paths)) * v(xcore.xinn.top)
bdctop_xs3p dctop_xs3p 0 v = v(paths) * v(top_xs3p) + (1 - v(paths)) * v(xcore.xs3p.top)
bdctop_xs3n dctop_xs3n 0 v = v(paths) * v(top_xs3n) + (1 - v(paths)) * v(xcore.xs3n.top)
bdctop_xs4 dctop_xs4 0 v = v(paths) * v(top_xs4) + (1 - v(paths)) * v(xcore.xs4.top)
