v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clock buffer} -400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=a}
T {input coupling, about twice the first gate} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=0.35 L=45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 300 30 0 1 {name=l4 lab=s1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=vss}
T {self-bias at the trip point} 340 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M1 L=0.3 W=15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l6 lab=s1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l9 lab=vdd}
T {L 0.3 for matching} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 L=0.3 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l10 lab=s1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 920 30 0 1 {name=l12 lab=foot}
C {devices/lab_pin.sym} 920 0 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l14 lab=foot}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l17 lab=vss}
T {enable footer, wide to keep its drop small} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l18 lab=s1}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l21 lab=vdd}
T {holds s1 high when off, so out is low} 1540 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M5 L=0.3 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l22 lab=s2}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l23 lab=s1}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l25 lab=vdd}
T {scaled copy of the first stage, so its trip point is the bias} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M6 L=0.3 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l26 lab=s2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l27 lab=s1}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l28 lab=foot2}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l30 lab=foot2}
C {devices/lab_pin.sym} -20 260 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M7 L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l34 lab=s3}
C {devices/lab_pin.sym} 280 260 0 0 {name=l35 lab=s2}
C {devices/lab_pin.sym} 320 230 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 320 260 0 1 {name=l37 lab=vdd}
T {taper about 2 a stage} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l38 lab=s3}
C {devices/lab_pin.sym} 580 260 0 0 {name=l39 lab=s2}
C {devices/lab_pin.sym} 620 290 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=M9 L=0.15 W=18 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 290 0 1 {name=l42 lab=out}
C {devices/lab_pin.sym} 880 260 0 0 {name=l43 lab=s3}
C {devices/lab_pin.sym} 920 230 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 920 260 0 1 {name=l45 lab=vdd}
T {drives the 20 um switch gate} 940 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M10 L=0.15 W=7.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l46 lab=out}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l47 lab=s3}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l49 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 30 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 90 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=vss}
