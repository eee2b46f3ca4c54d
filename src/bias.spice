* bias: beta-multiplier reference, threshold-referenced unit current and the bias levels

.subckt bias vdd vss vbp vcp vcn vbn vcmi vcmref vdds

* beta multiplier, K = 4, about 1.3 uA a branch
xbeta_p1 beta_gate_n beta_gate_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ long L to keep the two branches equal despite unequal drain voltages
xbeta_p2 beta_gate_p beta_gate_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ matches xbeta_p1
xbeta_n1 beta_gate_n beta_gate_n vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ unit of the multiplier
xbeta_n2 beta_gate_p beta_gate_n beta_source vss sg13_lv_nmos w=8u l=1u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u $ four fingers of the unit, K = 4
xbeta_r beta_source vss vss rppd w=1u l=200u $ 52 kohm sets 1.3 uA at typ

* threshold-referenced unit current
* The 10 uA unit is Vgs(xref_n)/R on rhigh. Vgs falls with temperature about as fast as rhigh does
* (-2300 ppm/K), and both move the same way with process, so the unit stays within 5% over the corners.
* The multiplier's own current moves by -26%/+74% at slow and fast, so it only biases xref_n.
xref_p ref_drive beta_gate_p vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ copy of the multiplier current biases xref_n
xref_n ref_drive ref_node vss vss sg13_lv_nmos w=6u l=1u ng=2 as=1.8p ad=0.9p ps=13.2u pd=6.6u $ W/L = 6 at 1.3 uA puts its Vgs TC against rhigh's TC
xref_follow vbp ref_drive ref_node vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3p ad=1.5p ps=21.2u pd=10.6u $ wide, so it keeps 0.2 V of Vds under vbp at slow
xref_r ref_node vss vss rhigh w=1u l=14.8u $ 10 uA at typ
xref_comp ref_drive vss cap_cmim w=8u l=8u $ dominant pole of the xref_n/xref_follow loop

* vbp: PMOS unit diode, 10 uA
xvbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ unit

* vbn: NMOS unit diode, 10 uA
xvbn_p vbn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ unit
xvbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ unit

* vcn: wide-swing NMOS cascode gate
xvcn_p vcn vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ unit
xvcn vcn vcn vss vss sg13_lv_nmos w=0.3u l=0.8u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u $ W/L = 0.38 leaves Vdsat + 70 mV on the vbn unit under the cascode

* vcp: wide-swing PMOS cascode gate
xvcp_n vcp vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ unit
xvcp vcp vcp vdd vdd sg13_lv_pmos w=0.55u l=0.5u ng=1 as=0.165p ad=0.165p ps=1.7u pd=1.7u $ W/L = 1.1 leaves Vdsat + 90 mV on the vbp unit over the cascode

* vcmref: copy of the vbn unit, decoupled
xcmref_p vcmref vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u $ unit
xcmref vcmref vcmref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ unit
xcmref_c vcmref vss cap_cmim w=36u l=36u $ 2 pF against the refresh caps' kick

* vcmi: 5 uA into rppd, level-shifted up by a diode and back down by a matched follower
xcmi_p cmi_top vbp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ half unit, 5 uA
xcmi_shift cmi_top cmi_top cmi_res vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u $ half the follower at half its current
xcmi_r cmi_res vss vss rppd w=0.5u l=106u $ 56 kohm, 0.3 V at 5 uA, tracks the unit current
xcmi_follow vdd cmi_top vcmi vss sg13_lv_nmos w=8u l=0.5u ng=4 as=1.8p ad=1.2p ps=13.8u pd=9.2u $ 1/gm about 4 kohm at 10 uA
xcmi_n vcmi vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u $ unit sink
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
