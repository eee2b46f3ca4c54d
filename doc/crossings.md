# Crossing runs

The locked corners pair slow transistors with the low supply and cold, and fast transistors with
the high supply and heat, each with one set of passives. The specification's ranges allow other
combinations, so each block's shortest bench and the function bench were run once, outside CI, at
six crossings, and the phase generator's bench also at ff, 1.32 V, -40 C, where logic is fastest.
Every figure below comes from the schematic as it stood before the core was drawn, with the
blocks' wire estimates.

The first two crossings are locked corners moved by `at` in signoff/boosh.toml. Both `temp` and
`vdd` are given, although one of them equals the corner's own, because the rows that carry their
own `at` (pm_fast_low, ota_saturation_slow_hot, cm_error_fast_low) would otherwise run the same
crossing a second time. The other crossings are corners of benches/crossing_runs.toml, a
configuration that sits outside signoff/ so that CI does not run it. Its rows repeat the limits of
signoff/boosh.toml and hold the phase generator to the timing budget below. Every bench in the
table below was run at every crossing.

| block | shortest bench | rows that judge it |
|---|---|---|
| bootsw | ron | ron_input, ron_quadratic (own) |
| sampler | pm (th_core's hold loop, whose feedback factor Ch sets) | pm |
| ota | ota (with the bias block) | ota_saturation (own) |
| cmfb | cmfb_switch | cmfb_switch_tau (own) |
| bias | startup, both supply ramps | startup, start_branch (own) |
| phasegen | phase | none; held to the timing budget below |
| whole circuit | function | function, cm_startup, cm_restart, cm_error (own) |

A limit is the specification's where the row is the specification's, and the project's own row
otherwise (marked own). The phase generator has no row, so its figures are held to the timing
budget of the design: p1e falls within 1.5 ns of the clk fall, p2 is up within 3 ns, every gap
between phases is at least 0.3 ns, and the generator draws at most 50 uA.

## ss, 1.08 V, 125 C, wcs passives

```
signoff sim signoff/boosh.toml ron --corner slow --at temp=125 --at vdd=1.08 -j 1 --out build/c_ron_slow_hot
signoff sim signoff/boosh.toml pm --corner slow --at temp=125 --at vdd=1.08 -j 1 --out build/c_pm_slow_hot
signoff sim signoff/boosh.toml ota --corner slow --at temp=125 --at vdd=1.08 -j 1 --out build/c_ota_slow_hot
signoff sim signoff/boosh.toml cmfb_switch --corner slow --at temp=125 --at vdd=1.08 -j 1 --out build/c_cmfb_switch_slow_hot
signoff sim signoff/boosh.toml startup --corner slow --at temp=125 --at vdd=1.08 -j 1 --out build/c_startup_slow_hot
signoff sim signoff/boosh.toml phase --corner slow --at temp=125 --at vdd=1.08 -j 1 --out build/c_phase_slow_hot
signoff sim signoff/boosh.toml function --corner slow --at temp=125 --at vdd=1.08 -j 1 --out build/c_function_slow_hot
```

| bench | figure | value | limit | status |
|---|---|---|---|---|
| ron | ron_ohm | 106.7 ohm | <= 120 ohm | met |
| ron | ron_quad_pct | 0.51 % | <= 5 % | met |
| pm | pm_deg | 74.1 deg | >= 55 deg | met |
| ota | sat_margin_mv | 0.9 mV | >= 25 mV | missed |
| cmfb_switch | tau_ns | 0.60 ns | <= 4.5 ns | met |
| startup | t_us, 100 ns ramp | 0.18 us | <= 5 us | met |
| startup | t_us, 100 us ramp | 3.27 us | <= 5 us | met |
| startup | start_branch_pct, both ramps | 0.57 % | <= 1 % | met |
| phase | shortest gap (p1e fall to p1 fall) | 0.90 ns | >= 0.3 ns | met |
| phase | p2_rise_ns | 2.56 ns | <= 3 ns | met |
| function | err_mv | 0.644 mV | <= 4 mV | met |
| function | cm_clock_0 | 42 clocks | <= 30 clocks | missed |
| function | cm_clock_1 | 19 clocks | <= 30 clocks | met |
| function | cm_error_mv_0 | 7.1 mV | -10 to 10 mV | met |

## ff, 1.08 V, 125 C, bcs passives

```
signoff sim signoff/boosh.toml ron --corner fast --at vdd=1.08 --at temp=125 -j 1 --out build/c_ron_fast_low
signoff sim signoff/boosh.toml pm --corner fast --at vdd=1.08 --at temp=125 -j 1 --out build/c_pm_fast_low
signoff sim signoff/boosh.toml ota --corner fast --at vdd=1.08 --at temp=125 -j 1 --out build/c_ota_fast_low
signoff sim signoff/boosh.toml cmfb_switch --corner fast --at vdd=1.08 --at temp=125 -j 1 --out build/c_cmfb_switch_fast_low
signoff sim signoff/boosh.toml startup --corner fast --at vdd=1.08 --at temp=125 -j 1 --out build/c_startup_fast_low
signoff sim signoff/boosh.toml phase --corner fast --at vdd=1.08 --at temp=125 -j 1 --out build/c_phase_fast_low
signoff sim signoff/boosh.toml function --corner fast --at vdd=1.08 --at temp=125 -j 1 --out build/c_function_fast_low
```

| bench | figure | value | limit | status |
|---|---|---|---|---|
| ron | ron_ohm | 90.2 ohm | <= 120 ohm | met |
| ron | ron_quad_pct | 0.38 % | <= 5 % | met |
| pm | pm_deg | 71.7 deg | >= 55 deg | met |
| ota | sat_margin_mv | -8.3 mV | >= 25 mV | missed |
| cmfb_switch | tau_ns | 0.16 ns | <= 4.5 ns | met |
| startup | t_us, 100 ns ramp | 0.11 us | <= 5 us | met |
| startup | t_us, 100 us ramp | 2.96 us | <= 5 us | met |
| startup | start_branch_pct, both ramps | 0.64 % | <= 1 % | met |
| phase | shortest gap (p1e fall to p1 fall) | 0.63 ns | >= 0.3 ns | met |
| phase | p2_rise_ns | 1.75 ns | <= 3 ns | met |
| function | err_mv | 0.333 mV | <= 4 mV | met |
| function | cm_clock_0 | 9 clocks | <= 30 clocks | met |
| function | cm_clock_1 | 11 clocks | <= 30 clocks | met |
| function | cm_error_mv_0 | -5.7 mV | -10 to 10 mV | met |

## ss, 1.08 V, -40 C, bcs passives

```
signoff sim benches/crossing_runs.toml ron --corner slow_bcs -j 1 --out build/c_ron_slow_bcs
signoff sim benches/crossing_runs.toml pm --corner slow_bcs -j 1 --out build/c_pm_slow_bcs
signoff sim benches/crossing_runs.toml ota --corner slow_bcs -j 1 --out build/c_ota_slow_bcs
signoff sim benches/crossing_runs.toml cmfb_switch --corner slow_bcs -j 1 --out build/c_cmfb_switch_slow_bcs
signoff sim benches/crossing_runs.toml startup --corner slow_bcs -j 1 --out build/c_startup_slow_bcs
signoff sim benches/crossing_runs.toml phase --corner slow_bcs -j 1 --out build/c_phase_slow_bcs
signoff sim benches/crossing_runs.toml function --corner slow_bcs -j 1 --out build/c_function_slow_bcs
```

| bench | figure | value | limit | status |
|---|---|---|---|---|
| ron | ron_ohm | 104.2 ohm | <= 120 ohm | met |
| ron | ron_quad_pct | 1.17 % | <= 5 % | met |
| pm | pm_deg | 71.7 deg | >= 55 deg | met |
| ota | sat_margin_mv | 36.0 mV | >= 25 mV | met |
| cmfb_switch | tau_ns | 3.75 ns | <= 4.5 ns | met |
| startup | t_us, 100 ns ramp | 0.13 us | <= 5 us | met |
| startup | t_us, 100 us ramp | 4.06 us | <= 5 us | met |
| startup | start_branch_pct, both ramps | 0.68 % | <= 1 % | met |
| phase | shortest gap (p1e fall to p1 fall) | 0.78 ns | >= 0.3 ns | met |
| phase | p2_rise_ns | 2.35 ns | <= 3 ns | met |
| function | err_mv | 0.381 mV | <= 4 mV | met |
| function | cm_clock_0 | 7 clocks | <= 30 clocks | met |
| function | cm_clock_1 | 7 clocks | <= 30 clocks | met |
| function | cm_error_mv_0 | 6.5 mV | -10 to 10 mV | met |

## ff, 1.32 V, 125 C, wcs passives

```
signoff sim benches/crossing_runs.toml ron --corner fast_wcs -j 1 --out build/c_ron_fast_wcs
signoff sim benches/crossing_runs.toml pm --corner fast_wcs -j 1 --out build/c_pm_fast_wcs
signoff sim benches/crossing_runs.toml ota --corner fast_wcs -j 1 --out build/c_ota_fast_wcs
signoff sim benches/crossing_runs.toml cmfb_switch --corner fast_wcs -j 1 --out build/c_cmfb_switch_fast_wcs
signoff sim benches/crossing_runs.toml startup --corner fast_wcs -j 1 --out build/c_startup_fast_wcs
signoff sim benches/crossing_runs.toml phase --corner fast_wcs -j 1 --out build/c_phase_fast_wcs
signoff sim benches/crossing_runs.toml function --corner fast_wcs -j 1 --out build/c_function_fast_wcs
```

| bench | figure | value | limit | status |
|---|---|---|---|---|
| ron | ron_ohm | 63.1 ohm | <= 120 ohm | met |
| ron | ron_quad_pct | 0.06 % | <= 5 % | met |
| pm | pm_deg | 72.1 deg | >= 55 deg | met |
| ota | sat_margin_mv | 17.0 mV | >= 25 mV | missed |
| cmfb_switch | tau_ns | 0.11 ns | <= 4.5 ns | met |
| startup | t_us, 100 ns ramp | 0.12 us | <= 5 us | met |
| startup | t_us, 100 us ramp | 2.85 us | <= 5 us | met |
| startup | start_branch_pct, both ramps | 1.66 % | <= 1 % | missed |
| phase | shortest gap (p1e fall to p1 fall) | 0.48 ns | >= 0.3 ns | met |
| phase | p2_rise_ns | 1.32 ns | <= 3 ns | met |
| function | err_mv | 56.5 mV | <= 4 mV | missed |
| function | cm_clock_0 | 45 clocks | <= 30 clocks | missed |
| function | cm_clock_1 | 22 clocks | <= 30 clocks | met |
| function | cm_error_mv_0 | -11.3 mV | -10 to 10 mV | missed |

## tt, 1.2 V, 27 C, wcs passives

```
signoff sim benches/crossing_runs.toml ron --corner typ_wcs -j 1 --out build/c_ron_typ_wcs
signoff sim benches/crossing_runs.toml pm --corner typ_wcs -j 1 --out build/c_pm_typ_wcs
signoff sim benches/crossing_runs.toml ota --corner typ_wcs -j 1 --out build/c_ota_typ_wcs
signoff sim benches/crossing_runs.toml cmfb_switch --corner typ_wcs -j 1 --out build/c_cmfb_switch_typ_wcs
signoff sim benches/crossing_runs.toml startup --corner typ_wcs -j 1 --out build/c_startup_typ_wcs
signoff sim benches/crossing_runs.toml phase --corner typ_wcs -j 1 --out build/c_phase_typ_wcs
signoff sim benches/crossing_runs.toml function --corner typ_wcs -j 1 --out build/c_function_typ_wcs
```

| bench | figure | value | limit | status |
|---|---|---|---|---|
| ron | ron_ohm | 66.8 ohm | <= 120 ohm | met |
| ron | ron_quad_pct | 0.30 % | <= 5 % | met |
| pm | pm_deg | 72.7 deg | >= 55 deg | met |
| ota | sat_margin_mv | 26.3 mV | >= 25 mV | met |
| cmfb_switch | tau_ns | 0.29 ns | <= 4.5 ns | met |
| startup | t_us, 100 ns ramp | 0.15 us | <= 5 us | met |
| startup | t_us, 100 us ramp | 3.07 us | <= 5 us | met |
| startup | start_branch_pct, both ramps | 1.42 % | <= 1 % | missed |
| phase | shortest gap (p1e fall to p1 fall) | 0.56 ns | >= 0.3 ns | met |
| phase | p2_rise_ns | 1.63 ns | <= 3 ns | met |
| function | err_mv | 4.85 mV | <= 4 mV | missed |
| function | cm_clock_0 | 43 clocks | <= 30 clocks | missed |
| function | cm_clock_1 | 20 clocks | <= 30 clocks | met |
| function | cm_error_mv_0 | 6.8 mV | -10 to 10 mV | met |

## tt, 1.2 V, 27 C, bcs passives

```
signoff sim benches/crossing_runs.toml ron --corner typ_bcs -j 1 --out build/c_ron_typ_bcs
signoff sim benches/crossing_runs.toml pm --corner typ_bcs -j 1 --out build/c_pm_typ_bcs
signoff sim benches/crossing_runs.toml ota --corner typ_bcs -j 1 --out build/c_ota_typ_bcs
signoff sim benches/crossing_runs.toml cmfb_switch --corner typ_bcs -j 1 --out build/c_cmfb_switch_typ_bcs
signoff sim benches/crossing_runs.toml startup --corner typ_bcs -j 1 --out build/c_startup_typ_bcs
signoff sim benches/crossing_runs.toml phase --corner typ_bcs -j 1 --out build/c_phase_typ_bcs
signoff sim benches/crossing_runs.toml function --corner typ_bcs -j 1 --out build/c_function_typ_bcs
```

| bench | figure | value | limit | status |
|---|---|---|---|---|
| ron | ron_ohm | 69.4 ohm | <= 120 ohm | met |
| ron | ron_quad_pct | 0.40 % | <= 5 % | met |
| pm | pm_deg | 72.1 deg | >= 55 deg | met |
| ota | sat_margin_mv | 34.3 mV | >= 25 mV | met |
| cmfb_switch | tau_ns | 0.25 ns | <= 4.5 ns | met |
| startup | t_us, 100 ns ramp | 0.10 us | <= 5 us | met |
| startup | t_us, 100 us ramp | 3.02 us | <= 5 us | met |
| startup | start_branch_pct, both ramps | 0.79 % | <= 1 % | met |
| phase | shortest gap (p1e fall to p1 fall) | 0.56 ns | >= 0.3 ns | met |
| phase | p2_rise_ns | 1.63 ns | <= 3 ns | met |
| function | err_mv | 0.294 mV | <= 4 mV | met |
| function | cm_clock_0 | 8 clocks | <= 30 clocks | met |
| function | cm_clock_1 | 9 clocks | <= 30 clocks | met |
| function | cm_error_mv_0 | 7.0 mV | -10 to 10 mV | met |

## Phase generator

The phase bench's figures at every crossing, in ns (idd in uA). The gaps are shortest at
ff, 1.32 V, -40 C and p2 rises latest at ss, 1.08 V, 125 C, both inside the budget.

```
signoff sim benches/crossing_runs.toml phase --corner fast_cold -j 1 --out build/c_phase_fast_cold
```

| figure | budget | ss 1.08 V 125 C | ff 1.08 V 125 C | ss -40 C bcs | ff 125 C wcs | tt wcs | tt bcs | ff 1.32 V -40 C |
|---|---|---|---|---|---|---|---|---|
| p1e_fall_ns | <= 1.5 | 0.56 | 0.36 | 0.56 | 0.27 | 0.36 | 0.36 | 0.25 |
| gap_p1e_p1_ns | >= 0.3 | 0.90 | 0.63 | 0.78 | 0.48 | 0.56 | 0.56 | 0.38 |
| gap_p1_p2_ns | >= 0.3 | 1.11 | 0.76 | 1.01 | 0.57 | 0.70 | 0.70 | 0.47 |
| p2_rise_ns | <= 3 | 2.56 | 1.75 | 2.35 | 1.32 | 1.63 | 1.63 | 1.09 |
| gap_p2_p1_ns | >= 0.3 | 2.02 | 1.39 | 1.81 | 1.06 | 1.28 | 1.28 | 0.85 |
| gap_p2_p1e_ns | >= 0.3 | 1.10 | 0.75 | 1.01 | 0.57 | 0.70 | 0.70 | 0.46 |
| idd_ua | <= 50 | 9.5 | 10.8 | 9.4 | 13.4 | 10.8 | 10.8 | 12.2 |

Every figure is met at ff, 1.32 V, -40 C (bcs passives, which the phase generator does not use).

## Misses

Every miss below is on the schematic and has a crossing_ row in signoff/pending. The circuit is frozen while
the core is drawn, so none was mended here.

**Slow recovery from the array kick with wcs passives (function, ff 1.32 V 125 C and tt 1.2 V 27
C).** The held-sample error reads 56.5 mV at ff and 4.85 mV at tt against 4 mV. Every sample that
misses is a positive one near full scale, where the converter's array on voutp, precharged to the
opposite side, is connected 3 ns into hold. Negative samples, whose arrays are precharged to their
own side, are within 0.3 mV. The bias block's unit current is Vgs over an rhigh resistor, and with
wcs resistors it falls to 6.1 uA at ff, 125 C (10.8 uA with bcs), so the PMOS branch that lifts
voutp carries 22 uA against its design value of 40 uA, and the tail 140 uA against 240 uA. A copy
of the function deck at ff 1.32 V 125 C with wcs passives and a full-scale DC input shows the
sequence: at the start of hold xinn carries most of the tail, more than the sinks on foldp can
take, so foldp rises to 0.46 V, the NMOS cascode xcasnp carries less than 2 uA from 1.9 ns to 37.7
ns into hold, and its booster (xboostnp) sits at its floor with gatenp at 0.05 V. Meanwhile voutp
climbs at about 10 V/us on the PMOS branch alone and passes its final value before xcasnp conducts
again, so the differential output is 57 mV high and the output CM 70 mV high at 45 ns. The CM
excursion also makes cm_clock_0 read 45 (ff) and 43 (tt) clocks, because the CM leaves the 20 mV
window at every positive peak of the input. At ff the CM at zero input also sits at -14.3 mV, and
cm_error_mv_0 reads -11.3 mV. The ota's own share (cmc - vcmref in the ota bench) moves from -1.5
mV at the fast corner to -9.6 mV here.

The settle row of signoff/crossings.toml, which CI runs at this crossing, sees the same recovery
on its -FS to +FS step. It reads 57.9 mV against 0.2 mV at ff 1.32 V 125 C with wcs passives
(`signoff sim signoff/crossings.toml settle --corner fast_wcs -j 1 --out build/c_settle_fast_wcs`,
schematic). The design review table still gives 0.036 mV there, from an earlier run.

**CM rise at full scale at ss 1.08 V 125 C (function, cm_clock_0 42 clocks).** The output CM
settles about 7 mV above vcm by clock 12, but it rises to 32.2 mV at the positive peak of the
input (clock 39) and to 30.4 mV at the negative peak after the restart, so the last clock outside
the 20 mV window is the peak. The held samples themselves are right (0.644 mV). A copy of the deck
with a full-scale DC input shows the PMOS cascode on the high side (xcaspp) 64 mV out of
saturation, with its booster output gatepp down at 0.54 V, sourcep 54 mV below refp and the output
CM 26 mV above its level at zero input. The ota bench holds the output CM at vcm and finds 16 mV
of margin on xcaspp at vcm + 0.2 V, which the circuit's own 7 mV of CM offset and the CM rise use
up.

**OTA saturation margin at ff 1.32 V 125 C with wcs passives (17.0 mV against 25 mV).** The
smallest margin is on xrefn_sink, the replica sink that sets refn for the NMOS boosters. With the
unit at 6.1 uA, refn falls from 0.197 V (bcs) to 0.176 V, while vdss stays near its floor of about
4.5 kT/q at 125 C (0.159 V against 0.171 V). The two 1.08 V crossings miss this row too (0.9 mV at
ss, xcasnn, and -8.3 mV at ff, xcasnp), as the rows ota_saturation_slow_hot and
ota_saturation_fast_low already record.

**Start-up branch share with wcs passives (1.66 % at ff 1.32 V 125 C, 1.42 % at tt).** The
startup bench divided the start-up pull-up's current (about 0.1 uA, set by a 60 um long PMOS) by
the sum of the six load currents that it draws from the bias lines (6.5-6.7 uA at these two
crossings), while its row defines the share against the bias block's supply current. The same
division read 0.92 % at fast, 1.09 % at typ and 1.24 % at slow, so the row missed at the locked
corners too. The bench now divides by all that the bias block draws, start-up branch included,
and reads 0.25 % at ff 1.32 V 125 C and 0.18 % at tt with wcs passives (`signoff sim
benches/crossing_runs.toml startup --corner fast_wcs` and `--corner typ_wcs`) and 0.14 % at typ
(`signoff sim signoff/boosh.toml startup --corner typ`). The figures in the tables above are the
old division's.

## After the cascode current change

The function bench missed at ff, 1.32 V, 125 C with wcs passives and the settle row of
signoff/crossings.toml missed there too, both from the NMOS boosters' wind-up (doc/failures.md,
Crossings). With the folding sinks at 140 uA of vbn units a side and the PMOS sources at 60 uA
(src/ota.spice), the runs below read as follows. They ran on a scratch copy of src/ with those
widths and finger counts but the earlier junction areas, through copies of the configurations
named that point at it (schematic in every case), except the run at ss, 1.08 V, 125 C, which ran
on src/ of commit bb277a7 with the switch's bottom-plate MOS cap as well.

