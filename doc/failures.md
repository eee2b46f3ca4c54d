# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Bootstrapped switch

**Top plate and cascode over-stressed at turn-off.** The gate fell before the top plate, and the
discharge cascode's tail went to 0 V while the gate was still at vin + vdd. Fix: the discharge
device returns to the bottom plate instead of vss, and a PMOS holds the cascode's tail at vdd in
track.

**Latch in hold with a weak discharge device.** The charge, lift and track devices held the gate
near 0.7 V in hold. Fix: the discharge device stays at 2 um.

**Bottom plate dipped to -0.27 V at turn-on.** The gate charge was drawn through the boost cap
before the input device conducted. Fix: the gate is precharged from vdd through the cascode, and a
narrow NMOS on phi holds the bottom plate up. A wide one lifted the top plate ahead of the gate, so
it is 0.5 um.

**Control node dragged below vss at turn-off.** Fix: the keeper's source is tied to the top plate
(0.3 um / 1 um) and the bottom-plate ground device is 2 um.

**A 4 um S3 over-stressed.** Its gate-drain voltage reached 1.48 V at fast, because X lagged the
boosted gate on a full-scale step. Fix: S3 (and S4) use the input switch's full size.

**Over-stressed by the skew of the phase complements.** The stress bench drove phi and phib
without skew. In the whole circuit (restart bench, fast) each complement led its phase by 25-29 ps
at turn-on and 8-12 ps at turn-off, and by up to 70 ps at slow (below, under the phase generator).
With phib 46-49 ps early the headroom read -54 mV at typ: the gate's precharge through xcascode
coupled control above top, mostly through the channel of the long keeper, and control then stood
more than vdd + 50 mV above the bottom plate. With phib late, xprime lifts the bottom plate while
phib still holds the gate down, and top stands more than vdd + 50 mV above the gate. Attempts,
with phib 46-49 ps early and 4 ps early: a keeper of 1 um / 0.3 um read -15.7 mV at typ; xraise at
2 um read -1.3 mV at typ; a keeper of 0.3 um / 0.3 um with xraise at 2 um read 18.4 mV at typ but
-5.3 mV at ff, 1.32 V, -40 C; with xraise at 1 um the 4 ps case read -7.2 mV at slow. Fix: the keeper is 0.3 um / 0.3 um and xraise
1.5 um, and the phase generator aligns its complements. The stress bench now drives each phase
pair with the skew that the restart bench measures at that supply, 20 ps earlier and 20 ps later,
and reads 18.3 mV at typ, 5.3 mV at slow and 13.2 mV at fast (3.7 mV at ff, 1.32 V, -40 C, run
once outside CI).

**S3 left out of the stress bench.** S3 sees a larger step than the input switch, because the
converter's arrays are precharged to the opposite full scale and connect 3 ns into hold. The stress
bench now has S3 on both sides of a sample, with X tracked by an input switch, the output driven
from vcm to the sample through 1 kohm, and the array connected through its own switch.

**Stress bench started through the transient fallback.** At slow the operating point of the stress
deck converged only by ngspice's transient fallback. Fix: the supply, the inputs and the phases
ramp from zero, so the start is trivial.

**Kick into the input at turn-off.** The bottom plate is grounded about 0.3 ns before the gate
falls, while xinput still joins it to the input, so xinput draws a kick from the source: 50.8 mV at
the input behind 100 ohm at typ (stress bench, top of the range plus 50 mV). The gate cannot be
discharged first at the top of the range. Its discharge path (xcascode, xoff) is driven from vdd,
so it only conducts once the bottom plate has fallen below about vdd - Vt, and every other
device that could pull the gate down needs a boosted gate of its own. Attempts: a discharge
device from the gate to the bottom plate, driven by a node that a small MIM cap lifts with phib,
cut the kick to 17 mV at typ with a 1 um lift and a 1 um xground, but left -8 mV of headroom at
slow; a 0.5 um xground left the switch on into hold at the top of the range; a stronger discharge
path with a 1 um lift discharged the gate in about 0.4 ns but left the kick at 49.6 mV. Fix, partial:
xinput is 1 um instead of 2 um, which halves the current that it draws while the bottom plate
falls (32.0 mV at typ, 20.2 mV at slow, 37.0 mV at fast in the stress bench). At vinp in the whole
circuit (restart bench) the kick reads 42.8 mV at fast, against 65.3 mV with the 2 um device.
With the 20 um x 28 um boost cap and xhold of the attempt below, the stress bench read 32.3 mV at
typ, 19.8 mV at slow and 36.7 mV at fast, and the restart bench 38.3 mV at vinp at fast on the
extracted core.
The turn-off order itself stays open.

**S4 off after power-up with en low.** No hold phase has charged S4's boost cap then, so its gate
sits at vdd - Vt from the precharge and S4 is off at slow. With two mismatch samples at slow the
outputs drifted 396 mV and 41 mV apart in 2.4 us of rest (restart bench), and S3 would close
across them when en returns. Fix: a 4 um / 8 um transmission gate across the outputs on p1 in
th_core, which held them within 1.0 mV in the same run.

**Over-stressed once the wire estimates went.** The switch's schematic lost its 5-10 fF wire
estimates when the core was drawn, and the stress bench then read -31.4 mV at slow (-19.5 to
-31.4 mV over the corners). With phib late at turn-on, the lift draws the gate's charge through the
boost cap while only the 0.5 um xprime holds the bottom plate, which dipped 81 mV below vss. The
drawn tile was no safer. With the extracted core's wiring of xinp added to every switch of the
bench, it read -29.7 mV at slow: phib's fall kicked tail through 4.1 fF of neighbouring track, the
gate followed tail below vss through xcascode, and xprime lifted the bottom plate before the gate
rose, so top stood more than vdd + 50 mV above the gate. Attempts at slow, on scratch copies of
the schematic: an ideal 20 fF cap from the bottom plate to vss read 3.0 mV without the wiring and
-24.5 mV with it; with tail's coupling to phib moved to vss as well, 19.1 mV with the wiring; 40 fF
read 0.9 mV without the wiring, since a slower bottom plate lets control rise further above it when
phib is early. A third attempt was xhold, an NMOS of 4 um / 0.8 um with its gate on vdd and both
ends on the bottom plate, which holds 47 fF near vss and 10 fF at 0.9 V (typ), with the tile's tail
track and column moved away from phib's (0.33 fF between them in the extracted core). With the
20 um x 28 um boost cap below, the bench read 1.4 mV at slow, 15.4 mV at typ and 8.7 mV at fast on
the schematic, and 18.5 mV at slow with the extracted wiring. It was taken out again with the boost
cap (below) and came back with the cascode current (last note). A 4 um / 0.5 um xhold read -1.5 mV at
fast, a 4 um / 1.2 um one 0.2 mV at slow.

**Input switches' resistance in the drawn core.** The extracted core read 131.4 ohm at slow
against 120 ohm (ron_core bench), where the switch alone read 91.0 ohm (ron bench, schematic).
The drawn gate net carries 39 fF of wiring, along the tile's tracks and the main row's, and the
top plate 15 fF, so the delivered boost fell from 14.8 to 5.1 times the load it drives. With the
extracted wiring added to the schematic, the ron bench read 137.8 ohm, so the ron_core bench's
own reading and the bottom plate's wiring add nothing of note, and the kit's MIM model carries no
bottom-plate capacitance. Attempt: a boost cap of 20 um x 28 um, grown along y over xhold below
the PMOS row, within the core's area. The extracted core read 104.5 ohm at slow, 68.4 ohm at typ
and 63.5 ohm at fast, and the schematic 85.0, 62.0 and 60.9 ohm. With the wiring, 20 um x 26 um read 117.6 ohm and
20 um x 32 um 107.1 ohm, but the latter left -1.1 mV of stress headroom at slow without the
wiring (with a 4 um / 0.5 um xhold).

**The larger boost cap cost the whole circuit its settling.** With the 20 um x 28 um boost cap and
xhold in every bootstrapped switch, the CI run of commit 8e0d5c4 read the function bench at 8.38 mV
at slow against 4 mV (1.26 mV at typ, 0.98 mV at fast) and SFDR at 48.0, 58.4 and 64.2 dB at slow,
typ and fast, all on the extracted core. The bench's converter connects its arrays through bootsw
instances too, so the change also sharpened the array's kick 3 ns into hold. A one-step copy of
the settle deck at typ (extracted core of commit f1a7e2c) read 2.45 mV at 45 ns with the new switch
everywhere and 1.56 mV with the old switch in the converter only, against 0.44 mV before the
change. Both switch changes were taken out again, so stress_headroom and ron_input_core stay open.
A switch for them must come with the more cascode current that the booster wind-up (under
Extracted core) needs.

