* top bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post top).
* The pa deck's body (benches/pa_body.inc) held at the top of the pa plan: a 2.44 GHz tone from
* 50 ohm at -2 dBm, then at the rated maximum input of 0 dBm, each for pa_tstep after a raised-cosine
* transition of pa_tramp; the device voltages are read over the last pa_twin of the 0 dBm step. A
* short run (85 ns) for the stress at the top level alone: the planted fault on the swing sharing
* reruns it at every corner of its row. The levels pa_lvl3 to pa_lvl8 of the deck's source equal the
* top level: their steps would start after the run's end.
.param pa_f0=2.44e9 pa_rs=50
.param pa_t0=5e-9 pa_tstep=40e-9 pa_tramp=8e-9 pa_twin=20e-9
.param pa_n=2
.param pa_lvl1=-2 pa_lvl2=0 pa_lvl3=0 pa_lvl4=0 pa_lvl5=0 pa_lvl6=0 pa_lvl7=0 pa_lvl8=0
