* bootsw: bootstrapped NMOS switch after Abo and Gray (IEEE JSSC, 1999)
.subckt bootsw vin vout phi phib vdd vss wsw=14u wcb=28u lcb=20u
.param fsw={max(1, floor(wsw/2u + 0.5))}
.param wf={wsw/fsw}
.param nd={floor((fsw + 1)/2)}
.param ns={fsw + 1 - nd}

* main switch
* 14u: 100 ohm at ss, -40 C and 0.79 V with about 1 V of boost; fingers of 2u
xswitch vout gate vin vss sg13_lv_nmos w={wsw} l=0.13u ng={fsw}
+ ad={nd*wf*0.3u} pd={nd*2*(wf + 0.3u)} as={ns*wf*0.3u} ps={ns*2*(wf + 0.3u)}

* boost capacitor
* 28u x 20u (0.84 pF): 14x to 16x the gate and node parasitics of a 14u switch, and still 7x with
* the 40 fF of gate wiring and 15 fF of top-plate wiring that the drawn tile adds at 1.08 V.
* S3 and S4 only need 2 kohm and keep 20u x 20u (wcb=20u on their instances).
* The bottom plate (MINUS) carries the larger substrate capacitance, so it sits on the driven node.
xboost top bottom cap_cmim w={wcb} l={lcb}

* recharge in hold
* Every PMOS sits in one n-well tied to top, the highest node of the cell.
xcharge vdd gate top top sg13_lv_pmos w=4u l=0.13u ng=2 as=0.6p ad=1.2p ps=4.6u pd=9.2u
xground bottom phib vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u

* bottom plate to the input
* 1u: at turn-off the bottom plate is pulled to vss while this device is still on, and its current
* is the kick into the input. It only has to carry the bottom plate up to vin at turn-on.
xinput vin gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
* Gate on vdd, so it holds about 45 fF from the bottom plate to an AC ground while the bottom plate
* is near vss. At turn-on the lift draws the gate charge through the boost cap, and without it the
* bottom plate dips more than 50 mV below vss when phib is late. It turns off near the top of the
* range, and a longer one lets control rise too far above the bottom plate when phib is early.
xhold bottom vdd bottom vss sg13_lv_nmos w=4u l=0.8u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
* Narrow on purpose: it only stops the bottom plate from dipping below vss while the gate is
* still below threshold, and a wider one lifts top ahead of the gate.
xprime vin phi bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* top plate to the gate
xlift top control gate top sg13_lv_pmos w=4u l=0.13u ng=2 as=0.6p ad=1.2p ps=4.6u pd=9.2u
* Short keeper: a long one couples the gate's precharge into control through its channel, and
* control then rises above top when phib falls ahead of phi.
xkeep top gate control top sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.09p ad=0.09p ps=1.2u pd=1.2u
xstart control phi bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
xtrack control gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u

* gate discharge
* xoff returns to the bottom plate, not to vss, so the cascode never sees more than the boost
* voltage. xraise holds tail at vdd in track for the same reason, and at turn-on it
* precharges the gate through xcascode from vdd rather than from the boost capacitor.
xcascode gate vdd tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.2p ad=0.6p ps=9.2u pd=4.6u
xoff tail phib bottom vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
* 1.5u: a slower precharge keeps control within vdd + 50 mV of the bottom plate when phib is
* early, and a faster one lets the bottom plate rise ahead of the gate when phib is late
xraise vdd phib tail top sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.45p ad=0.45p ps=3.6u pd=3.6u
.ends bootsw