**Boost cap and xhold back, in the core with the p boosters above it.** With 60 uA of cascode
current a side in the OTA the switch change came back, but the 16 um that it once added to the
sampling network's height no longer fit under the p boosters. Every switch now has xhold, placed at
the right end of its tile's NMOS row, with the tail track and column kept away from phib (0.54 fF
between them in the extracted core). Only the input switches take the 0.84 pF boost cap, drawn
28 um wide and 20 um high, so their tiles grow along x into the free space beside the input
switches' main row, and the core keeps its 28,327 um2. S3, S4 and the bench's converter keep
20 um x 20 um (wcb=20u). In a copy of the stress deck at slow, S3 with the old switch read
-11.4 mV, and with xhold 12.8 mV. The stress bench now reads 1.4 mV at slow, 15.4 mV at typ and
8.7 mV at fast (schematic), and 15.4 mV at slow with the extracted wiring of xinp and xs3p added to
every switch. The ron bench reads 85.0 ohm at slow (0.36 % quadratic), and the ron_core bench on
the extracted core 105.7, 68.7 and 63.6 ohm at slow, typ and fast. On the extracted core the
function bench reads 0.58 mV at slow with cm_startup at 7 clocks, settle 0.032, 0.012 and
0.041 mV at slow, typ and fast, SFDR 92.6 dB at slow and 98.6 dB at typ, restart_headroom 18.5 mV
and rest_headroom 18.8 mV at fast. The kick into the input reads 19.8, 32.3 and 36.7 mV at slow,
typ and fast (stress bench) and 38.7 mV at vinp at fast (restart bench).

## OTA

**Plain folded cascode short of the gain budget.** The kit's unit devices at the bias block's
densities have an intrinsic gain of only 15 to 25 at the drain voltage they get, so a plain folded
cascode came to about 45 dB against the 72 dB budget. Fix: each cascode has its own booster
amplifier, referenced to a replica stack of one sink unit under one cascode unit.

**cmc balance 18 mV off vcmref.** With 10 vbn and 5 cmc sink units per side, cmc settled 18 mV
above vcmref at typical, and the switched-capacitor loop turns that directly into an output CM
error. The NMOS units lose more current to their low drain voltage than the PMOS units do. Fix: one
more vbn unit and 10 units on cmc, which leaves cmc within -3.3 to +4.4 mV of vcmref at every corner.

**Output cascodes out of saturation at full scale at 1.08 V.** With outputs at vcm +- 0.2 V the
first circuit's PMOS cascode was 96 mV and its NMOS cascode 74 mV short of PSP's vdss at ff,
1.08 V, 125 C, and 64-71 mV at ss, 1.08 V, 125 C (ota bench with the bias block, schematic). The
sinks were stacks whose lower device took 50 mV, the units ran at 2.5 (NMOS) and 1.25 (PMOS) uA
per square, and the booster replicas put the fold nodes at 0.25 V and the PMOS sources 0.27 V
below vdd at 125 C, because refn rose by 0.67 mV/K. Fix: single-device sinks, units near weak
inversion (PMOS 32u/1u, NMOS 16u/1.5u and 16u/1u at 10 uA), 40 uA instead of 60 uA in the
cascode branches with a 240 uA tail, and cascode levels from the threshold difference of short
and long devices, which stay near 0.17-0.20 V over temperature.

**25 mV of margin on every device is out of reach at 1.08 V and 125 C.** PSP's vdss does not fall
below about 4.5 kT/q, 0.145-0.16 V at 125 C, even in deep weak inversion. Four stacked devices
and 0.4 V of swing per side leave about 80 mV of 1.08 V for four margins, and the replica devices
and the boosters' systematic offset take part of that. The best split found keeps 26 mV at fast
(1.32 V, 125 C) and -9 mV at ff, 1.08 V, 125 C (the NMOS cascode on the low side), where the
gain at full scale is still 81 dB. The rows ota_saturation_fast_low and ota_saturation_slow_hot
stay open.

Three attempts on the margin at ff, 1.08 V, 125 C (ota bench on copies of the schematic that
signoff wrote, `signoff sim signoff/boosh.toml ota --corner fast --at vdd=1.08`, each device's
margin printed): the circuit reads -8.3 mV on xcasnp with 22.1 mV on its sink, and 0.5 mV on
xcaspp with 25.0 mV on its source, so each stack has 13.8 mV (NMOS) and 25.5 mV (PMOS) to share,
where two 25 mV margins need 50 mV.

| change | ff 1.08 V 125 C | ss 1.08 V 125 C | typ | slow | fast |
|---|---|---|---|---|---|
| none | -8.3 (xcasnp) | 0.9 (xcasnp) | 29.6 | 29.1 | 26.4 |
| NMOS cascodes at twice the width (128 um) | -6.8 (xcasnp) | | | | |
| replica cascode xrefn_cas 20 um instead of 24 um, so refn and the fold nodes sit lower | 0.4 (xcaspn) | 8.5 (xrefp_source) | 20.1 | 20.6 | 15.8 |
| both | 0.4 (xcaspn), NMOS cascodes 4.4 | | | | |

A wider cascode gains 1.5 mV, because its vdss is already near the weak-inversion floor. Moving
the fold level trades margin between the sink and the cascode of a stack but cannot add to it,
and since refn does not follow vdd, a fold level low enough for 1.08 V takes 10 mV from the sinks
at 1.32 V, where the locked corners' row ota_saturation holds 25 mV now. None was taken. A stack
with a lower vdss, or an output stage with one device per side, is what the row needs.

**OTA bench's CM servo short of its own check.** The ota bench holds the output CM at vcm through
cmc with a gain of 20 on the CM error, so cmc's distance from vcmref, which the vcmref feed at 75 %
of a unit raised to 21.9 mV at ss, 1.08 V, 125 C, left the CM 1.1 mV off vcm, past the bench's 1 mV
check, and the saturation row printed no figure. Fix: the servo starts from the cmc of a first
operating point, so its gain only has to hold what the full-scale points change (0.33 mV of
margin at ss, 1.08 V, 125 C, the other corners unchanged).

**Wide single PMOS fingers.** A 24 um feed device carried 1.9 times the current of the 32 um unit
that it mirrored. The kit's PMOS model loses current per um in single fingers wider than about
16 um (0.33 uA/um at 32 um against 1.44 uA/um at 8 um, same bias, typical). Fix: no finger wider
than 8 um. NMOS current per um also rises by 50 % from 1 um to 20 um fingers, so every device of
a mirror family has the same finger width.

**Mirror boosters for the NMOS cascodes were unstable.** A current-mirror booster with 4u/3u and
4u/4u mirrors, chosen for low offset, had poles near 35-55 MHz and a loop phase margin of 15 deg
(booster loop-gain bench, typical). Fix: the NMOS boosters stay folded cascodes and get 150 fF at
their output, for 45 MHz and 57 deg.

**NMOS booster output below its floor at ff, 125 C.** With a wide L = 0.25 um NMOS cascode, the
cascode gate sat near 0.3 V at ff, 125 C, below the 0.38 V that the folded booster's own output
stack needs. Fix: L = 0.18 um for the NMOS cascode, whose higher threshold (reverse short-channel
effect) lifts its gate without raising its vdss.

**PMOS booster output above its ceiling at ff, 125 C.** The PMOS cascode gate must reach
vdd - 0.37 V there, above what a folded cascode booster can give. Fix: a mirror booster with an
NMOS pair. Its short mirrors gave a systematic offset of up to 27 mV at fast, which moves the PMOS
sources off refp. NMOS loads of 4u/4u bring it to 7-16 mV at 57 deg. Longer PMOS mirrors (64u/2u)
removed the offset but left 8 deg of phase margin.

**Cascoded references at ff, 125 C.** The NMOS units' Vgs at ff, 125 C is about 0.17-0.20 V, below
refn plus a cascode's vdss, so a wide-swing diode cannot hold the reference unit at refn there.
The sinks then carried 4-11 % more than the reference and the output CM moved by -11 to -17 mV.
Fix: a wide reference cascode, which drops to a few mV where it cannot saturate, and PMOS feeds
split three to one between the tail's and the sources' drain voltages, as the fold nodes are fed.
Plain diodes instead left the sinks 15 % weak at slow.

