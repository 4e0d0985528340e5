* Differential coil, 2.0 nH

* Q is held across the band by splitting the loss between a series and a parallel resistor, each
* worth 2 Q at 4 GHz (50.27 ohm reactance): Q falls by 0.4 % at 3.65 and 4.35 GHz and by 1.3 % at
* 3.4 and 4.7 GHz. coil_q is the corner's coil Q, set by the bench (10 at ss, 11 at tt, 12 at ff).
* The shunt capacitors stand for the winding and underpass capacitance to substrate, split between
* the ends.
.subckt coil_pi a b
lcoil a mid 2.0n
rseries mid b {25.133 / coil_q}
rparallel a b {100.53 * coil_q}
cend_a a 0 15f
cend_b b 0 15f
.ends coil_pi
