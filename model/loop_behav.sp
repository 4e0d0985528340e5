* Staquo loop on behavioural blocks

* loop parameters
.param vdd=1.8
.param fref=125e6
.param fvco0=4.0045e9
.param kvco=-90e6
.param icp=52e-6
.param rz=30e3
.param c1=16e-12
.param c2=0.6e-12
.param vd_lock={(4e9 - fvco0)/kvco}
.param skew0=1e-9
.param tfb0=3.56e-9
.param tref0={tfb0 - skew0}

* logic levels for the XSPICE blocks
* Every gate, flop and bridge delay is set here, because XSPICE defaults them to 1 ns.
.model cmos_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model zero_in adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
.model cmos_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.model cml_out dac_bridge(out_low={vdd-0.4} out_high={vdd} out_undef={vdd-0.2} input_load=1e-15 t_rise=30e-12 t_fall=30e-12)
.model toggle d_dff(clk_delay=1e-12 set_delay=15e-12 reset_delay=15e-12 rise_delay=15e-12 fall_delay=15e-12 ic=0)
.model gate_and d_and(rise_delay=10e-12 fall_delay=10e-12)
.model reset_and d_and(rise_delay=65e-12 fall_delay=10e-12)

* Oscillator: phase integrated from vd, four tank phases with I leading Q.
* The phase node counts cycles on 1 nF, and starts at a quarter cycle to keep
* the first divider edge clear of t = 0.
.subckt qvco ip in qp qn vtp vtn b3 b2 b1 b0 sw_b ib_buf ck_en vdd vss
bfreq vss phase i={1e-9*(fvco0 + kvco*(v(vtp) - v(vtn)))}
cphase phase vss 1e-9 ic=0.25
bip ip vss v={vdd/2 + 0.5*sin(2*pi*v(phase))}
bin in vss v={vdd/2 - 0.5*sin(2*pi*v(phase))}
bqp qp vss v={vdd/2 - 0.5*cos(2*pi*v(phase))}
bqn qn vss v={vdd/2 + 0.5*cos(2*pi*v(phase))}
rbias ib_buf vss 6k
.ends qvco

* CML divide-by-two, toggling on rising ckp - ckn
.subckt div2_cml ckp ckn qp qn ib en vdd vss
bclock clock vss v={v(ckp) - v(ckn)}
aclock [clock] [dclock] zero_in
aflop dnext dclock null null dq dnext toggle
aout [dq dnext] [qp qn] cml_out
rbias ib vss 6k
.ends div2_cml

* CML to CMOS, gated by ck_en
.subckt cml2cmos ip in out ck_en vdd vss
bclock clock vss v={v(ip) - v(in)}
aclock [clock] [dclock] zero_in
aenable [ck_en] [denable] cmos_in
agate [dclock denable] dout gate_and
aout [dout] [out] cmos_out
.ends cml2cmos

* TSPC divide-by-sixteen as a ripple counter with preset
.subckt div16_tspc ck fb q3 q2 q1 q0 preset slip vdd vss
ain [ck preset] [dck dpreset] cmos_in
astage0 d0 dck dpreset null dq0 d0 toggle
astage1 d1 d0 dpreset null dq1 d1 toggle
astage2 d2 d1 dpreset null dq2 d2 toggle
astage3 d3 d2 dpreset null dq3 d3 toggle
aout [dq3 dq3 dq2 dq1 dq0] [fb q3 q2 q1 q0] cmos_out
.ends div16_tspc

* Tri-state PFD with a 65 ps reset path
.subckt pfd ref fb up up_b dn dn_b win lead en vdd vss
ain [ref fb en] [dref dfb denable] cmos_in
aup denable dref null dreset dup dup_b toggle
adn denable dfb null dreset ddn ddn_b toggle
areset [dup ddn] dreset reset_and
aout [dup dup_b ddn ddn_b] [up up_b dn dn_b] cmos_out
bwin win vss v={vdd}
blead lead vss v=0
.ends pfd

* Differential pump: UP sinks from vtp and sources into vtn, hold stops both
.subckt cp up up_b dn dn_b vtp vtn trim3 trim2 trim1 trim0 hold en icp_ref vcm vdd vss
bpump_p vtp vss i={icp*(v(up) - v(dn))/vdd*(1 - v(hold)/vdd)}
bpump_n vss vtn i={icp*(v(up) - v(dn))/vdd*(1 - v(hold)/vdd)}
bcmfb_p vtp vss i={20e-6*((v(vtp) + v(vtn))/2 - v(vcm))}
bcmfb_n vtn vss i={20e-6*((v(vtp) + v(vtn))/2 - v(vcm))}
rref icp_ref vss 35k
.ends cp

* Filter: R in series with C1, and C2, on each side
.subckt lpf vtp vtn pre_dm pre_cm cal_p cal_n vcal_p vcal_n vcm vdd vss
rzp vtp zp {rz}
c1p zp vss {c1}
c2p vtp vss {c2}
rzn vtn zn {rz}
c1n zn vss {c1}
c2n vtn vss {c2}
.ends lpf

* Bias: ratios of vdd and fixed currents
.subckt bias en ib_cml ib_buf icp_ref vcm vcal_p vcal_n vdd vss
bvcm vcm vss v={v(vdd)/2}
bvcal_p vcal_p vss v={v(vdd)*11/18}
bvcal_n vcal_n vss v={v(vdd)*7/18}
icml vdd ib_cml 100u
ibuf vdd ib_buf 100u
iref vdd icp_ref 20u
.ends bias

* Output buffer, in phase with its tank node
.subckt clk_buf in out en vdd vss
ain [in] [din] cmos_in
aout [din] [out] cmos_out
.ends clk_buf

* supply and controls
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vlow low 0 0

* reference, fb late by skew0 at the first comparison
vref ref_source 0 pulse(0 {vdd} {tref0} 50p 50p {0.5/fref - 50p} {1/fref})
rref ref_source ref 50

* loop
xbias high ib_cml ib_buf icp_ref vcm vcal_p vcal_n vdd 0 bias
xvco ip in qp qn vtp vtn low low low low low ib_buf high vdd 0 qvco
xdiv2 ip in half_p half_n ib_cml high vdd 0 div2_cml
xconv half_p half_n ck2 high vdd 0 cml2cmos
xdiv16 ck2 fb q3 q2 q1 q0 low low vdd 0 div16_tspc
xpfd ref fb up up_b dn dn_b win lead high vdd 0 pfd
xcp up up_b dn dn_b vtp vtn high low low low low high icp_ref vcm vdd 0 cp
xlpf vtp vtn low low low low vcal_p vcal_n vcm vdd 0 lpf

* start at the locked vd
.ic v(vtp)={vdd/2 + vd_lock/2} v(vtn)={vdd/2 - vd_lock/2}
.ic v(xlpf.zp)={vdd/2 + vd_lock/2} v(xlpf.zn)={vdd/2 - vd_lock/2}

.options method=trap
.control
set num_threads=1
tran 5p 3u uic

* skew per reference cycle
let vd = v(vtp) - v(vtn)
let cycle = 1
while cycle <= 360
  meas tran tref when v(ref)=0.9 rise=$&cycle
  meas tran tfb when v(fb)=0.9 rise=$&cycle
  let skew_ps = (tfb - tref)*1e12
  echo "cycle $&cycle skew_ps $&skew_ps"
  let cycle = cycle + 1
end
meas tran vd_end avg vd from=2.8u to=3u
.endc
.end
