* boosh: track-and-hold top level

* Bias, phase generator and their routes to the edge of the core. The benches place this
* beside their own th_core instance, so they can name the core's nodes from their top level.
.subckt boosh_periphery vdd vss clk en p1e p1 p2 p1eb p1b p2b vbp vcp vcn vbn vcmi vcmref
xbias vdd vss vbp vcp vcn vbn vcmi vcmref vdd bias
xphase clk en p1e p1 p2 p1eb p1b p2b vdd vss phasegen

* wire estimates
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

.subckt boosh vdd vss vinp vinn voutp voutn vcm clk en
xperiphery vdd vss clk en p1e p1 p2 p1eb p1b p2b vbp vcp vcn vbn vcmi vcmref boosh_periphery
xcore vinp vinn voutp voutn voutp voutn vcm vcmi vcmref vbp vcp vcn vbn p1e p1 p2 p1b p2b vdd vss th_core
.ends
