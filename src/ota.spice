* ota: gain-boosted fully differential folded cascode

* The unit devices of the bias block have an intrinsic gain of only 15 to 25 at the
* Vds they get here, so a plain folded cascode reaches about 45 dB. Each cascode
* therefore has its own regulating amplifier, which holds the cascode source at the
* level of a unit replica stack (sink on vbn under a cascode on vcn, and the PMOS
* mirror of it).

* booster for an NMOS cascode: PMOS pair folded into NMOS units, output near 0.7 V
.subckt ota_nboost sense ref out vbp vcn vbn vdd vss
xtail tail vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsense fold_out sense tail tail sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xref fold_mirror ref tail tail sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* fold units, 10 uA each, leaving 5 uA in each cascode branch
xsink_out fold_out vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsink_mirror fold_mirror vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcas_out out vcn fold_out vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcas_mirror mirror vcn fold_mirror vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* long PMOS mirror for booster gain
xload_mirror mirror mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xload_out out mirror vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
cw_out out vss 3f $ wire estimate
.ends ota_nboost

* booster for a PMOS cascode: NMOS pair folded into PMOS units, output near 0.35 V
.subckt ota_pboost sense ref out vbp vcp vbn vdd vss
xtail tail vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xsense fold_out sense tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xref fold_mirror ref tail vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* fold units, 10 uA each, leaving 5 uA in each cascode branch
xsource_out fold_out vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xsource_mirror fold_mirror vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcas_out out vcp fold_out vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
xcas_mirror mirror vcp fold_mirror vdd sg13_lv_pmos w=4u l=0.25u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* long NMOS mirror for booster gain
xload_mirror mirror mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xload_out out mirror vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
cw_out out vss 3f $ wire estimate
.ends ota_pboost

.subckt ota inp inn outp outn cmc vbp vcp vcn vbn vdd vss

* input pair and tail
* tail: 20 vbp units, 200 uA, for gm above 1.2 mS at fast and slew above 160 uA after DIBL
xtail tail vbp vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20 as=13.2p ad=12p ps=94.6u pd=86u
* pair: 60 um2 each for offset, W/L 240 for gm/Id near 16 at slow
* The wells are tied to the sources to lower |Vth| by about 50 mV, which the
* tail needs at slow.
xinp foldn inp tail tail sg13_lv_pmos w=120u l=0.5u ng=30 as=18.6p ad=18p ps=139.3u pd=129u
xinn foldp inn tail tail sg13_lv_pmos w=120u l=0.5u ng=30 as=18.6p ad=18p ps=139.3u pd=129u

* folding sinks
* 7 vbn units and 10 units on cmc per side for 100 uA of input and 60 uA of cascode
* The extra unit makes up for the NMOS units losing more current to their low Vds
* than the PMOS units do. Putting 10 units on cmc keeps its balance within a few mV
* of vcmref at every corner, and the SC loop turns any such offset into an output
* CM error.
* Each sink is a stack of two devices of twice the width, the same W/L as its units at four
* times the area, because the sinks' mismatch set most of the output offset.
xsinkp foldp vbn sinkp vss sg13_lv_nmos w=28u l=0.5u ng=14 as=4.2p ad=4.2p ps=32.2u pd=32.2u
xsinkp_low sinkp vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=14 as=4.2p ad=4.2p ps=32.2u pd=32.2u
xsinkn foldn vbn sinkn vss sg13_lv_nmos w=28u l=0.5u ng=14 as=4.2p ad=4.2p ps=32.2u pd=32.2u
xsinkn_low sinkn vbn vss vss sg13_lv_nmos w=28u l=0.5u ng=14 as=4.2p ad=4.2p ps=32.2u pd=32.2u
xcmcp foldp cmc cmcp vss sg13_lv_nmos w=40u l=0.5u ng=20 as=6.3p ad=6p ps=46.3u pd=46u
xcmcp_low cmcp cmc vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=6.3p ad=6p ps=46.3u pd=46u
xcmcn foldn cmc cmcn vss sg13_lv_nmos w=40u l=0.5u ng=20 as=6.3p ad=6p ps=46.3u pd=46u
xcmcn_low cmcn cmc vss vss sg13_lv_nmos w=40u l=0.5u ng=20 as=6.3p ad=6p ps=46.3u pd=46u

* NMOS cascodes
* 24 units at a quarter of the unit density, for the output at vcm - 0.2 V at fast
xcasnp outp gatenp foldp vss sg13_lv_nmos w=48u l=0.25u ng=24 as=7.8p ad=7.2p ps=55.8u pd=51.6u
xcasnn outn gatenn foldn vss sg13_lv_nmos w=48u l=0.25u ng=24 as=7.8p ad=7.2p ps=55.8u pd=51.6u

* PMOS sources and cascodes
* sources: 6 vbp units, 60 uA per side
xsourcep sourcep vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=4.2p ad=3.6p ps=32.2u pd=27.6u
xsourcen sourcen vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 as=4.2p ad=3.6p ps=32.2u pd=27.6u
* cascodes: 24 units at a quarter of the unit density, so the cascode stays saturated with
* the output at vcm + 0.2 V at typical
xcaspp outp gatepp sourcep vdd sg13_lv_pmos w=96u l=0.25u ng=24 as=15.6p ad=14.4p ps=111.8u pd=103.2u
xcaspn outn gatepn sourcen vdd sg13_lv_pmos w=96u l=0.25u ng=24 as=15.6p ad=14.4p ps=111.8u pd=103.2u

* replica levels for the boosters
xrefn_sink refn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* half a cascode unit lowers refn, which gives the sinks less and the cascodes more headroom
xrefn_cas vdd vcn refn vss sg13_lv_nmos w=1u l=0.25u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
xrefp_source refp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
* half a cascode unit lifts refp, which gives the PMOS sources less and the cascodes more headroom
xrefp_cas vss vcp refp vdd sg13_lv_pmos w=2u l=0.25u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* cascode boosters
xboostnp foldp refn gatenp vbp vcn vbn vdd vss ota_nboost
xboostnn foldn refn gatenn vbp vcn vbn vdd vss ota_nboost
xboostpp sourcep refp gatepp vbp vcp vbn vdd vss ota_pboost
xboostpn sourcen refp gatepn vbp vcp vbn vdd vss ota_pboost

cw_outp outp vss 20f $ wire estimate
cw_outn outn vss 20f $ wire estimate
cw_foldp foldp vss 8f $ wire estimate
cw_foldn foldn vss 8f $ wire estimate
cw_sourcep sourcep vss 5f $ wire estimate
cw_sourcen sourcen vss 5f $ wire estimate
cw_tail tail vss 10f $ wire estimate
cw_inp inp vss 5f $ wire estimate
cw_inn inn vss 5f $ wire estimate
cw_cmc cmc vss 5f $ wire estimate
.ends ota
