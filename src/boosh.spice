* boosh: track-and-hold top level

.subckt boosh vdd vss vinp vinn voutp voutn vcm clk en
xbias vdd vss vbp vcp vcn vbn vcmi vcmref vdd bias
xphase clk en p1e p1 p2 p1eb p1b p2b vdd vss phasegen
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1eb p1b p2b vdd vss th_core

* wire estimates, phase and bias routes from the edge of the core
cwp1e p1e vss 20f
cwp1 p1 vss 20f
cwp2 p2 vss 20f
cwp1eb p1eb vss 20f
cwp1b p1b vss 20f
cwp2b p2b vss 20f
cwvbp vbp vss 10f
cwvcp vcp vss 10f
cwvcn vcn vss 10f
cwvbn vbn vss 10f
cwvcmi vcmi vss 10f
cwvcmref vcmref vss 10f
.ends
