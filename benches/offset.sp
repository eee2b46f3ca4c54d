offset: held output for a zero differential input, started near its settled state
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param period=100n start_cmc=0.4 start_cmi=0.3

* DC supply; en low for the operating point, so the phase generator starts reset
vsupply vdd 0 {vdd}
vss vss 0 0
vconverter vddc 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vstretch stretch 0 0
bsourcep sp 0 v = {vdd/2}
bsourcen sn 0 v = {vdd/2}

xbed vdd vddc vss sp sn en stretch voutp voutn vcm testbed period={period}

* Every CMFB cap and the nodes that only hold charge start at their designed levels. The
* levels of vcmref and vcmi come from an operating point first, since they follow the corner.
.ic v(voutp)={vdd/2} v(voutn)={vdd/2}
+ v(xbed.xdut.xcore.cmc)={start_cmc}
+ v(xbed.xdut.xcore.xcmfb.refresh_outp)={vdd/2} v(xbed.xdut.xcore.xcmfb.refresh_outn)={vdd/2}
+ v(xbed.xdut.xcore.xcmfb.refresh_cmcp)={start_cmc} v(xbed.xdut.xcore.xcmfb.refresh_cmcn)={start_cmc}
+ v(xbed.xdut.xcore.yp)={start_cmi} v(xbed.xdut.xcore.yn)={start_cmi}
+ v(xbed.xdut.xcore.xp)={vdd/2} v(xbed.xdut.xcore.xn)={vdd/2}

* the sixth sample, 45 ns into its hold
.save v(voutp) v(voutn) v(xbed.xdut.vcmref) v(xbed.xdut.vcmi)
.control
set num_threads=1
op
let cmc_level = v(xbed.xdut.vcmref)
let cmi_level = v(xbed.xdut.vcmi)
alterparam start_cmc = $&cmc_level
alterparam start_cmi = $&cmi_level
reset
tran 0.2n 0.6u
meas tran held find v(voutp,voutn) at=0.595u
let offset_mv = held * 1000
print offset_mv
.endc
.end
