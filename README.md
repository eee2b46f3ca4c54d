# BOOSH

BOOSH is a differential bootstrapped flip-around track-and-hold on IHP SG13G2 (sg13_lv devices,
1.08-1.32 V, -40 to 125 C), made for a 12-bit SAR converter in an automotive sensor chip. It takes
0.8 Vpp differential at 10 MS/s and holds each sample on the converter's 1 pF per side. Its offset
must not drift with package strain, so every transistor of the core has its channel along x and
matched groups are placed common-centroid. The core (th_core) is drawn and extracted; the bias and
the phase generator are schematics.

```
            +-------------------------- th_core ----------------------------------+
 vinp --Rs--| bootsw --xp--||Ch 1p||--yp--+------------+                           |
            |   (p1)    |            |    |  ota       |--+-- voutp --> 1 pF
            |          S3(p2)       S2(p1e)  folded    |  |
            |           |          vcmi   |  cascode   | S4(p1) reset
            |           +--- voutp        |  + cmfb    |  |
 vinn --Rs--| bootsw --xn--||Ch 1p||--yn--+  (SC, p1/p2)|--+-- voutn --> 1 pF
            +----------------------------------------------------------------------+
 clk, en --> phasegen --> p1e, p1 (late), p2 (+ complements)
 bias (reference + start-up) --> vbp vcp vcn vbn vcmi vcmref ;  vcm (port) --> output CM
```

In track (clk high) the input switches charge plate X of each Ch while S2 holds plate Y at vcmi,
and S4 shorts the outputs. The sample is taken when p1e falls, so the input switch's charge cannot
reach the held charge. In hold (clk low) S3 joins X to the output, Ch closes the loop around the
OTA, and the output settles to the sampled input. The converter must connect its arrays once p2
is up (the benches use 3 ns after clk fall) and disconnect them before clk rises, and it reads the
output 45-50 ns into hold. Each array must be back at vcm when it connects. An array that still
holds the opposite full-scale level leaves more than 0.2 mV of settling error 45 ns into hold at
1.08 V and 125 C, and at the fast corner with the input CM 50 mV below vcm. The output is valid
from the 30th enabled clock after the later of bias start and en rising.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08-1.32 V, one supply |
| vinp, vinn | input | 0.8 Vpp differential, CM = vcm +- 50 mV |
| voutp, voutn | output | held output, CM = vcm, into 1 pF per side |
| vcm | input | the converter's CM reference, vdd/2 |
| clk | input | 10 MHz, 50 % duty, high = track |
| en | input | 1 = run, 0 = rest in track (p1e and p1 high, p2 low: S2, S4, the input switches and the CMFB track switches closed, S3 open), synchronised to clk |

## Results

Every row of the specification and the project's own rows, from `signoff run` on each configuration
in a CI run on a clean clone (commit 6cfb1aa, 35 minutes on 8 cores, every configuration SIGNOFF
OPEN). The figure is the worst over the corners of the row. "Extracted" means the row's bench ran
the drawn core (th_core, extracted with its wire capacitance) with the bias and the phase generator
as schematics; "schematic" means a block bench, which runs its block's schematic. Rows marked open
stand on `signoff/pending`.

| row | limit | figure | worst corner | source | status |
|---|---|---|---|---|---|
| function_typ | err <= 4 mV | 0.699 mV | typ | extracted | met |
| function | err <= 4 mV | 0.699 mV | typ | extracted | met |
| sfdr | >= 66 dB | 77.1 dB | typ | extracted | met |
| offset | -6 to 6 mV, \|mean\| + 3 sigma, 30 samples | 3.84 mV | typ | extracted | met |
| strain | <= 0.2 mV | 0.078 mV | typ | extracted, strain read from the GDS | met |
| strain_mismatch | <= 0.2 mV, 2 samples | 0.082 mV | typ, sample 1 | extracted, strain read from the GDS | met |
| settle | <= 0.2 mV | 0.196 mV | typ | extracted | met |
| droop | <= 0.2 mV | 0.0005 mV | fast | extracted | met |
| pm | >= 55 deg | 75.4 deg | fast | extracted | met |
| cm_pm | >= 45 deg | 79.0 deg | slow | extracted | met |
| startup | <= 5 us | 2.02 us | slow, 100 us ramp | schematic (bias) | met |
| power | <= 2 mW | 0.710 mW | typ | extracted | met |
| noise (stretch) | <= 150 uVrms | 216.0 uVrms | typ | extracted, .noise estimate | open |
| model_sfdr1024 | >= 66 dB | - | - | model not built | open |
| model_agree | <= 2 dB | - | - | model not built | open |
| logic_bench | 0 failures | - | - | RTL not built | open |
| flow_slack | >= 0 ns | - | - | flow not built | open |
| flow_violations | <= 0 | - | - | flow not built | open |
| ron_input (own) | <= 120 ohm | 85.0 ohm | slow | schematic (bootsw) | met |
| ron_quadratic (own) | <= 5 % | 0.36 % | slow | schematic (bootsw) | met |
| stress_headroom (own) | >= 0 mV | 1.41 mV | slow | schematic (bootsw) | met |
| cm_startup (own) | <= 30 clocks | 13 clocks | typ | extracted | met |
| cm_restart (own) | <= 30 clocks | 10 clocks | fast | extracted | met |
| cmfb_switch_tau (own) | <= 4.5 ns | 4.34 ns | slow | schematic (cmfb) | met |
| restart_headroom (own) | >= 0 mV | 21.2 mV | fast | extracted | met |
| rest_headroom (own) | >= 0 mV | 17.9 mV | fast | extracted | met |
| rest_cm_restart (own) | <= 30 clocks | 22 clocks | fast | extracted | met |
| ota_saturation (own) | >= 25 mV | 26.1 mV | fast | schematic (ota) | met |
| ota_saturation_fast_low (own) | >= 25 mV | -10.26 mV | fast, 1.08 V | schematic (ota) | open |
| ota_saturation_slow_hot (own) | >= 25 mV | -0.93 mV | slow, 125 C | schematic (ota) | open |
| booster_pm (own) | >= 45 deg | 56.4 deg | fast | schematic (ota) | met |
| cm_error (own) | -10 to 10 mV | -3.49 mV | fast | extracted | met |
| cm_error_fast_low (own) | -10 to 10 mV | 0.41 mV | fast, 1.08 V | extracted | met |
| cm_error_slow_hot (own) | -10 to 10 mV | 5.32 mV | slow, 125 C | extracted | met |
| pm_fast_low (own) | >= 55 deg | 75.7 deg | fast, 1.08 V | extracted | met |
| pm_slow_hot (own) | >= 55 deg | 77.3 deg | slow, 125 C | extracted | met |
| bias_pm (own) | >= 45 deg | 88.1 deg | fast | extracted load | met |
| bias_vbn_pm (own) | >= 45 deg | 74.2 deg | fast | extracted load | met |
| bias_cmref_pm (own) | >= 45 deg | 75.3 deg | typ | extracted load | met |
| bias_beta_margin (own) | >= 6 dB | 6.48 dB | typ | extracted load | met |
| start_branch (own) | <= 1 % | 0.121 % | fast | schematic (bias) | met |