**Sink and supply currents did not balance.** Each side sank 17 units against 16 supplied, the
17th unit making up for the NMOS units' loss at low drain voltage. That loss and the PMOS tail's
gain at its higher drain voltage vary with the corner, so cmc settled -9 to +10 mV off vcmref.
Fix: 16 units on each side with references at the sinks' and sources' drain voltages, and vcmref's
feed at 80 % of a unit, which cancels the -7 mV that the cmfb switches leave at every corner
(function bench, schematic).

**vcmi moved with the resistor corners.** 5 uA into rppd gave vcmi from 0.22 V (ff, wcs) to
0.37 V (ss, bcs), and at ss, 1.08 V, -40 C with bcs passives the tail was 7 mV out of saturation.
Fix: vcmi is a follower from vcn, 0.13-0.18 V from MOS only.

**More sink area on cmc.** Giving every sink unit 24 um2 would have put 3.2 pF on cmc against the
0.5 pF that the cmfb sense caps were sized for. Fix: 4 units on cmc, 64 um2 per side, and 12
large units on vbn.

## CMFB

**Mid-rail switches in the dead band at slow.** At ss, 1.08 V, -40 C a 1 um NMOS switch at 0.54 V
measured 250 kohm and a 1 um / 2 um transmission gate 122 kohm. Fix: transmission gates sized for
their time constant at slow (3.2 ns in hold and 1.9 ns in track, against 4.5 ns, a tenth of the phase).

**CM error of 21 to 27 mV at fast.** Switch charge lands on cmc, which the OTA's cmc gates load
heavily, and a sense-to-refresh ratio of 4 multiplied the error. Fix: larger caps and a ratio of 2,
which gives 15.2 mV at clock 30 in the cmfb bench.

**No resistance sweep of the transmission gates.** The cmfb_switch bench now sweeps both plates of
each refresh cap over 0.29-0.79 V with the switches of one phase on. At slow the worst pair (a
6 um / 12 um gate on the output side and a 4 um / 8 um gate on the cmc side) reads 27.4 kohm at
0.54 V and 4.42 ns with its refresh cap, against 4.5 ns. Widening the cmc-side gates to 6 um /
12 um gave 3.20 ns but moved the output CM at clock 30 in the cmfb bench at fast from -5.8 mV to
-9.4 mV (5 um / 10 um: -7.6 mV), where the function bench already reads -16.4 mV against the 20 mV
window. The sizes stay, and the margin at slow is 2 %.

## Bias

**Beta multiplier current spread.** A plain beta multiplier with rppd or rhigh moved its current
by -39 % and +76 % between slow and fast, because the mobility and resistor temperature
coefficients add. Fix: the multiplier only biases one NMOS, and the 10 uA unit is that device's Vgs
across an rhigh resistor, whose coefficients cancel those of Vgs.

**Supply current at fast over budget.** The first cut drew 82 uA at fast. Fix: the multiplier
branches went from 2.3 to 1.3 uA, 76 uA in all.

**The start-up bench could not see a missing start-up branch.** Every node started at 0 V under
the supply ramp, so the multiplier's PMOS gates lagged the supply and the ramp itself started the
bias, with or without the kick device. Fix: the bench holds the PMOS gates at the supply and the
NMOS gates at ground until vdd passes 90 %, the state that the bias can rest in. Without the
branch the bias then stays below 12 nA for the rest of the record at slow with both ramps, while
at typical and fast leakage still starts it in 0.1 to 4.2 us (startup bench, schematic).

**Start-up branch too strong.** A 0.15 um / 20 um pull-up drew 0.29 uA after start. Fix: 60 um
long, about 0.1 uA.

**vcmref's replica below the fold level at fast.** vcmref was a cmc sink unit in a cascoded diode.
At ff, 1.32 V, 125 C vcmref (0.145 V) lies below the fold level, so the cascode gave out and the
unit's drain sat at 0.137 V against 0.200 V on the fold nodes, and cmc - vcmref, which the CMFB
copies to the output CM, fell from 11.0 mV at typical to -1.5 mV at fast (ota bench, schematic).
A cascode of 24 um / 0.5 um instead of 96 um / 0.75 um left the spread at 8.8 mV. Fix: the unit's
gate comes from a 2 um / 1 um follower with a vbn unit under it, so the cascode keeps its drain
33-45 mV above the fold nodes at every corner, and the 2 pF moved to the follower's input, where
it sets the loop's dominant pole (a 40 fC kick into vcmref settles within 1 mV in 50 ns). cmc -
vcmref then reads 17.9, 16.7 and 11.9 mV at typ, slow and fast, with the feed at 75 % of a unit
(85 % read 12.2 and 4.4 mV at typ and fast). At ss, 1.08 V, 125 C it reads 21.9 mV, and the ota bench's
CM servo (vcmref plus 20 times the output CM error) then left the output CM 1.1 mV off vcm,
beyond the bench's 1 mV check (under OTA, the servo's fix). A servo gain of 50 or 200 let the CM
check pass but lost the loop crossover there.

**Start-up slowed by the vcmref follower.** With vcmref's replica driven from a follower whose
input carries the 2 pF, the startup bench reads 5.40 us at slow with the 100 us ramp against 5 us
(CI run of commit 1b03c43), where the earlier replica read 3.99 us. Cause: not the 2 pF. Every
bias voltage is settled within 0.2 us of the supply passing 90 %, but the supply still rises for
10 us after that, and two things follow it. The bench's NMOS load units had their drains on the
ramping supply, and their own drain-induced barrier lowering moved their currents by 5 % over
that last tenth; and vcmref itself rises 1.8 mV there (vbn 0.7 mV), since the PMOS feeds copy the
OTA tail's drain-source voltage and so carry more current as vdd rises. Together the vcmref load
left its 5 % band at 5.40 us. Fix: each NMOS load in the startup bench sits under a cascode on
vcn, as the OTA's sinks do; the bench then reads 2.37 us at slow with the 100 us ramp, 0.37 us
with the 100 ns ramp, and 0.18 us at fast (schematic), and with the planted start-up fault the
bias stays off (20 us, the whole record, at slow with the 100 us ramp).

## Phase generator

**Gaps too short at ff, 1.32 V, -40 C.** With sg13g2_dlygate4sd1_1 in the feedback paths the gap from
p1e to p1 was 0.20 ns. Fix: sg13g2_dlygate4sd3_1 in all three delay paths (0.37 ns there).

**The phase bench found no starting point at slow.** With the flip-flops in the circuit, ngspice
stopped with 'timestep too small' while solving the initial state. Fix: the bench ramps vdd from 0
over 5 ns, so the start is trivial and the flip-flops come up in reset.

**Complements ahead of their phases.** Each complement is one inverter after its source and each
phase two (buf_4), so in the whole circuit the complements led by 25-29 ps at turn-on and 8-12 ps at
turn-off at fast, and by up to 70 ps at turn-on at slow (restart bench, two mismatch samples).
Attempts in a driver bench with the core's switch loads: inv_2 complement drivers turned the advance
into a lag of 16-68 ps; a buf_1 before each complement driver, a lag of 33-108 ps; a cross-coupled
inv_1 pair on each phase left an advance of up to 40 ps at slow. Fix: a cross-coupled inv_2 pair on
each phase. The restart bench then reads at most a 29 ps advance at turn-on and a 14 ps lag at
turn-off (slow), and 9 ps and 7 ps at fast and at ff, 1.32 V, -40 C.

**Every switch open with en low.** The outputs floated, so an S3 charge mismatch of 0.6 mV on Y
would rail them within about 20 ns, and S4 would then close across about 1.1 V when en returned. Fix: with en low the circuit
rests in track, with S2, S4, the input switches and the CMFB track switches closed and S3 open. A
NOR of clk and the hold flop's inverted output requests track, so track holds until the hold
flop is set, and the first hold after en returns is still whole. The p1e fall at slow moved from
0.49 ns to 0.56 ns.

## Hold loop

**PMOS cascode out of saturation at full scale.** With the output at vcm + 0.2 V at typical the
PMOS cascode's drain-source voltage was 18 mV short of its saturation voltage, so pm.sp printed no
margin. Fix: the cascodes went to 24 units at a quarter of the unit density, and the booster's
replica cascode to half a unit, which moves headroom from the PMOS sources to the cascodes
(+5 mV at typical).

