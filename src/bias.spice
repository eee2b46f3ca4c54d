* bias: beta-multiplier reference, unit current and the bias levels

.subckt bias vdd vss vbp vcp vcn vbn vcmi vcmref vdds

* beta multiplier, K = 4, about 1 uA a branch
xbeta_p1 beta_gate_n beta_gate_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ long L to keep the two branches equal despite unequal drain voltages
xbeta_p2 beta_gate_p beta_gate_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matches xbeta_p1
xbeta_n1 beta_gate_n beta_gate_n vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ unit of the multiplier
xbeta_n2 beta_n2_drain beta_gate_n beta_source vss sg13_lv_nmos w=8u l=1u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u $ four fingers of the unit, K = 4
* The cascode holds xbeta_n2's drain near xbeta_n1's. On beta_gate_p it followed the supply, and
* its drain-induced barrier lowering moved the multiplier's current by about 5 % per 0.1 V.
xbeta_cas beta_gate_p beta_cas beta_n2_drain vss sg13_lv_nmos w=8u l=1u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u
xbeta_cas_p beta_cas beta_gate_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ copy of the multiplier current
xbeta_cas_n1 beta_cas beta_cas beta_cas_low vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ two diodes like xbeta_n1, so the cascode's source sits near beta_gate_n
xbeta_cas_n2 beta_cas_low beta_cas_low vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xbeta_r beta_source vss vss rppd w=1u l=200u $ 52 kohm sets 1.0 uA at typ

* unit current
* The unit is Vgs(xref_n)/R plus a copy of the multiplier's current, both on rppd, whose sheet
* resistance spreads +-10 % against rhigh's +-25 %. The Vgs term falls with temperature and
* with fast transistors, while the multiplier's term rises with both, so the unit is 8.8 uA at typ
* and 7.0-11.2 uA over every process, supply, temperature and passive corner. A Vgs over
* rhigh alone tracked its resistor only where the passive corner went with the transistors',
* and spread over 5.3-16.2 uA.
xref_p ref_drive beta_gate_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ copy of the multiplier current biases xref_n
xref_n ref_drive ref_node vss vss sg13_lv_nmos w=6u l=1u ng=2 as=1.8p ad=0.9p ps=13.2u pd=6.6u
xref_follow vbp ref_drive ref_node vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u $ wide, so it keeps 0.2 V of Vds under vbp at slow
xref_r ref_node vss vss rppd w=1u l=350u $ Vgs term, 2.4 uA at typ
xref_ptat ref_node beta_gate_n vss vss sg13_lv_nmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ multiplier term, 6.4 uA at typ; its drain sits near xbeta_n1's
xref_comp ref_drive vss cap_cmim w=8u l=8u $ dominant pole of the xref_n/xref_follow loop

* vbp: PMOS unit, 32u/1u, cascoded so it sees the Vds of the ota's sources
xvbp vbp_low vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u $ unit
xvbp_cas vbp vcp vbp_low vbp_low sg13_lv_pmos w=32u l=1u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u $ copy of the ota's refp cascode

* vcn and vcp: cascode levels
* The diodes are short and dense, the replica cascodes long and wide. The difference in
* threshold (reverse short-channel effect) and the density ratio set refn and vdd - refp in
* the ota near 0.17 V at 125 C and 1.08 V, and within a few tens of mV of that elsewhere.
xvcn_p vcn vbp vdd vdd sg13_lv_pmos w=32u l=1u ng=4 as=7.2p ad=4.8p ps=49.8u pd=33.2u $ unit
xvcn vcn vcn vss vss sg13_lv_nmos w=2.1u l=0.5u ng=1 as=0.63p ad=0.63p ps=4.8u pd=4.8u
* vcp's sink copies the vcn diode, so vcp cannot hold the vbp cascode off at start-up
xvcp_n vcp vcn vss vss sg13_lv_nmos w=2.1u l=0.5u ng=1 as=0.63p ad=0.63p ps=4.8u pd=4.8u
xvcp vcp vcp vdd vdd sg13_lv_pmos w=1.9u l=0.25u ng=1 as=0.57p ad=0.57p ps=4.4u pd=4.4u

