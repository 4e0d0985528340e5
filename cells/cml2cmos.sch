v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CML to CMOS converter} 0 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=p1 lab=ip}
C {devices/lab_pin.sym} 0 30 0 1 {name=p2 lab=a}
T {AC coupling, 35 fF against about 4 fF of gate} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 0 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=p3 lab=in}
C {devices/lab_pin.sym} 260 30 0 1 {name=p4 lab=b}
C {sky130_fd_pr/res_high_po.sym} 520 0 0 0 {name=R1 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 520 -30 0 1 {name=p5 lab=a}
C {devices/lab_pin.sym} 520 30 0 1 {name=p6 lab=vtrip}
C {devices/lab_pin.sym} 500 0 0 0 {name=p7 lab=vss}
T {20 kohm, corner near 200 MHz} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 780 0 0 0 {name=R2 W=0.35 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 780 -30 0 1 {name=p8 lab=b}
C {devices/lab_pin.sym} 780 30 0 1 {name=p9 lab=vtrip}
C {devices/lab_pin.sym} 760 0 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=p12 lab=vtrip}
C {devices/lab_pin.sym} 1060 30 0 1 {name=p13 lab=vtrip}
C {devices/lab_pin.sym} 1060 0 0 1 {name=p14 lab=vdd}
T {small replica at the same ratio holds the trip point} 1080 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=p15 lab=vtrip}
C {devices/lab_pin.sym} 1280 0 0 0 {name=p16 lab=vtrip}
C {devices/lab_pin.sym} 1320 30 0 1 {name=p17 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=p18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=M3 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=p19 lab=vdd}
C {devices/lab_pin.sym} 1540 0 0 0 {name=p20 lab=a}
C {devices/lab_pin.sym} 1580 30 0 1 {name=p21 lab=ao}
C {devices/lab_pin.sym} 1580 0 0 1 {name=p22 lab=vdd}
T {first stage biased at its trip point} 1600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 0 0 0 {name=M4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 -30 0 1 {name=p23 lab=ao}
C {devices/lab_pin.sym} 1800 0 0 0 {name=p24 lab=a}
C {devices/lab_pin.sym} 1840 30 0 1 {name=p25 lab=vss}
C {devices/lab_pin.sym} 1840 0 0 1 {name=p26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=M5 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=p27 lab=vdd}
C {devices/lab_pin.sym} 2060 0 0 0 {name=p28 lab=b}
C {devices/lab_pin.sym} 2100 30 0 1 {name=p29 lab=bo}
C {devices/lab_pin.sym} 2100 0 0 1 {name=p30 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 0 0 0 {name=M6 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 -30 0 1 {name=p31 lab=bo}
C {devices/lab_pin.sym} 2320 0 0 0 {name=p32 lab=b}
C {devices/lab_pin.sym} 2360 30 0 1 {name=p33 lab=vss}
C {devices/lab_pin.sym} 2360 0 0 1 {name=p34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 240 0 0 {name=M7 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=p35 lab=vdd}
C {devices/lab_pin.sym} -20 240 0 0 {name=p36 lab=ao}
C {devices/lab_pin.sym} 20 270 0 1 {name=p37 lab=ck}
C {devices/lab_pin.sym} 20 240 0 1 {name=p38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 240 0 0 {name=M8 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 210 0 1 {name=p39 lab=ck}
C {devices/lab_pin.sym} 240 240 0 0 {name=p40 lab=ao}
C {devices/lab_pin.sym} 280 270 0 1 {name=p41 lab=vss}
C {devices/lab_pin.sym} 280 240 0 1 {name=p42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=M9 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 210 0 1 {name=p43 lab=vdd}
C {devices/lab_pin.sym} 500 240 0 0 {name=p44 lab=bo}
C {devices/lab_pin.sym} 540 270 0 1 {name=p45 lab=ck_b}
C {devices/lab_pin.sym} 540 240 0 1 {name=p46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 240 0 0 {name=M10 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 210 0 1 {name=p47 lab=ck_b}
C {devices/lab_pin.sym} 760 240 0 0 {name=p48 lab=bo}
C {devices/lab_pin.sym} 800 270 0 1 {name=p49 lab=vss}
C {devices/lab_pin.sym} 800 240 0 1 {name=p50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 240 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 210 0 1 {name=p51 lab=vdd}
C {devices/lab_pin.sym} 1020 240 0 0 {name=p52 lab=ck}
C {devices/lab_pin.sym} 1060 270 0 1 {name=p53 lab=ck_b}
C {devices/lab_pin.sym} 1060 240 0 1 {name=p54 lab=vdd}
T {weak cross pair keeps ck and ck_b complementary} 1080 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 240 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 210 0 1 {name=p55 lab=ck_b}
C {devices/lab_pin.sym} 1280 240 0 0 {name=p56 lab=ck}
C {devices/lab_pin.sym} 1320 270 0 1 {name=p57 lab=vss}
C {devices/lab_pin.sym} 1320 240 0 1 {name=p58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 240 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 210 0 1 {name=p59 lab=vdd}
C {devices/lab_pin.sym} 1540 240 0 0 {name=p60 lab=ck_b}
C {devices/lab_pin.sym} 1580 270 0 1 {name=p61 lab=ck}
C {devices/lab_pin.sym} 1580 240 0 1 {name=p62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 240 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 210 0 1 {name=p63 lab=ck}
C {devices/lab_pin.sym} 1800 240 0 0 {name=p64 lab=ck_b}
C {devices/lab_pin.sym} 1840 270 0 1 {name=p65 lab=vss}
C {devices/lab_pin.sym} 1840 240 0 1 {name=p66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 240 0 0 {name=M15 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 210 0 1 {name=p67 lab=sync1_m}
C {devices/lab_pin.sym} 2060 240 0 0 {name=p68 lab=ck_b}
C {devices/lab_pin.sym} 2100 270 0 1 {name=p69 lab=ck_en}
C {devices/lab_pin.sym} 2100 240 0 1 {name=p70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 240 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 210 0 1 {name=p71 lab=ck_en}
C {devices/lab_pin.sym} 2320 240 0 0 {name=p72 lab=ck}
C {devices/lab_pin.sym} 2360 270 0 1 {name=p73 lab=sync1_m}
C {devices/lab_pin.sym} 2360 240 0 1 {name=p74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=M17 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=p75 lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=p76 lab=sync1_m}
C {devices/lab_pin.sym} 20 510 0 1 {name=p77 lab=sync1_mb}
C {devices/lab_pin.sym} 20 480 0 1 {name=p78 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=M18 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=p79 lab=sync1_mb}
C {devices/lab_pin.sym} 240 480 0 0 {name=p80 lab=sync1_m}
C {devices/lab_pin.sym} 280 510 0 1 {name=p81 lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=p82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=M19 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=p83 lab=vdd}
C {devices/lab_pin.sym} 500 480 0 0 {name=p84 lab=sync1_mb}
C {devices/lab_pin.sym} 540 510 0 1 {name=p85 lab=sync1_mf}
C {devices/lab_pin.sym} 540 480 0 1 {name=p86 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=M20 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=p87 lab=sync1_mf}
C {devices/lab_pin.sym} 760 480 0 0 {name=p88 lab=sync1_mb}
C {devices/lab_pin.sym} 800 510 0 1 {name=p89 lab=vss}
C {devices/lab_pin.sym} 800 480 0 1 {name=p90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 1 {name=p91 lab=sync1_m}
C {devices/lab_pin.sym} 1020 480 0 0 {name=p92 lab=ck}
C {devices/lab_pin.sym} 1060 510 0 1 {name=p93 lab=sync1_mf}
C {devices/lab_pin.sym} 1060 480 0 1 {name=p94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 480 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 450 0 1 {name=p95 lab=sync1_mf}
C {devices/lab_pin.sym} 1280 480 0 0 {name=p96 lab=ck_b}
C {devices/lab_pin.sym} 1320 510 0 1 {name=p97 lab=sync1_m}
C {devices/lab_pin.sym} 1320 480 0 1 {name=p98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 480 0 0 {name=M23 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 450 0 1 {name=p99 lab=sync1_s}
C {devices/lab_pin.sym} 1540 480 0 0 {name=p100 lab=ck}
C {devices/lab_pin.sym} 1580 510 0 1 {name=p101 lab=sync1_mb}
C {devices/lab_pin.sym} 1580 480 0 1 {name=p102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 480 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 450 0 1 {name=p103 lab=sync1_mb}
C {devices/lab_pin.sym} 1800 480 0 0 {name=p104 lab=ck_b}
C {devices/lab_pin.sym} 1840 510 0 1 {name=p105 lab=sync1_s}
C {devices/lab_pin.sym} 1840 480 0 1 {name=p106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 480 0 0 {name=M25 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 450 0 1 {name=p107 lab=vdd}
C {devices/lab_pin.sym} 2060 480 0 0 {name=p108 lab=sync1_s}
C {devices/lab_pin.sym} 2100 510 0 1 {name=p109 lab=en1}
C {devices/lab_pin.sym} 2100 480 0 1 {name=p110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 480 0 0 {name=M26 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 450 0 1 {name=p111 lab=en1}
C {devices/lab_pin.sym} 2320 480 0 0 {name=p112 lab=sync1_s}
C {devices/lab_pin.sym} 2360 510 0 1 {name=p113 lab=vss}
C {devices/lab_pin.sym} 2360 480 0 1 {name=p114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=M27 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 690 0 1 {name=p115 lab=vdd}
C {devices/lab_pin.sym} -20 720 0 0 {name=p116 lab=en1}
C {devices/lab_pin.sym} 20 750 0 1 {name=p117 lab=sync1_sf}
C {devices/lab_pin.sym} 20 720 0 1 {name=p118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 720 0 0 {name=M28 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 690 0 1 {name=p119 lab=sync1_sf}
C {devices/lab_pin.sym} 240 720 0 0 {name=p120 lab=en1}
C {devices/lab_pin.sym} 280 750 0 1 {name=p121 lab=vss}
C {devices/lab_pin.sym} 280 720 0 1 {name=p122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 720 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 690 0 1 {name=p123 lab=sync1_s}
C {devices/lab_pin.sym} 500 720 0 0 {name=p124 lab=ck_b}
C {devices/lab_pin.sym} 540 750 0 1 {name=p125 lab=sync1_sf}
C {devices/lab_pin.sym} 540 720 0 1 {name=p126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 720 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 690 0 1 {name=p127 lab=sync1_sf}
C {devices/lab_pin.sym} 760 720 0 0 {name=p128 lab=ck}
C {devices/lab_pin.sym} 800 750 0 1 {name=p129 lab=sync1_s}
C {devices/lab_pin.sym} 800 720 0 1 {name=p130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 720 0 0 {name=M31 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 690 0 1 {name=p131 lab=sync2_m}
C {devices/lab_pin.sym} 1020 720 0 0 {name=p132 lab=ck_b}
C {devices/lab_pin.sym} 1060 750 0 1 {name=p133 lab=en1}
C {devices/lab_pin.sym} 1060 720 0 1 {name=p134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 720 0 0 {name=M32 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 690 0 1 {name=p135 lab=en1}
C {devices/lab_pin.sym} 1280 720 0 0 {name=p136 lab=ck}
C {devices/lab_pin.sym} 1320 750 0 1 {name=p137 lab=sync2_m}
C {devices/lab_pin.sym} 1320 720 0 1 {name=p138 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1560 720 0 0 {name=M33 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 690 0 1 {name=p139 lab=vdd}
C {devices/lab_pin.sym} 1540 720 0 0 {name=p140 lab=sync2_m}
C {devices/lab_pin.sym} 1580 750 0 1 {name=p141 lab=sync2_mb}
C {devices/lab_pin.sym} 1580 720 0 1 {name=p142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 720 0 0 {name=M34 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 690 0 1 {name=p143 lab=sync2_mb}
C {devices/lab_pin.sym} 1800 720 0 0 {name=p144 lab=sync2_m}
C {devices/lab_pin.sym} 1840 750 0 1 {name=p145 lab=vss}
C {devices/lab_pin.sym} 1840 720 0 1 {name=p146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 720 0 0 {name=M35 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 690 0 1 {name=p147 lab=vdd}
C {devices/lab_pin.sym} 2060 720 0 0 {name=p148 lab=sync2_mb}
C {devices/lab_pin.sym} 2100 750 0 1 {name=p149 lab=sync2_mf}
C {devices/lab_pin.sym} 2100 720 0 1 {name=p150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2340 720 0 0 {name=M36 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 690 0 1 {name=p151 lab=sync2_mf}
C {devices/lab_pin.sym} 2320 720 0 0 {name=p152 lab=sync2_mb}
C {devices/lab_pin.sym} 2360 750 0 1 {name=p153 lab=vss}
C {devices/lab_pin.sym} 2360 720 0 1 {name=p154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M37 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=p155 lab=sync2_m}
C {devices/lab_pin.sym} -20 960 0 0 {name=p156 lab=ck}
C {devices/lab_pin.sym} 20 990 0 1 {name=p157 lab=sync2_mf}
C {devices/lab_pin.sym} 20 960 0 1 {name=p158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 960 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 930 0 1 {name=p159 lab=sync2_mf}
C {devices/lab_pin.sym} 240 960 0 0 {name=p160 lab=ck_b}
C {devices/lab_pin.sym} 280 990 0 1 {name=p161 lab=sync2_m}
C {devices/lab_pin.sym} 280 960 0 1 {name=p162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 960 0 0 {name=M39 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 930 0 1 {name=p163 lab=sync2_s}
C {devices/lab_pin.sym} 500 960 0 0 {name=p164 lab=ck}
C {devices/lab_pin.sym} 540 990 0 1 {name=p165 lab=sync2_mb}
C {devices/lab_pin.sym} 540 960 0 1 {name=p166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 780 960 0 0 {name=M40 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 930 0 1 {name=p167 lab=sync2_mb}
C {devices/lab_pin.sym} 760 960 0 0 {name=p168 lab=ck_b}
C {devices/lab_pin.sym} 800 990 0 1 {name=p169 lab=sync2_s}
C {devices/lab_pin.sym} 800 960 0 1 {name=p170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1040 960 0 0 {name=M41 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 930 0 1 {name=p171 lab=vdd}
C {devices/lab_pin.sym} 1020 960 0 0 {name=p172 lab=sync2_s}
C {devices/lab_pin.sym} 1060 990 0 1 {name=p173 lab=en2}
C {devices/lab_pin.sym} 1060 960 0 1 {name=p174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 960 0 0 {name=M42 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 930 0 1 {name=p175 lab=en2}
C {devices/lab_pin.sym} 1280 960 0 0 {name=p176 lab=sync2_s}
C {devices/lab_pin.sym} 1320 990 0 1 {name=p177 lab=vss}
C {devices/lab_pin.sym} 1320 960 0 1 {name=p178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 960 0 0 {name=M43 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 930 0 1 {name=p179 lab=vdd}
C {devices/lab_pin.sym} 1540 960 0 0 {name=p180 lab=en2}
C {devices/lab_pin.sym} 1580 990 0 1 {name=p181 lab=sync2_sf}
C {devices/lab_pin.sym} 1580 960 0 1 {name=p182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1820 960 0 0 {name=M44 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 930 0 1 {name=p183 lab=sync2_sf}
C {devices/lab_pin.sym} 1800 960 0 0 {name=p184 lab=en2}
C {devices/lab_pin.sym} 1840 990 0 1 {name=p185 lab=vss}
C {devices/lab_pin.sym} 1840 960 0 1 {name=p186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 960 0 0 {name=M45 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 930 0 1 {name=p187 lab=sync2_s}
C {devices/lab_pin.sym} 2060 960 0 0 {name=p188 lab=ck_b}
C {devices/lab_pin.sym} 2100 990 0 1 {name=p189 lab=sync2_sf}
C {devices/lab_pin.sym} 2100 960 0 1 {name=p190 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2340 960 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 930 0 1 {name=p191 lab=sync2_sf}
C {devices/lab_pin.sym} 2320 960 0 0 {name=p192 lab=ck}
C {devices/lab_pin.sym} 2360 990 0 1 {name=p193 lab=sync2_s}
C {devices/lab_pin.sym} 2360 960 0 1 {name=p194 lab=vdd}
T {ck_en is retimed twice on the rising edge and then held by a latch open while ck is low, so the gate opens and closes only while ck is low.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M47 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=p195 lab=en_l}
C {devices/lab_pin.sym} -20 1200 0 0 {name=p196 lab=ck_b}
C {devices/lab_pin.sym} 20 1230 0 1 {name=p197 lab=en2}
C {devices/lab_pin.sym} 20 1200 0 1 {name=p198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 260 1200 0 0 {name=M48 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1170 0 1 {name=p199 lab=en2}
C {devices/lab_pin.sym} 240 1200 0 0 {name=p200 lab=ck}
C {devices/lab_pin.sym} 280 1230 0 1 {name=p201 lab=en_l}
C {devices/lab_pin.sym} 280 1200 0 1 {name=p202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 1200 0 0 {name=M49 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1170 0 1 {name=p203 lab=vdd}
C {devices/lab_pin.sym} 500 1200 0 0 {name=p204 lab=en_l}
C {devices/lab_pin.sym} 540 1230 0 1 {name=p205 lab=en_lb}
C {devices/lab_pin.sym} 540 1200 0 1 {name=p206 lab=vdd}
T {latch open while ck is low} 560 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1200 0 0 {name=M50 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1170 0 1 {name=p207 lab=en_lb}
C {devices/lab_pin.sym} 760 1200 0 0 {name=p208 lab=en_l}
C {devices/lab_pin.sym} 800 1230 0 1 {name=p209 lab=vss}
C {devices/lab_pin.sym} 800 1200 0 1 {name=p210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 1200 0 0 {name=M51 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1170 0 1 {name=p211 lab=vdd}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=p212 lab=en_lb}
C {devices/lab_pin.sym} 1060 1230 0 1 {name=p213 lab=en_lf}
C {devices/lab_pin.sym} 1060 1200 0 1 {name=p214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=M52 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=p215 lab=en_lf}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=p216 lab=en_lb}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=p217 lab=vss}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=p218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 1170 0 1 {name=p219 lab=en_l}
C {devices/lab_pin.sym} 1540 1200 0 0 {name=p220 lab=ck}
C {devices/lab_pin.sym} 1580 1230 0 1 {name=p221 lab=en_lf}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=p222 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1820 1200 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 1170 0 1 {name=p223 lab=en_lf}
C {devices/lab_pin.sym} 1800 1200 0 0 {name=p224 lab=ck_b}
C {devices/lab_pin.sym} 1840 1230 0 1 {name=p225 lab=en_l}
C {devices/lab_pin.sym} 1840 1200 0 1 {name=p226 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1200 0 0 {name=M55 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1170 0 1 {name=p227 lab=vdd}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=p228 lab=ck}
C {devices/lab_pin.sym} 2100 1230 0 1 {name=p229 lab=out_b}
C {devices/lab_pin.sym} 2100 1200 0 1 {name=p230 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2340 1200 0 0 {name=M56 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2360 1170 0 1 {name=p231 lab=vdd}
C {devices/lab_pin.sym} 2320 1200 0 0 {name=p232 lab=en_l}
C {devices/lab_pin.sym} 2360 1230 0 1 {name=p233 lab=out_b}
C {devices/lab_pin.sym} 2360 1200 0 1 {name=p234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M57 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=p235 lab=out_b}
C {devices/lab_pin.sym} -20 1440 0 0 {name=p236 lab=ck}
C {devices/lab_pin.sym} 20 1470 0 1 {name=p237 lab=gate_mid}
C {devices/lab_pin.sym} 20 1440 0 1 {name=p238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1440 0 0 {name=M58 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1410 0 1 {name=p239 lab=gate_mid}
C {devices/lab_pin.sym} 240 1440 0 0 {name=p240 lab=en_l}
C {devices/lab_pin.sym} 280 1470 0 1 {name=p241 lab=vss}
C {devices/lab_pin.sym} 280 1440 0 1 {name=p242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 1440 0 0 {name=M59 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1410 0 1 {name=p243 lab=vdd}
C {devices/lab_pin.sym} 500 1440 0 0 {name=p244 lab=out_b}
C {devices/lab_pin.sym} 540 1470 0 1 {name=p245 lab=out}
C {devices/lab_pin.sym} 540 1440 0 1 {name=p246 lab=vdd}
T {drives the counter clock input} 560 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 1440 0 0 {name=M60 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 1410 0 1 {name=p247 lab=out}
C {devices/lab_pin.sym} 760 1440 0 0 {name=p248 lab=out_b}
C {devices/lab_pin.sym} 800 1470 0 1 {name=p249 lab=vss}
C {devices/lab_pin.sym} 800 1440 0 1 {name=p250 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p1000 lab=ip}
C {devices/ipin.sym} -400 -270 0 0 {name=p1001 lab=in}
C {devices/opin.sym} -400 -240 0 0 {name=p1002 lab=out}
C {devices/ipin.sym} -400 -210 0 0 {name=p1003 lab=ck_en}
C {devices/iopin.sym} -400 -180 0 0 {name=p1004 lab=vdd}
C {devices/iopin.sym} -400 -150 0 0 {name=p1005 lab=vss}
