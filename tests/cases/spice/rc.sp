* rc: 1 kohm into 1 pF, driven by a 100 ps ramp at 1 ns (tau 1 ns)
vin in 0 pwl(0 0 1n 0 1.1n 1)
r1 in out 1k
c1 out 0 1p
.end