**Loop-gain bench without an operating point for the boost caps.** At slow the first pm.sp read
beta = 0.15 and 9 degrees, because the .op leaves the charge of S3's boost cap undefined, so S3 was
nearly off. Fix: the top plate of every switch's boost cap gets a 10 Mohm bench path to its level
from the hold-phase transient, as Y and cmc do.

**Operating point railed with plain DC paths.** Paths to fixed levels left the OTA open-loop at DC,
so a microvolt of error on Y or cmc railed the outputs (673 mV from the transient). Fix: each path
carries a unity servo on the output error, so the DC loop is closed at the transient's state, and
the paths are 10 Mohm because about 50 pA of gate leakage would move Y by 50 mV across 1 Gohm.

**Loop benches started from ngspice's transient fallback at fast.** The first transient of pm,
cmpm and the bias loop bench began from an operating point that ngspice found only through its
transient fallback, so the CMFB caps started undefined. Fix: every transient starts from 0 V
(uic) under a 5 ns supply ramp, and bench switches set the CMFB caps, Y and the outputs to their
designed levels from 300 to 390 ns, as the offset bench does.

**DC paths pulled the transient of the next case.** The DC paths stayed connected during each
case's transient, still aimed at the levels of the previous case (or the deck's defaults), and the
servo current into Y moved the held differential output by about 17 mV at ff 1.08 V 125 C.
Fix: while vpaths is 0 the far end of each path follows its node, so the paths carry current only
in the operating point.

**No operating point at full scale at ff, 1.08 V, 125 C.** With +0.2 V per side the DC-path
operating point failed gmin and source stepping, and the transient fallback landed on a dead bias
(741 mV from the transient), so pm printed no figure there, nor at ff 1.32 V 125 C with wcs
passives. Started from the transient's levels of the bias alone, Newton converged within 2 mV.
Fix: a .nodeset puts the multiplier's gates near their running levels, and pm then reads
78.0 deg at ff 1.08 V 125 C and 79.5 deg at ff 1.32 V 125 C with wcs passives.

## Offset

**Output offset of 12.6 mV (|mean| + 3 sigma, typical, 30 samples) against 6 mV.** The folding
sinks carry 170 uA per side in 2 um / 0.5 um units, so their current mismatch, referred to the input
through the pair's gm and to the output through 1/beta, set most of the offset. Fix: every sink is
a stack of two devices of twice the width (the unit's W/L at four times the area), which gave
6.18 mV. Stacking the PMOS sources the same way gave 6.46 mV, so they were put back. A 60 um2 input
pair gave 6.00 mV, and four-device stacks for the vbn sinks gave 6.80 mV, so the vbn sinks are not
what is left. The row stays open at about 2 mV of output sigma.

**Boosters and sinks set 80 % of the offset variance.** A breakdown of the first circuit by
device group (mm_ok = 0 on every other group) gave 1.04 mV of output sigma from the boosters and
1.38 mV from the sinks, against 0.58 mV from the input pair. The boosters' fold units were
2u/0.5u, and a booster's offset moves its fold node against the node's conductance, about
0.18 mS at typical, which the sinks near their knee set. Fix: the output branch above, whose sink
and source units have 4 to 16 times the area of the old ones (more than their higher gm per
unit of current in weak inversion costs), fold units of 24 um2 in the boosters, and 40 uA
instead of 60 uA in the PMOS sources. The row reads 3.74 mV (30 samples, typical, schematic), and
a new breakdown gives the pair 50 % of the variance (doc/datasheet.md). Larger cmc sinks were
left out to keep the cmfb's load, and longer booster mirrors to keep the boosters' phase margin.

## Layout

**X in two halves on the first sampling layout.** Each unit of the hold-cap array drops its bottom
plate to the nearest X track, so the lower row reached only the input switches and the upper row
only S3, and LVS found two nets for each X. Fix: the X tracks above and below the array are joined
by a Metal4 line for each side on the array's left, away from the Y tracks.

**TopMetal1 space between the rows of hold caps (TM1.b).** The kit's cmim draws its TopMetal1 0.13 um
inside a 12.86 um MIM (0.55 um inside a 20 um one), so a top-plate tab in a 3 um channel came 1.41 um
from the facing unit's top plate. Fix: the channel between the rows is 3.6 um.

**Square keeper gate read along y.** xkeep (0.3 um / 0.3 um) has a square gate, and layout/devices.py
takes the channel direction from the gate's aspect, so the five keepers read as along y although
they are drawn along x like every other finger. Fix: the reader takes the direction from the
finger's poly, which runs past the diffusion across the channel.

**Straps clashing on a shared channel track (OTA).** In the first OTA layout, the NMOS and PMOS rows
of each booster strapped onto the same tracks in the channel between them, and so did the sinks and
the NMOS cascodes, and the PMOS cascodes and sources. A strap coming down and one coming up then
ended on one track a few tenths of a micron apart, and DRC found 17 M2.b, 3 V2.a and 10 V2.b errors.
Fix: each row straps onto tracks of its own, and the pairs are joined in Metal4. The replica
cascode shares xboostnn's vss, vbn and vcn tracks, so it is placed by a search for the smallest
shift along x that keeps its straps clear of the booster's.

**Long OTA rows too far from their ties (LU.a, LU.b).** The tail rows (75 um) and the PMOS sources
(69 um) had well ties at their ends only, so the middle of each row was more than 20 um from a tie.
Fix: a line of well ties under each row's vdd track, inside the row's NWell drawn out over it. The
sink rows and the boosters' NMOS rows have the same line of substrate ties under their vss tracks,
which brings the largest LU.b distance to 9.9 um. Each via on such a line needs a Metal1 pad (V1.c1),
because the line's Metal1 ends short of its last contact.

**PMOS cascode outputs open in LVS.** Each cascode well is a row of its own, and each row drew its
tracks over its own well only. The output columns rise between the two middle wells, so they met
no track and the cascode drains reached no port. Fix: the cascode row's tracks are drawn across all
four wells. The refp track of the PMOS sources and that of the replica's well ended 1.4 um apart in
the same way, and are joined.

**Strain-case target silent on a miss.** `make strain-case` ran `signoff sim` and then read the shift
from its log, but `signoff sim` exits non-zero when the strain row is missed, so make stopped before
the shift was read. With an input-pair finger along y the target failed without printing
"strain shift above 0.2 mV", which is what the finger_along_y fault looks for. Fix: the target keeps
the status of `signoff sim`, prints the shift, and then returns that status.

## Strain

**A shorter strain deck that had not settled.** To save CI time, a deck with th_core's phases from
bench sources, the bias started by itself and the preset in the third track phase read the sixth
sample at 0.795 us instead of 1.095 us. Under uniaxial x tension it read a shift of 0.0005 mV on
the drawn core at typ, against 0.026 mV from the offset deck. Reading ten samples showed why: the
unstrained offset was still rising (0.296 to 0.311 mV from the fourth to the tenth sample) and the
strained one falling (0.320 to 0.295 mV), so the sixth samples crossed by chance, while the offset
deck moved by less than 0.001 mV over the same samples and gives -0.0255 mV at the tenth. Fix: none;
the strain bench stays on the offset deck.

**A new mismatch draw over the strain limit.** The redrawn core renumbers its devices, so the strain
bench's two mismatch samples are new draws (unstrained offsets +0.23 and -0.58 mV against +1.30 and
+2.74 mV before). Sample 1 moves by 0.254 mV under uniaxial x tension rising from the left edge
against 0.2 mV (CI run of commit 1b03c43, width method, extracted core; 0.104 mV on the nominal
circuit, 0.053 mV on sample 2). Not analysed. The core drawn again for the OTA's larger cascode
current gives new draws once more (unstrained offsets -0.89 and -0.52 mV), which move by 0.133 and
0.111 mV under the same case, and the nominal circuit by 0.112 mV (strain bench, typ, commit
bb277a7). That draw meets the row, but the cause of the earlier 0.254 mV is not known, so another
draw may miss it again.

**The next draw misses it.** The vbn follower of the output CM fix (under Crossings) added a MIM cap
to the bias, which draws from the kit's mismatch ahead of th_core, so the two samples are new draws
once more. The strain bench reads 0.112 mV on the nominal circuit, 0.100 mV on sample 1 and
0.218 mV on sample 2 against 0.2 mV, all under uniaxial x tension rising from the left edge (typ,
extracted core, `signoff sim signoff/boosh.toml strain --corner typ --samples 2`). Runs of that
one case (`BOOSH_STRAIN_CASES=uniaxial_x_tensile_x_from_left`) on scratch copies sorted it:

