* Quadrature LC oscillator

.subckt qvco ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 sw_b ib_cmlq ck_q3 ck_q2 ck_q1 ck_q0 vdd vss

* I and Q cores
xcore_i ip in vtp vtn vgn vgp sw_b vddo_i vdd vss osc_core
xcore_q qp qn vtp vtn vgn vgp sw_b vddo_q vdd vss osc_core

* Coupling: I+ from Q+, Q+ from I-
* This order, with the lag at the coupling gates, lowers the start-up threshold of the mode in which
* I leads Q, so every start settles in that order. Swapping either pair of gates reverses it.
xcouple_i ip in qp qn vddo_i vss osc_couple
xcouple_q qp qn in ip vddo_q vss osc_couple

* Band banks and coils
xbank_i ip in b3 b2 b1 b0 vpl vdd vss cap_bank
xbank_q qp qn b3 b2 b1 b0 vpl vdd vss cap_bank
xcoil_i ip in coil_pi
xcoil_q qp qn coil_pi

* Replica divider on the Q tank
* It copies the main divider's load on the I tank, including the switching Miller charge,
* because a tank asymmetry of 0.4 fF a node already costs 0.5 degrees of quadrature. It has no
* enable of its own and stops with ib_cmlq. Its four phases, 62.5 ps after the main divider's,
* go to the phase select.
xdiv_replica qp qn rep_qp rep_qn rep_mp rep_mn ib_cmlq vdd vdd vss div2_cml
xconv_replica rep_qp rep_qn ck_q0 ck_q2 vdd vss cml2cmos
xconv_replica_m rep_mp rep_mn ck_q3 ck_q1 vdd vss cml2cmos


* Wire estimates, plain capacitors until the block is drawn, equal on I and Q
cwire_ip ip vss 20f
cwire_in in vss 20f
cwire_qp qp vss 20f
cwire_qn qn vss 20f
cwire_rep_qp rep_qp vss 5f
cwire_rep_qn rep_qn vss 5f
cwire_rep_mp rep_mp vss 5f
cwire_rep_mn rep_mn vss 5f

* The replica's phases carry their wire estimates here, up to the phase select
cwire_ck_q0 ck_q0 vss 5f
cwire_ck_q1 ck_q1 vss 5f
cwire_ck_q2 ck_q2 vss 5f
cwire_ck_q3 ck_q3 vss 5f

.ends qvco
