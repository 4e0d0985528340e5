* Staquo analog IP

.subckt staquo_analog vdd vss ref ck_ip ck_qp ck_in ck_qn
+ b3 b2 b1 b0 trim3 trim2 trim1 trim0 sw_b en hold pre_dm pre_cm cal_p cal_n ck_en preset slip
+ win lead fb q3 q2 q1 q0

* bias
xbias en ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd vss bias

* oscillator with its replica divider on the Q tank
xqvco ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 sw_b ib_cmlq ck_en vdd vss qvco

* feedback divider on the I tank
xdiv2 ip in half_p half_n ib_cml en vdd vss div2_cml
xconv half_p half_n ck_half ck_en vdd vss cml2cmos
xdiv16 ck_half fb q3 q2 q1 q0 preset slip vdd vss div16_tspc

* detector, pump and filter
xpfd ref fb up up_b dn dn_b win lead en vdd vss pfd
xcp up up_b dn dn_b vtp vtn trim3 trim2 trim1 trim0 hold en icp_ref vcm vdd vss cp
xlpf vtp vtn pre_dm pre_cm cal_p cal_n vcal_p vcal_n vcm vdd vss lpf

* output buffers
xbuf_ip ip ck_ip en vdd vss clk_buf
xbuf_qp qp ck_qp en vdd vss clk_buf
xbuf_in in ck_in en vdd vss clk_buf
xbuf_qn qn ck_qn en vdd vss clk_buf

.ends staquo_analog
