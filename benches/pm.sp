pm: differential loop gain in hold, Tian probe at the OTA outputs, at mid-scale and full scale
.include src/bias.spice
.include benches/holdloop.spice
.param period=100n

.control
set num_threads=1
set cases = 2
set modes = ( 1 1 )
set levels = ( 0 0.2 )
set loads = ( 1 1 )
set phase = 180
set sign = -1
.endc

.include benches/loopbench.spice
.include benches/loopgain.spice
.end
