# BOOSH datasheet

BOOSH samples a 0.8 Vpp differential input at 10 MS/s and holds it for a SAR converter's 1 pF
arrays. It runs from one supply of 1.08-1.32 V and draws 0.71 mW at 1.2 V (power bench, typical, extracted core, CI run of commit 6cfb1aa). Every figure here comes
from ngspice. The block figures below come from the schematic, from `signoff sim
signoff/boosh.toml BENCH --corner CORNER`: the cmfb_switch and phase rows at the commit that
added the rest state with en low, the ron and stress rows at commit bb277a7, the ota and boostpm rows at commit 983238e. The
rows of the specification, in the README, run on the extracted core wherever their bench places
th_core.

![Held samples against the input at typical](function_typ.png)

The plot shows the held sample minus the input at its sampling instant, for the eight power-up
samples and the eight samples after a restart with emptied CMFB caps (function bench, typical,
commit 0894801; `make sim` draws it again as build/function.png).

## Operation

The track phase p1 follows clk high. The input switches (bootstrapped NMOS) charge plate X of each
1 pF hold capacitor while S2 holds plate Y at vcmi (about 0.3 V), and S4 shorts the outputs. The
sample is taken when p1e falls, 0.3-0.5 ns after clk falls, and p1 falls 0.5-0.8 ns later, so the
input switch's charge never reaches Y. In hold, S3 (also bootstrapped) joins X to the OTA output
and the output settles to the sampled input within a few time constants of a 70 MHz loop (pm bench, typ, extracted core). The
converter reads the output 45-50 ns into hold. When en is low the circuit rests in track: S3 is
open and every other switch of the core is closed, so S4 holds the outputs together and the CMFB
keeps their common mode. The phase generator drops hold at once on en low, and after en returns
the first hold is whole.

Valid samples start at the 30th enabled clock after the later of bias start and en rising. The
CMFB needs at most 15 clocks from empty caps (function bench, every corner).

## Blocks

| block | contents |
|---|---|
| bootsw | bootstrapped NMOS switch, 14 um in 2 um fingers, a 4 um / 0.8 um MOS cap on the boost cap's bottom plate; 28 um x 20 um MIM boost cap on the input switches, 20 um x 20 um on S3 and S4 |
| sampler | Ch of 4 x 250 fF MIM units, top plate on Y; S2, 6 um NMOS |
| ota | folded cascode, PMOS pair of 120 um / 0.5 um, 240 uA tail, 60 uA cascode branches, NMOS folding of 10 vbn and 8 cmc units per side, 6 PMOS source units per side; folded boosters on the NMOS cascodes, mirror boosters on the PMOS cascodes |
| cmfb | switched-capacitor CMFB, 253 fF sense and 121 fF refresh caps, transmission gates |
| phasegen | sg13g2 standard cells: two flip-flops for en, NAND/NOR non-overlap with delay cells, buf_4 and inv_4 drivers, a cross-coupled inv_2 pair on each phase |
| bias | beta multiplier with a cascode on its degenerated side; a unit of Vgs over rppd plus a copy of the multiplier's current, 8.8 uA at typ and 7.0-11.2 uA over every process, supply, temperature and passive corner (bias operating point, doc/failures.md, Crossings); vbp, vcp, vcn, vbn and vcmref from units at the ota's drain voltages, vbn's and vcmref's units driven through followers, vcmi (4 pF) from a follower on vcn; 79 uA at typ |

## Layout

![th_core as drawn](th_core_layout.png)

