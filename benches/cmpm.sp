cmpm: common-mode loop gain in hold with the arrays and in track without them
.include src/bias.spice
.include benches/holdloop.spice
.param period=100n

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
