v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} -900 -640 0 0 0.4 0.4 {}
T {The first stage is lvt, so it keeps gain at 1.71 V and -40 C, where standard devices leave it about 0.1 V of overdrive. It is biased at its own trip point through a resistor from its output, because a separate trip-point replica differed from it by mismatch, which at ss and -40 C left some outputs stuck. The second stage is lvt at the first stage's p to n ratio, so its trip point sits at the centre of the first stage's swing at every corner.} -900 -560 0 0 0.25 0.25 {}
T {outp follows qp and outn follows qn through four equal stages each, so the two phases stay half a period apart. The clock gate lives in the phase select.} -900 -520 0 0 0.25 0.25 {}
T {AC coupling} -900 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=qp}
C {devices/ipin.sym} -900 -100 0 0 {name=p2 lab=qn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -300 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -330 0 0 {name=l1 lab=qp}
C {devices/lab_pin.sym} -700 -270 0 0 {name=l2 lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -100 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -130 0 0 {name=l3 lab=qn}
C {devices/lab_pin.sym} -700 -70 0 0 {name=l4 lab=b}
T {55 fF, about 7 to 1 over the first gate} -660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -300 0 0 {name=R1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -330 0 1 {name=l5 lab=x}
C {devices/lab_pin.sym} -500 -270 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -500 -100 0 0 {name=R2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -130 0 1 {name=l8 lab=xb}
C {devices/lab_pin.sym} -500 -70 0 1 {name=l9 lab=b}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l10 lab=vss}
T {20 kohm from the stage's own output: self-bias, and a start-up offset settles within 2 ns at ss and -40 C} -460 -360 0 0 0.2 0.2 {}
T {first stage} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -350 0 0 {name=M3 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l20 lab=a}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l21 lab=x}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l23 lab=x}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l24 lab=a}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l26 lab=vss}
T {lvt, minimum L for speed, pMOS at its 0.35 minimum} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 50 0 0 {name=M5 L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -20 50 0 0 {name=l28 lab=b}
C {devices/lab_pin.sym} 20 80 0 1 {name=l29 lab=xb}
C {devices/lab_pin.sym} 20 50 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l31 lab=xb}
C {devices/lab_pin.sym} -20 200 0 0 {name=l32 lab=b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l34 lab=vss}
T {copy on qn: equal load on both divider outputs} 40 -20 0 0 0.2 0.2 {}
T {second stage} 400 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -350 0 0 {name=M7 L=0.35 W=1.31 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l36 lab=x}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l37 lab=y}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l39 lab=y}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l40 lab=x}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l42 lab=vss}
T {lvt, the first stage's ratio at the smallest width, so its trip point follows the first stage's} 440 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 50 0 0 {name=M9 L=0.35 W=1.31 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 380 50 0 0 {name=l44 lab=xb}
C {devices/lab_pin.sym} 420 80 0 1 {name=l45 lab=yb}
C {devices/lab_pin.sym} 420 50 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l47 lab=yb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l48 lab=xb}
C {devices/lab_pin.sym} 420 230 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l50 lab=vss}
T {as above, for the complement} 440 -20 0 0 0.2 0.2 {}
T {third stage} 800 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l52 lab=y}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l53 lab=w}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l55 lab=w}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l56 lab=y}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l58 lab=vss}
T {taper to the driver, minimum} 840 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 50 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 780 50 0 0 {name=l60 lab=yb}
C {devices/lab_pin.sym} 820 80 0 1 {name=l61 lab=wb}
C {devices/lab_pin.sym} 820 50 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l63 lab=wb}
C {devices/lab_pin.sym} 780 200 0 0 {name=l64 lab=yb}
C {devices/lab_pin.sym} 820 230 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l66 lab=vss}
T {drivers} 1200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l68 lab=w}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l71 lab=outp}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l72 lab=w}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l74 lab=vss}
T {drives one phase-select input and 5 fF of wire} 1240 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 50 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l76 lab=wb}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l77 lab=outn}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l79 lab=outn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l80 lab=wb}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l82 lab=vss}
C {devices/opin.sym} 1600 -300 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 1600 100 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} 1600 300 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 1600 500 0 0 {name=p6 lab=vss}
