cmfb switches: on resistance over 0.29-0.79 V and the time constant with their refresh caps
.include ../src/cmfb.spice

* Every port and both plates of each refresh cap sit at one level, swept over the range. The
* plates are driven by bench sources, so each switch that is on carries the plate's small
* signal to its port: the real part of the plate's admittance is the switch, the imaginary part
* the refresh cap and the node's own capacitance. Outp's plate and cmc's plate on the n side
* are driven, so each carries the signal across its own refresh cap.
vsup vdd 0 {vdd}
vlevel level 0 0.54
vtrack track 0 1
bp1 p1 0 v = v(vdd)*v(track)
bp1b p1b 0 v = v(vdd)*(1 - v(track))
bp2 p2 0 v = v(vdd)*(1 - v(track))
bp2b p2b 0 v = v(vdd)*v(track)
xdut level level level level level p1 p1b p2 p2b vdd 0 cmfb
vplateout xdut.refresh_outp level ac 1
vplatecmc xdut.refresh_cmcn level ac 1
vquietcmc xdut.refresh_cmcp level 0
vquietout xdut.refresh_outn level 0

.control
set num_threads=1
let points = 11
let tautrack = vector(points)*0 - 1
let tauhold = vector(points)*0 - 1
let rworst = vector(2)*0 - 1
let k = 0
while k < points
  let v = 0.29 + 0.05*k
  alter vlevel dc = $&v

  * track: p1 on
  alter vtrack dc = 1
  ac lin 1 1meg 1meg
  let w = 2*pi*real(frequency)
  let rout = -1/real(i(vplateout))
  let rcmc = -1/real(i(vplatecmc))
  let cout = -imag(i(vplateout))/w
  let ccmc = -imag(i(vplatecmc))/w
  let const.tautrack[const.k] = rout*cout + rcmc*ccmc
  let const.rworst[0] = const.rworst[0] + (rout + rcmc - const.rworst[0] + abs(rout + rcmc - const.rworst[0]))/2

  * hold: p2 on
  alter vtrack dc = 0
  ac lin 1 1meg 1meg
  let w = 2*pi*real(frequency)
  let rout = -1/real(i(vplateout))
  let rcmc = -1/real(i(vplatecmc))
  let cout = -imag(i(vplateout))/w
  let ccmc = -imag(i(vplatecmc))/w
  let const.tauhold[const.k] = rout*cout + rcmc*ccmc
  let const.rworst[1] = const.rworst[1] + (rout + rcmc - const.rworst[1] + abs(rout + rcmc - const.rworst[1]))/2
  let const.k = const.k + 1
end
setplot const

* the worst over the range: the two switches of a phase in series with their refresh cap
if vecmin(tautrack) gt 0 and vecmin(tauhold) gt 0
  let tau_track_ns = vecmax(tautrack)*1e9
  let tau_hold_ns = vecmax(tauhold)*1e9
  let r_track_kohm = rworst[0]/1000
  let r_hold_kohm = rworst[1]/1000
  let tau_ns = tau_track_ns + (tau_hold_ns - tau_track_ns + abs(tau_hold_ns - tau_track_ns))/2
  echo "r_track_kohm = $&r_track_kohm"
  echo "r_hold_kohm = $&r_hold_kohm"
  echo "tau_track_ns = $&tau_track_ns"
  echo "tau_hold_ns = $&tau_hold_ns"
  echo "tau_ns = $&tau_ns"
end
.endc
.end
