* pa bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post pa).
* Eight available-power levels of a 2.44 GHz tone from a 50 ohm source (the specification's method),
* up to the rated maximum input of 0 dBm; each held pa_tstep after a raised-cosine transition of
* pa_tramp and read over the last pa_twin (48 whole periods) of its step.
* What the runs showed (extracted core in the package, nominal, the five corners; Perwake design
* failures, note 26):
* - Brackets (CI 3169d70): the input 1 dB point lies at -8.5 (slow_cold) to -4.3 dBm (fast_hot),
*   between levels 2 dB apart at every corner; the top level is 4.3 to 8.5 dB past it, where the
*   gain is 3.2 to 6.5 dB compressed.
* - Settling (scratch runs of the re-fitted core, first step at 20 ns):
*   each step moves the driver's DC level, and the DC blocks pass it to
*   the power-stage gates, whose bias recovers through the gate resistors and VBP's filter (10 kohm,
*   tens of ns): across the 20 ns window the gain still rises by 0.001 dB at the lowest level and
*   0.017 dB at the top one at tt, the gate balance moves by at most 0.014 dB and 0.13 deg. Against
*   150 ns steps at tt the 45 ns plan reads oP1dB 0.11 dB low, the balance at compression 0.02 dB
*   and 0.1 deg lower and PAE 0.3 points lower: that is the tail's error within the window.
.param pa_f0=2.44e9 pa_rs=50
.param pa_t0=5e-9 pa_tstep=45e-9 pa_tramp=8e-9 pa_twin=20e-9
.param pa_n=8
.param pa_lvl1=-20 pa_lvl2=-12 pa_lvl3=-10 pa_lvl4=-8 pa_lvl5=-6 pa_lvl6=-4 pa_lvl7=-2 pa_lvl8=0
