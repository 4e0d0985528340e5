v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-two} -900 -640 0 0 0.4 0.4 {}
T {The clock is AC-coupled and biased near 0.64 vdd, so the tails stay in saturation at the clock crossing.} -900 -560 0 0 0.25 0.25 {}
T {Clock pairs of W 8 at 100 uA a side run at a small overdrive, so a small clock steers the tail, and hold pairs twice the sense width keep the latch gain above 1 at ff, 125 C with low resistors.} -900 -520 0 0 0.25 0.25 {}
T {clock in} -900 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -900 -100 0 0 {name=p2 lab=ckn}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -300 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -330 0 0 {name=l1 lab=ckp}
C {devices/lab_pin.sym} -700 -270 0 0 {name=l2 lab=gp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -700 -100 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -700 -130 0 0 {name=l3 lab=ckn}
C {devices/lab_pin.sym} -700 -70 0 0 {name=l4 lab=gn}
T {130 fF, 6 to 1 over the two clock gates it drives} -660 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 -300 0 0 {name=R5 W=0.35 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -330 0 1 {name=l5 lab=vbck}
C {devices/lab_pin.sym} -500 -270 0 1 {name=l6 lab=gp}
C {devices/lab_pin.sym} -520 -300 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -500 -100 0 0 {name=R6 W=0.35 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 -130 0 1 {name=l8 lab=vbck}
C {devices/lab_pin.sym} -500 -70 0 1 {name=l9 lab=gn}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l10 lab=vss}
T {20 kohm, corner near 55 MHz} -460 -360 0 0 0.2 0.2 {}
T {clock bias} -900 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 200 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} -720 200 0 0 {name=l12 lab=en_b}
C {devices/lab_pin.sym} -680 230 0 1 {name=l13 lab=bias_top}
C {devices/lab_pin.sym} -680 200 0 1 {name=l14 lab=vdd}
T {opens the divider when off} -660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -500 300 0 0 {name=R7 W=0.35 L=27.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 270 0 1 {name=l15 lab=bias_top}
C {devices/lab_pin.sym} -500 330 0 1 {name=l16 lab=vbck}
C {devices/lab_pin.sym} -520 300 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -500 500 0 0 {name=R8 W=0.35 L=48.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -500 470 0 1 {name=l18 lab=vbck}
C {devices/lab_pin.sym} -500 530 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} -520 500 0 0 {name=l20 lab=vss}
T {27 to 48 units: clock bias near 1.1 V, 24 uA} -460 370 0 0 0.2 0.2 {}
T {master latch} 0 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=R1 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l22 lab=mp}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -500 0 0 {name=R2 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -530 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 200 -470 0 1 {name=l25 lab=mn}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l26 lab=vss}
T {2 kohm: 0.4 V swing at 200 uA} 240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l27 lab=mn}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l28 lab=qn}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l29 lab=sm}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=M2 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l31 lab=mp}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l32 lab=qp}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l33 lab=sm}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l34 lab=vss}
T {sense pair, W 4 for a light output node} 0 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l35 lab=mn}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l36 lab=mp}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l37 lab=hm}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -250 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l39 lab=mp}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l40 lab=mn}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l41 lab=hm}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l42 lab=vss}
T {hold pair, W 8 for gain above 1 at low R} 400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M5 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l43 lab=sm}
C {devices/lab_pin.sym} 80 0 0 0 {name=l44 lab=gp}
C {devices/lab_pin.sym} 120 30 0 1 {name=l45 lab=tm}
C {devices/lab_pin.sym} 120 0 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M6 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l47 lab=hm}
C {devices/lab_pin.sym} 480 0 0 0 {name=l48 lab=gn}
C {devices/lab_pin.sym} 520 30 0 1 {name=l49 lab=tm}
C {devices/lab_pin.sym} 520 0 0 1 {name=l50 lab=vss}
T {clock pair, W 8: low overdrive at 200 uA, light on the tank} 100 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M7 L=0.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 1 {name=l51 lab=tm}
C {devices/lab_pin.sym} 280 250 0 0 {name=l52 lab=ibd}
C {devices/lab_pin.sym} 320 280 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 320 250 0 1 {name=l54 lab=vss}
T {tail 2 x 100 uA, L 0.5 for mirror accuracy} 340 180 0 0 0.2 0.2 {}
T {slave latch} 1000 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 -500 0 0 {name=R3 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -530 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1000 -470 0 1 {name=l56 lab=qp}
C {devices/lab_pin.sym} 980 -500 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 -500 0 0 {name=R4 W=1.41 L=7.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -530 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l59 lab=qn}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l60 lab=vss}
T {as the master} 1240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l61 lab=qn}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l62 lab=mp}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l63 lab=ss}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -250 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l65 lab=qp}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l66 lab=mn}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l67 lab=ss}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l68 lab=vss}
T {sense pair, as the master} 1000 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -250 0 0 {name=M10 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l69 lab=qn}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l70 lab=qp}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l71 lab=hs}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -250 0 0 {name=M11 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l73 lab=qp}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l74 lab=qn}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l75 lab=hs}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l76 lab=vss}
T {hold pair, as the master} 1400 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M12 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l77 lab=ss}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l78 lab=gn}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l79 lab=ts}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M13 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l81 lab=hs}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l82 lab=gp}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l83 lab=ts}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l84 lab=vss}
T {clock pair, as the master, on the other phase} 1100 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 250 0 0 {name=M14 L=0.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l85 lab=ts}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l86 lab=ibd}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l88 lab=vss}
T {tail, as the master} 1340 180 0 0 0.2 0.2 {}
C {devices/opin.sym} 1900 -300 0 0 {name=p3 lab=qp}
C {devices/opin.sym} 1900 -100 0 0 {name=p4 lab=qn}
T {master outputs, a quarter of the 2 GHz period ahead of the slave's and loaded by a converter as the slave's are} 1900 -40 0 0 0.2 0.2 {}
C {devices/opin.sym} 1900 0 0 0 {name=p9 lab=mp}
C {devices/opin.sym} 1900 100 0 0 {name=p10 lab=mn}
T {bias and enable} 0 440 0 0 0.3 0.3 {}
C {devices/iopin.sym} -900 600 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -900 800 0 0 {name=p6 lab=en}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M20 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l89 lab=ib}
C {devices/lab_pin.sym} -20 600 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 20 630 0 1 {name=l91 lab=ibd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l92 lab=vss}
T {series switch: lvt W 10, because its source sits at the diode and the branch gives up to 160 uA; off, the branch carries nothing} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M15 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 1 {name=l93 lab=ibd}
C {devices/lab_pin.sym} 280 750 0 0 {name=l94 lab=ibd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 320 750 0 1 {name=l96 lab=vss}
T {diode for the 100 uA from the bias cell} 340 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 750 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 720 0 1 {name=l97 lab=ibd}
C {devices/lab_pin.sym} 680 750 0 0 {name=l98 lab=en_b}
C {devices/lab_pin.sym} 720 780 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 720 750 0 1 {name=l100 lab=vss}
T {off: holds the tail gates at vss} 740 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 750 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 1120 780 0 1 {name=l103 lab=en_b}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 900 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 870 0 1 {name=l105 lab=en_b}
C {devices/lab_pin.sym} 1080 900 0 0 {name=l106 lab=en}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1120 900 0 1 {name=l108 lab=vss}
T {enable inverter, minimum size} 1140 680 0 0 0.2 0.2 {}
C {devices/iopin.sym} 1900 600 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 1900 900 0 0 {name=p8 lab=vss}
