# Strain

BOOSH sits in a plastic package whose stress changes with temperature, moisture and board
mounting, so the drawn core is checked for how far its offset moves under package strain. The
specification bounds the shift at 0.2 mV under any case, on the nominal circuit and on two
mismatch samples, with each transistor's width scaled by the change of its saturation current.
The changes come from Table I of "Performance Enhancement of Ring Oscillators and Transimpedance
Amplifiers by Package Strain" (IEEE Trans. Electron Devices, 2006) at 0.06 % of strain:

| device | load along its channel (compressive, tensile) | load across it | biaxial |
|---|---|---|---|
| NMOS | -4.3 %, +10.8 % | -6.9 %, +2.5 % | -6.2 %, +8.7 % |
| PMOS | +5.5 %, -8.8 % | -6.8 %, +4.8 % | +0.3 %, -0.9 % |

## How the bench reads the layout

`benches/strain.py` is the strain bench. It reruns the offset deck (`benches/offset.sp`, the fourth
held sample after en rises) once unstrained and once for each case:

- Each PCell instance of build/layout/th_core.gds carries its schematic device path in GDS
  property 1. `layout/devices.py` reads every finger's centre and, from the way its gate poly
  runs, its channel direction.
- `benches/placement.py` matches the fingers to the devices of the extracted netlist. Parallel
  fingers with the same nets and sizes are interchangeable, and `layout/merge.py` has already
  merged each device's fingers into one multi-finger MOS, which then takes all of them.
- Each finger's width is scaled by its own entry at the strain where it lies, and a device's new
  width is the sum over its fingers. Devices outside the drawn core (bias, phase generator and
  the bench's converter switches) take the strain at the core's centre with their channels
  along x.

The six cases (uniaxial along x, uniaxial along y and biaxial, each compressive and tensile) run
uniformly and as linear gradients from 0 at one edge of the core's bounding box to 0.06 % at the
other, along x and along y, from each edge. That is 30 strained runs and the unstrained one. The
width change is linear in the strain, and a gradient from the right edge plus the one from the
left edge is the uniform case, so the bench computes the two far-edge gradients of each case as
the uniform shift less the near-edge one and simulates the other 19 runs. `make strain-all`
simulates all 31 and prints, for each far-edge gradient, the computed shift beside the simulated
one, and their largest difference as far_edge_error_mv.

`make strain-all` ran to its end on the drawn core at commit f1e85b4 (`BOOSH_STRAIN_ALL=1
signoff sim signoff/boosh.toml strain --corner typ --samples 2 -j 3`, all 31 runs simulated on
the nominal circuit and on each of the two mismatch samples). The computed and simulated far-edge
shifts agree within 0.0029 mV on the nominal circuit and within 0.0060 and 0.0056 mV on the two
samples, against the 0.01 mV that the computation is allowed. With every run simulated, the worst
shifts read 0.1198 mV on the nominal circuit and 0.1155 and 0.0717 mV on the samples, each under
uniaxial x tension rising from the right edge.

## Results

Figures from the extracted core at typ (`signoff sim signoff/boosh.toml strain --corner typ
--samples 2 -j 2`, commit 9779dfc, the same runs that the rows strain and strain_mismatch make in
CI), width method:

| circuit | unstrained offset | worst shift | its case |
|---|---|---|---|
| nominal | +0.309 mV | 0.119 mV | uniaxial x tension rising from the right edge (computed) |
| mismatch sample 1 | +1.296 mV | 0.110 mV | the same |
| mismatch sample 2 | +2.736 mV | 0.066 mV | the same |

The CI run of commit 1b03c43, on the core with the two sides' tracks kept apart and the CMFB's
channel reordered, read 0.104 mV on the nominal circuit and 0.254 and 0.053 mV on the two samples,
each under uniaxial x tension rising from an edge. The redrawn core numbers its devices anew, so
those samples were new mismatch draws (unstrained offsets +0.23 and -0.58 mV), and the first of
them missed the 0.2 mV limit.

The core was drawn again for the OTA's larger cascode current (the p boosters above the sampling
network) and the switch's bottom-plate MOS cap, which again gives new draws. The same bench on
that core (`signoff sim signoff/boosh.toml strain --corner typ --samples 2 -j 3`, commit bb277a7,
width method) reads:

| circuit | unstrained offset | worst shift | its case |
|---|---|---|---|
| nominal | -0.018 mV | 0.112 mV | uniaxial x tension rising from the left edge |
| mismatch sample 1 | -0.885 mV | 0.133 mV | the same |
| mismatch sample 2 | -0.519 mV | 0.111 mV | the same |

No further analysis of the earlier 0.254 mV draw was made. The mobility method has not been run on
this core.

The bias then changed (vbn's unit driven through a follower, with a 3.8 pF MIM cap, for the output
CM; doc/failures.md, Crossings). The cap draws from the kit's mismatch ahead of th_core, so the
samples are new draws again. The same bench (`signoff sim signoff/boosh.toml strain --corner typ
--samples 2 -j 3`, working tree of commit 900fa02, width method, extracted core) reads:

