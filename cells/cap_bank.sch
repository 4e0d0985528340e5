v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tank capacitor bank} -400 -300 0 0 0.4 0.4 {}
T {No fixed capacitor: with the 2.45 nH coil the cores, varactors and switches leave none to add.} -400 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l5 lab=b0_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 lab=vdd}
T {bit inverter} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 lab=b0_b}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=b0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C11 model=cap_mim_m3_1 W=3.82 L=3.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l13 lab=tp}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l14 lab=x0p}
T {unit 32 fF a side, about 16 fF differential on, sized for the 2.45 nH coil} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C12 model=cap_mim_m3_1 W=3.82 L=3.82 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l15 lab=tn}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l16 lab=x0n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l17 lab=x0p}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l18 lab=b0_b}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 lab=x0n}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
T {10 um for a switch Q near 15 at ss, 4 GHz; wider only adds off-state load to code 15; a set bit opens it} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 260 0 0 {name=R1 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 230 0 1 {name=l21 lab=x0p}
C {devices/lab_pin.sym} 0 290 0 1 {name=l22 lab=pl0}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 lab=vss}
T {plate bias, 17k: vpl when open, 0 V when on} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R2 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l24 lab=x0n}
C {devices/lab_pin.sym} 300 290 0 1 {name=l25 lab=pl0}
C {devices/lab_pin.sym} 280 260 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l27 lab=b1_b}
C {devices/lab_pin.sym} 580 260 0 0 {name=l28 lab=b1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 620 260 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l31 lab=b1_b}
C {devices/lab_pin.sym} 880 260 0 0 {name=l32 lab=b1}
C {devices/lab_pin.sym} 920 290 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 920 260 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 260 0 0 {name=C21 model=cap_mim_m3_1 W=3.82 L=3.82 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1200 230 0 1 {name=l35 lab=tp}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l36 lab=x1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 260 0 0 {name=C22 model=cap_mim_m3_1 W=3.82 L=3.82 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1500 230 0 1 {name=l37 lab=tn}
C {devices/lab_pin.sym} 1500 290 0 1 {name=l38 lab=x1n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=M13 L=0.15 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l39 lab=x1p}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l40 lab=b1_b}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l41 lab=x1n}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l42 lab=vss}
T {single fingers, so drain and source load both plates alike} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R11 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l43 lab=x1p}
C {devices/lab_pin.sym} 0 550 0 1 {name=l44 lab=pl1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 520 0 0 {name=R12 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 490 0 1 {name=l46 lab=x1n}
C {devices/lab_pin.sym} 300 550 0 1 {name=l47 lab=pl1}
C {devices/lab_pin.sym} 280 520 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 550 0 1 {name=l49 lab=b2_b}
C {devices/lab_pin.sym} 580 520 0 0 {name=l50 lab=b2}
C {devices/lab_pin.sym} 620 490 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 620 520 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l53 lab=b2_b}
C {devices/lab_pin.sym} 880 520 0 0 {name=l54 lab=b2}
C {devices/lab_pin.sym} 920 550 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 520 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 520 0 0 {name=C31 model=cap_mim_m3_1 W=3.82 L=3.82 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l57 lab=tp}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l58 lab=x2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 520 0 0 {name=C32 model=cap_mim_m3_1 W=3.82 L=3.82 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l59 lab=tn}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l60 lab=x2n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=M23 L=0.15 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l61 lab=x2p}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l62 lab=b2_b}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l63 lab=x2n}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=R21 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l65 lab=x2p}
C {devices/lab_pin.sym} 0 810 0 1 {name=l66 lab=pl2}
C {devices/lab_pin.sym} -20 780 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 780 0 0 {name=R22 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 750 0 1 {name=l68 lab=x2n}
C {devices/lab_pin.sym} 300 810 0 1 {name=l69 lab=pl2}
C {devices/lab_pin.sym} 280 780 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 810 0 1 {name=l71 lab=b3_b}
C {devices/lab_pin.sym} 580 780 0 0 {name=l72 lab=b3}
C {devices/lab_pin.sym} 620 750 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 620 780 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M32 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l75 lab=b3_b}
C {devices/lab_pin.sym} 880 780 0 0 {name=l76 lab=b3}
C {devices/lab_pin.sym} 920 810 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 780 0 0 {name=C41 model=cap_mim_m3_1 W=3.82 L=3.82 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l79 lab=tp}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l80 lab=x3p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 780 0 0 {name=C42 model=cap_mim_m3_1 W=3.82 L=3.82 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l81 lab=tn}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l82 lab=x3n}
C {sky130_fd_pr/nfet_01v8.sym} 1800 780 0 0 {name=M33 L=0.15 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l83 lab=x3p}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l84 lab=b3_b}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l85 lab=x3n}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R31 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l87 lab=x3p}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l88 lab=pl3}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l89 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1040 0 0 {name=R32 W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l90 lab=x3n}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l91 lab=pl3}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l92 lab=vss}
T {Open plates sit at vpl, so an off switch sees at most the supply from drain to gate.} -400 1200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l200 lab=pl0}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l201 lab=b0_b}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l202 lab=vpl}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l203 lab=vpl}
T {plate bias inverter on vpl, minimum size: it carries only leakage} 640 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l204 lab=pl0}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l205 lab=b0_b}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l206 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l207 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1560 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l208 lab=pl1}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l209 lab=b1_b}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l210 lab=vpl}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l211 lab=vpl}
C {sky130_fd_pr/nfet_01v8.sym} 900 1560 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l212 lab=pl1}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l213 lab=b1_b}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l216 lab=pl2}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l217 lab=b2_b}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l218 lab=vpl}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l219 lab=vpl}
C {sky130_fd_pr/nfet_01v8.sym} 900 1820 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l220 lab=pl2}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l221 lab=b2_b}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l223 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2080 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2110 0 1 {name=l224 lab=pl3}
C {devices/lab_pin.sym} 580 2080 0 0 {name=l225 lab=b3_b}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l226 lab=vpl}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l227 lab=vpl}
C {sky130_fd_pr/nfet_01v8.sym} 900 2080 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2050 0 1 {name=l228 lab=pl3}
C {devices/lab_pin.sym} 880 2080 0 0 {name=l229 lab=b3_b}
C {devices/lab_pin.sym} 920 2110 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 920 2080 0 1 {name=l231 lab=vss}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=b3}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=b2}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=b1}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=b0}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=vpl}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p9 lab=vss}