| copy | nominal | sample 1 | sample 2 |
|---|---|---|---|
| src/ before the fix | 0.112 | 0.133 | 0.111 |
| fix with the cascode a copy of refn's, feed 68 %, the MIM cap replaced by an ideal 3.8 pF (earlier draws kept) | 0.130 | 0.165 | 0.128 |
| the same with the MIM cap (new draws) | 0.130 | 0.117 | 0.236 |
| cascode 48 um, feed 68 % | 0.124 | 0.113 | 0.229 |
| cascode 72 um, feed 68 % | 0.121 | 0.112 | 0.225 |
| cascode 72 um, feed 78 % (taken) | 0.112 | 0.100 | 0.218 |
| taken, bias devices with mm_ok=0 | 0.112 | 0.029 | 0.213 |
| cascode 72 um, feed 68 %, bias devices not strained | 0.424 | 0.318 | 0.746 |

All in mV. On the earlier draws the fix with refn's cascode raised the shifts by 0.017-0.032 mV,
which the wider cascode and the feed took back on the nominal circuit. Sample 2 stays over the
limit with the bias's own mismatch off, so its core draw sets the miss, and the last row shows that
the bias, strained at the core's centre, cancels most of the core's shift through its replicas: the
shift is what is left of that tracking between the centre and the devices of the OTA under a
gradient. The two cascode widths were the first two attempts; the third follows.

**Where the gradient shift comes from.** A scratch script (not committed) reran the worst case, uniaxial x
tension rising from the left edge, with one group of drawn fingers on the gradient and every
other finger at the centre strain (0.03 %), on the nominal circuit and sample 2 of commit 900fa02
(width method, extracted core, typ). The OTA's main array gave 0.110 mV of the nominal 0.112 mV
and 0.186 mV of sample 2's 0.218 mV; every other group, the boosters included, gave under 0.034 mV
and the booster pairs cancel between sides. Within the array the vbn sinks gave 0.050 and
0.093 mV, the PMOS tail 0.028 and 0.047 mV, the PMOS sources 0.015 and 0.026 mV and the cmc
sinks 0.011 and 0.013 mV. The array is common-centroid, but its centroid sits at x = 137 um in a
184 um box, where the gradient's strain is 0.0445 % against the centre's 0.03 % at which the
undrawn bias sets the units' currents. So the vbn sinks carry about 2.6 % more than their
replica, the PMOS units about 2 % less, and the CMFB takes the difference out of the 4 cmc units
per side, whose current moves about 3.5 times as much as the sinks' in relative terms, with the
sample's cmc and sink mismatch riding on it.

Third attempt: 10 vbn and 8 cmc units per side instead of 14 and 4, so the same imbalance moves
the cmc units' current 1.25 times as much as the sinks' rather than 3.5 times. The same totals
and per-unit currents keep the bias as it was. Emulated first on the extracted netlist of 900fa02
with the sink fingers scaled by 10/14 and the cmc fingers by 2 (same draws), the worst case read
0.051 mV nominal and 0.135 mV on sample 2 (0.112 and 0.218 mV before). Drawn (the sink rows with
5 sink and 4 cmc fingers per unit instead of 7 and 2; DRC and LVS pass), the strain bench reads
0.056 mV on the nominal circuit and 0.123 and 0.027 mV on the two samples, all under the same
case, against 0.2 mV (`signoff sim signoff/boosh.toml strain --corner typ --samples 2 -j 3`,
extracted core, new draws with unstrained offsets -0.876 and +0.018 mV). Taken. The cost is in
offset: the cmc units have two thirds of a vbn unit's gate area, and the offset row reads
4.58 mV (sigma 1.51 mV) against 4.35 mV (sigma 1.41 mV) for the circuit before on its own draw
(`signoff sim signoff/boosh.toml offset --corner typ --samples 30`, extracted core). The settle
crossing at ff, 1.32 V, 125 C with wcs passives also moves further out, from 2.10 to 5.21 mV
(doc/crossings.md).

## Noise

**Noise estimate above the 150 uVrms stretch target.** The noise bench reads 108.4 uVrms sampled on
Y and 184.8 uVrms from the OTA in hold, 214.2 uVrms in all (`signoff sim signoff/boosh.toml noise
--corner typ --schematic`, typ, schematic, commit 54f062f). Summed by device group from .noise in
hold, the NMOS cascode boosters give 29 % of the hold power, the input pair 24 %, the vbn and cmc
sinks 22 %, the PMOS sources 11 %, and the bench's 1 ohm array resistors, S3 and the cascodes the
rest. The density is flat at about 15 nV/rtHz up to 30 MHz, and 56 % of the power lies below 100
MHz. With the sampled term at 108 uVrms, the hold term would have to fall to 104 uVrms, a third of
its power. The core is drawn, so three changes were tried on copies of src/ only, each through a
scratch configuration with the typ corner and the same benches (schematic). With Ch at 2 pF the
noise deck divides the charge on Y by 2 pF instead of 1 pF.

| change | sampled (uVrms) | hold (uVrms) | total (uVrms) | cost |
|---|---|---|---|---|
| none | 108.4 | 184.8 | 214.2 | pm bench: 72.3 deg at 87.6 MHz, beta 0.61 |
| Ch of 2 pF (8 units per side) | 71.7 | 166.5 | 181.3 | 8 more MIM units, about 1,500 um2; pm 71.4 deg at 100.5 MHz, beta 0.76; twice the tracking time constant through the input switch (sfdr not run) |
| 1 pF cap_cmim on each OTA output | 108.4 | 148.7 | 184.0 | about 1,330 um2 of MIM; pm 74.1 deg at 61.4 MHz |
| NMOS boosters at twice the current (20 uA tail, 15 uA fold units), 300 fF comp cap | 108.4 | 172.4 | 203.6 | 40 uA more supply; worst booster 57.4 deg at 35.5 MHz against 57.2 deg at 45.3 MHz (boostpm bench) |
| all three together | 71.7 | 124.0 | 143.2 | the costs above; pm 74.4 deg at 70.7 MHz, beta 0.80 |

No change alone reaches 150 uVrms. A larger Ch works twice, because it lowers the sampled term
and raises beta. The output caps cut the hold term the most, by narrowing its bandwidth, and the
quieter boosters remove only 13 % of the hold power. Together the three read 143.2 uVrms, but they
need a redrawn core with about 2,800 um2 more MIM, while the drawn core's bounding box (29,673 um2
from `make layout`) leaves 327 um2 under the core_area row. None was taken, and the stretch row
stays open. A revision that redraws the core could take the larger Ch and the output caps first.

## Crossings

**Array kick outlasts the hold with wcs resistors.** The bias unit is Vgs over an rhigh resistor,
so with wcs passives it falls to 6.1 uA at ff, 125 C and the PMOS branch of the OTA carries 22 uA.
At positive full scale the array precharged to the opposite side lifts foldp, xcasnp stays off
for 36 ns with its booster at its floor, and voutp overshoots by 57 mV at 45 ns (function bench,
ff 1.32 V 125 C wcs; 4.85 mV at tt with wcs). Fix: none yet, since the circuit is frozen while the
core is drawn. doc/crossings.md has the figures. Three attempts at ff, 1.32 V, 125 C with wcs passives, each on a
scratch copy of src/ run through signoff/crossings.toml's benches (schematic, src/ of commit
f1e85b4 for the first and f1a7e2c for the others):

| change | settle | OTA saturation margin | cost |
|---|---|---|---|
| none | 47.4 mV | 17.0 mV | |
| unit at 12 uA (rhigh 12.3 um instead of 14.8 um) | 8.27 mV | 19.9 mV | ota_saturation_fast_low -16.1 mV (from -8.3) |
| unit at 14 uA (rhigh 10.6 um) | 3.91 mV | 22.3 mV | more supply current, 1.08 V margins not run |
| sinks at 1.25 times and PMOS sources at 1.75 times the width, unit as drawn | 0.61 mV | 17.0 mV | cmc - vcmref -15.1 mV; 3 more sink and source units a side |

