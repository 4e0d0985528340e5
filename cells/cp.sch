v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential charge pump} -400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPHB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=hold_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=hold}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNHB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=hold_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=hold}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPRUNa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=run_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPRUNb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=run_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=hold_b}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNRUNa L=0.15 W=1.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=run_b}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=run_s0}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNRUNb L=0.15 W=1.04 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=run_s0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=hold_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPRUN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l25 lab=run}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 lab=run_b}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MNRUN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l29 lab=run}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l30 lab=run_b}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPEN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 lab=en_b}
C {devices/lab_pin.sym} -20 260 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 20 230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l37 lab=en_b}
C {devices/lab_pin.sym} 280 260 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 320 290 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 320 260 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MREF L=2 W=1 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l41 lab=icp_ref}
C {devices/lab_pin.sym} 580 260 0 0 {name=l42 lab=icp_ref}
C {devices/lab_pin.sym} 620 290 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l44 lab=vss}
T {20 units of 1 uA, long for matching} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MDAC0 L=2 W=1 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l45 lab=dac0}
C {devices/lab_pin.sym} 880 260 0 0 {name=l46 lab=icp_ref}
C {devices/lab_pin.sym} 920 290 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 920 260 0 1 {name=l48 lab=vss}
T {base 7 units, 28 uA at code 0, 4 uA a step} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MSEL0 L=0.15 W=2.94 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l49 lab=dac}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l51 lab=dac0}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MDAC1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l53 lab=dac1}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l54 lab=icp_ref}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MSEL1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l57 lab=dac}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l58 lab=trim0}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l59 lab=dac1}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=MDAC2 L=2 W=1 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l61 lab=dac2}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l62 lab=icp_ref}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MSEL2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l65 lab=dac}
C {devices/lab_pin.sym} -20 520 0 0 {name=l66 lab=trim1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l67 lab=dac2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MDAC3 L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l69 lab=dac3}
C {devices/lab_pin.sym} 280 520 0 0 {name=l70 lab=icp_ref}
C {devices/lab_pin.sym} 320 550 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 320 520 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MSEL3 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l73 lab=dac}
C {devices/lab_pin.sym} 580 520 0 0 {name=l74 lab=trim2}
C {devices/lab_pin.sym} 620 550 0 1 {name=l75 lab=dac3}
C {devices/lab_pin.sym} 620 520 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MDAC4 L=2 W=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l77 lab=dac4}
C {devices/lab_pin.sym} 880 520 0 0 {name=l78 lab=icp_ref}
C {devices/lab_pin.sym} 920 550 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 920 520 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MSEL4 L=0.15 W=3.36 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l81 lab=dac}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l82 lab=trim3}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l83 lab=dac4}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=MRUN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l85 lab=pbias}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l86 lab=en}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l87 lab=dac}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=MPRS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l89 lab=pbias_s}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l92 lab=vdd}
T {replica of the source switch} 1840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=MPD L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l93 lab=pbias}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l94 lab=pbias}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l95 lab=pbias_s}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l96 lab=vdd}
T {1/4 of each pMOS output} 2140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MPOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l97 lab=pbias}
C {devices/lab_pin.sym} -20 780 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 20 750 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPMS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 1 {name=l101 lab=pmir_s}
C {devices/lab_pin.sym} 280 780 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 320 750 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 780 0 0 {name=MPM L=1.0 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 1 {name=l105 lab=nbias}
C {devices/lab_pin.sym} 580 780 0 0 {name=l106 lab=pbias}
C {devices/lab_pin.sym} 620 750 0 1 {name=l107 lab=pmir_s}
C {devices/lab_pin.sym} 620 780 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MND L=1.0 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l109 lab=nbias}
C {devices/lab_pin.sym} 880 780 0 0 {name=l110 lab=nbias}
C {devices/lab_pin.sym} 920 810 0 1 {name=l111 lab=nbias_s}
C {devices/lab_pin.sym} 920 780 0 1 {name=l112 lab=vss}
T {1/4 of each nMOS output} 940 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNRS L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l113 lab=nbias_s}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l116 lab=vss}
T {replica of the source switch} 1240 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=MNOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l117 lab=nbias}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l118 lab=en_b}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 780 0 0 {name=CPB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l122 lab=pbias}
T {bias decoupling against switch kickback} 1840 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 780 0 0 {name=CNB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l123 lab=nbias}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=MPGNPa L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l125 lab=gnp_s0}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l126 lab=up_b}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l128 lab=vdd}
T {one gate in every switch path keeps them matched} 40 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MPGNPb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l129 lab=sw_up_n}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l130 lab=run_b}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l131 lab=gnp_s0}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=MNGNPa L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l133 lab=sw_up_n}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l134 lab=up_b}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MNGNPb L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l137 lab=sw_up_n}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l138 lab=run_b}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=MPGNNa L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l141 lab=gnn_s0}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l142 lab=dn_b}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1040 0 0 {name=MPGNNb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l145 lab=sw_dn_n}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l146 lab=run_b}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l147 lab=gnn_s0}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1040 0 0 {name=MNGNNa L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l149 lab=sw_dn_n}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l150 lab=dn_b}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=MNGNNb L=0.15 W=0.65 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l153 lab=sw_dn_n}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l154 lab=run_b}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPGPNa L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l157 lab=sw_up_p}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l158 lab=up}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPGPNb L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l161 lab=sw_up_p}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l162 lab=run}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MNGPNa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l165 lab=sw_up_p}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l166 lab=up}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l167 lab=gpn_s0}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=MNGPNb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l169 lab=gpn_s0}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l170 lab=run}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPGPPa L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l173 lab=sw_dn_p}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l174 lab=dn}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MPGPPb L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l177 lab=sw_dn_p}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l178 lab=run}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MNGPPa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l181 lab=sw_dn_p}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l182 lab=dn}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l183 lab=gpp_s0}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=MNGPPb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l185 lab=gpp_s0}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l186 lab=run}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l187 lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MSNP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l189 lab=sn_vtp}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l190 lab=sw_up_n}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l192 lab=vss}
T {source switch} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1560 0 0 {name=MCNP L=1.0 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l193 lab=vtp}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l194 lab=nbias}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l195 lab=sn_vtp}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l196 lab=vss}
T {52 uA sink, L 1 for output resistance} 340 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=MSPP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l197 lab=sp_vtp}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l198 lab=sw_dn_p}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1560 0 0 {name=MCPP L=1.0 W=4.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l201 lab=vtp}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l202 lab=pbias}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l203 lab=sp_vtp}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l204 lab=vdd}
T {52 uA source, lvt for headroom at 1.3 V and 1.71 V} 940 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1560 0 0 {name=MSNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l205 lab=sn_vtn}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l206 lab=sw_dn_n}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=MCNN L=1.0 W=2.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l209 lab=vtn}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l210 lab=nbias}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l211 lab=sn_vtn}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=MSPN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l213 lab=sp_vtn}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l214 lab=sw_up_p}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l215 lab=vdd}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1560 0 0 {name=MCPN L=1.0 W=4.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l217 lab=vtn}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l218 lab=pbias}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l219 lab=sp_vtn}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MTA L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l221 lab=taila}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l222 lab=icp_ref}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l223 lab=taila_s}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l224 lab=vss}
T {4 uA a pair} 40 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1820 0 0 {name=MTSA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l225 lab=taila_s}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l226 lab=en}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l227 lab=vss}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l228 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1820 0 0 {name=MIA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l229 lab=cm_a}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l230 lab=vtp}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l231 lab=taila}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l232 lab=vss}
T {input pairs against vcm} 640 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=MRA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l233 lab=cm_b}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l234 lab=vcm}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l235 lab=taila}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l236 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=MTB L=2 W=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l237 lab=tailb}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l238 lab=icp_ref}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l239 lab=tailb_s}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=MTSB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l241 lab=tailb_s}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l242 lab=en}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l243 lab=vss}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l244 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1820 0 0 {name=MIB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l245 lab=cm_a}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l246 lab=vtn}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l247 lab=tailb}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MRB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l249 lab=cm_b}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l250 lab=vcm}
C {devices/lab_pin.sym} 2120 1850 0 1 {name=l251 lab=tailb}
C {devices/lab_pin.sym} 2120 1820 0 1 {name=l252 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=MLA L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l253 lab=cm_a}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l254 lab=cm_a}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l255 lab=vdd}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 2080 0 0 {name=MLB L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l257 lab=cm_b}
C {devices/lab_pin.sym} 280 2080 0 0 {name=l258 lab=cm_b}
C {devices/lab_pin.sym} 320 2050 0 1 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 320 2080 0 1 {name=l260 lab=vdd}
T {one quarter to each output} 340 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=MLAOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l261 lab=cm_a}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l262 lab=en}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2080 0 0 {name=MLBOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l265 lab=cm_b}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l266 lab=en}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l267 lab=vdd}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2080 0 0 {name=MCMP L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2110 0 1 {name=l269 lab=vtp}
C {devices/lab_pin.sym} 1180 2080 0 0 {name=l270 lab=cm_b}
C {devices/lab_pin.sym} 1220 2050 0 1 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 1220 2080 0 1 {name=l272 lab=vdd}
T {1 uA, small so side mismatch stays small} 1240 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2080 0 0 {name=MBLP L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 2050 0 1 {name=l273 lab=vtp}
C {devices/lab_pin.sym} 1480 2080 0 0 {name=l274 lab=icp_ref}
C {devices/lab_pin.sym} 1520 2110 0 1 {name=l275 lab=bl_vtp}
C {devices/lab_pin.sym} 1520 2080 0 1 {name=l276 lab=vss}
T {1 uA bleed} 1540 2010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2080 0 0 {name=MBSP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2050 0 1 {name=l277 lab=bl_vtp}
C {devices/lab_pin.sym} 1780 2080 0 0 {name=l278 lab=en}
C {devices/lab_pin.sym} 1820 2110 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 1820 2080 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2080 0 0 {name=MCMN L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2110 0 1 {name=l281 lab=vtn}
C {devices/lab_pin.sym} 2080 2080 0 0 {name=l282 lab=cm_b}
C {devices/lab_pin.sym} 2120 2050 0 1 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 2120 2080 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MBLN L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l285 lab=vtn}
C {devices/lab_pin.sym} -20 2340 0 0 {name=l286 lab=icp_ref}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l287 lab=bl_vtn}
C {devices/lab_pin.sym} 20 2340 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2340 0 0 {name=MBSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2310 0 1 {name=l289 lab=bl_vtn}
C {devices/lab_pin.sym} 280 2340 0 0 {name=l290 lab=en}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l291 lab=vss}
C {devices/lab_pin.sym} 320 2340 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2340 0 0 {name=CWVTP model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2310 0 1 {name=l293 lab=vtp}
C {devices/lab_pin.sym} 600 2370 0 1 {name=l294 lab=vss}
T {wire estimate, to the filter} 640 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 2340 0 0 {name=CWVTN model=cap_mim_m3_1 W=3.5 L=3.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 2310 0 1 {name=l295 lab=vtn}
C {devices/lab_pin.sym} 900 2370 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2340 0 0 {name=CWPBIAS model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2310 0 1 {name=l297 lab=pbias}
C {devices/lab_pin.sym} 1200 2370 0 1 {name=l298 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2340 0 0 {name=CWNBIAS model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2310 0 1 {name=l299 lab=nbias}
C {devices/lab_pin.sym} 1500 2370 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2340 0 0 {name=CWCM_B model=cap_mim_m3_1 W=1.43 L=1.43 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2310 0 1 {name=l301 lab=cm_b}
C {devices/lab_pin.sym} 1800 2370 0 1 {name=l302 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=dn_b}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=vtp}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=vtn}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=trim3}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=trim2}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=trim1}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=trim0}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=hold}
C {devices/ipin.sym} -400 330 0 0 {name=p12 lab=en}
C {devices/iopin.sym} -400 360 0 0 {name=p13 lab=icp_ref}
C {devices/ipin.sym} -400 390 0 0 {name=p14 lab=vcm}
C {devices/iopin.sym} -400 420 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 450 0 0 {name=p16 lab=vss}
