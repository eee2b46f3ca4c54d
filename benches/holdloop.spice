* The hold network of th_core with its loop broken at the OTA outputs
* It repeats th_core's devices and wire estimates, so the two must change together. The OTA
* drives otap and otan, the rest of the loop hangs on voutp and voutn, and the bench joins
* them through its probes. Y and cmc come out for the bench's DC paths.
.subckt holdloop vinp vinn voutp voutn otap otan yp yn cmc vcm vcmi vcmref vbp vcp vcn vbn
+ p1e p1 p2 p1eb p1b p2b vdd vss
xinp vinp xp p1 p1b vdd vss bootsw
xinn vinn xn p1 p1b vdd vss bootsw
xsamp xp yp vcmi p1e vss sampler
xsamn xn yn vcmi p1e vss sampler
xs3p voutp xp p2 p2b vdd vss bootsw
xs3n voutn xn p2 p2b vdd vss bootsw
xota yn yp otap otan cmc vbp vcp vcn vbn vdd vss ota
xcmfb voutp voutn cmc vcm vcmref p1 p1b p2 p2b vdd vss cmfb
xs4 voutp voutn p1 p1b vdd vss bootsw
cwxp xp vss 15f
cwxn xn vss 15f
cwyp yp vss 8f
cwyn yn vss 8f
cwop voutp vss 25f
cwon voutn vss 25f
cwcmc cmc vss 5f
.ends
