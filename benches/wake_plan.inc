* wake bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post wake).
* A -10 dBm (available) 2.44 GHz tone from 50 ohm throughout; EN rises 2 ns after the clock edge at
* 20 ns; the run ends at 600 ns and its last 100 ns define the settled values, 280 ns after READY and
* about 300 ns after the slowest bias line settles at any corner of the sign-off (VBD, 180 ns after EN;
* 800 ns until the package made a wake run take 5 to 10 minutes: Perwake design failures, note 32).
* The envelope counts as woken once it stays within +-1 dB of settled; each bias line once it stays
* within 1% of its final.
.param wake_f0=2.44e9 wake_rs=50 wake_lvl=-10
.param wake_tstop=600e-9 wake_tsettle=100e-9 wake_tol_db=1 wake_bias_tol=0.01
.param wake_ten=22e-9 wake_tstep=40e-12
* Re-wake (an own row sets wake_rewake = 1): EN falls at wake_tdrop, 2 ns after a clock edge and 22 ns
* after READY at tt (READY comes 200 ns after the clock edge before EN: 60 + 20 N_FC + 20 N_BIAS +
* 20 N_SETTLE), stays low wake_tlow, and rises again 2 ns after a clock edge as at wake_ten; the run
* ends wake_trewake after that edge (742 ns), so its settled window lies 300 to 400 ns after it: 1.6
* times the 190 ns wake budget, and 1.7 times the last bias line's settling in the first re-wake run
* (VBD, 180 ns). The envelope's drift bound still judges that window.
.param wake_rewake=0 wake_tdrop=242e-9 wake_tlow=100e-9 wake_trewake=400e-9