```
signoff sim benches/crossing_runs.toml function --corner fast_wcs
signoff sim benches/crossing_runs.toml function --corner typ_wcs
signoff sim signoff/crossings.toml settle --corner fast_wcs
signoff sim signoff/boosh.toml function --corner slow --at temp=125 --at vdd=1.08 --schematic
```

| crossing | bench | figure | value | limit | status |
|---|---|---|---|---|---|
| ff, 1.32 V, 125 C, wcs | function | err_mv | 0.782 mV (56.5 mV before) | <= 4 mV | met |
| ff, 1.32 V, 125 C, wcs | function | cm_clock_0, cm_clock_1 | 7, 10 clocks | <= 30 clocks | met |
| ff, 1.32 V, 125 C, wcs | function | cm_error_mv_0 | -7.25 mV (-11.3 mV before) | -10 to 10 mV | met |
| ff, 1.32 V, 125 C, wcs | settle | err_mv | 0.522 mV (51.5 mV before) | <= 0.2 mV | missed |
| tt, 1.2 V, 27 C, wcs | function | err_mv | 0.319 mV (4.85 mV before) | <= 4 mV | met |
| tt, 1.2 V, 27 C, wcs | function | cm_clock_0, cm_clock_1 | 7, 8 clocks | <= 30 clocks | met |
| tt, 1.2 V, 27 C, wcs | function | cm_error_mv_0 | 7.82 mV | -10 to 10 mV | met |
| ss, 1.08 V, 125 C, wcs | function | err_mv | 0.485 mV | <= 4 mV | met |
| ss, 1.08 V, 125 C, wcs | function | cm_clock_0, cm_clock_1 | 6, 8 clocks (42 and 19 before) | <= 30 clocks | met |
| ss, 1.08 V, 125 C, wcs | function | cm_error_mv_0 | 11.95 mV | -10 to 10 mV | missed |

