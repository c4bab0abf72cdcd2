* pd bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post pd).
* EN low, clock running: the supply current is averaged over the last 100 ns of a 500 ns run.
.param pd_ta=400e-9 pd_tb=500e-9 pd_tstep=20e-12
