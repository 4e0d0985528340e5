v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -1000 -560 0 0 0.4 0.4 {}
T {Three AC-coupled stages, each biased at its own trip point through its feedback resistor, so no offset is carried forward as DC. Only the driver is DC-coupled, after the swing is full. Every stage uses L 0.15 with a standard pMOS and a low-Vt nMOS, for gain at 4 GHz with headroom at 1.71 V and -40 C.} -1000 -480 0 0 0.25 0.25 {}
T {en low opens every footer and the pull-ups hold sa, sb and sc high, so out is low and no current flows.} -1000 -440 0 0 0.25 0.25 {}
C {devices/ipin.sym} -1000 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} 2700 -100 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -1000 200 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -1000 -340 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -1000 340 0 0 {name=p5 lab=vss}

T {first stage} -300 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -100 0 0 {name=CA model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -130 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} -500 -70 0 1 {name=l2 lab=xa}
T {about 3x the stage input, so the tank swing is kept. Larger caps lowered the buffer sigma but raised the quadrature error in the quad bench.} -480 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -250 -100 0 0 {name=RA W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -250 -130 0 1 {name=l3 lab=xa}
C {devices/lab_pin.sym} -250 -70 0 1 {name=l4 lab=sa}
C {devices/lab_pin.sym} -270 -100 0 0 {name=l5 lab=vss}
T {10 kohm bias to the trip point, wide and long because a 0.35 um strip's mismatch moved the edge} -230 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPA L=0.15 W=11 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l6 lab=xa}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l9 lab=sa}
T {standard Vt at minimum L: an lvt pMOS needs L 0.35 and leaves too little gain at ss} 40 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNA L=0.15 W=8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=xa}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=sa}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 20 30 0 1 {name=l13 lab=fa}
T {low Vt for headroom with the standard pMOS at -40 C. Widest nMOS, since the small swing here makes its mismatch count most.} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MFA L=0.15 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 20 170 0 1 {name=l15 lab=fa}
C {devices/lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 lab=vss}
T {enable footer, wide so that it barely degenerates the stage} 40 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 -250 0 0 {name=MUA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 230 -250 0 0 {name=l18 lab=en}
C {devices/lab_pin.sym} 270 -280 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 270 -250 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 270 -220 0 1 {name=l21 lab=sa}
T {minimum, holds sa high when off} 290 -200 0 0 0.2 0.2 {}

T {second stage} 500 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l22 lab=sa}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l23 lab=xb}
T {large, to lose little swing into the next gates} 320 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 550 -100 0 0 {name=RB W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 550 -130 0 1 {name=l24 lab=xb}
C {devices/lab_pin.sym} 550 -70 0 1 {name=l25 lab=sb}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l26 lab=vss}
T {as RA} 570 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MPB L=0.15 W=5 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l27 lab=xb}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l30 lab=sb}
T {same L as the first stage, smaller for the larger swing} 840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNB L=0.15 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=l31 lab=xb}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l32 lab=sb}
C {devices/lab_pin.sym} 820 0 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 820 30 0 1 {name=l34 lab=fb}
T {as MNA, half the width} 840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MFB L=0.15 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 820 170 0 1 {name=l36 lab=fb}
C {devices/lab_pin.sym} 820 200 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 820 230 0 1 {name=l38 lab=vss}
T {as MFA} 840 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -250 0 0 {name=MUB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1030 -250 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 1070 -280 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1070 -250 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1070 -220 0 1 {name=l42 lab=sb}
T {holds sb high when off} 1090 -200 0 0 0.2 0.2 {}

T {third stage} 1300 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=CC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l43 lab=sb}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l44 lab=xc}
T {as CB} 1120 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 -100 0 0 {name=RC W=0.69 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1350 -130 0 1 {name=l45 lab=xc}
C {devices/lab_pin.sym} 1350 -70 0 1 {name=l46 lab=sc}
C {devices/lab_pin.sym} 1330 -100 0 0 {name=l47 lab=vss}
T {as RA} 1370 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPC L=0.15 W=12 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l48 lab=xc}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l51 lab=sc}
T {wide: its rising edge starts the falling gate edge} 1640 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=MNC L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l52 lab=xc}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l53 lab=sc}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l55 lab=fc}
T {small, since its edge is not timed} 1640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MFC L=0.15 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l56 lab=en}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l57 lab=fc}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l59 lab=vss}
T {as MFA} 1640 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1850 -250 0 0 {name=MUC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1830 -250 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 1870 -280 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1870 -250 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1870 -220 0 1 {name=l63 lab=sc}
T {holds sc high when off, so out is low} 1890 -200 0 0 0.2 0.2 {}

T {gate driver} 2150 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -250 0 0 {name=MPD L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 -250 0 0 {name=l64 lab=sc}
C {devices/lab_pin.sym} 2320 -280 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2320 -250 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 2320 -220 0 1 {name=l67 lab=out}
T {pulls the switch gate and its wire (about 70 fF) high, kept small to load sc less} 2340 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MND L=0.15 W=14 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l68 lab=sc}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l69 lab=out}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l71 lab=vss}
T {sets the sampling edge: wide for a fast fall and less mismatch} 2340 -70 0 0 0.2 0.2 {}