The settle row at ff, 1.32 V, 125 C with wcs passives still misses, since the rhigh unit falls to
6.1 uA there and the cascode branches carry a smaller share of the tail than at the locked corners.
At ss, 1.08 V, 125 C the output CM now enters its window at clock 6, but ends 11.95 mV above vcm
(5.17 mV at slow, ss, 1.08 V, -40 C, on the extracted core). doc/failures.md (Crossings) has the
cause and two attempts, and the miss stands on signoff/pending.

## After the vbn follower

The vbn unit now takes its gate from a follower and vcmref's feed is 78 % of a unit
(src/bias.spice; doc/failures.md, Crossings). The output CM was run again on the extracted core
with a copy of the function deck cut at 4.86 us, the end of its first enabled segment, where
cm_error_mv_0 is read; the restart segment and cm_clock_1 are not in it. The copies of
signoff/boosh.toml and benches/crossing_runs.toml that ran it point the function bench at the cut
deck, and the second also names th_core's extracted cell (build/cmexp/ in the working tree, not
committed):

```
signoff sim build/cmexp/main/boosh.toml function --corner typ
signoff sim build/cmexp/main/boosh.toml function --corner slow
signoff sim build/cmexp/main/boosh.toml function --corner fast
signoff sim build/cmexp/main/boosh.toml function --corner slow --at temp=125
signoff sim build/cmexp/main/crossing_runs_x.toml function --corner slow_bcs
signoff sim build/cmexp/main/crossing_runs_x.toml function --corner fast_wcs
```