A larger unit helps but costs margin at 1.08 V, and the miss goes with the cascode branches' share
of the tail. More cascode current is the same change that removes the booster wind-up on the extracted core (under
Extracted core), and it nearly closes this crossing too. It needs a redrawn OTA, since its units do
not fit the core's area as drawn, so none was taken.

**PMOS cascode lost at full scale at ss, 1.08 V, 125 C.** With a full-scale input xcaspp is
64 mV out of saturation and the output CM rises by 26 mV, to 32 mV from vcm, so the CM leaves its
20 mV window at every full-scale peak (cm_clock_0 42). The ota bench, which forces the CM to vcm,
shows 16 mV of margin there. Fix: none yet, the circuit is frozen.

**Start-up branch share read against stale loads.** The startup bench's 2 um / 0.5 um load units
draw 0.5-2.4 uA on the present bias levels, so the branch's 0.1 uA reads 0.92-1.24 % of them at
the locked corners and 1.66 % at ff with wcs, against the 1 % row. Against the bias supply
current the branch is below 0.25 %. Fix: none yet.

**Start-up branch share against the wrong current.** The startup bench divided the start-up
branch's current by the sum of the six load currents it draws from the bias lines, while the row
start_branch and the plan define the share against the bias current. The loads draw about 9 uA
in all, so the row read 1.09 % at typ and 1.24 % at slow against 1 %. Fix: the bench records the bias block's supply current and divides by all that
the block draws (0.14 % at typ).

**Output CM too high at ss, 1.08 V, 125 C, and too low at fast.** With 60 uA of cascode current a
side the function bench reads the output CM 11.95 mV above vcm at ss, 1.08 V, 125 C (schematic,
`signoff sim signoff/boosh.toml function --corner slow --at temp=125 --at vdd=1.08 --schematic`),
and on the extracted core -10.23 mV at fast, 3.92 mV at typ and 5.17 mV at slow (CI run of commit
e1a0181, where fast read -5.68 mV before the change). vcmref's replica unit is fed 75 % of a unit,
which puts vcmref nUt ln(4/3) below the level of a fully fed unit, about 7.5 mV at -40 C and 14 mV
at 125 C. Attempts on scratch copies of src/bias.spice with the four feed devices scaled
(schematic): a feed of 80 % read 8.23 mV at ss, 1.08 V, 125 C and -4.92 mV at fast (-3.16 mV at
fast, 1.08 V); 85 % read 4.66 mV at ss, 1.08 V, 125 C. A higher feed brings the hot crossing in but
moves fast further out, which on the extracted core already misses. From fast to the hot crossing
the CM spans about 22 mV against the 20 mV window, and about 6.5 mV of that is the feed's offset
growing with temperature, so no single feed holds both. A feed of a whole unit with the switch
charge on cmc offset in another way would remove that part; not yet tried. A third attempt, a feed
of 70 %, read -5.52 mV at fast and -0.65 mV at fast, 1.08 V on the extracted core, and 15.86 mV at
ss, 1.08 V, 125 C (schematic), so it brings the locked corners in at the cost of the hot crossing.
typ and slow were not run with it, and it has not been taken.

The cause of the spread, found on copies of the function deck cut at 4.86 us (the first enabled
segment, whose last held CM is cm_error_mv_0) with cmc and vcmref saved, on the extracted core
(signoff sim on scratch copies of signoff/boosh.toml and src/): in hold the output CM sits about
9 mV below its level in track at every corner, while the CM in track less cmc - vcmref, which is
the charge the opening switches leave on the refresh caps, reads -3.6 mV at typ, -1.4 mV at slow,
-2.3 mV at ss, 1.08 V, 125 C and -10.9 mV at fast. So fast needs cmc - vcmref about 8 mV larger
than the other corners, and it had it about 8 mV smaller (8.6 mV against 16.7 mV at typ). The
ota bench's operating point showed why: at fast the OTA's sinks carried 150.8 uA against
14 x 10.38 uA of the vbn unit (3.8 % more, -1.4 % at typ), so the cmc units carried 8.9 uA each
against 10.9 uA at typ. At ff, 125 C vbn (0.169 V) lies below the fold nodes (0.200 V), and the
vbn unit, whose drain sat a cascode's Vds below its own gate, was at 0.156 V, at the edge of
triode, while the sinks at 0.200 V were not. A feed of a whole unit showed the same: cmc - vcmref
-8.1 mV at fast against 3.7 mV at typ. Attempts, ota bench operating point (schematic) unless named:

