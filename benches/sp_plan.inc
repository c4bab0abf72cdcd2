* sp bench plan, read by the deck (.include) and by the measurement (python3 -m perwake.post sp).
* Sweep 0.1 to 10 GHz (Rollett K and |Delta| over the specification's range, and the frequency of
* the gain's peak), gain at the carrier; sp_s11_f1..sp_s11_f2 bound the band 2.40 to 2.48 GHz of both
* the input match and the least gain.
.param sp_fmin=0.1e9 sp_fmax=10e9 sp_f0=2.44e9 sp_s11_f1=2.40e9 sp_s11_f2=2.48e9
.param sp_npts=991
