* idle bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post idle).
* The macro wakes with its input terminated (EN 2 ns after the clock edge at 20 ns); DC power is
* averaged from 300 to 390 ns, after READY; at 400 ns the 50 ohm source steps by 100 mV with a 100 ps
* edge (a kick through the input's DC block); the output's power from 0.1 to 10 GHz is read from 700
* to 800 ns, 300 ns after the kick (design review R10: a noiseless run needs a kick to show a slowly
* growing oscillation).
.param idle_tpa=300e-9 idle_tpb=390e-9 idle_tlate_a=700e-9 idle_tlate_b=800e-9
.param idle_fmin=0.1e9 idle_fmax=10e9
.param idle_ten=22e-9 idle_tkick=400e-9 idle_vkick=0.1 idle_tstep=25e-12
