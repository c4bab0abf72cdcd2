* pa bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post pa).
* Eight available-power levels (the specification's method) of a 2.44 GHz tone from a 50 ohm source,
* up to the rated maximum input of 0 dBm; each held pa_tstep after a raised-cosine transition of
* pa_tramp and read over the last pa_twin of its step. (First cut, being fitted.)
.param pa_f0=2.44e9 pa_rs=50
.param pa_t0=20e-9 pa_tstep=45e-9 pa_tramp=8e-9 pa_twin=20e-9
.param pa_n=8
.param pa_lvl1=-20 pa_lvl2=-12 pa_lvl3=-10 pa_lvl4=-8 pa_lvl5=-6 pa_lvl6=-4 pa_lvl7=-2 pa_lvl8=0
