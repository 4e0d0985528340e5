* Staquo analog IP

.subckt staquo_analog vdd vss ref ck_ip ck_qp ck_in ck_qn
+ b3 b2 b1 b0 trim5 trim4 trim3 trim2 trim1 trim0
+ sw_b en hold pre_dm pre_cm cal_p cal_n ck_en preset slip phase2 phase1 phase0
+ win lead fb q3 q2 q1 q0
+ code8 code7 code6 code5 code4 code3 code2 code1 code0 dac_en cmp_clk cmp_swap cmp_out

* bias
xbias en ib_cml ib_cmlq icp_ref vcm vcal_p vcal_n vgn vgp vpl vdd vss bias

* oscillator with its replica divider on the Q tank
xqvco ip in qp qn vtp vtn vgn vgp vpl b3 b2 b1 b0 sw_b ib_cmlq ck_q3 ck_q2 ck_q1 ck_q0 vdd vss qvco

* feedback divider on the I tank, the phase select over both dividers' phases, and the counter
xdiv2 ip in half_p half_n half_mp half_mn ib_cml en vdd vss div2_cml
xconv half_p half_n ck_i0 ck_i2 vdd vss cml2cmos
xconv_m half_mp half_mn ck_i3 ck_i1 vdd vss cml2cmos
xsel ck_i3 ck_i2 ck_i1 ck_i0 ck_q3 ck_q2 ck_q1 ck_q0 phase2 phase1 phase0 ck_en ck_half vdd vss phase_sel
xdiv16 ck_half fb q3 q2 q1 q0 preset slip vdd vss div16_tspc

* detector, pump and filter
xpfd ref fb up up_b dn dn_b win lead en vdd vss pfd
xcp up up_b dn dn_b vtp vtn trim5 trim4 trim3 trim2 trim1 trim0 hold en icp_ref vcm vdd vss cp
xlpf vtp vtn pre_dm pre_cm cal_p cal_n dac_p dac_n vcal_p vcal_n vcm vdd vss lpf

* filter preset
xvdac code8 code7 code6 code5 code4 code3 code2 code1 code0 dac_en vcm dac_p dac_n vdd vss vdac
xvcomp cmp_clk vtp vtn dac_p dac_n cmp_swap cmp_out dac_en vdd vss vcomp

* output buffers
xbuf_ip ip ck_ip en vdd vss clk_buf
xbuf_qp qp ck_qp en vdd vss clk_buf
xbuf_in in ck_in en vdd vss clk_buf
xbuf_qn qn ck_qn en vdd vss clk_buf

* Wire estimates, plain capacitors until the blocks are drawn. The tank nodes carry theirs in qvco.

* buffer outputs to the switch gates
cwire_ck_ip ck_ip vss 20f
cwire_ck_qp ck_qp vss 20f
cwire_ck_in ck_in vss 20f
cwire_ck_qn ck_qn vss 20f

* clock and logic nets between cells
cwire_half_p half_p vss 5f
cwire_half_n half_n vss 5f
cwire_half_mp half_mp vss 5f
cwire_half_mn half_mn vss 5f
cwire_ck_i0 ck_i0 vss 5f
cwire_ck_i1 ck_i1 vss 5f
cwire_ck_i2 ck_i2 vss 5f
cwire_ck_i3 ck_i3 vss 5f
cwire_ck_half ck_half vss 5f
cwire_fb fb vss 5f
cwire_ref ref vss 5f
cwire_q3 q3 vss 5f
cwire_q2 q2 vss 5f
cwire_q1 q1 vss 5f
cwire_q0 q0 vss 5f
cwire_up up vss 5f
cwire_up_b up_b vss 5f
cwire_dn dn vss 5f
cwire_dn_b dn_b vss 5f
cwire_win win vss 5f
cwire_lead lead vss 5f
cwire_dac_p dac_p vss 5f
cwire_dac_n dac_n vss 5f
cwire_cmp_clk cmp_clk vss 5f
cwire_cmp_swap cmp_swap vss 5f
cwire_cmp_out cmp_out vss 5f

* tuning
cwire_vtp vtp vss 10f
cwire_vtn vtn vss 10f

* bias nets
cwire_ib_cml ib_cml vss 5f
cwire_ib_cmlq ib_cmlq vss 5f
cwire_icp_ref icp_ref vss 5f
cwire_vcm vcm vss 5f
cwire_vcal_p vcal_p vss 5f
cwire_vcal_n vcal_n vss 5f
cwire_vgn vgn vss 5f
cwire_vgp vgp vss 5f
cwire_vpl vpl vss 5f

* static controls
cwire_b3 b3 vss 5f
cwire_b2 b2 vss 5f
cwire_b1 b1 vss 5f
cwire_b0 b0 vss 5f
cwire_trim5 trim5 vss 5f
cwire_trim4 trim4 vss 5f
cwire_trim3 trim3 vss 5f
cwire_trim2 trim2 vss 5f
cwire_trim1 trim1 vss 5f
cwire_trim0 trim0 vss 5f
cwire_sw_b sw_b vss 5f
cwire_en en vss 5f
cwire_hold hold vss 5f
cwire_pre_dm pre_dm vss 5f
cwire_pre_cm pre_cm vss 5f
cwire_cal_p cal_p vss 5f
cwire_cal_n cal_n vss 5f
cwire_ck_en ck_en vss 5f
cwire_preset preset vss 5f
cwire_slip slip vss 5f
cwire_phase2 phase2 vss 5f
cwire_phase1 phase1 vss 5f
cwire_phase0 phase0 vss 5f
cwire_code8 code8 vss 5f
cwire_code7 code7 vss 5f
cwire_code6 code6 vss 5f
cwire_code5 code5 vss 5f
cwire_code4 code4 vss 5f
cwire_code3 code3 vss 5f
cwire_code2 code2 vss 5f
cwire_code1 code1 vss 5f
cwire_code0 code0 vss 5f
cwire_dac_en dac_en vss 5f

.ends staquo_analog
