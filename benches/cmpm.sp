cmpm: common-mode loop gain in hold with the arrays and in track without them
.include src/bias.spice
.include src/th_core.spice
.param period=100n

* the core under test, its OTA outputs apart from voutp and voutn for the probes
xcore vinp vinn voutp voutn otap otan vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b
+ vdd vss th_core

.control
set num_threads=1
set cases = 2
set modes = ( 1 0 )
set levels = ( 0 0 )
set loads = ( 1 1e12 )
set phase = 0
set sign = 1
.endc

.include benches/loopbench.spice
.include benches/loopgain.spice
.end
