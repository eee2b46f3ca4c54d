* th_core: the sampling core, the part to be drawn

.subckt th_core vinp vinn voutp voutn otap otan vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b vdd vss

* input switches on p1
xinp vinp xp p1 p1b vdd vss bootsw
xinn vinn xn p1 p1b vdd vss bootsw

* hold capacitors and S2
xsamp xp yp vcmi p1e vss sampler
xsamn xn yn vcmi p1e vss sampler

* S3 closes the loop around Ch in hold
xs3p voutp xp p2 p2b vdd vss bootsw wcb=20u
xs3n voutn xn p2 p2b vdd vss bootsw wcb=20u

* yp drives the inverting input, so the loop through Ch is negative. The OTA outputs leave
* the core on their own ports, which the level above joins to voutp and voutn.
xota yn yp otap otan cmc vbp vcp vcn vbn vdd vss ota
xcmfb voutp voutn cmc vcm vcmref p1 p1b p2 p2b vdd vss cmfb

* S4 resets the outputs in track
xs4 voutp voutn p1 p1b vdd vss bootsw wcb=20u

* S4's static gate: after power-up with en low no hold phase has charged S4's boost cap, so its gate
* sits near vdd - Vt and S4 is off at slow. This gate then holds the outputs together.
xs4n voutp p1 voutn vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.6p pd=4.6u as=1.2p ps=9.2u
xs4p voutp p1b voutn vdd sg13_lv_pmos w=8u l=0.13u ng=4 ad=1.2p pd=9.2u as=1.8p ps=13.8u
.ends