| condition | cm_error_mv_0 | limit | status |
|---|---|---|---|
| tt, 1.2 V, 27 C (typ) | -2.60 mV | -10 to 10 mV | met |
| ss, 1.08 V, -40 C, wcs (slow) | 1.34 mV | -10 to 10 mV | met |
| ff, 1.32 V, 125 C, bcs (fast) | -6.61 mV | -10 to 10 mV | met |
| ff, 1.08 V, 125 C, bcs | -1.72 mV | -10 to 10 mV | met |
| ss, 1.08 V, 125 C, wcs | 4.72 mV (11.95 mV before, schematic) | -10 to 10 mV | met |
| ss, 1.08 V, -40 C, bcs | 5.83 mV | -10 to 10 mV | met |
| ff, 1.32 V, 125 C, wcs | -7.04 mV | -10 to 10 mV | met |

The ss, 1.08 V, 125 C crossing is now the row cm_error_slow_hot of signoff/boosh.toml. With the
vbn cascode a copy of refn's and the feed at two thirds of a unit, the schematic read 0.52, 4.02, 5.21 and 12.29 mV at
ff 1.32 V 125 C wcs, tt wcs, tt bcs and ss 1.08 V -40 C bcs, and the extracted core -7.55, 1.36 and
9.62 mV at the first, third and fourth, so the schematic does not stand in for the extracted core
here.