* vbn and vcmref: NMOS units fed like the ota's fold nodes
* Three quarters of the feed is a copy of the tail, a quarter a copy of the sources. At ff, 125 C
* vbn (0.17 V) lies below the fold nodes (0.20 V). A unit whose gate and cascode drain were one
* node sat 19-26 mV above the fold nodes at typ and slow but 44 mV below them at ff, 125 C, near
* triode, so there the sinks carried 3.8 % more than 14 units and the cmc units 18 % less (ota
* bench operating point). Here the unit's gate comes from a follower, so its drain can follow
* the fold nodes from above, 7-23 mV above them at every locked corner and at 125 C on slow. With
* a cascode of refn's own density it sat 5-35 mV below them, where the unit's current moves
* steeply with its drain, and the strain bench's worst case read 0.130 mV against 0.121 mV.
xvbn_p vbn_drive vbp vdd vdd sg13_lv_pmos w=24u l=1u ng=3 as=4.8p ad=4.8p ps=33.2u pd=33.2u $ copy of the tail; no cascode, since vbn_drive sits a follower's Vgs above vbn (0.75 V at slow)
xvbn_ps vbn_drive vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ copy of the sources
xvbn_cas vbn_drive vcn vbn_low vss sg13_lv_nmos w=72u l=0.5u ng=9 as=12p ad=12p ps=81u pd=81u $ three times as wide as the ota's refn cascode at the same current, so its smaller Vgs lifts the unit's drain to the fold level
xvbn vbn_low vbn vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u $ unit of the vbn sinks
xvbn_follow vdd vbn_drive vbn vss sg13_lv_nmos w=8u l=1u ng=1 as=2.4p ad=2.4p ps=16.6u pd=16.6u $ drives the sinks' 5 pF of gate
xvbn_follow_n vbn vbn vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u $ unit, the follower's current
xvbn_c vbn_drive vss cap_cmim w=50u l=50u $ 3.8 pF, the loop's dominant pole; vbn's own pole is at 1/(2 gm) on the sinks' gates

* vcmref: a cmc sink unit held at the fold level
* The unit's gate comes from a follower, so its drain can stay near the fold level while vcmref
* sits below it (about 0.14 V at ff, 125 C), where a cascoded diode let the drain fall 63 mV under
* the fold nodes and vcmref rose against cmc. The feed is 78 % of a unit, which puts cmc
* 12-14 mV above vcmref at the locked corners (ota bench operating point), to offset the charge that
* the cmfb switches leave on the refresh caps and on cmc. The 2 pF sits on the follower's input,
* where it sets the loop's dominant pole.
xcmref_p cmref_top vbp vdd vdd sg13_lv_pmos w=18.72u l=1u ng=3 as=3.74p ad=3.74p ps=25.8u pd=25.8u $ 78 % of the vbn feed's tail copy
xcmref_pcas cmref_drive vcmi cmref_top cmref_top sg13_lv_pmos w=4.68u l=0.5u ng=1 as=1.4p ad=1.4p ps=9.96u pd=9.96u
xcmref_ps cmref_stop vbp vdd vdd sg13_lv_pmos w=6.24u l=1u ng=1 as=1.87p ad=1.87p ps=13.08u pd=13.08u $ 78 % of the vbn feed's source copy
xcmref_pscas cmref_drive vcp cmref_stop cmref_stop sg13_lv_pmos w=6.24u l=1u ng=1 as=1.87p ad=1.87p ps=13.08u pd=13.08u
xcmref_cas cmref_drive vcn cmref_low vss sg13_lv_nmos w=96u l=0.75u ng=12 as=16.8p ad=14.4p ps=116.2u pd=99.6u
xcmref cmref_low vcmref vss vss sg13_lv_nmos w=16u l=1u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u $ unit of the cmc sinks
xcmref_follow vdd cmref_drive vcmref vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
xcmref_follow_n vcmref vbn vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u $ unit
xcmref_c cmref_drive vss cap_cmim w=36u l=36u $ 2 pF

* vcmi: follower from vcn at about the fold level, 0.13-0.18 V
* Low enough that the tail keeps its Vds at ss, -40 C, and made of MOS only, so it does not
* move with the resistor corners.
xcmi_follow vdd vcn vcmi vss sg13_lv_nmos w=16u l=0.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u
xcmi_n vcmi vbn vss vss sg13_lv_nmos w=16u l=1.5u ng=2 as=4.8p ad=2.4p ps=33.2u pd=16.6u $ unit
xcmi_c vcmi vss cap_cmim w=50u l=50u $ 4 pF holds vcmi while the S2 switches share charge with Y

* start-up
* The pull-up is the only path from vdds once the reference runs, so it is made very weak.
xstart_pull start vss vdds vdds sg13_lv_pmos w=0.15u l=60u ng=1 as=0.045p ad=0.045p ps=0.9u pd=0.9u $ about 0.1 uA
xstart_sense start beta_gate_n vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pulls start low once the multiplier conducts
xstart_kick beta_gate_p start vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u $ pulls the PMOS gates down while start is high

* wiring
cw_vbp vbp vss 20f $ wire estimate
cw_vbn vbn vss 20f $ wire estimate
cw_vcp vcp vss 20f $ wire estimate
cw_vcn vcn vss 20f $ wire estimate
cw_vcmi vcmi vss 20f $ wire estimate
cw_vcmref vcmref vss 20f $ wire estimate

.ends bias
