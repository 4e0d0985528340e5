v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML divide-by-two} 0 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=p1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=p2 lab=mp}
C {devices/lab_pin.sym} -20 0 0 0 {name=p3 lab=vss}
T {master load, about 740 ohm for 0.5 V swing} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 0 0 0 {name=R2 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 -30 0 1 {name=p4 lab=vdd}
C {devices/lab_pin.sym} 260 30 0 1 {name=p5 lab=mn}
C {devices/lab_pin.sym} 240 0 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 0 {name=M1 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=p7 lab=mn}
C {devices/lab_pin.sym} 500 0 0 0 {name=p8 lab=qn}
C {devices/lab_pin.sym} 540 30 0 1 {name=p9 lab=sm}
C {devices/lab_pin.sym} 540 0 0 1 {name=p10 lab=vss}
T {sense pair} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 0 {name=M2 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=p11 lab=mp}
C {devices/lab_pin.sym} 760 0 0 0 {name=p12 lab=qp}
C {devices/lab_pin.sym} 800 30 0 1 {name=p13 lab=sm}
C {devices/lab_pin.sym} 800 0 0 1 {name=p14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 0 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=p15 lab=mn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=p16 lab=mp}
C {devices/lab_pin.sym} 1060 30 0 1 {name=p17 lab=hm}
C {devices/lab_pin.sym} 1060 0 0 1 {name=p18 lab=vss}
T {hold pair as wide as the sense pair, so the latch regenerates} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 0 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=p19 lab=mp}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p20 lab=mn}
C {devices/lab_pin.sym} 1320 30 0 1 {name=p21 lab=hm}
C {devices/lab_pin.sym} 1320 0 0 1 {name=p22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 0 0 0 {name=M5 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=p23 lab=sm}
C {devices/lab_pin.sym} 1540 0 0 0 {name=p24 lab=gp}
C {devices/lab_pin.sym} 1580 30 0 1 {name=p25 lab=tm}
C {devices/lab_pin.sym} 1580 0 0 1 {name=p26 lab=vss}
T {clock pair, small for the tank load} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1820 0 0 0 {name=M6 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=p27 lab=hm}
C {devices/lab_pin.sym} 1800 0 0 0 {name=p28 lab=gn}
C {devices/lab_pin.sym} 1840 30 0 1 {name=p29 lab=tm}
C {devices/lab_pin.sym} 1840 0 0 1 {name=p30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=M7 L=0.5 W=10 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=p31 lab=tm}
C {devices/lab_pin.sym} 2060 0 0 0 {name=p32 lab=ib}
C {devices/lab_pin.sym} 2100 30 0 1 {name=p33 lab=vss}
C {devices/lab_pin.sym} 2100 0 0 1 {name=p34 lab=vss}
T {tail 7 x 100 uA, L 0.5 for mirror accuracy} 2120 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2340 0 0 0 {name=R3 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2340 -30 0 1 {name=p35 lab=vdd}
C {devices/lab_pin.sym} 2340 30 0 1 {name=p36 lab=qp}
C {devices/lab_pin.sym} 2320 0 0 0 {name=p37 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 240 0 0 {name=R4 W=1.41 L=2.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 210 0 1 {name=p38 lab=vdd}
C {devices/lab_pin.sym} 0 270 0 1 {name=p39 lab=qn}
C {devices/lab_pin.sym} -20 240 0 0 {name=p40 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 240 0 0 {name=M8 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=p41 lab=qn}
C {devices/lab_pin.sym} 240 240 0 0 {name=p42 lab=mp}
C {devices/lab_pin.sym} 280 270 0 1 {name=p43 lab=ss}
C {devices/lab_pin.sym} 280 240 0 1 {name=p44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 240 0 0 {name=M9 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=p45 lab=qp}
C {devices/lab_pin.sym} 500 240 0 0 {name=p46 lab=mn}
C {devices/lab_pin.sym} 540 270 0 1 {name=p47 lab=ss}
C {devices/lab_pin.sym} 540 240 0 1 {name=p48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 240 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=p49 lab=qn}
C {devices/lab_pin.sym} 760 240 0 0 {name=p50 lab=qp}
C {devices/lab_pin.sym} 800 270 0 1 {name=p51 lab=hs}
C {devices/lab_pin.sym} 800 240 0 1 {name=p52 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 240 0 0 {name=M11 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=p53 lab=qp}
C {devices/lab_pin.sym} 1020 240 0 0 {name=p54 lab=qn}
C {devices/lab_pin.sym} 1060 270 0 1 {name=p55 lab=hs}
C {devices/lab_pin.sym} 1060 240 0 1 {name=p56 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 240 0 0 {name=M12 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=p57 lab=ss}
C {devices/lab_pin.sym} 1280 240 0 0 {name=p58 lab=gn}
C {devices/lab_pin.sym} 1320 270 0 1 {name=p59 lab=ts}
C {devices/lab_pin.sym} 1320 240 0 1 {name=p60 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 240 0 0 {name=M13 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 210 0 1 {name=p61 lab=hs}
C {devices/lab_pin.sym} 1540 240 0 0 {name=p62 lab=gp}
C {devices/lab_pin.sym} 1580 270 0 1 {name=p63 lab=ts}
C {devices/lab_pin.sym} 1580 240 0 1 {name=p64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 240 0 0 {name=M14 L=0.5 W=10 nf=1 mult=7 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 210 0 1 {name=p65 lab=ts}
C {devices/lab_pin.sym} 1800 240 0 0 {name=p66 lab=ib}
C {devices/lab_pin.sym} 1840 270 0 1 {name=p67 lab=vss}
C {devices/lab_pin.sym} 1840 240 0 1 {name=p68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 240 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 210 0 1 {name=p69 lab=ckp}
C {devices/lab_pin.sym} 2080 270 0 1 {name=p70 lab=gp}
T {100 fF, 9 to 1 over the clock gates} 2120 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 240 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2340 210 0 1 {name=p71 lab=ckn}
C {devices/lab_pin.sym} 2340 270 0 1 {name=p72 lab=gn}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=R5 W=0.35 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 450 0 1 {name=p73 lab=vbck}
C {devices/lab_pin.sym} 0 510 0 1 {name=p74 lab=gp}
C {devices/lab_pin.sym} -20 480 0 0 {name=p75 lab=vss}
T {20 kohm, corner near 70 MHz} 40 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 260 480 0 0 {name=R6 W=0.35 L=21.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 260 450 0 1 {name=p76 lab=vbck}
C {devices/lab_pin.sym} 260 510 0 1 {name=p77 lab=gn}
C {devices/lab_pin.sym} 240 480 0 0 {name=p78 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 520 480 0 0 {name=R7 W=0.35 L=27.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 450 0 1 {name=p79 lab=bias_top}
C {devices/lab_pin.sym} 520 510 0 1 {name=p80 lab=vbck}
C {devices/lab_pin.sym} 500 480 0 0 {name=p81 lab=vss}
T {clock bias near 1.15 V, 24 uA} 560 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 480 0 0 {name=R8 W=0.35 L=48.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 450 0 1 {name=p82 lab=vbck}
C {devices/lab_pin.sym} 780 510 0 1 {name=p83 lab=vss}
C {devices/lab_pin.sym} 760 480 0 0 {name=p84 lab=vss}
T {The clock is AC-coupled and biased above the tank common mode, so the tails stay in saturation at the clock crossing.} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M15 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=p85 lab=ib}
C {devices/lab_pin.sym} 1020 480 0 0 {name=p86 lab=ib}
C {devices/lab_pin.sym} 1060 510 0 1 {name=p87 lab=vss}
C {devices/lab_pin.sym} 1060 480 0 1 {name=p88 lab=vss}
T {diode for the 100 uA from the bias cell} 1080 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=p89 lab=vdd}
C {devices/lab_pin.sym} 1280 480 0 0 {name=p90 lab=en}
C {devices/lab_pin.sym} 1320 510 0 1 {name=p91 lab=en_b}
C {devices/lab_pin.sym} 1320 480 0 1 {name=p92 lab=vdd}
T {enable inverter} 1340 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 1 {name=p93 lab=en_b}
C {devices/lab_pin.sym} 1540 480 0 0 {name=p94 lab=en}
C {devices/lab_pin.sym} 1580 510 0 1 {name=p95 lab=vss}
C {devices/lab_pin.sym} 1580 480 0 1 {name=p96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1820 480 0 0 {name=M18 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 450 0 1 {name=p97 lab=ib}
C {devices/lab_pin.sym} 1800 480 0 0 {name=p98 lab=en_b}
C {devices/lab_pin.sym} 1840 510 0 1 {name=p99 lab=vss}
C {devices/lab_pin.sym} 1840 480 0 1 {name=p100 lab=vss}
T {off: sinks the bias current and turns every tail off} 1860 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 480 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 450 0 1 {name=p101 lab=vdd}
C {devices/lab_pin.sym} 2060 480 0 0 {name=p102 lab=en_b}
C {devices/lab_pin.sym} 2100 510 0 1 {name=p103 lab=bias_top}
C {devices/lab_pin.sym} 2100 480 0 1 {name=p104 lab=vdd}
T {off: opens the clock bias divider} 2120 420 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1000 lab=ckp}
C {devices/ipin.sym} -400 -270 0 0 {name=p1001 lab=ckn}
C {devices/opin.sym} -400 -240 0 0 {name=p1002 lab=qp}
C {devices/opin.sym} -400 -210 0 0 {name=p1003 lab=qn}
C {devices/iopin.sym} -400 -180 0 0 {name=p1004 lab=ib}
C {devices/ipin.sym} -400 -150 0 0 {name=p1005 lab=en}
C {devices/iopin.sym} -400 -120 0 0 {name=p1006 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p1007 lab=vss}