The core is drawn by `layout/th_core.py` from three block scripts: the sampling network
(`layout/sampling.py`: the five bootstrapped switches, S4's transmission gate, the 2 x 4
array of hold-capacitor units in common centroid and S2 of both sides as one ABBA pair) on the
left above the CMFB (`layout/cmfb.py`), and the OTA (`layout/ota.py`: the input pair as a
cross-quad, sinks, cascodes and PMOS sources in ABBA rows, each booster's pair interleaved) on the
right. The OTA's two PMOS-cascode boosters stand above the sampling network, fed by straight
Metal3 lines from the OTA's left edge, so that the OTA's wider sink and source rows fit. One
Metal4 line per net in the channel between the blocks joins their Metal3 ports. Every channel runs
along x. `make layout` writes build/layout/th_core.gds (181.3 um x 153.5 um, 0.0278 mm2 against
the 0.03 mm2 budget); `signoff run signoff/th_core.toml` runs the kit's DRC, LVS and the input
switches' resistance on the extracted core, and `make rules` runs `layout/rules.py`, which
measures LU.b (largest distance from an N+ area to a substrate tie, 11.5 um against 20 um) and the
wide-metal spaces. `make extract` writes the C-only extracted netlist with each device's fingers
merged, which every bench that places th_core simulates. The plot above was made by
`layout/render.py` from build/layout/th_core.gds at commit 4215b61.

## Block figures

| bench | figure | slow | typ | fast |
|---|---|---|---|---|
| ron | input switch Ron over 0.29-0.79 V (ohm) | 85.0 | | |
| ron | quadratic part of Ron (%) | 0.36 | | |
| stress | headroom to vdd + 0.05 V with the measured phase skew +-20 ps (mV) | 1.4 | 15.4 | 8.7 |
| stress | kick into the input behind 100 ohm at turn-off (mV) | 19.8 | 32.3 | 36.7 |
| cmfb_switch | worst CMFB switch pair with its refresh cap (ns) | 4.42 | 0.27 | 0.09 |
| ota | open-loop gain (dB) | 87.2 | 86.5 | 84.2 |
| ota | gain at +-0.2 V per side, worse polarity (dB) | 87.1 | 86.5 | 84.1 |
| ota | loop crossover at beta 0.65 (MHz) | 99 | 85 | 75 |
| ota | phase margin at beta 0.65 (deg) | 76.5 | 76.3 | 76.1 |
| ota | gm of an input device (mS) | 1.92 | 1.67 | 1.48 |
| ota | supply current (uA) | 421 | 436 | 479 |
| ota | smallest saturation margin at full scale (mV) | 27.4 | 26.7 | 26.1 |
| ota | cmc - vcmref, the ota's share of the output CM error (mV) | 12.3 | 12.5 | 14.8 |
| boostpm | phase margin of the worst booster (deg) | 59.8 | 57.9 | 56.4 |
| cmfb | clock at which the CM is within 20 mV, from empty caps | 8 | 4 | 7 |
| phase | p1e fall after clk fall (ns) | 0.56 | 0.36 | 0.27 |
| phase | p1e fall to p1 fall (ns) | 0.78 | 0.56 | 0.48 |
| phase | p1 fall to p2 rise (ns) | 1.01 | 0.70 | 0.57 |
| phase | p2 rise after clk fall (ns) | 2.35 | 1.63 | 1.32 |
| phase | p2 fall to p1e rise (ns) | 1.01 | 0.70 | 0.57 |
| phase | supply current (uA) | 9.4 | 10.8 | 13.4 |

The non-overlap gaps were also run once outside CI: the shortest, 0.38 ns from p1e to p1, is at
ff, 1.32 V, -40 C, and the latest p2 rise, 2.48 ns, at ss, 1.08 V, 125 C.

## Offset breakdown

The output offset before trim reads 3.74 mV (|mean| + 3 sigma, 30 samples, typical, offset row,
schematic, commit 222a35e), with an output sigma of 1.16 mV; on the present circuit it reads
3.84 mV with a sigma of 1.19 mV (extracted core, CI run of commit 6cfb1aa). To see where it comes from, the offset
deck is rerun on each mismatch sample with the kit's mm_ok set to 0 on every device outside one
group, so that only that group keeps its draw. The groups are independent, so their variances
add.

| group | output sigma (mV) | share of variance |
|---|---|---|
| input pair | 0.808 | 50 % |
| vbn sinks | 0.553 | 23 % |
| cmc sinks | 0.424 | 14 % |
| cascode boosters | 0.370 | 10 % |
| PMOS sources | 0.182 | 3 % |
| all other devices | 0.033 | 0 % |
| root sum of squares | 1.144 | |

The table comes from `make offset-breakdown`, which runs `signoff sim signoff/boosh.toml
offset_breakdown --corner typ --samples 10 -j 2 --out build/offset_breakdown` and then
`benches/breakdown_table.py` (10 samples, typical, schematic, commit 222a35e). Ten samples leave
about 22 % of sampling error on each sigma. A linear estimate from each device's sensitivity on
the nominal circuit gives the pair 35 % of the variance, the vbn sinks 26 %, the boosters 20 % and
the cmc sinks 17 %. The folding sinks and PMOS sources have changed since (10 vbn units, 8 cmc units and 6
source units a side, against 12, 4 and 4 then), which raises the cmc sinks' and the sources'
share, and the breakdown has not been run again on the present circuit.

The sinks and boosters reach the input through a ratio of NMOS and PMOS gm, which strain moves,
while the pair's own mismatch does not. On the schematic, before the core was drawn, the two
strain_mismatch samples read 0.030 and 0.033 mV with the width method and 0.037 and 0.087 mV with
the mobility emulation (six uniform cases, typical). The drawn core's figures are in
doc/strain.md.

## Known limits of this release

Figures from the CI run of commit 6cfb1aa on the extracted core unless named otherwise.

- At 1.08 V and 125 C the OTA cannot keep 25 mV of saturation margin on every device at full
  scale. The smallest margin is -10.3 mV at ff and -0.9 mV at ss, on the NMOS cascode xcasnp, which
  carries 60 uA (ota bench, schematic), with the gain at full scale still 80 dB.
- SFDR fails the 66 dB row with wcs passives at ff, 1.32 V, 125 C: it reads 59.7 dB there, and
  the settle bench reads 1.37 mV against 0.2 mV (signoff/crossings.toml, extracted core). The bias
  unit is 7.6 uA there against 9.7 uA at the fast corner, and the positive full-scale step
  overshoots by about 73 mV and still rings 45 ns into hold (doc/crossings.md).
- The settle row holds at typ by 4 uV: 0.196 mV against 0.2 mV, because the 45 ns read falls near
  a peak of the ring that the positive full-scale step leaves (0.12 mV at 48 ns, 0.06 mV at
  50 ns).
- Each converter array must be back at vcm when it connects. An array that still holds the
  opposite full-scale level leaves more than 0.2 mV of settling error 45 ns into hold at 1.08 V
  and 125 C, and at the fast corner with the input CM 50 mV below vcm.
- The strain rows hold (0.078 mV nominal, 0.082 mV on the worse mismatch sample, under uniaxial x
  tension rising from the left edge), but only because the bias's replicas, strained at the
  core's centre as the plan places it, cancel most of the core's shift; the part's shift depends
  on where the bias sits against the OTA (doc/failures.md, Strain).
- The noise estimate reads 216.0 uVrms against the 150 uVrms stretch target.
- The bootstrapped switch kicks 20-37 mV into the input behind 100 ohm when it opens at the top
  of the range, because its gate can only be discharged once the boost cap's bottom plate is on
  its way to vss.
