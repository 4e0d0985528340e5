* Differential coil, 2.0 nH

* Series loss sets Q = 11 at 4 GHz (50.3 ohm reactance); the shunt capacitors stand for the
* winding and underpass capacitance to substrate, split between the ends.
.subckt coil_pi a b
lcoil a mid 2.0n
rcoil mid b 4.4
cend_a a 0 15f
cend_b b 0 15f
.ends coil_pi
