v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Differential DAC for the filter preset} -400 -400 0 0 0.4 0.4 {}
T {Two 9-bit R-2R ladders run from the rails, one on the code and one on its complement, so dac_p - dac_n is ratiometric to vdd and code 256 gives vd = 0.} -400 -320 0 0 0.25 0.25 {}
T {The n ladder ends at vdd instead of vss, which adds the LSB that makes its code 512 - code rather than 511 - code.} -400 -280 0 0 0.25 0.25 {}
T {Rx joins the two ladder outputs and sets the span to 0.54 of the rails' difference, about +-0.84 V of vd at 1.71 V. Its centre is tied to vcm, which carries only the ladders' mismatch current.} -400 -240 0 0 0.25 0.25 {}
T {With dac_en low every leg sits at vss, the tails and the vcm tie are off, and the cell draws leakage alone.} -400 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPEN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=dac_en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNEN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=dac_en}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPCB[8:0] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=code8,code7,code6,code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 lab=cb[8:0]}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {code complement for the n ladder} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNCB[8:0] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 lab=cb[8:0]}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=code8,code7,code6,code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MPGPA[8:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=code8,code7,code6,code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 20 330 0 1 {name=l19 lab=gp[8:0]}
C {devices/lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {NAND of each bit with dac_en, so the legs fall to vss when off} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MPGPB[8:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l22 lab=dac_en}
C {devices/lab_pin.sym} 320 330 0 1 {name=l23 lab=gp[8:0]}
C {devices/lab_pin.sym} 320 300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNGPA[8:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l25 lab=gp[8:0]}
C {devices/lab_pin.sym} 580 300 0 0 {name=l26 lab=code8,code7,code6,code5,code4,code3,code2,code1,code0}
C {devices/lab_pin.sym} 620 330 0 1 {name=l27 lab=sp[8:0]}
C {devices/lab_pin.sym} 620 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MNGPB[8:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l29 lab=sp[8:0]}
C {devices/lab_pin.sym} 880 300 0 0 {name=l30 lab=dac_en}
C {devices/lab_pin.sym} 920 330 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPGNA[8:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l34 lab=cb[8:0]}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l35 lab=gn[8:0]}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MPGNB[8:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l38 lab=dac_en}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l39 lab=gn[8:0]}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MNGNA[8:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 270 0 1 {name=l41 lab=gn[8:0]}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l42 lab=cb[8:0]}
C {devices/lab_pin.sym} 1820 330 0 1 {name=l43 lab=sn[8:0]}
C {devices/lab_pin.sym} 1820 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MNGNB[8:0] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l45 lab=sn[8:0]}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l46 lab=dac_en}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPLP[8:0] L=0.15 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=gp[8:0]}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=lp[8:0]}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=vdd}
T {Leg drivers. Each adds its on-resistance, about 20 ohm, to a 2R leg of about 9 kohm, which shrinks the step at the major carries unless the leg is trimmed (below).} 40 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNLP[8:0] L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l53 lab=lp[8:0]}
C {devices/lab_pin.sym} 280 600 0 0 {name=l54 lab=gp[8:0]}
C {devices/lab_pin.sym} 320 630 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 600 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPLN[8:0] L=0.15 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l58 lab=gn[8:0]}
C {devices/lab_pin.sym} 620 630 0 1 {name=l59 lab=ln[8:0]}
C {devices/lab_pin.sym} 620 600 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MNLN[8:0] L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 1 {name=l61 lab=ln[8:0]}
C {devices/lab_pin.sym} 880 600 0 0 {name=l62 lab=gn[8:0]}
C {devices/lab_pin.sym} 920 630 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 600 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNTP L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l65 lab=tp}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l68 lab=vss}
T {termination of the p ladder, a leg driver held at vss} 1240 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPTN L=0.15 W=80 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l70 lab=en_b}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l71 lab=tn}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l72 lab=vdd}
T {termination of the n ladder at vdd while enabled} 1540 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MNTN L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l73 lab=tn}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l74 lab=en_b}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RLPA[8:0] W=3 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 1 {name=l77 lab=lad_p,ap[7:0]}
C {devices/lab_pin.sym} 0 930 0 1 {name=l78 lab=mp[8:0]}
C {devices/lab_pin.sym} -20 900 0 0 {name=l79 lab=vss}
T {R is one unit of about 4.5 kohm, 2R two in series. The ladder's time constant goes with L squared: L 40 settles it twice as fast as L 60, and W 3 keeps the area of W 2, L 60 for matching. At L 60 the major carry's glitch still moved the outputs by tens of mV 4 ns after the code changed, which reached the comparator's decision.} 40 810 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=RLPB[8:0] W=3 L=39.7 model=res_high_po spiceprefix=X mult=1}
T {driver side of each leg, 0.3 um short: the step at code 256 is within 0.1 LSB of the others at tt, ss and ff, against 0.7 LSB short with equal units} 340 960 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 870 0 1 {name=l80 lab=mp[8:0]}
C {devices/lab_pin.sym} 300 930 0 1 {name=l81 lab=lp[8:0]}
C {devices/lab_pin.sym} 280 900 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=RSP[7:0] W=3 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 1 {name=l83 lab=lad_p,ap[7:1]}
C {devices/lab_pin.sym} 600 930 0 1 {name=l84 lab=ap[7:0]}
C {devices/lab_pin.sym} 580 900 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 900 0 0 {name=RTPA W=3 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 870 0 1 {name=l86 lab=ap[0]}
C {devices/lab_pin.sym} 900 930 0 1 {name=l87 lab=mtp}
C {devices/lab_pin.sym} 880 900 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=RTPB W=3 L=39.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 870 0 1 {name=l89 lab=mtp}
C {devices/lab_pin.sym} 1200 930 0 1 {name=l90 lab=tp}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RLNA[8:0] W=3 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l92 lab=lad_n,an[7:0]}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l93 lab=mn[8:0]}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=RLNB[8:0] W=3 L=39.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1170 0 1 {name=l95 lab=mn[8:0]}
C {devices/lab_pin.sym} 300 1230 0 1 {name=l96 lab=ln[8:0]}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1200 0 0 {name=RSN[7:0] W=3 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1170 0 1 {name=l98 lab=lad_n,an[7:1]}
C {devices/lab_pin.sym} 600 1230 0 1 {name=l99 lab=an[7:0]}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1200 0 0 {name=RTNA W=3 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1170 0 1 {name=l101 lab=an[0]}
C {devices/lab_pin.sym} 900 1230 0 1 {name=l102 lab=mtn}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=RTNB W=3 L=39.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l104 lab=mtn}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l105 lab=tn}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1200 0 0 {name=RXP W=3 L=46.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1170 0 1 {name=l107 lab=lad_p}
C {devices/lab_pin.sym} 1500 1230 0 1 {name=l108 lab=mid}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l109 lab=vss}
T {Rx halves, 1.17 R each} 1540 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1200 0 0 {name=RXN W=3 L=46.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1170 0 1 {name=l110 lab=mid}
C {devices/lab_pin.sym} 1800 1230 0 1 {name=l111 lab=lad_n}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=MNMID L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l113 lab=mid}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l114 lab=dac_en}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l115 lab=vcm}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l116 lab=vss}
T {vcm tie, open in standby} 2140 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MPMID L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 1 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l118 lab=en_b}
C {devices/lab_pin.sym} 2420 1230 0 1 {name=l119 lab=mid}
C {devices/lab_pin.sym} 2420 1200 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MPRB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l122 lab=en_b}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l123 lab=rb}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l124 lab=vdd}
T {Bias: about 20 uA through 48 kohm into the nMOS diode, so the tails follow vdd - Vgs over the corners} 40 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1500 0 0 {name=RB W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l125 lab=rb}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l126 lab=nb}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MNB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l128 lab=nb}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l129 lab=nb}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=MNBOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 1 {name=l132 lab=nb}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l133 lab=en_b}
C {devices/lab_pin.sym} 920 1530 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 1 {name=l135 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MNPB L=1 W=2 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l136 lab=pb}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l137 lab=nb}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1500 0 0 {name=MPPB L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l141 lab=pb}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l142 lab=pb}
C {devices/lab_pin.sym} 1520 1500 0 1 {name=l143 lab=vdd}
T {wide for headroom above the pMOS tails} 1540 1410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MPPBOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l145 lab=dac_en}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l146 lab=pb}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l147 lab=vdd}
T {Output buffers, one a side: an nMOS-input and a pMOS-input follower OTA share the output, so the input range covers 0.4 to 1.3 V at 1.71 V. About 0.8 mA a tail gives 2 to 4.5 mS, so the output holds 0.3 to 0.6 kohm while the filter's 16.6 pF a side settles.} -400 1720 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MNT[1:0] L=1 W=2 nf=1 mult=40 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l148 lab=tn_p,tn_n}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l149 lab=nb}
C {devices/lab_pin.sym} 20 1930 0 1 {name=l150 lab=vss}
C {devices/lab_pin.sym} 20 1900 0 1 {name=l151 lab=vss}
T {40 x the bias} 40 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1900 0 0 {name=MNIA[1:0] L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1870 0 1 {name=l152 lab=xa_p,xa_n}
C {devices/lab_pin.sym} 280 1900 0 0 {name=l153 lab=lad_p,lad_n}
C {devices/lab_pin.sym} 320 1930 0 1 {name=l154 lab=tn_p,tn_n}
C {devices/lab_pin.sym} 320 1900 0 1 {name=l155 lab=vss}
T {lvt pair, on down to 0.7 V in} 340 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1900 0 0 {name=MNIB[1:0] L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1870 0 1 {name=l156 lab=dac_p,dac_n}
C {devices/lab_pin.sym} 580 1900 0 0 {name=l157 lab=dac_p,dac_n}
C {devices/lab_pin.sym} 620 1930 0 1 {name=l158 lab=tn_p,tn_n}
C {devices/lab_pin.sym} 620 1900 0 1 {name=l159 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 1900 0 0 {name=MPMA[1:0] L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 1870 0 1 {name=l160 lab=vdd}
C {devices/lab_pin.sym} 880 1900 0 0 {name=l161 lab=xa_p,xa_n}
C {devices/lab_pin.sym} 920 1930 0 1 {name=l162 lab=xa_p,xa_n}
C {devices/lab_pin.sym} 920 1900 0 1 {name=l163 lab=vdd}
T {lvt mirror keeps the pair saturated up to 1.3 V in} 940 1810 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1900 0 0 {name=MPMB[1:0] L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1870 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 1180 1900 0 0 {name=l165 lab=xa_p,xa_n}
C {devices/lab_pin.sym} 1220 1930 0 1 {name=l166 lab=dac_p,dac_n}
C {devices/lab_pin.sym} 1220 1900 0 1 {name=l167 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MPT[1:0] L=1 W=16 nf=1 mult=20 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l168 lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l169 lab=pb}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l170 lab=tq_p,tq_n}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l171 lab=vdd}
T {20 x the pMOS diode} 40 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 2200 0 0 {name=MPIA[1:0] L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l172 lab=tq_p,tq_n}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l173 lab=lad_p,lad_n}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l174 lab=ya_p,ya_n}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l175 lab=vdd}
T {lvt pair, on up to 1.0 V in} 340 2110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 2200 0 0 {name=MPIB[1:0] L=0.5 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l176 lab=tq_p,tq_n}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l177 lab=dac_p,dac_n}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l178 lab=dac_p,dac_n}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 2200 0 0 {name=MNMA[1:0] L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l180 lab=ya_p,ya_n}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l181 lab=ya_p,ya_n}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=MNMB[1:0] L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2170 0 1 {name=l184 lab=dac_p,dac_n}
C {devices/lab_pin.sym} 1180 2200 0 0 {name=l185 lab=ya_p,ya_n}
C {devices/lab_pin.sym} 1220 2230 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l187 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2200 0 0 {name=CC[1:0] model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 2170 0 1 {name=l188 lab=dac_p,dac_n}
C {devices/lab_pin.sym} 1500 2230 0 1 {name=l189 lab=vss}
T {1 pF: dominant pole with only the comparator on the output, well below the mirror poles near 2 GHz, and settling to 1 mV within 6 ns of a code change} 1540 2110 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=code8}
C {devices/ipin.sym} -400 30 0 0 {name=p2 lab=code7}
C {devices/ipin.sym} -400 60 0 0 {name=p3 lab=code6}
C {devices/ipin.sym} -400 90 0 0 {name=p4 lab=code5}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=code4}
C {devices/ipin.sym} -400 150 0 0 {name=p6 lab=code3}
C {devices/ipin.sym} -400 180 0 0 {name=p7 lab=code2}
C {devices/ipin.sym} -400 210 0 0 {name=p8 lab=code1}
C {devices/ipin.sym} -400 240 0 0 {name=p9 lab=code0}
C {devices/ipin.sym} -400 270 0 0 {name=p10 lab=dac_en}
C {devices/ipin.sym} -400 300 0 0 {name=p11 lab=vcm}
C {devices/opin.sym} -400 330 0 0 {name=p12 lab=dac_p}
C {devices/opin.sym} -400 360 0 0 {name=p13 lab=dac_n}
C {devices/iopin.sym} -400 390 0 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -400 420 0 0 {name=p15 lab=vss}
