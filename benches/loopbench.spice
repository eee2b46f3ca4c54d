* The hold loop of boosh with its bias, Tian probes at the OTA outputs and bench-only DC paths
vsupply vdd 0 {vdd}
vss vss 0 0
xbias vdd vss vbp vcp vcn vbn vcmi vcmref vdd bias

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
bp1e p1e 0 v = {vdd} * (v(mode) * v(hold1e) + (1 - v(mode)) * v(track1e)) * (1 - v(sampled))
bp1 p1 0 v = {vdd} * (v(mode) * v(hold1) + (1 - v(mode)) * v(track1))
bp2 p2 0 v = {vdd} * (v(mode) * v(hold2) + (1 - v(mode)) * v(track2))
bp1eb p1eb 0 v = {vdd} - v(p1e)
bp1b p1b 0 v = {vdd} - v(p1)
bp2b p2b 0 v = {vdd} - v(p2)

* input at DC, the held level per side is vcm + offset
vhalf half 0 0
bsourcep sp 0 v = {vdd/2} + v(half)
bsourcen sn 0 v = {vdd/2} - v(half)
rsourcep sp vinp 100
rsourcen sn vinn 100
bvcm vcms 0 v = {vdd/2}
rvcm vcms vcm 1k
xvcm vcm 0 cap_cmim w=57.7u l=57.7u

xloop vinp vinn voutp voutn otap otan yp yn cmc vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b vdd vss holdloop

* the converter arrays, on in hold; the bench opens rload for track
rloadp voutp arrayp 1
rloadn voutn arrayn 1
xloadp arrayp 0 cap_cmim w=25.8u l=25.8u
xloadn arrayn 0 cap_cmim w=25.8u l=25.8u

* Tian probes
vprobep voutp otap dc 0 ac 0
vproben voutn otan dc 0 ac 0
iprobep 0 otap dc 0 ac 0
iproben 0 otan dc 0 ac 0

* Bench-only DC paths for the nodes that hold only charge in hold (Y, cmc). Each is a
* 10 Mohm path to its level from a hold-phase transient, plus a servo of gain 10 on the output error
* (differential for Y, common mode for cmc) that closes the loop at DC, since the open-loop gain
* would rail the outputs for a microvolt of error. The paths are 10 Mohm rather than 1 Gohm
* because about 50 pA of input-pair gate leakage would move Y by 50 mV across 1 Gohm. They are
* noiseless so that their kT/C is not counted.
rdcyp yp dcyp 10meg noisy=0
rdcyn yn dcyn 10meg noisy=0
rdccmc cmc dccmc 10meg noisy=0
vtargetyp targetyp 0 0.3
vtargetyn targetyn 0 0.3
vtargetcmc targetcmc 0 0.4
vtargetoutp targetoutp 0 0.6
vtargetoutn targetoutn 0 0.6
bdcyp dcyp 0 v = v(targetyp) + 5 * (v(voutp) - v(voutn) - v(targetoutp) + v(targetoutn))
bdcyn dcyn 0 v = v(targetyn) - 5 * (v(voutp) - v(voutn) - v(targetoutp) + v(targetoutn))
* The boost caps of the switches hold their charge in the same way, so their top plates
* get plain paths to their transient levels.
rdctop_xinp xloop.xinp.top dctop_xinp 10meg noisy=0
rdctop_xinn xloop.xinn.top dctop_xinn 10meg noisy=0
rdctop_xs3p xloop.xs3p.top dctop_xs3p 10meg noisy=0
rdctop_xs3n xloop.xs3n.top dctop_xs3n 10meg noisy=0
rdctop_xs4 xloop.xs4.top dctop_xs4 10meg noisy=0
vdctop_xinp dctop_xinp 0 1
vdctop_xinn dctop_xinn 0 1
vdctop_xs3p dctop_xs3p 0 1
vdctop_xs3n dctop_xs3n 0 1
vdctop_xs4 dctop_xs4 0 1
bdccmc dccmc 0 v = v(targetcmc) + 5 * (v(voutp) + v(voutn) - v(targetoutp) - v(targetoutn))
