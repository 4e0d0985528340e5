v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-two} -400 -340 0 0 0.4 0.4 {}
T {The clock is AC-coupled and biased above the tank common mode, so the tails stay in saturation at the clock crossing.} -400 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=mp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {master load, about 740 ohm for 0.5 V swing} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R2 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 300 30 0 1 {name=l5 lab=mn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 lab=mn}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=qn}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=sm}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 lab=vss}
T {sense pair} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=M2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l11 lab=mp}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 lab=qp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=sm}
C {devices/lab_pin.sym} 920 0 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l15 lab=mn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 lab=mp}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l17 lab=hm}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
T {hold pair as wide as the sense pair, so the latch regenerates} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 lab=mp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 lab=mn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l21 lab=hm}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M5 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l23 lab=sm}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l24 lab=gp}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l25 lab=tm}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l26 lab=vss}
T {clock pair, small for the tank load} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M6 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l27 lab=hm}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l28 lab=gn}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l29 lab=tm}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M7 L=0.5 W=10 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l31 lab=tm}
C {devices/lab_pin.sym} -20 260 0 0 {name=l32 lab=ib}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l34 lab=vss}
T {tail 7 x 100 uA, L 0.5 for mirror accuracy} 40 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 260 0 0 {name=R3 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 230 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 300 290 0 1 {name=l36 lab=qp}
C {devices/lab_pin.sym} 280 260 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 260 0 0 {name=R4 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 600 290 0 1 {name=l39 lab=qn}
C {devices/lab_pin.sym} 580 260 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 260 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l41 lab=qn}
C {devices/lab_pin.sym} 880 260 0 0 {name=l42 lab=mp}
C {devices/lab_pin.sym} 920 290 0 1 {name=l43 lab=ss}
C {devices/lab_pin.sym} 920 260 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 260 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l45 lab=qp}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l46 lab=mn}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l47 lab=ss}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 260 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l49 lab=qn}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l50 lab=qp}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l51 lab=hs}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 260 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l53 lab=qp}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l54 lab=qn}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l55 lab=hs}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 260 0 0 {name=M12 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l57 lab=ss}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l58 lab=gn}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l59 lab=ts}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=M13 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l61 lab=hs}
C {devices/lab_pin.sym} -20 520 0 0 {name=l62 lab=gp}
C {devices/lab_pin.sym} 20 550 0 1 {name=l63 lab=ts}
C {devices/lab_pin.sym} 20 520 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=M14 L=0.5 W=10 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l65 lab=ts}
C {devices/lab_pin.sym} 280 520 0 0 {name=l66 lab=ib}
C {devices/lab_pin.sym} 320 550 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 320 520 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 520 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 490 0 1 {name=l69 lab=ckp}
C {devices/lab_pin.sym} 600 550 0 1 {name=l70 lab=gp}
T {100 fF, 9 to 1 over the clock gates} 640 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 520 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l71 lab=ckn}
C {devices/lab_pin.sym} 900 550 0 1 {name=l72 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 1200 520 0 0 {name=R5 W=0.35 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 490 0 1 {name=l73 lab=vbck}
C {devices/lab_pin.sym} 1200 550 0 1 {name=l74 lab=gp}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l75 lab=vss}
T {20 kohm, corner near 70 MHz} 1240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 520 0 0 {name=R6 W=0.35 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l76 lab=vbck}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l77 lab=gn}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 520 0 0 {name=R7 W=0.35 L=27.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 490 0 1 {name=l79 lab=bias_top}
C {devices/lab_pin.sym} 1800 550 0 1 {name=l80 lab=vbck}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l81 lab=vss}
T {clock bias near 1.15 V, 24 uA} 1840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R8 W=0.35 L=48.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l82 lab=vbck}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M15 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l85 lab=ib}
C {devices/lab_pin.sym} -20 780 0 0 {name=l86 lab=ib}
C {devices/lab_pin.sym} 20 810 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 780 0 1 {name=l88 lab=vss}
T {diode for the 100 uA from the bias cell} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 1 {name=l89 lab=en_b}
C {devices/lab_pin.sym} 280 780 0 0 {name=l90 lab=en}
C {devices/lab_pin.sym} 320 750 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l92 lab=vdd}
T {enable inverter} 340 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l93 lab=en_b}
C {devices/lab_pin.sym} 580 780 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 620 810 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 780 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l97 lab=ib}
C {devices/lab_pin.sym} 880 780 0 0 {name=l98 lab=en_b}
C {devices/lab_pin.sym} 920 810 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l100 lab=vss}
T {off: sinks the bias current and turns every tail off} 940 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l101 lab=bias_top}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l102 lab=en_b}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l104 lab=vdd}
T {off: opens the clock bias divider} 1240 710 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ckp}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=ckn}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=qp}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=qn}
C {devices/iopin.sym} -400 120 0 0 {name=p5 lab=ib}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -400 180 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 210 0 0 {name=p8 lab=vss}
