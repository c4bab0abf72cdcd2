* Test deck: tests/test_loop.py runs it at test time. A loop with a known gain, broken by the same probe
* as perwake.loop's deck: the device input y (Ry 1 kohm || Cy 1 pF to ground) drives a transconductance
* of 10 mS into Ro 1 kohm (A = 10, inverting), buffered to a 100 ohm return Rx into x.
* Loop gain T = A Zy / (Rx + Zy), Zy = Ry / (1 + j w Ry Cy): 9.0909 at DC, a pole at 1.75 GHz.
Ry y 0 1k
Cy y 0 1p
G1 o 0 y 0 10m
Ro o 0 1k
E1 e 0 o 0 1
Rx e x 100
Vprobe y x dc 0 ac 1
Iprobe 0 x dc 0 ac 0
.control
set num_threads=1
ac dec 10 1e6 1e11
write loop_v.raw v(x) v(y)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 1e6 1e11
write loop_i.raw i(vprobe)
.endc
.end