The planted faults startup_branch and finger_along_y are both caught. The drawn core's own
configuration (signoff/th_core.toml) passes DRC and LVS; its rows are the core's area (27,832 um2
against 30,000), the input switches' on resistance in the drawn core (105.7 ohm at slow against
120) and LU.b and the wide-metal spaces, which signoff does not take from a command that reads
only the GDS, so `make rules` checks them in its place (11.5 um, no violation).
signoff/crossings.toml runs pm, settle and SFDR on the extracted core, and the OTA bench on its
schematic, at ss, 1.08 V, -40 C with bcs passives and at ff, 1.32 V, 125 C with wcs passives.
Every row holds at the first.
At the second, SFDR fails the 66 dB row (59.7 dB), settle misses (1.37 mV against 0.2 mV) and so
does the OTA's saturation margin (23.2 mV against 25 mV), because the bias unit is 7.6 uA there
against 9.7 uA at the fast corner.

The CI run took 35 minutes on 8 cores, against the 30 minutes that the CI budget assumes. The
extracted core costs about 11-13 s of CPU for each 100 ns clock at typical.

## Tools and commands

The project needs `signoff`, the sign-off tool of this design flow, with ngspice 45, the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3 and GNU make. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make sim` | the whole circuit at typical (the function bench), and `build/function.png` of the held samples against the input |
| `make layout` | draws the core, build/layout/th_core.gds |
| `make extract` | extracts it (`signoff extract`) and merges each device's fingers into build/extracted/th_core.merged.spice |
| `make test` | `make rules`, then the project's tests (pytest) beside `signoff run` on every configuration in signoff/; fails on SIGNOFF FAIL or ERROR |
| `make rules` | LU.b and the wide-metal spaces of the drawn core (layout/rules.py) |
| `make strain-all` | the strain bench with the far-edge gradients simulated rather than computed |
| `make strain-mobility` | the strain cases as a change of each device's mobility rather than its width |
| `make strain-case` | one uniform strain case on the nominal circuit, failing above 0.2 mV (the finger_along_y fault runs it) |
| `make offset-breakdown` | the output offset split by device group, 10 samples at typical, as a table (about 150 CPU minutes) |
| `.ci/run` | installs what the project uses (apt packages, a Python venv with numpy, scipy, matplotlib, pytest and klayout) and runs `make test` |

## Files

| folder | contents |
|---|---|
| src/ | one block a file: bootsw, sampler, ota, cmfb, bias, phasegen, and the levels th_core and boosh |
| layout/ | the core's layout scripts (th_core.py and its blocks sampling.py, ota.py, cmfb.py on draw.py), the finger reader devices.py, rules.py (LU.b and wide-metal spaces), merge.py and render.py |
| benches/ | ngspice decks, their bench surroundings and the measurement scripts (fft.py, settle.py, startup.py, function.py, noise.py, strain.py, boostpm.py, breakdown.py, breakdown_table.py, biasloop.py) |
| tests/ | pytest tests of the measurement code; tests/cases/ holds their input decks |
| signoff/ | boosh.limits.toml (the specification's limits, locked), boosh.toml (benches, cells, own rows), th_core.toml (the drawn core: DRC, LVS and its own rows), crossings.toml (passive corners against transistor corners), pending |
| doc/ | datasheet, design review table (design_review.rst), design failures (failures.md), strain.md, crossings.md, plots |
