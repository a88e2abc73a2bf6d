* test netlist for the live trim bench: V(vref) follows the code that the trim pins carry and the supply
* target = 480 mV x (1 + 0.0058 x (code - 16)) + 10 mV/V x (vdd - 1.2), each pin high above vdd / 2, reached
* through 20 kOhm into 1 nF (20 us)
.subckt livetestload vdd t4 t3 t2 t1 t0 vref
Btgt tgt 0 v = 0.48*(1 + 0.0058*(16*u(v(t4)-v(vdd)/2) + 8*u(v(t3)-v(vdd)/2) + 4*u(v(t2)-v(vdd)/2)
+ + 2*u(v(t1)-v(vdd)/2) + u(v(t0)-v(vdd)/2) - 16)) + 0.01*(v(vdd)-1.2)
R1 tgt vref 20k
C1 vref 0 1n
.ends livetestload
