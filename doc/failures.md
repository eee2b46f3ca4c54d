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

## OTA

**Plain folded cascode short of the gain budget.** The kit's unit devices at the bias block's
densities have an intrinsic gain of only 15 to 25 at the drain voltage they get, so a plain folded
cascode came to about 45 dB against the 72 dB budget. Fix: each cascode has its own booster
amplifier, referenced to a replica stack of one sink unit under one cascode unit.

**cmc balance 18 mV off vcmref.** With 10 vbn and 5 cmc sink units per side, cmc settled 18 mV
above vcmref at typical, and the switched-capacitor loop turns that directly into an output CM
error. The NMOS units lose more current to their low drain voltage than the PMOS units do. Fix: one
more vbn unit and 10 units on cmc, which leaves cmc within -3.3 to +4.4 mV of vcmref at every corner.

## CMFB

**Mid-rail switches in the dead band at slow.** At ss, 1.08 V, -40 C a 1 um NMOS switch at 0.54 V
measured 250 kohm and a 1 um / 2 um transmission gate 122 kohm. Fix: transmission gates sized for
their time constant at slow (3.2 ns in hold and 1.9 ns in track, against 4.5 ns, a tenth of the phase).

**CM error of 21 to 27 mV at fast.** Switch charge lands on cmc, which the OTA's cmc gates load
heavily, and a sense-to-refresh ratio of 4 multiplied the error. Fix: larger caps and a ratio of 2,
which gives 15.2 mV at clock 30 in the cmfb bench.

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

## Phase generator

**Gaps too short at ff, 1.32 V, -40 C.** With sg13g2_dlygate4sd1_1 in the feedback paths the gap from
p1e to p1 was 0.20 ns. Fix: sg13g2_dlygate4sd3_1 in all three delay paths (0.37 ns there).

**The phase bench found no starting point at slow.** With the flip-flops in the circuit, ngspice
stopped with 'timestep too small' while solving the initial state. Fix: the bench ramps vdd from 0
over 5 ns, so the start is trivial and the flip-flops come up in reset.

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
