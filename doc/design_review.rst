Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the
plan. Each finding below is a failing case that they worked through by hand. A second reading of
the plan gave cases R1 to R5. The table gives the fix and the test or run that now covers each
one. A finding is open where its covering part is not built yet, and such findings also stand
on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run, status
   * - 1
     - S3 as a transmission gate sits in its dead band at mid-rail at slow (about 11 kohm), so its
       pole lands near the loop crossover. S4 and the CMFB switches have the same dead band.
     - serious
     - S3 and S4 are bootstrapped switches (bootsw). The CMFB switches stay transmission gates
       because their measured time constant at slow is at most a tenth of their phase.
     - ``ron`` bench at slow, typ and fast (project rows ``ron_input`` and ``ron_quadratic``; S3
       and S4 are the input switch's own size); ``pm`` at every corner with the output at vcm and
       at vcm + 0.2 V per side. The CMFB switches' time constants were measured once at slow, but
       their resistance sweep over 0.29-0.79 V is not built. Status: partly open
       (``cmfb_switch_sweep``).
   * - 2
     - In hold, Y and cmc connect only to capacitors and off switches, so the loop-gain benches
       would find a railed operating point and print a large, wrong margin.
     - serious
     - Bench-only, noiseless paths set those nodes to their levels from a hold-phase transient.
       They are 10 Mohm with a servo of gain 10 on the output error, because input-pair gate
       leakage moves Y by about 50 mV across 1 Gohm and the open-loop gain rails the outputs for a
       microvolt of error. The boost caps' top plates get such paths too. The bench prints no
       figure if its operating point is more than 20 mV from that transient or an OTA device
       leaves saturation (Vds below PSP's vdss).
     - ``pm`` and ``cmpm`` print ``op_err_mv`` and ``sat_margin_mv``;
       ``tests/test_loop_benches.py`` runs a copy of ``pm.sp`` without the paths and checks that it
       prints no margin. Status: covered.
   * - 3
     - A rule of no terminal pair above vdd + 0.1 V fails every bootstrapped switch, whose gate
       sits about 2.1 V above the substrate.
     - serious
     - Gate-source, gate-drain and drain-source voltages of every device stay within
       vdd + 0.05 V; wells and junctions stay within the kit's ratings.
     - ``stress`` bench at every corner with the input at vdd/2 +- 0.3 V, beyond the top of the
       range + 50 mV and the bottom - 50 mV; project row ``stress_headroom`` holds its headroom at
       or above 0 (13.3 mV at slow). Skew between phi and phib is not covered. Status: partly open
       (``bootsw_phase_skew``).
   * - 4
     - A start-up time measured from a fixed point or a first crossing counts the ramp itself with
       the 100 us ramp, and goes negative when the bias follows the supply.
     - serious
     - t_us is the last exit of every bias current from +-5 % of its final value after vdd
       passes 90 %, floored at 0. The start-up branch current is printed too.
     - ``tests/test_startup.py``: a known answer, a bias ahead of the supply reading 0, a late
       glitch that counts, both orders of two currents, a missing trace and a garbled file.
       Status: covered.
   * - 5
     - The model's noise moves a -72 dBc spur of a 64-sample record by about 1.3 dB, so about one
       seed in seven misses the 2 dB agreement limit.
     - serious
     - The agreement run compares with the model's noise off; the noise stays in the
       1024-sample figure.
     - ``tests/test_fft.py`` reads a known -72 dBc spur as 72.0 +- 0.1 dB. The agreement run
       with noise on and off comes with the model. Status: open (model not built).
   * - 6
     - The plan's runs came to about 3700 clocks, more than CI's 30 minutes on 8 cores.
     - serious
     - strain_mismatch runs at typical; the offset and strain decks start near their settled
       state (the CMFB caps at their designed levels as initial conditions) and run 6 clocks;
       the whole circuit must simulate a clock in at most 4 s of CPU.
     - The README records the CPU time per clock at typical (5.2 s, power bench, 20 clocks) and
       the time of the whole sign-off (18 minutes on 8 cores). The clock is over its 4 s. Status:
       open (``cpu_per_clock``).
   * - 7
     - The settling reference at 200 ns counted droop as settling error (0.205 mV with both
       budgets met).
     - serious
     - The final value is a line fitted to the stretched hold and extrapolated back to 45 ns;
       the bench prints the drift slope.
     - ``tests/test_settle.py``: 0.03 mV under a 1 mV/us drift reads 0.03 mV +- 1 uV in both step
       directions. Status: covered (fit window moved by case R3).
   * - 8
     - With a 4.8 MHz input the 250 ps tracking delay costs about 3 mV of the function bench's
       4 mV.
     - serious
     - The function bench uses a slow full-scale sine (about 0.3 MHz) and compares each held
       sample with the input at the measured p1e fall.
     - ``function`` bench; ``tests/test_function.py`` reads a known 1 mV error and the worst of
       two errors in either order. Status: covered.
   * - 9
     - A feedback factor of 0.9 cannot meet the offset budget once the input pair is sized for
       offset.
     - minor
     - Every budget uses beta = 0.65.
     - ``pm`` prints beta from the hold network. Status: covered.
   * - 10
     - A noise bench that integrates across Ch leaves out C_Y and reads low.
     - minor
     - The sampled term is taken from the charge on Y, kT / (beta Ch) per side.
     - ``noise`` bench; ``tests/test_noise.py`` reads 101.8 uVrms +- 2 % for Ch = 1 pF and
       C_Y = 0.25 pF. Status: covered.
   * - 11
     - The bias may take 5 us to start while the CMFB had 30 clocks from power-up.
     - minor
     - The CMFB's 30 clocks count from the bias having started, which takes at most 1 us with
       the 100 ns ramp; function samples from clock 40.
     - ``function`` prints the clock at which the output CM is within 20 mV of vcm
       (``cm_clock_0``). Status: covered.
   * - 12
     - A gain of 70 dB falling to 60 dB at +-0.2 V per side gives about -74 dBc of HD3.
     - minor
     - DC gain at least 72 dB balanced and 66 dB at +-0.2 V per side at slow.
     - ``ota`` bench prints ``gain_db`` and ``gain_swing_db``. The model's a3 comes with the
       model. Status: partly open (model not built).
   * - 13
     - The non-overlap gaps were sized at 125 C, but logic is fastest at ff, 1.32 V, -40 C.
     - minor
     - The gaps are sized at ff, 1.32 V, -40 C.
     - ``phase`` bench at the three corners, and once at ff 1.32 V -40 C and ss 1.08 V 125 C
       (shortest gap 0.37 ns, latest p2 rise 2.48 ns). Status: covered.
   * - R1
     - A converter must disconnect its arrays in track, so the track load falls to about
       0.25 pF and the CM loop may ring there while cm_pm in hold passes. Arrays that come back
       at 45 ns with old charge leave a kick with 5 ns to settle.
     - serious
     - The arrays connect at clk fall and disconnect 2 ns before clk rise, and the benches switch
       them so through bootsw transistors, precharged to the opposite full scale in track.
       ``cmpm`` also runs in track without the arrays.
     - Every whole-circuit bench (``benches/bench.spice``); ``cmpm`` prints the worse of hold
       and track. Status: covered.
   * - R2
     - After en has been low for a long time the CMFB caps have leaked, and the first held samples
       after en rises count as valid though the CMFB has not recovered.
     - serious
     - The output is valid from the 30th enabled clock after the later of bias start and en
       rising.
     - ``function`` drops en for three clocks, empties the CMFB caps meanwhile, and takes samples
       from the 30th enabled clock after en returns (project row ``cm_restart``). Status: covered.
   * - R3
     - A slow settling tail (0.5 mV at 45 ns, 100 ns time constant) is mostly taken for droop by
       a line fitted over 120-200 ns, so the bench reads 0.15 mV.
     - serious
     - The hold is stretched past 1 us and the droop line is fitted over 600-1000 ns.
     - ``tests/test_settle.py`` reads that tail as 0.5 mV. Status: covered.
   * - R4
     - A strain gradient run from one edge only can miss the worst shift of a mismatch sample.
     - serious
     - Each gradient runs from both edges along x and along y (30 strained runs), and the
       largest absolute shift is printed.
     - Gradient cases need the drawn core. Status: open (pending).
   * - R5
     - The switch's tracking error is 90 degrees from the OTA's static cubic, so one a3 term in
       the model adds or cancels them wrongly.
     - serious
     - The model takes the switch out of a3 and adds -R(vin) Ch dvin/dt at the sampling instant,
       with R(vin) from the switch simulation at the same corner.
     - Comes with the model. Status: open (pending).
