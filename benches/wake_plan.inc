* wake bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post wake).
* A -10 dBm (available) 2.44 GHz tone from 50 ohm throughout; EN rises 2 ns after the clock edge at
* 20 ns; the run ends at 800 ns and its last 100 ns define the settled values. The envelope counts as
* woken once it stays within +-1 dB of settled; each bias line once it stays within 1% of its final.
.param wake_f0=2.44e9 wake_rs=50 wake_lvl=-10
.param wake_tstop=800e-9 wake_tsettle=100e-9 wake_tol_db=1 wake_bias_tol=0.01
.param wake_ten=22e-9 wake_tstep=40e-12
* Re-wake (an own row sets wake_rewake = 1): EN falls at wake_tdrop, 2 ns after a clock edge and 22 ns
* after READY at tt (READY comes 200 ns after the clock edge before EN: 60 + 20 N_FC + 20 N_BIAS +
* 20 N_SETTLE), stays low wake_tlow, and rises again 2 ns after a clock edge as at wake_ten; the run
* ends wake_trewake after that edge (842 ns), so its settled window lies 400 to 500 ns after it: twice
* the 190 ns wake budget, and 2.2 times the last bias line's settling in the first re-wake run (VBD,
* 180 ns). The envelope's drift bound still judges that window.
.param wake_rewake=0 wake_tdrop=242e-9 wake_tlow=100e-9 wake_trewake=500e-9
