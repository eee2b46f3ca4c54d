droop: a full-scale sample held 1 us, drift per 50 ns of hold
.include src/boosh.spice
.include src/th_core.spice
.include benches/bench.spice
.param tramp=100n period=100n

vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
vconverter vddc 0 pwl(0 0 {tramp} {vdd})
ben en 0 v = v(vdd)

* +FS taken by clock 41 (fall at 4.05 us), whose hold is stretched to 5.3 us
bsourcep sp 0 v = v(vdd)/2 + 0.2
bsourcen sn 0 v = v(vdd)/2 - 0.2
vstretch stretch 0 pwl(0 0 4.06u 0 4.0601u 1 5.29u 1 5.2901u 0)

xbed vdd vddc vss sp sn en stretch vinp vinn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b testbed period={period}
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

.save v(xbed.clk) v(voutp) v(voutn)
.control
set num_threads=1
* every node starts at 0 V under the supply ramp, so latches and caps start defined
tran 0.2n 5.2u uic
* the drift is read as a difference of the held value from its start, since a measure keeps
* about six digits of its value
let held = v(voutp) - v(voutn)
meas tran early find held at=4.1u
let drift = held - early
meas tran late find drift at=5.1u
let droop_mv = abs(late) / 20 * 1000
print droop_mv
.endc
.end
