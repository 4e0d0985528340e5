v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential loop filter} -400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=RP W=1 L=91.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vtp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=xp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {30 kohm, same width as the bias cell's R_P} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1P0 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 lab=xp}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 lab=vss}
T {C1 16 pF in nine plates} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C1P1 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l6 lab=xp}
C {devices/lab_pin.sym} 600 30 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C1P2 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l8 lab=xp}
C {devices/lab_pin.sym} 900 30 0 1 {name=l9 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1P3 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l10 lab=xp}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1P4 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l12 lab=xp}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1P5 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l14 lab=xp}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C1P6 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l16 lab=xp}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l17 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1P7 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l18 lab=xp}
C {devices/lab_pin.sym} 0 290 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C1P8 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 1 {name=l20 lab=xp}
C {devices/lab_pin.sym} 300 290 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 260 0 0 {name=C2P model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 230 0 1 {name=l22 lab=vtp}
C {devices/lab_pin.sym} 600 290 0 1 {name=l23 lab=vss}
T {C2 0.15 pF: the varactors (0.14 and 0.59 pF at vd = 0, tt) and the CMFB sense (0.1 pF) make 0.6 pF a side on average} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 260 0 0 {name=RN W=1 L=91.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l24 lab=vtn}
C {devices/lab_pin.sym} 900 290 0 1 {name=l25 lab=xn}
C {devices/lab_pin.sym} 880 260 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C1N0 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l27 lab=xn}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=C1N1 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l29 lab=xn}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 260 0 0 {name=C1N2 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 230 0 1 {name=l31 lab=xn}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 260 0 0 {name=C1N3 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 230 0 1 {name=l33 lab=xn}
C {devices/lab_pin.sym} 2100 290 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 520 0 0 {name=C1N4 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l35 lab=xn}
C {devices/lab_pin.sym} 0 550 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=C1N5 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 490 0 1 {name=l37 lab=xn}
C {devices/lab_pin.sym} 300 550 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=C1N6 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 1 {name=l39 lab=xn}
C {devices/lab_pin.sym} 600 550 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=C1N7 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l41 lab=xn}
C {devices/lab_pin.sym} 900 550 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 520 0 0 {name=C1N8 model=cap_mim_m3_1 W=29.66 L=29.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l43 lab=xn}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 520 0 0 {name=C2N model=cap_mim_m3_1 W=8.6 L=8.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l45 lab=vtn}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MPPREDM L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l47 lab=pre_dm_b}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l48 lab=pre_dm}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MNPREDM L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l51 lab=pre_dm_b}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l52 lab=pre_dm}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPPRECM L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l55 lab=pre_cm_b}
C {devices/lab_pin.sym} -20 780 0 0 {name=l56 lab=pre_cm}
C {devices/lab_pin.sym} 20 750 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNPRECM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l59 lab=pre_cm_b}
C {devices/lab_pin.sym} 280 780 0 0 {name=l60 lab=pre_cm}
C {devices/lab_pin.sym} 320 810 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 320 780 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPCALP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 1 {name=l63 lab=cal_p_b}
C {devices/lab_pin.sym} 580 780 0 0 {name=l64 lab=cal_p}
C {devices/lab_pin.sym} 620 750 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 620 780 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MNCALP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l67 lab=cal_p_b}
C {devices/lab_pin.sym} 880 780 0 0 {name=l68 lab=cal_p}
C {devices/lab_pin.sym} 920 810 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=MPCALN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l71 lab=cal_n_b}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l72 lab=cal_n}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MNCALN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l75 lab=cal_n_b}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l76 lab=cal_n}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=MNDACXP L=0.3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l79 lab=xp}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l80 lab=pre_dm}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l81 lab=dac_p}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l82 lab=vss}
T {pre_dm: C1 onto dac_p and dac_n. About 0.3 kohm at mid-supply in ss, in series with the vdac's own, for 6 mV within 0.2 us from the far end of the range; L 0.3 for leakage} 1840 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 780 0 0 {name=MPDACXP L=0.3 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l83 lab=xp}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l84 lab=pre_dm_b}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l85 lab=dac_p}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNDACXN L=0.3 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l87 lab=xn}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l88 lab=pre_dm}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l89 lab=dac_n}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MPDACXN L=0.3 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l91 lab=xn}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l92 lab=pre_dm_b}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l93 lab=dac_n}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MNDACTP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l159 lab=vtp}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l160 lab=pre_dm}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l161 lab=dac_p}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l162 lab=vss}
T {pre_dm_b drives 88 um of pMOS gate} 1840 450 0 0 0.2 0.2 {}
T {pre_cm: cold start, all four nodes to vcm, vd = 0} 640 970 0 0 0.2 0.2 {}
T {cal_p, cal_n: vtp and vtn to +-vcal for the Kvco counts; C1 follows through R, so the counts wait for it} 640 1230 0 0 0.2 0.2 {}
T {pre_dm: vtp and vtn onto dac_p and dac_n. Only C2 and the varactors hang here, so the switch stays small and adds little to C2} 40 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1820 0 0 {name=MPDACTP L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l163 lab=vtp}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l164 lab=pre_dm_b}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l165 lab=dac_p}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=MNDACTN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l167 lab=vtn}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l168 lab=pre_dm}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l169 lab=dac_n}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1820 0 0 {name=MPDACTN L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l171 lab=vtn}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l172 lab=pre_dm_b}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l173 lab=dac_n}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MNCMVTP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l95 lab=vtp}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l96 lab=pre_cm}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l97 lab=vcm}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=MPCMVTP L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l99 lab=vtp}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l100 lab=pre_cm_b}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l101 lab=vcm}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MNCMVTN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l103 lab=vtn}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l104 lab=pre_cm}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l105 lab=vcm}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=MPCMVTN L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l107 lab=vtn}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l108 lab=pre_cm_b}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l109 lab=vcm}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MNCMXP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l111 lab=xp}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l112 lab=pre_cm}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l113 lab=vcm}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MPCMXP L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l115 lab=xp}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l116 lab=pre_cm_b}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MNCMXN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l119 lab=xn}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l120 lab=pre_cm}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l121 lab=vcm}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPCMXN L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l123 lab=xn}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l124 lab=pre_cm_b}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l125 lab=vcm}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MNCALPP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l127 lab=vtp}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l128 lab=cal_p}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l129 lab=vcal_p}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MPCALPP L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l131 lab=vtp}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l132 lab=cal_p_b}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l133 lab=vcal_p}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNCALPN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l135 lab=vtn}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l136 lab=cal_p}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l137 lab=vcal_n}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MPCALPN L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l139 lab=vtn}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l140 lab=cal_p_b}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l141 lab=vcal_n}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MNCALNP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l143 lab=vtp}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l144 lab=cal_n}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l145 lab=vcal_n}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1300 0 0 {name=MPCALNP L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l147 lab=vtp}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l148 lab=cal_n_b}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l149 lab=vcal_n}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MNCALNN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l151 lab=vtn}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l152 lab=cal_n}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l153 lab=vcal_p}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=MPCALNN L=0.3 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l155 lab=vtn}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l156 lab=cal_n_b}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l157 lab=vcal_p}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l158 lab=vdd}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vtp}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=vtn}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=pre_dm}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=pre_cm}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=cal_p}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=cal_n}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=dac_p}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=dac_n}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=vcal_p}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=vcal_n}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=vcm}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 360 0 0 {name=p13 lab=vss}
