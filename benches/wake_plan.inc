* wake bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post wake).
* A -10 dBm (available) 2.44 GHz tone from 50 ohm throughout; EN rises 2 ns after the clock edge at
* 20 ns; the run ends at 800 ns and its last 100 ns define the settled values. The envelope counts as
* woken once it stays within +-1 dB of settled; each bias line once it stays within 1% of its final.
.param wake_f0=2.44e9 wake_rs=50 wake_lvl=-10
.param wake_tstop=800e-9 wake_tsettle=100e-9 wake_tol_db=1 wake_bias_tol=0.01
.param wake_ten=22e-9 wake_tstep=40e-12
