v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quadrature coupling pair} -400 -300 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=10 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=gp}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=glp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {lag resistor, about 530 ohm, 10 um wide for 0.22 % sigma: 1 % between the I and Q lags costs 0.3 deg} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=10 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 lab=gn}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 lab=gln}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1 L=0.15 W=30 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=tp}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=glp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
T {lvt, 30 um for coupling ratio and Vt match; mostly nMOS for less gate load} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2 L=0.15 W=30 nf=12 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 lab=tn}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=gln}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=0.35 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 lab=tp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=glp}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=vddo}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 lab=vddo}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=0.35 W=18 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l19 lab=tn}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=gln}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=vddo}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 lab=vddo}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l23 lab=glp}
C {devices/lab_pin.sym} 0 290 0 1 {name=l24 lab=vss}
T {lag cap, 20 fF beside the gate load: 52 deg at 4 GHz, tt, 46 at ff; a long resistor and a small cap keep the lag for less tank loss} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 1 {name=l25 lab=gln}
C {devices/lab_pin.sym} 300 290 0 1 {name=l26 lab=vss}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=tp}
C {devices/iopin.sym} -400 30 0 0 {name=p2 lab=tn}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=gp}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=gn}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=vddo}
C {devices/iopin.sym} -400 150 0 0 {name=p6 lab=vss}
