* cmfb: switched-capacitor common-mode feedback for the ota

* transmission gate
* At ss, 1.08 V, -40 C both halves are near threshold at mid-rail, so the gate is
* sized for its on time constant there rather than for its resistance at typical.
.subckt cmfb_gate a b on off vdd vss wn=4u wp=8u
xn a on b vss sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.3e-6} ad={wn*0.3e-6} ps={2*(wn+0.3e-6)} pd={2*(wn+0.3e-6)}
xp a off b vdd sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.3e-6} ad={wp*0.3e-6} ps={2*(wp+0.3e-6)} pd={2*(wp+0.3e-6)}
.ends cmfb_gate

.subckt cmfb outp outn cmc vcm vcmref p1 p1b p2 p2b vdd vss

* sense caps, 250 fF each
* They are this large because the 20 cmc gates of the ota load the sense node, and
* the smaller their share, the less each switch's charge moves the output CM.
xsensep outp cmc cap_cmim w=13u l=13u
xsensen outn cmc cap_cmim w=13u l=13u

* refresh caps, half the sense caps
* They are refreshed from vcm and vcmref in hold and share charge with the sense
* caps in track, where S4 holds the outputs at their common mode.
xrefreshp refresh_outp refresh_cmcp cap_cmim w=9u l=9u
xrefreshn refresh_outn refresh_cmcn cap_cmim w=9u l=9u

* track: refresh caps across the sense caps
xtrack_outp outp refresh_outp p1 p1b vdd vss cmfb_gate wn=6u wp=12u
xtrack_outn outn refresh_outn p1 p1b vdd vss cmfb_gate wn=6u wp=12u
xtrack_cmcp cmc refresh_cmcp p1 p1b vdd vss cmfb_gate wn=4u wp=8u
xtrack_cmcn cmc refresh_cmcn p1 p1b vdd vss cmfb_gate wn=4u wp=8u

* hold: refresh caps between vcm and vcmref
xhold_outp vcm refresh_outp p2 p2b vdd vss cmfb_gate wn=6u wp=12u
xhold_outn vcm refresh_outn p2 p2b vdd vss cmfb_gate wn=6u wp=12u
xhold_cmcp vcmref refresh_cmcp p2 p2b vdd vss cmfb_gate wn=4u wp=8u
xhold_cmcn vcmref refresh_cmcn p2 p2b vdd vss cmfb_gate wn=4u wp=8u
.ends cmfb
