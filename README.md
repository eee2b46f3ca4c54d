# BOOSH

BOOSH is a differential bootstrapped flip-around track-and-hold on IHP SG13G2 (sg13_lv devices,
1.08-1.32 V, -40 to 125 C), made for a 12-bit SAR converter in an automotive sensor chip. It takes
0.8 Vpp differential at 10 MS/s and holds each sample on the converter's 1 pF per side. Its offset
must not drift with package strain, so every transistor of the core has its channel along x and
matched groups are to be placed common-centroid. This release is the schematic of every block in
first-cut transistors. The core is not drawn yet.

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
OTA, and the output settles to the sampled input. The converter must connect its arrays at clk
fall and disconnect them before clk rises, and it reads the output 45-50 ns into hold. The output is
valid from the 30th enabled clock after the later of bias start and en rising.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08-1.32 V, one supply |
| vinp, vinn | input | 0.8 Vpp differential, CM = vcm +- 50 mV |
| voutp, voutn | output | held output, CM = vcm, into 1 pF per side |
| vcm | input | the converter's CM reference, vdd/2 |
| clk | input | 10 MHz, 50 % duty, high = track |
| en | input | 1 = run, 0 = every switch open and every phase low, synchronised to clk |

## Results

Every row of the specification, from `signoff run signoff/boosh.toml` on the schematic (no
layout yet). RESULTS_TABLE

## Tools and commands

The project needs `signoff`, the sign-off tool of this design flow, with ngspice 45, the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3 and GNU make. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, `signoff/pending`, which CI prints.

| command | what it does |
|---|---|
| `make sim` | the whole circuit at typical (the function bench), and `build/function.png` of the held samples against the input |
| `make test` | the project's tests (pytest), then `signoff run signoff/boosh.toml`; fails on SIGNOFF FAIL or ERROR |
| `.ci/run` | installs what the project uses (apt packages, a Python venv with numpy, scipy, matplotlib and pytest) and runs `make test` |

## Files

| folder | contents |
|---|---|
| src/ | one block a file: bootsw, sampler, ota, cmfb, bias, phasegen, and the levels th_core and boosh |
| benches/ | ngspice decks, their bench surroundings and the measurement scripts (fft.py, settle.py, startup.py, function.py, noise.py, strain.py) |
| tests/ | pytest tests of the measurement code; tests/cases/ holds their input decks |
| signoff/ | boosh.limits.toml (the specification's limits, locked), boosh.toml (benches, cells, own rows), pending |
| doc/ | datasheet, design review table, design failures, plots |
