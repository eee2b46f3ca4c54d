loop of known gain for the Tian probe formula: gm 1 mS, Ro 10k, divider 10k + 10k, T = 3.333
g1 f 0 y 0 1m
ro f 0 10k
vprobe r f dc 0 ac 0
iprobe 0 f dc 0 ac 0
rl r y 10k
ry y 0 10k
.control
alter vprobe acmag = 1
ac lin 1 1k 1k
let tv = -v(f) / v(r)
set vp = "$curplot"
alter vprobe acmag = 0
alter iprobe acmag = 1
ac lin 1 1k 1k
let d = i(vprobe)
let ti = -(1 + d) / d
let loop = ({$vp}.tv * ti - 1) / ({$vp}.tv + ti + 2)
let loop_gain = real(loop)
print loop_gain
.endc
.end
