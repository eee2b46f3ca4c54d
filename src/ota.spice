* ota: gain-boosted fully differential folded cascode

* Unit devices, 10 uA each by design (the bias gives 8.8 uA at typ): PMOS 32u/1u on vbp,
* NMOS 16u/1.5u on vbn, NMOS 16u/1u on cmc.
* They run near weak inversion, so the four devices of an output stack fit between the rails
* at 1.08 V. Every finger is at most 8 um wide, because the kit's PMOS model loses current in
* single fingers wider than about 16 um, and every device of a mirror family has the same
* finger width, because the NMOS current per um still depends on it.

* booster for an NMOS cascode: PMOS pair folded into NMOS units, output at the cascode gate
.subckt ota_nboost sense ref out vbp vcn vbn vdd vss
xtail tail vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
xsense fold_out sense tail vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xref fold_mirror ref tail vdd sg13_lv_pmos w=16u l=1u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u

* fold units leave 5 uA in each cascode branch
xsink_out fold_out vbn vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xsink_mirror fold_mirror vbn vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
* half the density of the replica cascode, so the fold units sit above refn
xcas_out out vcn fold_out vss sg13_lv_nmos w=32u l=1u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
xcas_mirror mirror vcn fold_mirror vss sg13_lv_nmos w=32u l=1u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
xload_mirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_out out mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* 150 fF puts the booster's unity gain near 45 MHz, below its internal poles
xcomp out vss cap_cmim w=10u l=10u
.ends ota_nboost

* booster for a PMOS cascode: NMOS pair with mirrored outputs
* The output must reach vdd - 0.37 V at ff, 125 C, which a folded cascode output cannot.
.subckt ota_pboost sense ref out vbp vcp vbn vdd vss
xtail tail vbn vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
* narrow pair for a high Vgs, which keeps it saturated under the wide mirrors
xsense dsense sense tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xref dref ref tail vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xdiode_sense dsense dsense vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xdiode_ref dref dref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xsource_out out dref vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xsource_mirror mirror dsense vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
* long, so the mirror and output nodes at different voltages still carry equal currents
xload_mirror mirror mirror vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xload_out out mirror vss vss sg13_lv_nmos w=4u l=4u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcomp out vss cap_cmim w=10u l=10u
.ends ota_pboost

.subckt ota inp inn outp outn cmc vbp vcp vcn vbn vdd vss

* input pair and tail
* tail: 24 units, 240 uA, for gm above 1.2 mS at slow
xtail tail vbp vdd vdd sg13_lv_pmos w=768u l=1u ng=96 as=117.6p ad=115.2p ps=813.4u pd=796.8u
* pair: 60 um2 each for offset, wells tied to the sources
xinp foldn inp tail tail sg13_lv_pmos w=120u l=0.5u ng=30 as=19.2p ad=18p ps=137.6u pd=129u
xinn foldp inn tail tail sg13_lv_pmos w=120u l=0.5u ng=30 as=19.2p ad=18p ps=137.6u pd=129u

* folding sinks, 180 uA per side against 120 uA of input and 60 uA of cascode
* 10 vbn units and 8 cmc units. The vbn units are set open loop by the bias block, which sits
* apart from the core, and the cmfb trims the cmc units to whatever the vbn units do not carry.
* With 14 vbn and 4 cmc units a strain gradient that moved the vbn units 2.6 % against their
* replica moved the cmc units' current about 9 % and the offset of a mismatch sample by 0.22 mV;
* with 8 cmc units their current moves about a third as far (doc/failures.md, Strain). The cmc
* units' gm and their gate capacitance on the cmfb sense caps both double; cm_pm stays above
* 79 deg.
* While the pair slews at the start of hold one fold node takes the whole tail. With 40 uA of
* cascode current the NMOS cascode turned off there and its booster wound its gate down to
* about 0.11 V, and the output overshot until the booster slewed back.
xsinkp foldp vbn vss vss sg13_lv_nmos w=160u l=1.5u ng=20 as=26.4p ad=24p ps=182.6u pd=166u $ 10 units of 16u/1.5u, 100 uA
xsinkn foldn vbn vss vss sg13_lv_nmos w=160u l=1.5u ng=20 as=26.4p ad=24p ps=182.6u pd=166u $ 10 units of 16u/1.5u, 100 uA
xcmcp foldp cmc vss vss sg13_lv_nmos w=128u l=1u ng=16 as=21.6p ad=19.2p ps=149.4u pd=132.8u $ 8 units of 16u/1u, 80 uA at balance
xcmcn foldn cmc vss vss sg13_lv_nmos w=128u l=1u ng=16 as=21.6p ad=19.2p ps=149.4u pd=132.8u $ 8 units of 16u/1u, 80 uA at balance

* NMOS cascodes
* L = 0.18 um raises Vth without raising vdss, which keeps the booster output above its
* own floor at ff, 125 C
xcasnp outp gatenp foldp vss sg13_lv_nmos w=64u l=0.18u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u
xcasnn outn gatenn foldn vss sg13_lv_nmos w=64u l=0.18u ng=16 as=10.8p ad=9.6p ps=77.4u pd=68.8u

* PMOS sources and cascodes
* sources: 6 units, 60 uA per side, which keeps the NMOS cascode on through the slew above
xsourcep sourcep vbp vdd vdd sg13_lv_pmos w=192u l=1u ng=24 as=31.2p ad=28.8p ps=215.8u pd=199.2u
xsourcen sourcen vbp vdd vdd sg13_lv_pmos w=192u l=1u ng=24 as=31.2p ad=28.8p ps=215.8u pd=199.2u
* cascodes: wells on their sources for the lowest vdss
xcaspp outp gatepp sourcep sourcep sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u
xcaspn outn gatepn sourcen sourcen sg13_lv_pmos w=256u l=0.25u ng=32 as=40.8p ad=38.4p ps=282.2u pd=265.6u

* replica levels for the boosters
* refn = vcn - Vgs of the replica cascode and vdd - refp = Vsg of vcp's diode - Vsg of its
* replica, both about 0.17 V at 125 C and 1.08 V. The bias block sizes vcn and vcp for that.
xrefn_sink refn vbn vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xrefn_cas vdd vcn refn vss sg13_lv_nmos w=24u l=0.5u ng=3 as=4.8p ad=4.8p ps=33.2u pd=33.2u
xrefp_source refp vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u
xrefp_cas vss vcp refp refp sg13_lv_pmos w=32u l=1u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u

* cascode boosters
xboostnp foldp refn gatenp vbp vcn vbn vdd vss ota_nboost
xboostnn foldn refn gatenn vbp vcn vbn vdd vss ota_nboost
xboostpp sourcep refp gatepp vbp vcp vbn vdd vss ota_pboost
xboostpn sourcen refp gatepn vbp vcp vbn vdd vss ota_pboost
.ends ota
