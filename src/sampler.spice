* sampler: hold capacitor Ch and the bottom-plate switch S2
.subckt sampler x y vcmi p1e vss

* Ch, 4 x 250 fF
* The top plate (PLUS) goes to y. The bottom plate lies closer to the substrate and has the
* larger parasitic, which belongs on the driven node x, not on the OTA's summing node.
xunit1 y x cap_cmim w=12.86u l=12.86u
xunit2 y x cap_cmim w=12.86u l=12.86u
xunit3 y x cap_cmim w=12.86u l=12.86u
xunit4 y x cap_cmim w=12.86u l=12.86u

* S2
* 6u: 430 ohm at ss, -40 C with vcmi at 0.3 V; the shared inner diffusion is on y
xs2 y p1e vcmi vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.8p ad=0.9p ps=13.2u pd=6.6u
.ends sampler
