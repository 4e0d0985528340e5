v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} -400 -340 0 0 0.4 0.4 {}
T {ck_en is retimed twice on the rising edge and then held by a latch open while ck is low, so the gate opens and closes only while ck is low.} -400 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=ip}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=a}
T {AC coupling, 35 fF against about 4 fF of gate} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=in}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=b}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 600 30 0 1 {name=l6 lab=vtrip}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=vss}
T {20 kohm, corner near 200 MHz} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l8 lab=b}
C {devices/lab_pin.sym} 900 30 0 1 {name=l9 lab=vtrip}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=vtrip}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l12 lab=vtrip}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l14 lab=vdd}
T {small replica at the same ratio holds the trip point} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l15 lab=vtrip}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l16 lab=vtrip}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M3 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l19 lab=ao}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l20 lab=a}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l22 lab=vdd}
T {first stage biased at its trip point} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l23 lab=ao}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l24 lab=a}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=M5 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 lab=bo}
C {devices/lab_pin.sym} -20 260 0 0 {name=l28 lab=b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 20 260 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l31 lab=bo}
C {devices/lab_pin.sym} 280 260 0 0 {name=l32 lab=b}
C {devices/lab_pin.sym} 320 290 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 320 260 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=M7 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 290 0 1 {name=l35 lab=ck}
C {devices/lab_pin.sym} 580 260 0 0 {name=l36 lab=ao}
C {devices/lab_pin.sym} 620 230 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 620 260 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l39 lab=ck}
C {devices/lab_pin.sym} 880 260 0 0 {name=l40 lab=ao}
C {devices/lab_pin.sym} 920 290 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 920 260 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M9 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l43 lab=ck_b}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l44 lab=bo}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=M10 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 lab=ck_b}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l48 lab=bo}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l51 lab=ck_b}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l52 lab=ck}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l54 lab=vdd}
T {weak cross pair keeps ck and ck_b complementary} 1840 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 260 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l55 lab=ck_b}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l56 lab=ck}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l59 lab=ck}
C {devices/lab_pin.sym} -20 520 0 0 {name=l60 lab=ck_b}
C {devices/lab_pin.sym} 20 490 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 20 520 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l63 lab=ck}
C {devices/lab_pin.sym} 280 520 0 0 {name=l64 lab=ck_b}
C {devices/lab_pin.sym} 320 550 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 320 520 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M15 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l67 lab=sync1_m}
C {devices/lab_pin.sym} 580 520 0 0 {name=l68 lab=ck_b}
C {devices/lab_pin.sym} 620 550 0 1 {name=l69 lab=ck_en}
C {devices/lab_pin.sym} 620 520 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 520 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 550 0 1 {name=l71 lab=sync1_m}
C {devices/lab_pin.sym} 880 520 0 0 {name=l72 lab=ck}
C {devices/lab_pin.sym} 920 490 0 1 {name=l73 lab=ck_en}
C {devices/lab_pin.sym} 920 520 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=M17 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l75 lab=sync1_mb}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l76 lab=sync1_m}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l79 lab=sync1_mb}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l80 lab=sync1_m}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=M19 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l83 lab=sync1_mf}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l84 lab=sync1_mb}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M20 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l87 lab=sync1_mf}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l88 lab=sync1_mb}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l91 lab=sync1_m}
C {devices/lab_pin.sym} -20 780 0 0 {name=l92 lab=ck}
C {devices/lab_pin.sym} 20 810 0 1 {name=l93 lab=sync1_mf}
C {devices/lab_pin.sym} 20 780 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 1 {name=l95 lab=sync1_m}
C {devices/lab_pin.sym} 280 780 0 0 {name=l96 lab=ck_b}
C {devices/lab_pin.sym} 320 750 0 1 {name=l97 lab=sync1_mf}
C {devices/lab_pin.sym} 320 780 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=M23 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l99 lab=sync1_s}
C {devices/lab_pin.sym} 580 780 0 0 {name=l100 lab=ck}
C {devices/lab_pin.sym} 620 810 0 1 {name=l101 lab=sync1_mb}
C {devices/lab_pin.sym} 620 780 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 810 0 1 {name=l103 lab=sync1_s}
C {devices/lab_pin.sym} 880 780 0 0 {name=l104 lab=ck_b}
C {devices/lab_pin.sym} 920 750 0 1 {name=l105 lab=sync1_mb}
C {devices/lab_pin.sym} 920 780 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=M25 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l107 lab=en1}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l108 lab=sync1_s}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 780 0 0 {name=M26 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l111 lab=en1}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l112 lab=sync1_s}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 780 0 0 {name=M27 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l115 lab=sync1_sf}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l116 lab=en1}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=M28 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l119 lab=sync1_sf}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l120 lab=en1}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l123 lab=sync1_s}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l124 lab=ck_b}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l125 lab=sync1_sf}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l127 lab=sync1_s}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l128 lab=ck}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l129 lab=sync1_sf}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=M31 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l131 lab=sync2_m}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l132 lab=ck_b}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l133 lab=en1}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l135 lab=sync2_m}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l136 lab=ck}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l137 lab=en1}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1040 0 0 {name=M33 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l139 lab=sync2_mb}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l140 lab=sync2_m}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1040 0 0 {name=M34 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l143 lab=sync2_mb}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l144 lab=sync2_m}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1520 1040 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1040 0 0 {name=M35 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1070 0 1 {name=l147 lab=sync2_mf}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l148 lab=sync2_mb}
C {devices/lab_pin.sym} 1820 1010 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1820 1040 0 1 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1040 0 0 {name=M36 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l151 lab=sync2_mf}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l152 lab=sync2_mb}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l155 lab=sync2_m}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l156 lab=ck}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l157 lab=sync2_mf}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l159 lab=sync2_m}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l160 lab=ck_b}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l161 lab=sync2_mf}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M39 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l163 lab=sync2_s}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l164 lab=ck}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l165 lab=sync2_mb}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l167 lab=sync2_s}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l168 lab=ck_b}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l169 lab=sync2_mb}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=M41 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l171 lab=en2}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l172 lab=sync2_s}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1300 0 0 {name=M42 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1270 0 1 {name=l175 lab=en2}
C {devices/lab_pin.sym} 1480 1300 0 0 {name=l176 lab=sync2_s}
C {devices/lab_pin.sym} 1520 1330 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 1520 1300 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=M43 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1330 0 1 {name=l179 lab=sync2_sf}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l180 lab=en2}
C {devices/lab_pin.sym} 1820 1270 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1820 1300 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=M44 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l183 lab=sync2_sf}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l184 lab=en2}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l187 lab=sync2_s}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l188 lab=ck_b}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l189 lab=sync2_sf}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1560 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1590 0 1 {name=l191 lab=sync2_s}
C {devices/lab_pin.sym} 280 1560 0 0 {name=l192 lab=ck}
C {devices/lab_pin.sym} 320 1530 0 1 {name=l193 lab=sync2_sf}
C {devices/lab_pin.sym} 320 1560 0 1 {name=l194 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1560 0 0 {name=M47 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l195 lab=en_l}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l196 lab=ck_b}
C {devices/lab_pin.sym} 620 1590 0 1 {name=l197 lab=en2}
C {devices/lab_pin.sym} 620 1560 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1560 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1590 0 1 {name=l199 lab=en_l}
C {devices/lab_pin.sym} 880 1560 0 0 {name=l200 lab=ck}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l201 lab=en2}
C {devices/lab_pin.sym} 920 1560 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1560 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1590 0 1 {name=l203 lab=en_lb}
C {devices/lab_pin.sym} 1180 1560 0 0 {name=l204 lab=en_l}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1220 1560 0 1 {name=l206 lab=vdd}
T {latch open while ck is low} 1240 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1560 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l207 lab=en_lb}
C {devices/lab_pin.sym} 1480 1560 0 0 {name=l208 lab=en_l}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l209 lab=vss}
C {devices/lab_pin.sym} 1520 1560 0 1 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1560 0 0 {name=M51 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1590 0 1 {name=l211 lab=en_lf}
C {devices/lab_pin.sym} 1780 1560 0 0 {name=l212 lab=en_lb}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1820 1560 0 1 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1560 0 0 {name=M52 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l215 lab=en_lf}
C {devices/lab_pin.sym} 2080 1560 0 0 {name=l216 lab=en_lb}
C {devices/lab_pin.sym} 2120 1590 0 1 {name=l217 lab=vss}
C {devices/lab_pin.sym} 2120 1560 0 1 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l219 lab=en_l}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l220 lab=ck}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l221 lab=en_lf}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1820 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1850 0 1 {name=l223 lab=en_l}
C {devices/lab_pin.sym} 280 1820 0 0 {name=l224 lab=ck_b}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l225 lab=en_lf}
C {devices/lab_pin.sym} 320 1820 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1820 0 0 {name=M55 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1850 0 1 {name=l227 lab=out_b}
C {devices/lab_pin.sym} 580 1820 0 0 {name=l228 lab=ck}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 620 1820 0 1 {name=l230 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1820 0 0 {name=M56 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1850 0 1 {name=l231 lab=out_b}
C {devices/lab_pin.sym} 880 1820 0 0 {name=l232 lab=en_l}
C {devices/lab_pin.sym} 920 1790 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 920 1820 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1820 0 0 {name=M57 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1790 0 1 {name=l235 lab=out_b}
C {devices/lab_pin.sym} 1180 1820 0 0 {name=l236 lab=ck}
C {devices/lab_pin.sym} 1220 1850 0 1 {name=l237 lab=gate_mid}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1820 0 0 {name=M58 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l239 lab=gate_mid}
C {devices/lab_pin.sym} 1480 1820 0 0 {name=l240 lab=en_l}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l241 lab=vss}
C {devices/lab_pin.sym} 1520 1820 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1820 0 0 {name=M59 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1850 0 1 {name=l243 lab=out}
C {devices/lab_pin.sym} 1780 1820 0 0 {name=l244 lab=out_b}
C {devices/lab_pin.sym} 1820 1790 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 1820 1820 0 1 {name=l246 lab=vdd}
T {drives the counter clock input} 1840 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=M60 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1790 0 1 {name=l247 lab=out}
C {devices/lab_pin.sym} 2080 1820 0 0 {name=l248 lab=out_b}
C {devices/lab_pin.sym} 2120 1850 0 1 {name=l249 lab=vss}
C {devices/lab_pin.sym} 2120 1820 0 1 {name=l250 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ip}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=in}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=ck_en}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=vss}