| change | cmc - vcmref at typ, slow, fast, ff 1.08 V 125 C, ss 1.08 V 125 C (mV) | taken |
|---|---|---|
| none (feed 75 %) | 17.2, 16.2, 9.3, 10.6, 21.2 | |
| vcmref from a scaled fold node (feed of a unit less a 14/18 sink copy, cascode a copy of refn's) | -31.7, -27.2, -37.3, -35.4, -35.4 | no: the sink copy sits 1-26 mV below the fold nodes, where the sinks' current moves by about 1 %/mV |
| vbn unit's gate from an ideal 0.2 V level shift, cascode a copy of refn's | 11.7, 11.7, 11.7, 13.4, 15.4 | no, ideal source; it showed the cause |
| vbn unit's gate from an 8 um / 1 um follower on a 10 uA unit, cascode a copy of refn's, no PMOS cascodes on vbn's feed | 8.8, 11.8, 6.0, 7.7, 11.9 | yes, with the feed below |

With the follower the function deck on the extracted core read cm_error_mv_0 of -6.38, -0.90,
-13.60, -8.39 and -0.98 mV at typ, slow, fast, fast at 1.08 V and slow at 125 C with the feed at
75 %, and 0.69, 4.78, -4.39, 0.61 and 7.71 mV with the feed at 65 %. With the cascode a copy of
refn's, the unit's drain sat 5-35 mV below the fold nodes, where its current moves by about
1 %/mV, and the strain bench's worst case (uniaxial_x_tensile_x_from_left, nominal, typ) read
0.130 mV against 0.112 mV before; a cascode three times as wide lifts the drain 7-23 mV above the
fold nodes and read 0.121 mV (feed 68 %). Fix: the follower, a cascode of 72 um / 0.5 um, and
vcmref's feed at 78 % of a unit. The first segment of the function deck then reads -2.60, 1.34,
-6.61, -1.72 and 4.72 mV at typ, slow, fast, fast at 1.08 V and slow at 125 C, and 5.83 and
-7.04 mV at ss, 1.08 V, -40 C with bcs passives and at ff, 1.32 V, 125 C with wcs passives
(extracted core, doc/crossings.md), and the strain bench 0.112 mV nominal (typ). The follower adds
10 uA to the bias (89 uA at typ against the plan's 80 uA) and a 3.8 pF dominant-pole cap
(biasloop bench, rows bias_vbn_pm and bias_cmref_pm).

**SFDR lost with wcs passives at ff, 1.32 V, 125 C.** The sfdr bench had never run at this
crossing. On the extracted core it read 37.79 dB against 66 dB, and the settle bench 20.93 mV
against 0.2 mV (5.21 mV on the schematic), both from `signoff sim signoff/crossings.toml sfdr` and
`settle --corner fast_wcs` at commit 12b14c7, once crossings.toml names th_core's extracted cell.
The cause was the bias unit. Vgs(xref_n) over rhigh tracks its resistor only where the passive
corner moves with the transistors' (ff with bcs, ss with wcs). With ff and wcs together the unit
fell to 5.5 uA, and over every process, supply, temperature and passive corner it spread over
5.3-16.2 uA (operating point of the bias block alone, 135 cases, from a scratch script that is not
committed). The starved OTA recovers from the array kick too late: the positive step overshoots
by about 73 mV, 35 ns into hold, and the tail of that ring is still there at 45 ns.

We first scaled rhigh to find the unit the crossing needs (extracted core, fast_wcs; unit from the
bias's operating point):

| unit at ff, 1.32 V, 125 C, wcs | settle | sfdr |
|---|---|---|
| 5.5 uA (as drawn) | 20.93 mV | 37.79 dB |
| 6.9 uA | 0.805 mV | 62.45 dB |
| 7.9 uA | 1.192 mV | 60.94 dB |
| 9.1 uA | 0.224 mV | 74.24 dB |

The figures do not fall in order, because 45 ns lands at another phase of the ring. A larger unit
everywhere is no mend, since at fast and 1.08 V each percent of unit current costs about 0.4 mV of
saturation margin (ota bench: -20.7 mV with rhigh at 11.84 um, -10.9 mV as drawn), and
ota_saturation_fast_low and ota_saturation_slow_hot already miss. The unit must rise at ff with
wcs without rising at ff with bcs or at ss, 125 C. Three attempts, each run on a scratch copy of
the project (extracted core, fast_wcs):

| attempt | unit at fast_wcs | settle | sfdr | cost | taken |
|---|---|---|---|---|---|
| 1: unit as Vgs(xref_n) over 270 um of rppd plus a 6.5 um copy of the beta multiplier's current, both on rppd (+-10 % sheet spread against rhigh's +-25 %) | 8.2 uA | 0.810 mV | 64.18 dB | the multiplier's current moves 5 % per 0.1 V of supply, and the startup bench reads 5.15 us at ss, 1.08 V, -40 C with bcs passives and the 100 us ramp (against 5 us) | no |
| 2: attempt 1 with a clamp on each NMOS booster's output (an NMOS from vdd, gate on vcn, 2 um / 0.5 um; 8 um / 0.13 um) added to the schematic and to the extracted netlist, not drawn | 8.2 uA | 0.639 mV; 0.681 mV | 65.88 dB; 65.46 dB | a redrawn OTA; vcn sits only 0.13 V below a booster's output at rest (ota bench operating point, every corner run), so the clamp conducts only far below that level | no |
| 3: attempt 1 with xbeta_n2 cascoded (its drain held near xbeta_n1's), retuned to 350 um of rppd and an 8 um copy; figures from the CI run of commit 6cfb1aa | 7.6 uA | 1.370 mV | 59.72 dB | the unit at typ falls from 10.0 to 8.8 uA | yes |

Attempt 3 keeps the supply sensitivity of the old unit (-1.2 % to -1.6 % per 0.1 V) and brings
the startup bench back to 3.76 us at that crossing. It takes the unit to 7.0-11.2 uA over the same
135 cases, and the OTA's saturation margins where they miss now read -10.26 mV at fast, 1.08 V
(from -10.93 mV), -0.93 mV at slow, 125 C (from -0.96 mV) and 23.17 mV at fast_wcs (from 19.42 mV;
ota bench, schematic). Attempt 1 reached further only through its supply sensitivity, since
fast_wcs runs at 1.32 V and the two margins that bound it are read at 1.08 V. With a resistor whose
corner spread is +-10 %, the unit at ff, 125 C can differ by about 20 % between bcs and wcs, and
the crossing needs about as much unit as the fast corner, where 1.08 V allows no more. The rows
sfdr and settle of signoff/crossings.toml stay open at this crossing.

The cost is at typ, where the unit is 12 % lower. In the CI run of commit 6cfb1aa every locked
row holds, but settle reads 0.196 mV at typ against 0.2 mV (0.054 mV before) and SFDR 77.1 dB at
typ (90.2 dB before): the positive step overshoots by 92 mV and the 45 ns read now falls near a
peak of its ring (0.195 mV at 45 ns, 0.119 mV at 48 ns, 0.064 mV at 50 ns, extracted core).

## CI time

**The extracted core takes 11-13 s of CPU per 100 ns clock.** A CI run on a clean clone took 84
minutes and 457 CPU minutes on 8 cores (commit 169bbbd), against the 30 minutes that its budget
assumes. Three changes were timed on one deck, the offset bench's deck for the nominal extracted
core at typ as signoff wrote it (11 clocks, commit e19fa4a's core), run alone with `ngspice -b`:

| change | CPU time | offset read | taken |
|---|---|---|---|
| none (Sparse 1.3, reltol 1e-4, time step at most 0.2 ns) | 120 s | 0.3104 mV | |
| KLU solver (`.option klu`) | 121 s | 0.3102 mV | no, no gain |
| time step at most 2 ns (`tran 0.2n 1.1u 0 2n uic`) | 81 s | 0.2476 mV | no, the held value moves by 63 uV |
| reltol 1e-3 | 69 s | 0.3067 mV | not yet |

The looser reltol is the only one that keeps the figure, within 4 uV here. The settle bench,
run at typ on the extracted core of commit f1a7e2c at both tolerances side by side, read 2.4519 mV
at 1e-3 in 6.7 minutes and 2.4582 mV at 1e-4 in 10.1 minutes. The SFDR bench has not been compared,
and its spurs sit near 1e-4 of the full scale, so the sign-off keeps reltol 1e-4 and the CI time
row stays open.

## Extracted core

**SFDR lost on the extracted core.** The schematic read 99.7 dB at slow (sfdr bench, CI run of
commit 1dd2337); the extracted core reads 69.4 dB at typ, 56.2 dB at slow and 75.1 dB at fast
(CI run on a clean clone of commit 9779dfc) against 66 dB. The largest spur is the second
harmonic (-56.2 dBc at slow, then the third at -58.8 dBc and the fourth at -64.4 dBc), so the two
sides no longer cancel. The held output's common mode moves by 15 mV with the input at slow
(5 mV at typ), and the extraction loads the two sides unequally: Y 77.9 fF against 90.6 fF, the
OTA outputs 65.6 against 74.7 fF, the fold nodes 125 against 138 fF and the PMOS cascodes'
booster outputs 58.3 against 67.2 fF of wiring. The settle bench shows the cause of most of it: 45 ns into
hold the extracted core is still 1.88 mV from its final value at slow and 0.44 mV at typ (0.18 mV
at fast), against 0.00083 mV on the schematic, while the loop's phase margin stays at 70-71 deg.
The slow part is therefore not the main loop's. The next two notes give its cause and what has
been mended. Not yet mended: the NMOS boosters' large-signal recovery at slow.

**Held output still moving 45 ns into hold.** We cut the settle bench down to one full-scale step
with a stretched hold (2.7 us instead of 6.8 us) and ran it with ngspice on copies of the extracted
netlist. At the start of hold X jumps from the input to the reset outputs and throws Y by -170 and
+100 mV. The input pair then steers its whole 240 uA tail into one fold node, whose sink takes only
160 uA, so that node rises to 0.55 V and its NMOS booster drives the cascode gate from 0.51 V down to
0.11 V. When the input difference reverses, that cascode stays off until the booster has slewed back
(about 22 mV/ns, 18 ns), and the PMOS branch alone carries the output 117 mV past its final value.
The error 45 ns into hold is the ringing after this overshoot (-2.9 mV at 40 ns, -0.39 mV at 45 ns,
typ). The schematic goes through the same event about 6 ns sooner at slow. With every wiring
capacitor removed the event ends about 4 ns earlier at typ (-0.054 mV at 45 ns), but no one class of
wiring explains it: removing Y's wiring, the fold nodes', the outputs' or the boosters' moves it by
0.5 to 2 ns each, and removing the capacitors between the two sides' nets (yp-yn, xp-xn,
voutp-voutn, otap-otan, foldp-foldn, sourcep-sourcen and the cascode gates, 200 fF in all) moves it
by 2 ns. So the small-signal doublet of design review D6 is not the cause. The booster's wind-up is,
and every capacitor on the slewing path delays the recovery. Two changes to the boosters made it
worse in the same short run:

- Comp caps of 8 um instead of 10 um, to take back the wiring on the booster outputs: the overshoot
  ends 1 ns earlier but rings more, 0.55 mV at 45 ns (typ).
- Boosters at twice the current (every booster device twice as wide): their loops ring, 0.82 mV at
  typ and 1.82 mV at slow, and the OTA would need about 40 um more width.

**The two sides' tracks side by side in the OTA and the channel.** The fold tracks of the sink rows,
the PMOS cascodes' source and gate tracks, the PMOS sources' tracks and the OTA's output tracks ran
as p and n pairs 0.6 um apart, and in the channel voutp ran beside voutn and yp beside yn. This made
the large coupling between the sides (foldp-foldn 46 fF, sourcep-sourcen 32 fF, yp-yn 23.6 fF,
otap-otan 14.2 fF) and gave the two sides different neighbours (yn beside the sinks' vss, otan
beside the boosters' vbp, gatepn between two sourcen tracks). Fix: the p and n tracks of each row are
1.2 um apart or have a quiet track between them, each cascode gate track lies beside its own source
track, the rows are moved apart to make room (the core is 6 um taller, 29,673 um2), and in the
channel vss runs between voutp and voutn and cmc between yp and yn. The couplings fall to 21, 5.2,
20 and 7 fF, and the sides' totals of wiring come together: Y 75.8 and 81.4 fF, fold nodes 105.8 and
107.0 fF, PMOS cascode gates 59.3 and 60.2 fF, sources 82.0 and 82.7 fF, OTA outputs 58.7 and 59.6 fF.
The settle bench now reads 0.192 mV at typ, 1.61 mV at slow and 0.216 mV at fast (signoff sim,
extracted core). Fast read 0.18 mV before. Its +FS step still rings there (0.19 mV at 43 ns, 0.33 mV
at 47 ns), and 45 ns now falls on a higher part of that ringing. The sfdr bench reads 58.1 dB at slow
and 72.1 dB at typ (69.4 dB before), with the second harmonic still first at slow (-58.1 dBc, then
-60.3 dBc for the third). The sfdr record is read at the same 45 ns into hold: the same record read at 48 ns gives
67.5 dB and at 50 ns 75.7 dB, so the missing SFDR is the same late recovery as the settling error.

**More cascode current removes the wind-up.** A fold node winds its booster up only while the pair
gives it more than its sink passes, so we raised the cascode current in the same short run at slow,
by scaling the sinks and the PMOS sources of the extracted netlist (the present wiring kept). Sinks
at 1.25 times (150 uA of vbn units a side, 190 uA with cmc) and sources at 1.75 times (70 uA) read
0.0011 mV at 45 ns against 1.68 mV as drawn; the overshoot falls from 145 to 88 mV and the output is
within 0.2 mV by 34 ns. Sinks at 1.5 and sources at 2.5 times read 0.017 mV, sinks at 2 and sources at
4 times 0.016 mV. Sources at twice the current with the sinks as drawn read 0.0097 mV, but the cmc
units then carry the difference and the output CM ends 39 mV above vcm (3 mV below as drawn), so the sinks must grow with
the sources. The change costs about 60 uA (0.07 mW at 1.2 V), but in units of the present size it
needs 3 more sink units and 3 more source units a side, and the rows have no room for them inside the
30,000 um2 of the core: a sources row of 8 units a side would be 113 um long against the OTA's 85.5 um.
It also raises the sinks' and sources' share of the noise and the offset. Taken with a new floorplan
(next note).

**Cascode current of 60 uA a side, drawn.** On copies of the extracted netlist with both the sinks
and the sources scaled, the settle bench at slow read 0.0047 mV with 14 vbn units a side in the
sinks and 6 units in the sources (60 uA of cascode current), and 0.014 mV with 16 and 8 units. We
took the first (xsinkp/xsinkn 224u/1.5u, xsourcep/xsourcen 192u/1u). The sink rows now take 7-finger
entries and the sources row 6-finger ones, so both outgrew the tail rows. To keep the core within
its area, the two p boosters left the top of the OTA and stand above the sampling network, fed by
Metal3 lines from the OTA's left edge that run over the sources row and the boosters' PMOS rows.
Each side's gate and source lines lie between vdd lines, the n side's below the p side's, and the
OTA's columns onto them stand as far apart as the boosters' own, so both sides' lines are equally
long. The refp replica source and its cascode moved above the sources, level with the boosters'
reference track. The core is 184.5 x 153.5 um (28,327 um2). The PMOS cascodes' sources carry 112.6
and 113.3 fF of wiring (82.0 and 82.7 fF before) and their gates 81.7 and 82.7 fF (59.3 and
60.2 fF), of which 36.1 and 37.7 fF lie between each side's gate and source (26.0 and 27.3 fF before). On
the extracted core the settle bench reads 0.0045 mV at slow, 0.010 mV at typ and 0.0057 mV at fast
(1.63, 0.141 and 0.191 mV before), the sfdr bench 96.6 dB at slow, 93.8 dB at typ and 92.6 dB at
fast (58.1, 73.0 and 75.7 dB before), and the pm bench 75.3 deg at slow with an 85.3 MHz crossover.
The function bench at slow reads cm_startup 7 clocks (41 before) and cm_error 5.41 mV, and the
strain bench at typ 0.110 mV nominal and 0.073 and 0.192 mV on the two mismatch samples, which are
new draws again. On the schematic, the settle row of signoff/crossings.toml at fast_wcs falls from
51.5 to 0.55 mV. The cost is in the ota bench (schematic): ota_saturation_fast_low falls from -8.3
to -10.0 mV and ota_saturation_slow_hot from 0.33 to -1.35 mV, both on xcasnp, which now carries
60 uA. The locked corners keep 29.6, 29.0 and 26.4 mV at typ, slow and fast.

**Output CM off vcm on the extracted core.** The function bench read cm_error 10.89 mV at typ,
10.18 mV at slow and -8.29 mV at fast on the extracted core (6.55 and -7.17 mV at typ and fast on
the schematic), and cm_startup 40 clocks at slow. Copies of the extracted netlist in the function
deck (first 35 clocks) sorted the causes:

| copy | typ (mV) | fast (mV) |
|---|---|---|
| as extracted | 11.4 | -7.8 |
| couplings of cmc and the refresh nodes to p1, p1b, p2 and p2b removed | 10.8 | - |
| every wiring capacitance of cmc and the refresh nodes removed | 9.9 | -6.1 |
| schematic | 6.5 | -7.2 |
| schematic, ideal CMFB switches (clock 24) | 8.4 | -3.8 |
| CMFB channel reordered (below) | 2.2 | -17.8 |
| reordered, and the vcmref replica below at 80 % | - | -10.6 |

All read at clock 31, where the input crosses zero. The cmc-p1b coupling (2.9 fF against 0.46 fF to
p1) is not the cause: p1 and p1b swing both ways within each cycle, so removing it moved the held
CM by only -0.6 mV, and the track CM by -6.7 mV. Two things were. First, the cmc track ran beside
outp's and not outn's (7.95 fF against 1.33 fF), so the held differential output moved the output
CM by +-2.9 mV between the peaks of the input (13.9 mV at the negative peak, 8.4 mV at the
positive one, typ). Second, the spread between corners comes mostly from the OTA's cmc balance
against vcmref (under Bias), with 1.5 mV from the CMFB switches and 2-3 mV from the wiring. The
channel now runs cmc between outp and outn (7.97 and 7.94 fF) and each refresh_cmc track between
its own refresh_out track and a quiet reference. That also removed a 2.75 fF coupling from
refresh_cmcn to p2, which had lifted the CM by about 9.5 mV at every corner, so the held CM is flat
with the input and about 9.5 mV lower. With the vcmref replica mended and its feed at 75 %, the
function bench reads 6.42 mV at typ (cm_startup 9 clocks, err_mv 0.874 mV). Copies of the deck
cut after the last clock before en falls, which give the same cm_clock_0 and cm_error_mv_0, read
8.28 mV and 41 clocks at slow, -5.63 mV and 9 clocks at fast, and -1.19 mV at fast, 1.08 V
(-5.39 mV before). The spread from typ to fast
fell from 19.2 to 12.1 mV.

**CM peak at slow grew with the vcmref follower.** At the positive peak of the input the CM at slow
rises from about 6 mV to 25.5 mV (clock 39), and the CM in track rises by 6 mV over clocks 35 to 42
and decays over the next ten clocks, so cm_startup reads 41 clocks against 30. With the reordered
channel and the old vcmref the same copy peaked at 12.2 mV (2.2 mV at zero input) and the track CM
stayed flat. We took vcmref for the cause, since the 2 pF had moved from vcmref to the follower's
input, and ran copies of the function deck at slow (extracted core, first 48 clocks) with a cap on
vcmref. 0.15 pF and 0.38 pF read 24.7 and 25.8 mV at clock 40 against 21.3 mV without, and
cm_startup 41 and 42 clocks. The records showed the real cause. In the hold of clock 40 the
full-scale step winds the NMOS booster up (under Extracted core), voutp overshoots to 984 mV against
its 737 mV, the output CM moves by up to 150 mV within the hold, and cmc swings by 95 mV. That
disturbance reaches the bias lines, so vcmref dips by 8 mV (5.6 mV with the 0.38 pF), and the CMFB
then holds the CM high by the dip plus the 4 mV that cmc rises. The same copy with the larger
cascode current (sinks at 7/6, sources at 1.5 times the width in the extracted netlist) keeps the CM
within 5 mV of vcm from clock 7 on (4.9 mV at clock 40), with held errors within 0.68 mV. Fix: the
cascode current of 60 uA a side (under Extracted core); no capacitance was added to vcmref.
