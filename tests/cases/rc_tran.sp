* Test deck: the raw_cases fixture (tests/conftest.py) runs it at test time to make rc_tran.raw and rc_tran_ascii.raw
* RC low-pass driven by a 1 GHz sine: real transient vectors, binary and ascii raw files
V1 in 0 sin(0 1 1g)
R1 in out 1k
C1 out 0 1p
.tran 10p 1n
.control
set num_threads=1
run
let vin = v(in)
let vout = v(out)
let ic = i(v1)
let vtp = 0.4 + 0*time
write rc_tran.raw vin vout ic vtp
set filetype=ascii
write rc_tran_ascii.raw vin vout ic vtp
.endc
.end
