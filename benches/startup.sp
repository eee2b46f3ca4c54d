bias start-up from a supply ramp, with the loads each bias line sees in the OTA and sampler
.include ../src/bias.spice

.param tramp=100n

* supply ramp
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbiassense vdd vdd_bias 0
vstartsense vdd vdds 0

xbias vdd_bias 0 vbp vcp vcn vbn vcmi vcmref vdds bias

* Bench switches hold the multiplier in its zero-current state (PMOS gates at the supply, NMOS
* gates at ground) until vdd passes 90%, so the ramp itself cannot start it and only the
* start-up branch can. Without that branch the bias stays off from there.
vhold hold 0 pwl(0 1 {0.9*tramp} 1 {0.9*tramp + 1n} 0)
sholdp xbias.beta_gate_p vdd hold 0 holdswitch
sholdn xbias.beta_gate_n 0 hold 0 holdswitch
.model holdswitch sw(vt=0.5 vh=0.1 ron=100 roff=1e15)

* vbn: NMOS unit and the tail and folding gates
* Each NMOS load sits under a cascode on vcn, as the OTA's sinks do. With its drain on the
* ramping supply, the unit's own drain-induced barrier lowering moved its current by 5 % over
* the last tenth of the 100 us ramp, which is the bench's and not the bias block's.
vload_vbn vdd load_vbn 0
xload_vbn_cas load_vbn vcn load_vbn_mid 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_vbn load_vbn_mid vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
c_vbn vbn 0 0.3p

* vbp: PMOS unit and the load gates
vload_vbp load_vbp 0 0
xload_vbp load_vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
c_vbp vbp 0 0.3p

* vcn: NMOS cascode unit on a vbn unit
vload_vcn vdd load_vcn 0
xload_vcn load_vcn vcn load_vcn_mid 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_vcn_bottom load_vcn_mid vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
c_vcn vcn 0 0.3p

* vcp: PMOS cascode unit under a vbp unit
vload_vcp load_vcp 0 0
xload_vcp load_vcp vcp load_vcp_mid vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xload_vcp_top load_vcp_mid vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
c_vcp vcp 0 0.3p

* vcmi: both Y plates through their S2 switches, and a 300 kohm readout
vload_vcmi load_vcmi 0 0
xload_vcmi vcmi load_vcmi 0 rppd w=0.5u l=575u
c_vcmi vcmi 0 1p

* vcmref: NMOS unit and the refresh caps
vload_vcmref vdd load_vcmref 0
xload_vcmref_cas load_vcmref vcn load_vcmref_mid 0 sg13_lv_nmos w=2u l=0.25u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_vcmref load_vcmref_mid vcmref 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
c_vcmref vcmref 0 0.1p

.save v(vdd) i(vload_vbn) i(vload_vbp) i(vload_vcn) i(vload_vcp) i(vload_vcmi) i(vload_vcmref) i(vstartsense) i(vbiassense)
.tran 1n {tramp+10u} 0 5n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) i(vload_vbn) i(vload_vbp) i(vload_vcn) i(vload_vcp) i(vload_vcmi) i(vload_vcmref) i(vstartsense) i(vbiassense)
let last = length(time) - 1
let ibias_ua = 1e6 * (i(vbiassense)[last] + i(vstartsense)[last])
let istart_ua = 1e6 * i(vstartsense)[last]
print ibias_ua
print istart_ua
.endc

.end