| circuit | unstrained offset | worst shift | its case |
|---|---|---|---|
| nominal | -0.109 mV | 0.112 mV | uniaxial x tension rising from the left edge |
| mismatch sample 1 | +0.415 mV | 0.100 mV | the same |
| mismatch sample 2 | +0.529 mV | 0.218 mV | the same |

Sample 2 misses the 0.2 mV limit. With the bias's devices at mm_ok=0 it reads 0.213 mV, so the
core's draw sets the miss; with the bias left unstrained the nominal circuit moves by 0.424 mV
(vbn cascode at 72 um, feed 68 %), so the bias's replicas, strained at the core's centre, cancel
most of the core's own shift. doc/failures.md (Strain) has the runs.

The gradient shift comes from the OTA's common-centroid main array lying right of the core's
centre while the undrawn bias sets its units' currents at the centre's strain; the CMFB then
takes the sinks' excess out of the cmc units (doc/failures.md, Strain). With each side's folding
sinks split into 10 vbn and 8 cmc units instead of 14 and 4, and the core drawn again for it (new
draws once more), the same bench (`signoff sim signoff/boosh.toml strain --corner typ --samples 2
-j 3`, commit 4215b61, width method, extracted core; its CI run reads the same) reads:

| circuit | unstrained offset | worst shift | its case |
|---|---|---|---|
| nominal | -0.224 mV | 0.056 mV | uniaxial x tension rising from the left edge |
| mismatch sample 1 | -0.876 mV | 0.123 mV | the same |
| mismatch sample 2 | +0.018 mV | 0.027 mV | the same |

Every figure is within the 0.2 mV limit.

The bias unit then moved from rhigh to rppd, with a cascode on the beta multiplier (doc/failures.md,
Crossings). Its new devices draw from the kit's mismatch ahead of th_core, so the samples are new
draws once more. The CI run of commit 6cfb1aa (strain bench, typ, width method, extracted core)
reads:

| circuit | unstrained offset | worst shift | its case |
|---|---|---|---|
| nominal | -0.245 mV | 0.078 mV | uniaxial x tension rising from the left edge |
| mismatch sample 1 | -0.226 mV | 0.082 mV | the same |
| mismatch sample 2 | +1.043 mV | 0.076 mV | the same |

The paragraph below was written for the circuit before the split (commit 900fa02).

The uniform cases move the offset by at most 0.027 mV. The gradients along x give the largest
shifts, on the nominal circuit as much as on the samples, so they come from the drawn core's own
arrangement rather than from the mismatch draw: under uniaxial x tension the nominal circuit moves
by +0.093 mV with the strain rising from the left edge and by -0.119 mV from the right, and by
-0.093 mV rising from the bottom.

## Width scaling against a mobility change

Scaling the width, as the specification states the method, also scales the gate area, which
strain does not. The hold capacitor's bottom-plate node C_Y and so the feedback factor move, as do
S2's injected charge and the kit's mismatch sigma, which goes as 1/sqrt(W L). On a mismatch sample
these terms cancel much of the shift that a real mobility change would give. `make
strain-mobility` runs the same cases with every width as drawn and each device's PSP mobility
factor FACTUO multiplied by 1 + its change, set with `alter` after the netlist is parsed, so that
W, L, the capacitances and the mismatch draw stay as drawn. FACTUO x 1.108 raised a 2u/0.5u
NMOS's current by 10.55 % at 0.6 V, so the factor maps to the table within about 3 %. The binding
rows keep width scaling.

`make strain-mobility` ran all cases on the drawn core at commit f1e85b4
(`BOOSH_STRAIN_METHOD=mobility signoff sim signoff/boosh.toml strain --corner typ --samples 2
-j 3`, the far-edge gradients computed as with the width method). Both methods side by side:

| circuit | unstrained offset | width method | mobility method | mobility's worst case |
|---|---|---|---|---|
| nominal | +0.309 mV | 0.120 mV | 0.087 mV | uniaxial x tension rising from the right edge |
| mismatch sample 1 | +1.296 mV | 0.115 mV | 0.146 mV | uniaxial x tension rising from the top edge |
| mismatch sample 2 | +2.736 mV | 0.072 mV | 0.156 mV | the same |

The width figures are those of `make strain-all`. On the nominal circuit the mobility change
moves the offset less than the width change, and on the samples more, as the cancellation of
C_Y and the mismatch sigma predicts. Under a uniform strain the mobility method reads at most
0.010 mV on the nominal circuit and 0.111 and 0.144 mV on the samples (uniaxial x compression and
tension), where the schematic read 0.037 and 0.087 mV on the samples. Every figure stays within
the 0.2 mV limit.

## Planted fault

The fault `finger_along_y` draws one of the 30 fingers of the input device xinp beside the input
quad with its channel along y (tests/faults/finger_along_y.patch, applied to a copy of
layout/ota.py). The device keeps its width, length and finger count, so LVS still passes. `make
strain-case` runs the uniform uniaxial x tensile case on the nominal circuit and fails above
0.2 mV.

With the fault the case reads 0.530 mV, against 0.026 mV on the core as drawn (`make
strain-case` in a patched copy and in the project, typ, offset deck reading the sixth sample).
The faults check of the CI run catches it.
