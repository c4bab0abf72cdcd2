* Test deck: the raw_cases fixture (tests/conftest.py) runs it at test time to make rc_sp.raw and rc_sp_ascii.raw
* T network 10 ohm, 1 pF to ground, 10 ohm between two 50 ohm ports: complex S-parameters
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
R1 in mid 10
C1 mid 0 1p
R2 mid out 10
.sp lin 5 1g 2g
.control
set num_threads=1
run
write rc_sp.raw frequency S_1_1 S_2_1 S_1_2 S_2_2
set filetype=ascii
write rc_sp_ascii.raw frequency S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