The rows of signoff/crossings.toml at ff, 1.32 V, 125 C with wcs passives were run again with the
follower (schematic), and the settle row once more on a scratch worktree of commit 6cbed07 with
src/bias.spice of commit e62725c, the bias before the follower:

```
signoff sim signoff/crossings.toml settle --corner fast_wcs
signoff sim signoff/crossings.toml ota --corner fast_wcs
```

| bench | figure | with the follower | bias before it | limit | status |
|---|---|---|---|---|---|
| settle | err_mv | 2.103 mV | 0.398 mV | <= 0.2 mV | missed |
| ota | sat_margin_mv | 19.42 mV | 16.99 mV | >= 25 mV | missed |
| ota | cmc_err_mv | 9.44 mV | 0.69 mV | | |

The settle miss comes from the positive full-scale step, the first after 40 samples at negative
full scale: the held output is 139 mV of its 400 mV at 10 ns after the clock falls, overshoots
to 461 mV at 30 ns and reads 401.7 mV at 45 ns against 399.6 mV at rest. The negative step
settles within 0.03 mV by 30 ns. Before the follower the vbn unit sat near triode at ff, 125 C, so
the sinks carried about 4 % more than their units and the cascode branches a larger share; with
the follower the sinks carry what their units do and the cmc units take the rest. That the NMOS
cascode, which turns off while the pair slews, therefore recovers later is inferred from the
overshoot; the cascode's own waveform was not read. The locked settle row at fast reads
0.076 mV with the follower (`signoff sim signoff/boosh.toml settle --corner fast`, extracted core).

