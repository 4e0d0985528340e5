v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LC oscillator core} -400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vddo}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sw_b}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {lvt power switch, 40 um: headroom at slow cold, its drop limits fast-corner current} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M2 L=0.15 W=132 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=tp}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=tn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
T {lvt cross pair, 132 um: nMOS width buys start-up gm for the least current and tank capacitance} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.15 W=132 nf=66 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=tn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=tp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M4 L=0.35 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=tp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=tn}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=vddo}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vddo}
T {lvt at its 0.35 um minimum L; kept at 110 um, since its gate loads the tank 2.5x per um} 940 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=0.35 W=110 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=tn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=tp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l19 lab=vddo}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vddo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C1 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l21 lab=tp}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l22 lab=gnp}
T {coupling caps about 4x varactor Cmax, scaled with the varactors} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C2 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l23 lab=tn}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l24 lab=gnn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 0 0 0 {name=C3 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l25 lab=tp}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l26 lab=gpp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C4 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l27 lab=tn}
C {devices/lab_pin.sym} 0 290 0 1 {name=l28 lab=gpn}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R1 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l29 lab=gnp}
C {devices/lab_pin.sym} 300 290 0 1 {name=l30 lab=vgn}
C {devices/lab_pin.sym} 280 260 0 0 {name=l31 lab=vss}
T {20k gate bias from vgn and vgp, far above the coil's 680 ohm at 4 GHz} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 260 0 0 {name=R2 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 230 0 1 {name=l32 lab=gnn}
C {devices/lab_pin.sym} 600 290 0 1 {name=l33 lab=vgn}
C {devices/lab_pin.sym} 580 260 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 260 0 0 {name=R3 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 230 0 1 {name=l35 lab=gpp}
C {devices/lab_pin.sym} 900 290 0 1 {name=l36 lab=vgp}
C {devices/lab_pin.sym} 880 260 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 260 0 0 {name=R4 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l38 lab=gpn}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l39 lab=vgp}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M6 L=0.5 W=38 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l41 lab=vtn}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l42 lab=gnp}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l43 lab=vtn}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l44 lab=vss}
T {L 0.5 for Cmax/Cmin; step a threshold above vtn; W 38 for three band steps of range at ff with high passives} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M7 L=0.5 W=38 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l45 lab=vtn}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l46 lab=gnn}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l47 lab=vtn}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=M8 L=0.5 W=38 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l49 lab=vtp}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l50 lab=gpp}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l51 lab=vtp}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l52 lab=vtp}
T {well on vtp, so the step is a threshold below vtp} 2140 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M9 L=0.5 W=38 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l53 lab=vtp}
C {devices/lab_pin.sym} -20 520 0 0 {name=l54 lab=gpn}
C {devices/lab_pin.sym} 20 490 0 1 {name=l55 lab=vtp}
C {devices/lab_pin.sym} 20 520 0 1 {name=l56 lab=vtp}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=vtp}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=vtn}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=vgn}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=vgp}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=sw_b}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=vddo}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 270 0 0 {name=p10 lab=vss}
