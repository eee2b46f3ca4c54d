Design review
=============

The plan was reviewed before any design work by reviewers who saw only the specification and the
plan. Each finding below is a failing case that they worked through by hand. A second reading of
the plan gave cases R1 to R5. The changes that the first cut made to the plan were then reviewed
once more by a reviewer who saw only the specification, the plan and the list of changes, which
gave cases C1 to C6, and a review of the first circuit gave finding 14 and the ones after it.
The table gives the fix and the test or run that now covers each one. A finding is open where its covering part is not built yet, and such findings also stand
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
       at vcm + 0.2 V per side; ``cmfb_switch`` sweeps the CMFB switches over 0.29-0.79 V at every
       corner (project row ``cmfb_switch_tau``, row 22). Status: covered.
   * - 2
     - In hold, Y and cmc connect only to capacitors and off switches, so the loop-gain benches
       would find a railed operating point and print a large, wrong margin.
     - serious
     - Bench-only, noiseless paths set those nodes to their levels from a hold-phase transient.
       They are 10 Mohm with a servo of gain 10 on the output error, because input-pair gate
       leakage moves Y by about 50 mV across 1 Gohm and the open-loop gain rails the outputs for a
       microvolt of error. The boost caps' top plates get such paths too. In every transient the
       paths carry no current, so the state under test is the core's own. The bench prints no
       figure if its operating point is more than 20 mV from that transient. The OTA's
       saturation check is in the ``ota`` bench (finding 15).
     - ``pm``, ``cmpm``, ``noise`` and ``biasloop`` print ``op_err_mv`` (at most 6.0 mV over the
       corners); ``tests/test_loop_benches.py`` runs a copy of ``pm.sp`` without the paths and
       checks that it prints no margin. Status: covered.
   * - 3
     - A rule of no terminal pair above vdd + 0.1 V fails every bootstrapped switch, whose gate
       sits about 2.1 V above the substrate.
     - serious
     - Gate-source, gate-drain and drain-source voltages of every device stay within
       vdd + 0.05 V; wells and junctions stay within the kit's ratings.
     - ``stress`` bench at every corner with the input at vdd/2 +- 0.3 V, beyond the top of the
       range + 50 mV and the bottom - 50 mV, S3 under the array kick, and the measured phase skew
       (row 17); project row ``stress_headroom`` holds its headroom at or above 0. Without the
       switch's wire estimates it read -31.4 mV at slow; with a 4 um / 0.8 um MOS cap on every
       boost cap's bottom plate and the tile's tail track kept away from phib it reads 1.4 mV at
       slow, 15.4 mV at typ and 8.7 mV at fast (schematic, commit bb277a7). Status: covered.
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
       the time of CI on a clean clone (22 minutes on 8 cores). The clock is over its 4 s. Status:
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
       (shortest gap 0.38 ns, latest p2 rise 2.48 ns). Status: covered.
       (shortest gap 0.37 ns, latest p2 rise 2.48 ns). Status: covered.
   * - 14
     - The OTA runs out of swing at 1.08 V. With the outputs at vcm +- 0.2 V an OTA device was
       80 mV out of saturation at ff, 1.08 V, 125 C, 62 mV at ss, 1.08 V, 125 C and 35 mV at
       ss, -40 C with bcs passives; the slow corner alone never showed it.
     - serious
     - Units near weak inversion, single-device sinks, 40 uA cascode branches and cascode levels
       from the threshold difference of short and long devices, near 0.17-0.20 V at every
       corner; vcmi from a MOS follower. PSP's vdss stays above about 4.5 kT/q, so at 1.08 V and
       125 C four stacked devices and the swing leave no room for 25 mV on each.
     - ``ota`` bench prints ``sat_margin_mv`` over every OTA device at full scale in both
       polarities. Rows ``ota_saturation`` (29.6, 29.1 and 26.4 mV at typ, slow and fast),
       ``ota_saturation_fast_low`` (-8.2 mV) and ``ota_saturation_slow_hot`` (1.1 mV), all
       schematic. The passives crossings, from a configuration of their own: 36.0 mV at ss,
       1.08 V, -40 C with bcs, 17.0 mV at ff, 1.32 V, 125 C with wcs. Status: partly open
       (``boosh:spec:ota_saturation_fast_low``, ``boosh:spec:ota_saturation_slow_hot``,
       ``ota_passives_crossings``).
   * - R1
     - A converter must disconnect its arrays in track, so the track load falls to about
       0.25 pF and the CM loop may ring there while cm_pm in hold passes. Arrays that come back
       at 45 ns with old charge leave a kick with 5 ns to settle.
     - serious
     - The arrays connect 3 ns after clk fall, once p2 is up and S4 is open (case C5), and
       disconnect 2 ns before clk rise. The benches switch them so through bootsw transistors,
       precharged to the opposite full scale in track.
       ``cmpm`` also runs in track without the arrays.
     - Every whole-circuit bench (``benches/bench.spice``); ``cmpm`` prints the worse of hold
       and track. Status: covered.
   * - R2
     - After en has been low for a long time the CMFB caps have leaked, and the first held samples
       after en rises count as valid though the CMFB has not recovered.
     - serious
     - The output is valid from the 30th enabled clock after the later of bias start and en
       rising.
     - ``function`` drops en for seven clocks, empties the CMFB caps early in the stop, leaves the
       rest state to hold the outputs for 0.6 us, and takes samples from the 30th enabled clock
       after en returns (project row ``cm_restart``). Status: covered.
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
   * - C1
     - The output offset reads 6.0 mV against 6 mV, and a 3 sigma figure from 30 samples carries
       about 13 % of sampling error, so any change that moves the draws can move it past the limit.
     - serious
     - Rank the contributors by device group (mm_ok = 0 on every other group) and give the
       dominant ones more area or less gm. The sinks are now single devices of 240 um2 (vbn) and
       128 um2 (cmc) per side for 180 uA, the boosters' fold units have 24 um2, and
       the PMOS sources carry 60 uA in 192 um2. Earlier tries are in doc/failures.md.
     - ``offset`` row, 3.84 mV at typ (30 samples, output sigma 1.19 mV, extracted core, CI run
       of commit 6cfb1aa; 3.74 mV and 1.16 mV on the schematic of commit 222a35e);
       ``make offset-breakdown`` splits it by group (doc/datasheet.md, run at commit 222a35e).
       Status: covered.
   * - C2
     - The four cascode boosters and the bias loop have no stability bench. A full-scale step can
       lift a folding node by about 0.7 V and saturate its booster, whose recovery is not in the
       settling budget.
     - serious
     - A Tian probe at each booster output with the main loop closed in hold, at every corner, and
       the same for the bias loop; the settling row at slow covers the step (0.0008 mV). Each
       booster has 150 fF at its output, which puts its crossover near 45 MHz, below its own
       internal poles.
     - ``boostpm`` (a command bench that probes its own copy of the ota in its hold network)
       prints the worst of the four boosters: 58.4, 57.5 and 55.9 deg at slow, typ and fast,
       row ``booster_pm`` (at least 45 deg), schematic. ``settle`` at every corner covers the
       step. The bias loop bench is not built. Status: open for the bias loop
       the same for the bias loop; the settling row at slow covers the step (0.0008 mV).
     - ``settle`` at every corner covers the step. The bias loops have their bench (see "Bias
       loops" below). The booster benches are not built. Status: partly open
       (``booster_stability``).
   * - C3
     - With en low every switch is open, so an S3 charge mismatch of 0.6 mV on Y rails the outputs
       within about 20 ns. When en returns, S4 closes across about 1.1 V and its boosted gate can
       exceed vdd + 0.05 V against the low output. The function bench's switches that empty the
       CMFB caps also tie the outputs to cmc, which hides this, and they need nets that the drawn
       core will not expose.
     - serious
     - With en low the circuit rests in track: S2, S4, the input switches and the CMFB track
       switches closed, S3 open (the en rule of the README). The input switches share p1 with S4,
       so they stay closed too.
     - ``restart`` runs the whole circuit from power-up with en low and every cap at 0 V, holds en
       low for 2.4 us and prints the outputs' spread at rest and the headroom of S3 and S4 when en
       returns (project row ``restart_headroom`` at fast, 36.9 mV); ``function`` restarts after
       the rest state has held the outputs (R2). Status: covered.
   * - C4
     - Each side sinks 170 uA against 160 uA of supply, so the CMFB holds cmc a few mV from
       vcmref and the output CM sits off vcm at every corner.
     - minor
     - Six vbn units per side, or seven PMOS source units.
     - ``function`` prints the CM error in hold, held within 10 mV by the own rows ``cm_error``
       at every corner, ``cm_error_fast_low`` (fast at 1.08 V) and ``cm_error_slow_hot`` (slow
       at 125 C), extracted core. The spread between fast and ss, 1.08 V, 125 C came from the
       vbn unit sitting near triode at ff, 125 C only; its gate now comes from a follower, so its
       drain sits 7-23 mV above the fold nodes at every corner, and vcmref's feed is 78 % of a unit
       (doc/failures.md, Crossings). Status: covered.
   * - C5
     - The arrays connected at clk fall while S4 was still on for 0.3-1.8 ns, so S4 erased their
       precharge and the opposite full-scale kick was never exercised.
     - minor
     - Connect the arrays once p2 is up.
     - ``benches/bench.spice`` connects them 3 ns after clk fall; ``stress`` has S3 under an array
       precharged to the opposite side (``stress_headroom``). Status: covered.
   * - C6
     - At 5.2 s per clock the runs come to about 1800 clocks, over the 4 s per clock budget.
     - serious
     - Shorten the stretched holds to just past the fit window, and measure again once the
       extracted netlists exist.
     - The settle bench's holds end 1.15 us after the clock fall. CI on a clean clone took
       22 minutes on 8 cores. Status: open (``cpu_per_clock``).
   * - 17
     - The stress bench drove phi and phib without skew. In the running circuit each complement
       led its phase by 25-29 ps at fast and by up to 70 ps at slow, and 50 ps of skew reads
       -35 to -78 mV of headroom.
     - serious
     - A cross-coupled inv_2 pair on each phase aligns the complements (at most 29 ps apart); the
       switch's keeper is 0.3 um / 0.3 um and its precharge device 1.5 um.
     - ``restart`` prints the skew of each phase pair at the core's pins; ``stress`` drives the
       skew measured at its supply, 20 ps earlier and 20 ps later (``stress_headroom``, 1.4 mV
       at slow, schematic, commit bb277a7). Status: covered.
   * - 22
     - The CMFB transmission gates had no resistance sweep over 0.29-0.79 V, only two time
       constants at slow.
     - serious
     - None needed: the worst switch pair with its refresh cap reads 4.42 ns at slow against
       4.5 ns. Wider cmc-side gates cost CM error at fast.
     - ``cmfb_switch`` at every corner (``cmfb_switch_tau``), and once at ss 125 C, ff 1.08 V
       125 C, ss with bcs, ff with wcs and tt with wcs and bcs (at most 3.75 ns). Status:
       covered, with 2 % of margin at slow.
   * - 23
     - After power-up with en low no hold phase has charged S4's boost cap, so S4 is off at
       slow, and the outputs drift apart (396 mV in 2.4 us on a mismatch sample).
     - serious
     - A 4 um / 8 um transmission gate across the outputs on p1 holds them in the rest state.
     - ``restart`` at slow with two mismatch samples reads 1.0 mV of spread at rest, outside CI.
       Status: covered.
   * - 24
     - At turn-off the boost cap's bottom plate is grounded about 0.3 ns before the switch gate
       falls, so xinput kicks about 50 mV into the source behind 100 ohm.
     - minor
     - xinput is 1 um, which halves the kick. The gate cannot fall first at the top of the range,
       because its discharge path is driven from vdd and conducts only once the bottom plate is
       below about vdd - Vt.
     - ``stress`` and ``restart`` print the kick at the input pin (42.8 mV at vinp, fast). Status:
       open (``bootsw_turnoff_order``).

   * - 15
     - The loop benches simulated a copy of th_core's hold network (holdloop.spice), and their
       saturation gate read OTA devices by name, which an extracted netlist renumbers.
     - serious
     - th_core brings the OTA outputs out as otap and otan. ``pm``, ``cmpm``, ``noise`` and
       ``biasloop`` place th_core at their top level and break the loop with the Tian probe
       between otap, otan and voutp, voutn. Their DC paths reach xcore.yp, xcore.yn, xcore.cmc and
       the boost caps' top plates. The saturation gate is left to the ``ota`` bench.
     - ``pm`` 78.4 to 79.2 deg and ``cm_pm`` 72.5 to 74.5 deg over the corners,
       ``pm_fast_low`` 78.0 deg and ``pm_slow_hot`` 80.0 deg (schematic). Status: covered.
   * - 16
     - function, settle and stress reached their operating point only through ngspice's
       transient fallback, so the phase generator's flip-flops and the CMFB caps started
       undefined.
     - serious
     - The whole-circuit decks (function, settle, sfdr, droop, power) start their transient from
       0 V on every node (uic) under the supply ramp. The offset deck and the loop benches start
       from 0 V under a 5 ns ramp and preset the CMFB caps, Y and the outputs to their designed
       levels.
     - No log of these benches shows the fallback any more. ``function`` reads 0.395 mV at typ
       and 0.686 mV at slow, ``settle`` 0.00031 mV at typ, as before. The ``stress`` bench is
       covered with the switches. Status: covered.
   * - 18
     - signoff renames xcore.x1.n to xcore.x1_n only where the deck instantiates the drawn cell.
       Through xbed.xdut.xcore the name is left as written, and ngspice makes a new node.
     - serious
     - boosh is th_core beside ``boosh_periphery`` (bias, phase generator and their wire
       estimates). The bench surroundings hold the periphery, and each deck places th_core
       itself as xcore, so every inner name starts at the deck's top level. Inner names are
       written out in full, never built from loop variables.
     - ``tests/test_inner_nodes.py`` checks every inner node and device that a deck names
       (element lines, .save, v(), i(), .ic, alter and @ probes) against the schematic, against
       th_core's schematic flattened as an extraction names it, and against the extracted netlist
       that ``make extract`` writes from the drawn core. Status: covered.
   * - 21
     - ``at`` sets vdd, temp and parameters, not the passive models, so ss with bcs and ff with
       wcs passives cannot be rows of the locked configuration.
     - serious
     - ``signoff/crossings.toml``, a models configuration with its own corners (ss 1.08 V -40 C
       with bcs, ff 1.32 V 125 C with wcs) and the ``pm``, ``settle`` and ``ota_saturation``
       rows; the other crossings ran once, outside CI (doc/crossings.md).
     - ``signoff run signoff/crossings.toml`` on the extracted core, with the ``sfdr`` row too.
       At ff with wcs passives ``settle`` reads 1.37 mV and ``ota_saturation`` 23.2 mV (row
       SFDR crossing). Status: open (``crossings:spec:settle``,
       ``crossings:spec:ota_saturation``).
   * - SFDR crossing
     - With wcs passives at ff, 1.32 V, 125 C the rhigh unit fell to 5.5 uA; SFDR read 37.8 dB.
     - serious
     - Unit on rppd: Vgs term plus a cascoded multiplier's copy.
     - ``crossings:spec:sfdr``, extracted: 59.7 dB. Status: open.
   * - Array charge
     - An array connecting at the opposite full scale leaves over 0.2 mV of settling error at
       45 ns at 1.08 V, 125 C.
     - minor
     - README and datasheet require each array back at vcm.
     - None. Status: documented.
   * - Bias loops
     - No bench covered the bias block's reference loop (xref_n, xref_follow, xref_comp) or the
       beta multiplier.
     - serious
     - ``benches/biasloop.py`` puts a Tian probe at each loop in its own copy of the bias and runs
       it with th_core in hold as the load. The multiplier's loop is positive feedback, so its
       figure is how far its largest loop gain stays below 0 dB.
     - Rows ``bias_pm`` (88.2, 88.8 and 88.1 deg at typ, slow and fast) and
       ``bias_beta_margin`` (6.5, 6.5 and 6.7 dB), th_core extracted as the load. Status:
       covered.
   * - Start-up
     - The bias started without its kick device, because the ramp itself started it, so the
       planted start-up fault had no target.
     - serious
     - The startup bench holds the multiplier in its zero-current state until vdd passes 90 %.
       A bias that has not started reads the rest of the record as its start-up time.
     - Row ``startup`` (2.02 us at slow with the 100 us ramp, CI run of commit 6cfb1aa;
       the bench's NMOS loads sit under a cascode on vcn, as the OTA's sinks do, since a load
       with its drain on the still rising supply moved by 5 % on its own), and row
       ``start_branch`` (0.12 % at typ, against all that the bias block draws); the fault
       ``startup_branch`` reads 20.0 us at slow with the 100 us ramp (the whole record);
       ``tests/test_startup.py``. Status: covered.
   * - D1
     - With en held low for a millisecond or more at 125 C, the boost caps of the input switches
       leak, the switches open and X floats, and the CMFB's control node, which has no DC path in
       the rest state, drifts. The outputs could then over-stress a device when en returns.
     - serious
     - The outputs stay joined through S4's static transmission gate, which needs no boost.
       The ``rest`` bench empties the boost caps of the input switches and S4 and takes cmc to
       ground, then to vdd, while en is low, and lets go before en returns.
     - Rows ``rest_headroom`` (9.4 mV, the outputs driven to vdd) and ``rest_cm_restart``
       (21 clocks, cmc from vdd) at fast, extracted core (``signoff sim signoff/boosh.toml rest
       --corner fast``); ``tests/test_rest.py``. Status: covered.
   * - D2
     - If en acted only on clk edges and forced p1 after the non-overlap gate, en falling in hold
       would lose the gap after p2, and a stopped clk would leave the core in hold.
     - serious
     - None needed: en clears both flip-flops of phasegen at once, so p2 falls at once and
       track follows through the non-overlap feedback; only the release waits for clk.
     - ``restart`` (en returns at fast); ``phase`` bench gaps. A transistor bench that drops en
       inside hold with clk stopped is not built. Status: partly covered.
   * - D3
     - S4 as a transmission gate alone has its resistance peak at mid-rail at slow, where the
       reset ends.
     - serious
     - None needed: S4 stays a bootstrapped switch; the 4 um / 8 um gate beside it only holds
       the outputs together before the first hold phase has charged S4's boost cap (row 23).
     - ``ron`` (S4 has the input switch's own size) and ``function`` at every corner. Status:
       covered.
   * - D4
     - If the CMFB sense caps, S3, S4 or the load sat on otap, otan, the loop benches would
       measure another loop.
     - serious
     - Only the OTA's output devices sit on otap and otan; S3, S4, the CMFB and the load are on
       voutp and voutn.
     - LVS of the drawn core against src/th_core.spice, where otap and otan are ports of their
       own (``signoff run signoff/th_core.toml``). Status: covered.
   * - D5
     - With units near weak inversion the sinks' gm nears twice the input pair's, so their
       mismatch, which strain moves, would dominate the offset.
     - serious
     - The input pair is 120 um / 0.5 um at 40 uA, the sinks 1.5 um long; ``make
       offset-breakdown`` splits the offset by device group.
     - ``offset`` (30 samples), ``strain_mismatch`` on the drawn core, and the breakdown table in
       the datasheet. Status: covered.
   * - D6
     - A booster whose unity-gain frequency falls below the closed loop's bandwidth leaves a slow
       doublet in the settling.
     - serious
     - Each booster has its own compensation cap and a loop-gain bench in place.
     - Row ``booster_pm`` at every corner (schematic); ``settle`` reads its error 45 ns into hold.
       On the extracted core settle missed at slow while pm stayed near 70 deg. The cause was not
       a small-signal doublet but the NMOS boosters' wind-up while the input pair slews, which
       60 uA of cascode current a side removes (doc/failures.md, Extracted core). Rows
       ``settle`` and ``sfdr`` on the extracted core. Status: covered.
   * - D7
     - vcmref fed at 75 % of a unit shifts the output CM by about nUt ln(1/0.75).
     - serious
     - The shift is inside the rows' window and is measured, not assumed. The feed is now 78 %
       of a unit, against the charge that the CMFB switches leave on the refresh caps.
     - Rows ``cm_error``, ``cm_error_fast_low`` and ``cm_error_slow_hot`` (within 10 mV), and
       ``bias_vbn_pm`` and ``bias_cmref_pm`` for the two follower loops. Status: covered.
   * - D8
     - The cross-coupled inverters on each phase make nets with two drivers, which a
       structural logic view and the digital flow see as combinational loops.
     - serious
     - The logic view will model each aligned pair as one buffered phase.
     - ``logic_bench`` and the flow rows, not built yet. Status: open.
   * - D9
     - At the top of the input range the boost cap's bottom plate is grounded while the switch
       gate is still high, so the input is kicked.
     - serious
     - As row 24.
     - Status: open (``bootsw_turnoff_order``).
   * - Drawn core
     - The core had wire estimates only, and strain was applied at the core's centre.
     - serious
     - layout/th_core.py draws the core from the three blocks' scripts; every bench that places
       th_core runs the extracted netlist with its fingers merged; strain.py reads each finger's
       place and direction from the GDS.
     - ``signoff run signoff/th_core.toml`` (DRC, LVS, ``ron_input_core``, ``latchup_distance``,
       ``wide_metal_space``, ``core_area``); rows ``strain`` and ``strain_mismatch`` on the
       drawn core. Status: covered.

   * - Drawn wiring
     - The drawn core loaded the two sides unequally (Y 77.9 against 90.6 fF, fold nodes 125
       against 138 fF) and coupled them (foldp-foldn 46 fF), and the CMFB's cmc track ran beside
       outp only. The extracted core missed settle, SFDR and cm_error.
     - serious
     - p and n tracks of each OTA row 1.2 um apart or with a quiet track between them, vss between
       the outputs and cmc between yp and yn in the channel, cmc between outp and outn in the
       CMFB, vcmref's replica held at the fold level. The boosters' wind-up that remained took
       60 uA of cascode current a side, with the p boosters drawn above the sampling network to
       make room (doc/failures.md, Extracted core).
     - Rows ``settle`` (0.032 mV at slow; 1.63 mV in the CI run of commit 1b03c43),
       ``sfdr`` (92.6 dB at slow; 58.1 dB before) and ``cm_startup`` (7 clocks at slow; 41
       before), extracted core, CI run of commit e1a0181. The larger cascode current moved the
       output CM at fast to -10.23 mV (``cm_error``, -5.68 mV before), which the vbn follower
       of row C4 brought back inside the window. Status: covered.
   * - Bias strain
     - The bias's replicas cancel most of the core's strain shift: with the bias unstrained the
       strain bench's worst case reads 0.424 mV on the nominal circuit, against 0.112 mV with the
       bias at the core's centre strain (doc/failures.md, Strain). So the shift depends on where
       the bias sits against the OTA, which the plan leaves undrawn at the core's centre.
     - serious
     - The shift came from the OTA's main array, common-centroid but centred at x = 137 um of the
       184 um box, whose vbn sinks a gradient moved against their replica in the bias while the
       CMFB took the difference out of only 4 cmc units a side. Each side's sinks are now 10 vbn
       and 8 cmc units, so the cmc units' current moves about a third as much (doc/failures.md,
       Strain). The cancellation still rests on where the bias sits against the OTA on a real
       part, which the plan leaves undrawn.
     - Rows ``strain`` and ``strain_mismatch`` (bias at the core's centre, as the plan states):
       0.078 mV nominal, 0.082 and 0.076 mV on the samples (strain bench, typ, extracted core,
       CI run of commit 6cfb1aa, new draws after the bias unit moved to rppd; 0.056, 0.123 and
       0.027 mV at commit 4215b61, 0.112 and 0.218 mV before the split). Status: covered.

Rows 17 and 22 to 24 come from the review of the first circuit, whose findings are numbered on
from the plan's. Rows D1 to D9 come from a review of the changes made to the plan in the corners
step (the en-low rest state, S4's transmission gate, the OTA's output ports, its units near weak
inversion and its boosters, the vcmref feed, the phase alignment and the switch's turn-off), by a
reviewer who saw only the specification, the plan and the list of changes.