With each side's folding sinks then split into 10 vbn and 8 cmc units (doc/failures.md, Strain)
the same two runs read 5.21 mV for settle, with 465 mV at 30 ns and 404.9 mV at 45 ns after the
positive step, and 19.42 mV of saturation margin (cmc_err_mv 12.6 mV); the locked settle rows read
0.112, 0.054 and 0.084 mV at fast, typ and slow (extracted core).

## After the bias unit moved to rppd

signoff/crossings.toml now names th_core's extracted cell and runs the sfdr bench too, so its rows
at its two corners come from the drawn core. The bias unit is now Vgs over rppd plus a copy of a
cascoded beta multiplier's current (doc/failures.md, Crossings). The rows of
signoff/crossings.toml below come from the CI run of commit 6cfb1aa, and the startup runs from the
tree of commit 983238e, one corner each (extracted core, except the ota and startup benches, which
run their blocks' schematics):

```
signoff sim signoff/crossings.toml settle --corner fast_wcs
signoff sim signoff/crossings.toml sfdr --corner fast_wcs
signoff sim signoff/crossings.toml pm --corner fast_wcs
signoff sim signoff/crossings.toml ota --corner fast_wcs
signoff sim benches/crossing_runs.toml startup --corner fast_wcs
```

and the same at slow_bcs, and the startup bench at typ_wcs, typ_bcs and, through boosh.toml, at
ss, 1.08 V, 125 C.

| crossing | bench | figure | value | limit | status |
|---|---|---|---|---|---|
| ff, 1.32 V, 125 C, wcs | settle | err_mv | 1.370 mV (20.93 mV with the rhigh unit) | <= 0.2 mV | missed |
| ff, 1.32 V, 125 C, wcs | sfdr | sfdr_db | 59.72 dB (37.79 dB with the rhigh unit) | >= 66 dB | missed |
| ff, 1.32 V, 125 C, wcs | pm | pm_deg | 76.0 deg | >= 55 deg | met |
| ff, 1.32 V, 125 C, wcs | ota | sat_margin_mv | 23.17 mV (19.42 mV) | >= 25 mV | missed |
| ff, 1.32 V, 125 C, wcs | startup | t_us, 100 ns and 100 us ramps | 0.36, 0.15 us | <= 5 us | met |
| ss, 1.08 V, -40 C, bcs | settle | err_mv | 0.033 mV | <= 0.2 mV | met |
| ss, 1.08 V, -40 C, bcs | sfdr | sfdr_db | 91.59 dB | >= 66 dB | met |
| ss, 1.08 V, -40 C, bcs | pm | pm_deg | 74.8 deg | >= 55 deg | met |
| ss, 1.08 V, -40 C, bcs | ota | sat_margin_mv | 30.04 mV | >= 25 mV | met |
| ss, 1.08 V, -40 C, bcs | startup | t_us, 100 us ramp | 3.76 us (4.06 us) | <= 5 us | met |
| tt, 1.2 V, 27 C, wcs | startup | t_us, 100 ns ramp | 0.43 us | <= 5 us | met |
| tt, 1.2 V, 27 C, bcs | startup | t_us, 100 ns ramp | 0.30 us | <= 5 us | met |
| ss, 1.08 V, 125 C, wcs | startup | t_us, 100 ns ramp | 0.49 us | <= 5 us | met |

The start-up branch reads 0.06-0.15 % of the bias current at each of these. At ff, 1.32 V, 125 C
with wcs passives the unit is 7.6 uA against 9.7 uA at the fast corner, and the positive step
still overshoots by about 73 mV 25 ns into hold, so settle and SFDR stay open there.

## Earlier runs

Earlier runs at ff 1.08 V 125 C, ss 1.08 V 125 C and ss with bcs passives read a start-up time of
0.06-0.17 us, a stress headroom of 12.5-29.8 mV and an input switch Ron of 89.8-106 ohm. The
stress bench was not run again. The ron and startup benches were run again at this commit, and the
tables above give their figures.
