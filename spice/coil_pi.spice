* Differential coil, 2.45 nH

* Q is held across the band by splitting the loss between a series and a parallel resistor, each
* worth 2 Q at 4 GHz (61.58 ohm reactance): Q falls by 0.4 % at 3.65 and 4.35 GHz and by 1.3 % at
* 3.4 and 4.7 GHz. coil_q is the coil Q at the corner's temperature, set by the bench (12 at -40 C
* falling linearly to 10 at 125 C). scale_l and scale_q move one coil's inductance and Q for a
* mismatch case. The shunt capacitors stand for the winding and underpass capacitance to
* substrate, split between the ends, and grow with the winding from the 2.0 nH coil's 15 fF.
.subckt coil_pi a b scale_l=1 scale_q=1
lcoil a mid {2.45n * scale_l}
rseries mid b {30.788 * scale_l / (coil_q * scale_q)}
rparallel a b {123.15 * scale_l * coil_q * scale_q}
cend_a a 0 18f
cend_b b 0 18f
.ends coil_pi
