v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias generator} -400 -540 0 0 0.4 0.4 {}
T {The beta multiplier carries 20 uA a branch.} -400 -440 0 0 0.25 0.25 {}
T {At start-up, start rises while nbias is low, and M11 lifts nbias from vdd.} -400 -400 0 0 0.25 0.25 {}
T {The outputs are 5 x the core current.} -400 -360 0 0 0.25 0.25 {}
T {icp_ref = (vdd/3)/R_P, with R_P drawn as the filter's R.} -400 -320 0 0 0.25 0.25 {}
T {The ladder has 18 equal units. Taps 6, 7, 9, 10 and 11 give vdd/3, vcal_n, vcm, vpl and vcal_p.} -400 -280 0 0 0.25 0.25 {}
T {The ladder is left on in standby, so vcm is valid at wake. It draws 75 uA.} -400 -240 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=en_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {L 1 um for mirror accuracy} 640 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 30 0 1 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M5 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 lab=pbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 lab=degen}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 lab=vss}
T {K = 4} 1240 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=nbias}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=nbias}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=R1 W=2 L=26 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l25 lab=degen}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l27 lab=vss}
T {sets 20 uA at tt} 1840 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l28 lab=pbias}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l29 lab=en}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l32 lab=nbias}
C {devices/lab_pin.sym} -20 260 0 0 {name=l33 lab=en_b}
C {devices/lab_pin.sym} 20 290 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 20 260 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=M9 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 290 0 1 {name=l36 lab=start}
C {devices/lab_pin.sym} 280 260 0 0 {name=l37 lab=en_b}
C {devices/lab_pin.sym} 320 230 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 320 260 0 1 {name=l39 lab=vdd}
T {weak pull-up, about 1 uA} 340 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 1 {name=l40 lab=start}
C {devices/lab_pin.sym} 580 260 0 0 {name=l41 lab=nbias}
C {devices/lab_pin.sym} 620 290 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 620 260 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 230 0 1 {name=l44 lab=vdd}
T {injects into nbias from vdd. Shorting pbias to nbias
locks at ss -40 C, where Vtp + Vtn exceeds the supply.} 940 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 880 260 0 0 {name=l45 lab=start}
C {devices/lab_pin.sym} 920 290 0 1 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 920 260 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l48 lab=start}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l49 lab=en_b}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l51 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M13 L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l52 lab=ib_cml}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l53 lab=pbias}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l55 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 260 0 0 {name=M14 L=1 W=8 nf=1 mult=5 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l56 lab=ib_cmlq}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l57 lab=pbias}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l59 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=M15 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l60 lab=tail}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l61 lab=pbias}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l63 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=M16 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l64 lab=ota_out}
C {devices/lab_pin.sym} -20 520 0 0 {name=l65 lab=tap6}
C {devices/lab_pin.sym} 20 490 0 1 {name=l66 lab=tail}
C {devices/lab_pin.sym} 20 520 0 1 {name=l67 lab=vdd}
T {lvt pair for headroom at 0.6 V} 40 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=M17 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 550 0 1 {name=l68 lab=ota_mirror}
C {devices/lab_pin.sym} 280 520 0 0 {name=l69 lab=rp_top}
C {devices/lab_pin.sym} 320 490 0 1 {name=l70 lab=tail}
C {devices/lab_pin.sym} 320 520 0 1 {name=l71 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M18 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l72 lab=ota_out}
C {devices/lab_pin.sym} 580 520 0 0 {name=l73 lab=ota_mirror}
C {devices/lab_pin.sym} 620 550 0 1 {name=l74 lab=ota_foot}
C {devices/lab_pin.sym} 620 520 0 1 {name=l75 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=M19 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l76 lab=ota_mirror}
C {devices/lab_pin.sym} 880 520 0 0 {name=l77 lab=ota_mirror}
C {devices/lab_pin.sym} 920 550 0 1 {name=l78 lab=ota_foot}
C {devices/lab_pin.sym} 920 520 0 1 {name=l79 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M20 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l80 lab=ota_foot}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l81 lab=en}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l83 lab=vss}
T {cuts the OTA in standby} 1240 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 520 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1500 550 0 1 {name=l85 lab=ota_out}
T {dominant pole} 1540 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 520 0 0 {name=M21 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l86 lab=rp_top}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l87 lab=ota_out}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2100 520 0 0 {name=R2 W=1 L=91.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 490 0 1 {name=l90 lab=rp_top}
C {devices/lab_pin.sym} 2100 550 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l92 lab=vss}
T {R_P, drawn as the filter R} 2140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=M22 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l93 lab=icp_ref}
C {devices/lab_pin.sym} -20 780 0 0 {name=l94 lab=ota_out}
C {devices/lab_pin.sym} 20 750 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 780 0 1 {name=l96 lab=vdd}
T {copy of M21, same Vds within 0.1 V} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 810 0 1 {name=l97 lab=ota_out}
C {devices/lab_pin.sym} 280 780 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 320 750 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 320 780 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 600 780 0 0 {name=R3 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 750 0 1 {name=l101 lab=tap1}
C {devices/lab_pin.sym} 600 810 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 580 780 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 780 0 0 {name=R4 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 750 0 1 {name=l104 lab=tap2}
C {devices/lab_pin.sym} 900 810 0 1 {name=l105 lab=tap1}
C {devices/lab_pin.sym} 880 780 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 780 0 0 {name=R5 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 750 0 1 {name=l107 lab=tap3}
C {devices/lab_pin.sym} 1200 810 0 1 {name=l108 lab=tap2}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 780 0 0 {name=R6 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 750 0 1 {name=l110 lab=tap4}
C {devices/lab_pin.sym} 1500 810 0 1 {name=l111 lab=tap3}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 780 0 0 {name=R7 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 750 0 1 {name=l113 lab=tap5}
C {devices/lab_pin.sym} 1800 810 0 1 {name=l114 lab=tap4}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 780 0 0 {name=R8 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 750 0 1 {name=l116 lab=tap6}
C {devices/lab_pin.sym} 2100 810 0 1 {name=l117 lab=tap5}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=R9 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l119 lab=vcal_n}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l120 lab=tap6}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1040 0 0 {name=R10 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l122 lab=tap8}
C {devices/lab_pin.sym} 300 1070 0 1 {name=l123 lab=vcal_n}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1040 0 0 {name=R11 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l125 lab=vcm}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l126 lab=tap8}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1040 0 0 {name=R12 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l128 lab=vpl}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1040 0 0 {name=R13 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l131 lab=vcal_p}
C {devices/lab_pin.sym} 1200 1070 0 1 {name=l132 lab=vpl}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1040 0 0 {name=R14 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1010 0 1 {name=l134 lab=tap12}
C {devices/lab_pin.sym} 1500 1070 0 1 {name=l135 lab=vcal_p}
C {devices/lab_pin.sym} 1480 1040 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 1040 0 0 {name=R15 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 1010 0 1 {name=l137 lab=tap13}
C {devices/lab_pin.sym} 1800 1070 0 1 {name=l138 lab=tap12}
C {devices/lab_pin.sym} 1780 1040 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 1040 0 0 {name=R16 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=l140 lab=tap14}
C {devices/lab_pin.sym} 2100 1070 0 1 {name=l141 lab=tap13}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1300 0 0 {name=R17 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l143 lab=tap15}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l144 lab=tap14}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1300 0 0 {name=R18 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1270 0 1 {name=l146 lab=tap16}
C {devices/lab_pin.sym} 300 1330 0 1 {name=l147 lab=tap15}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1300 0 0 {name=R19 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1270 0 1 {name=l149 lab=tap17}
C {devices/lab_pin.sym} 600 1330 0 1 {name=l150 lab=tap16}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1300 0 0 {name=R20 W=2 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l153 lab=tap17}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l154 lab=vss}
T {Varactor gate references: vgn sits a replica Vgs above vcm, 0.06 V past the C-V midpoint of the core's nMOS varactor, as far as M24's headroom at ss -40 C allows.} -400 1380 0 0 0.25 0.25 {}
T {The pMOS midpoint lies below vss at most corners, so vgp sits a fixed lvt drop below vcm, as low as its sink allows.} -400 1420 0 0 0.25 0.25 {}
T {Both follow vcm, and the two branch currents match, so they cancel in vcm.
Full copies of M3 and M6 feed the weak-inversion mirrors, because a quarter-width copy is 12 to 23 % off by its narrow-width threshold.} -400 1460 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1660 0 0 {name=M24 L=1 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1690 0 1 {name=l200 lab=vgn}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l201 lab=pgn}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l202 lab=vdd}
C {devices/lab_pin.sym} 20 1660 0 1 {name=l203 lab=vdd}
T {a quarter of M28, weak inversion: saturated with 0.10 V across it at ss -40 C} 40 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1660 0 0 {name=M25 L=0.5 W=50 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l204 lab=vgn}
C {devices/lab_pin.sym} 280 1660 0 0 {name=l205 lab=vgn}
C {devices/lab_pin.sym} 320 1690 0 1 {name=l206 lab=vcm}
C {devices/lab_pin.sym} 320 1660 0 1 {name=l207 lab=vss}
T {varactor fingers at 60 to 150 nA/um} 340 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1660 0 0 {name=M26 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l208 lab=vcm}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l209 lab=vcm}
C {devices/lab_pin.sym} 620 1690 0 1 {name=l210 lab=vgp}
C {devices/lab_pin.sym} 620 1660 0 1 {name=l211 lab=vss}
T {lvt diode near its zero-TC point: 0.70 to 0.72 V at every corner} 640 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1660 0 0 {name=M27 L=2 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l212 lab=vgp}
C {devices/lab_pin.sym} 880 1660 0 0 {name=l213 lab=ngp}
C {devices/lab_pin.sym} 920 1690 0 1 {name=l214 lab=vss}
C {devices/lab_pin.sym} 920 1660 0 1 {name=l215 lab=vss}
T {a quarter of M31, weak inversion: saturated from 0.11 V} 940 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1660 0 0 {name=M28 L=1 W=160 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1690 0 1 {name=l216 lab=pgn}
C {devices/lab_pin.sym} 1180 1660 0 0 {name=l217 lab=pgn}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 1220 1660 0 1 {name=l219 lab=vdd}
T {gate of M24} 1240 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1660 0 0 {name=M29 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l220 lab=pgn}
C {devices/lab_pin.sym} 1480 1660 0 0 {name=l221 lab=nbias}
C {devices/lab_pin.sym} 1520 1690 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 1520 1660 0 1 {name=l223 lab=vss}
T {copy of M6, 20 uA} 1540 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1660 0 0 {name=M30 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1690 0 1 {name=l224 lab=ngp}
C {devices/lab_pin.sym} 1780 1660 0 0 {name=l225 lab=pbias}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1820 1660 0 1 {name=l227 lab=vdd}
T {copy of M3, 20 uA} 1840 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1660 0 0 {name=M31 L=2 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l228 lab=ngp}
C {devices/lab_pin.sym} 2080 1660 0 0 {name=l229 lab=ngp}
C {devices/lab_pin.sym} 2120 1690 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 2120 1660 0 1 {name=l231 lab=vss}
T {gate of M27} 2140 1590 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {devices/opin.sym} -400 30 0 0 {name=p2 lab=ib_cml}
C {devices/opin.sym} -400 60 0 0 {name=p3 lab=ib_cmlq}
C {devices/opin.sym} -400 90 0 0 {name=p4 lab=icp_ref}
C {devices/opin.sym} -400 120 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -400 150 0 0 {name=p6 lab=vcal_p}
C {devices/opin.sym} -400 180 0 0 {name=p7 lab=vcal_n}
C {devices/opin.sym} -400 210 0 0 {name=p8 lab=vgn}
C {devices/opin.sym} -400 240 0 0 {name=p9 lab=vgp}
C {devices/opin.sym} -400 270 0 0 {name=p10 lab=vpl}
C {devices/iopin.sym} -400 300 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 330 0 0 {name=p12 lab=vss}
