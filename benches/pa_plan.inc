* pa bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post pa).
* Six available-power levels of a 2.44 GHz tone from a 50 ohm source (2 dB apart around the
* compression point, where linear interpolation of gain reads within about 0.15 dB), each held pa_tstep after a
* raised-cosine transition of pa_tramp; each level is read over the last pa_twin of its step. The input
* compression point lies near -6 dBm (oP1dB 9.3 to 11.7 dBm, less gain 15 to 18.7 dB, plus 1 dB), so the
* top level of -1 dBm brackets it with about 4 dB to spare.
* RF-node time constants are under 15 ns (Perwake architecture, Budgets), so 60 ns steps settle.
.param pa_f0=2.44e9 pa_rs=50
.param pa_t0=20e-9 pa_tstep=60e-9 pa_tramp=8e-9 pa_twin=20e-9
.param pa_n=6
.param pa_lvl1=-20 pa_lvl2=-12 pa_lvl3=-8 pa_lvl4=-5 pa_lvl5=-3 pa_lvl6=-1
