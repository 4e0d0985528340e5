v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Clocked comparator with two differential inputs} -400 -300 0 0 0.4 0.4 {}
T {out is high when inp - inn > refp - refn, whatever swap is. It decides on the rising edge of clk and holds until the next one.} -400 -240 0 0 0.25 0.25 {}
T {The input pairs compare inp with refp and inn with refn, so near the decision each pair sees only a few mV whatever vd is.} -400 -200 0 0 0.25 0.25 {}
T {Native nMOS followers and pairs work from 0.45 V to 1.35 V of input. Two resistor-loaded stages keep the latch's kick off the inputs.} -400 -160 0 0 0.25 0.25 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -400 300 0 0 {name=p2 lab=inp}
C {devices/ipin.sym} -400 330 0 0 {name=p3 lab=inn}
C {devices/ipin.sym} -400 360 0 0 {name=p4 lab=refp}
C {devices/ipin.sym} -400 390 0 0 {name=p5 lab=refn}
C {devices/ipin.sym} -400 420 0 0 {name=p10 lab=swap}
C {devices/opin.sym} 3000 1200 0 0 {name=p6 lab=out}
C {devices/ipin.sym} -400 60 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 -100 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 1500 0 0 {name=p9 lab=vss}
T {Enable and bias: about 20 uA into nbias at tt, none with en low} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {en_b} 40 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPEN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=rtop}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vdd}
T {cuts the reference in standby} 440 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RB W=0.5 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l13 lab=rtop}
C {devices/lab_pin.sym} 700 30 0 1 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 680 0 0 0 {name=l15 lab=vss}
T {(vdd - Vgs) / RB: 20 uA at tt} 740 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 980 0 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l19 lab=vss}
T {diode, L 1 like the sinks; the bias settles within about 0.1 us of en} 1040 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MNOFF L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l21 lab=en_b}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l23 lab=vss}
T {holds the tails off in standby} 1340 -70 0 0 0.2 0.2 {}
T {Input stage: pair X compares inp with refp, pair Y inn with refn, and d1m - d1p follows (inp - inn) - (refp - refn)} 0 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MTX L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l24 lab=sx}
C {devices/lab_pin.sym} -20 300 0 0 {name=l25 lab=nbias}
C {devices/lab_pin.sym} 20 330 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l27 lab=vss}
T {tail X, 40 uA. W 32 L 4: the tails of X and Y match, since the pairs see vtp - refp and vtn - refn, so a common-mode step between the filter and the DAC reaches out through the difference of their gains} 40 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 300 0 0 {name=MXA L=0.9 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 1 {name=l28 lab=d1m}
C {devices/lab_pin.sym} 280 300 0 0 {name=l29 lab=fip}
C {devices/lab_pin.sym} 320 330 0 1 {name=l30 lab=sx}
C {devices/lab_pin.sym} 320 300 0 1 {name=l31 lab=vss}
T {native: Vgs near 0, so the pair works down to 0.45 V of input} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 300 0 0 {name=MXB L=0.9 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 1 {name=l32 lab=d1p}
C {devices/lab_pin.sym} 580 300 0 0 {name=l33 lab=frp}
C {devices/lab_pin.sym} 620 330 0 1 {name=l34 lab=sx}
C {devices/lab_pin.sym} 620 300 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MTY L=4 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 1 {name=l36 lab=sy}
C {devices/lab_pin.sym} 880 300 0 0 {name=l37 lab=nbias}
C {devices/lab_pin.sym} 920 330 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 920 300 0 1 {name=l39 lab=vss}
T {tail Y} 940 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 300 0 0 {name=MYA L=0.9 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l40 lab=d1p}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l41 lab=fin}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l42 lab=sy}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 300 0 0 {name=MYB L=0.9 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 1 {name=l44 lab=d1m}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l45 lab=frn}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l46 lab=sy}
C {devices/lab_pin.sym} 1520 300 0 1 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 300 0 0 {name=RL1M W=1 L=37.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1800 270 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1800 330 0 1 {name=l49 lab=d1m}
C {devices/lab_pin.sym} 1780 300 0 0 {name=l50 lab=vss}
T {about 0.3 V at 40 uA, which leaves the native pairs saturated at 1.35 V of input. Twice the current on half the load keeps the gain and halves the time constant, so a DAC still moving 2 ns before the clock edge does not reach the decision.} 1840 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=RL1P W=1 L=37.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 270 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 2100 330 0 1 {name=l52 lab=d1p}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l53 lab=vss}
T {Input followers: each pair's source moves with the DAC, so the filter's nodes reach the pairs only through followers} 0 2080 0 0 0.3 0.3 {}
T {A follower's source is held by its own sink, so it returns after each step and the charge it drew goes back to C2.} 0 2120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2200 0 0 {name=MFIP L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l204 lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l205 lab=gip}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l206 lab=fip}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l207 lab=vss}
T {native, about 0.1 V down at most: the pairs still have headroom at 0.45 V} 40 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 2200 0 0 {name=MFRP L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l208 lab=vdd}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l209 lab=grp}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l210 lab=frp}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l211 lab=vss}
T {same shift on the DAC side} 340 2150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 2200 0 0 {name=MFIN L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 620 2170 0 1 {name=l212 lab=vdd}
C {devices/lab_pin.sym} 580 2200 0 0 {name=l213 lab=gin}
C {devices/lab_pin.sym} 620 2230 0 1 {name=l214 lab=fin}
C {devices/lab_pin.sym} 620 2200 0 1 {name=l215 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 900 2200 0 0 {name=MFRN L=0.9 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 920 2170 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 880 2200 0 0 {name=l217 lab=grn}
C {devices/lab_pin.sym} 920 2230 0 1 {name=l218 lab=frn}
C {devices/lab_pin.sym} 920 2200 0 1 {name=l219 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2500 0 0 {name=MSIP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2470 0 1 {name=l220 lab=fip}
C {devices/lab_pin.sym} -20 2500 0 0 {name=l221 lab=nbias}
C {devices/lab_pin.sym} 20 2530 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 20 2500 0 1 {name=l223 lab=vss}
T {20 uA sinks: a follower settles from a DAC step in about 1 ns} 40 2450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2500 0 0 {name=MSRP L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2470 0 1 {name=l224 lab=frp}
C {devices/lab_pin.sym} 280 2500 0 0 {name=l225 lab=nbias}
C {devices/lab_pin.sym} 320 2530 0 1 {name=l226 lab=vss}
C {devices/lab_pin.sym} 320 2500 0 1 {name=l227 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2500 0 0 {name=MSIN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2470 0 1 {name=l228 lab=fin}
C {devices/lab_pin.sym} 580 2500 0 0 {name=l229 lab=nbias}
C {devices/lab_pin.sym} 620 2530 0 1 {name=l230 lab=vss}
C {devices/lab_pin.sym} 620 2500 0 1 {name=l231 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 2500 0 0 {name=MSRN L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 2470 0 1 {name=l232 lab=frn}
C {devices/lab_pin.sym} 880 2500 0 0 {name=l233 lab=nbias}
C {devices/lab_pin.sym} 920 2530 0 1 {name=l234 lab=vss}
C {devices/lab_pin.sym} 920 2500 0 1 {name=l235 lab=vss}
T {Gain stage: isolates the input pairs from the latch and adds gain over the latch's offset} 0 480 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT2 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l54 lab=s2}
C {devices/lab_pin.sym} -20 600 0 0 {name=l55 lab=nbias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 20 600 0 1 {name=l57 lab=vss}
T {40 uA tail} 40 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M2A L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l58 lab=a2m}
C {devices/lab_pin.sym} 280 600 0 0 {name=l59 lab=d1p}
C {devices/lab_pin.sym} 320 630 0 1 {name=l60 lab=s2}
C {devices/lab_pin.sym} 320 600 0 1 {name=l61 lab=vss}
T {gates near vdd - 0.3 V} 340 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M2B L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 1 {name=l62 lab=a2p}
C {devices/lab_pin.sym} 580 600 0 0 {name=l63 lab=d1m}
C {devices/lab_pin.sym} 620 630 0 1 {name=l64 lab=s2}
C {devices/lab_pin.sym} 620 600 0 1 {name=l65 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=RL2M W=1 L=45.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 900 630 0 1 {name=l67 lab=a2m}
C {devices/lab_pin.sym} 880 600 0 0 {name=l68 lab=vss}
T {about 15 kohm} 940 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RL2P W=1 L=45.7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l70 lab=a2p}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l71 lab=vss}
T {Clock gate: ck = clk and en, so the latch stays in reset in standby} 0 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MG1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l73 lab=clk}
C {devices/lab_pin.sym} 20 930 0 1 {name=l74 lab=ck_b}
C {devices/lab_pin.sym} 20 900 0 1 {name=l75 lab=vdd}
T {ck_b = NAND(clk, en)} 40 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=MG2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 1 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 180 900 0 0 {name=l77 lab=en}
C {devices/lab_pin.sym} 220 930 0 1 {name=l78 lab=ck_b}
C {devices/lab_pin.sym} 220 900 0 1 {name=l79 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=MG3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 1 {name=l80 lab=ck_b}
C {devices/lab_pin.sym} 380 900 0 0 {name=l81 lab=clk}
C {devices/lab_pin.sym} 420 930 0 1 {name=l82 lab=gs}
C {devices/lab_pin.sym} 420 900 0 1 {name=l83 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MG4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 1 {name=l84 lab=gs}
C {devices/lab_pin.sym} 580 900 0 0 {name=l85 lab=en}
C {devices/lab_pin.sym} 620 930 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 620 900 0 1 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MG5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l89 lab=ck_b}
C {devices/lab_pin.sym} 820 930 0 1 {name=l90 lab=ck}
C {devices/lab_pin.sym} 820 900 0 1 {name=l91 lab=vdd}
T {drives the latch's tail and four precharge gates} 840 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MG6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 1 {name=l92 lab=ck}
C {devices/lab_pin.sym} 980 900 0 0 {name=l93 lab=ck_b}
C {devices/lab_pin.sym} 1020 930 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 1 {name=l95 lab=vss}
T {Regenerative latch: reset while ck is low; on falls when a2p > a2m, op when a2m > a2p} 0 1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MST L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l96 lab=t}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=ck}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l99 lab=vss}
T {tail} 40 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 1 {name=l100 lab=x1}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l101 lab=a2p}
C {devices/lab_pin.sym} 220 1230 0 1 {name=l102 lab=t}
C {devices/lab_pin.sym} 220 1200 0 1 {name=l103 lab=vss}
T {input pair} 240 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MS2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l104 lab=x2}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l105 lab=a2m}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l106 lab=t}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l107 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MS3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 1 {name=l108 lab=on}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l109 lab=op}
C {devices/lab_pin.sym} 620 1230 0 1 {name=l110 lab=x1}
C {devices/lab_pin.sym} 620 1200 0 1 {name=l111 lab=vss}
T {cross-coupled pair} 640 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l112 lab=op}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l113 lab=on}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l114 lab=x2}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MS5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l117 lab=op}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l118 lab=on}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l119 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MS6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l121 lab=on}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l122 lab=op}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l123 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MS7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l125 lab=ck}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l126 lab=on}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l127 lab=vdd}
T {reset} 1440 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MS8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l129 lab=ck}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l130 lab=op}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l131 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MS9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l133 lab=ck}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l134 lab=x1}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l135 lab=vdd}
T {resets x1 and x2 too, so no charge is left from the last decision} 1840 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MS10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l137 lab=ck}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l138 lab=x2}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l139 lab=vdd}
T {Hold latch: equal inverters load on and op whatever the held state, then a NOR latch keeps the decision through the reset} 0 1380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MB1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l141 lab=on}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l142 lab=s}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l143 lab=vdd}
T {s = not on} 40 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MB2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 1 {name=l144 lab=s}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l145 lab=on}
C {devices/lab_pin.sym} 220 1530 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 220 1500 0 1 {name=l147 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=MB3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l149 lab=op}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l150 lab=r}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l151 lab=vdd}
T {r = not op} 440 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1500 0 0 {name=MB4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l152 lab=r}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l153 lab=op}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l154 lab=vss}
C {devices/lab_pin.sym} 620 1500 0 1 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=MQ1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 1 {name=l156 lab=qe}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l157 lab=r}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l158 lab=qa}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l159 lab=vdd}
T {q = NOR(en_b, r, qb): out is low in standby} 840 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MQ0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l236 lab=vdd}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l237 lab=en_b}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l238 lab=qe}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l239 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MQ5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l240 lab=q}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l241 lab=en_b}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l242 lab=vss}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l243 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=MQ2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 1 {name=l160 lab=qa}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l161 lab=qb}
C {devices/lab_pin.sym} 1020 1530 0 1 {name=l162 lab=q}
C {devices/lab_pin.sym} 1020 1500 0 1 {name=l163 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=MQ3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l164 lab=q}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l165 lab=r}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l167 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1500 0 0 {name=MQ4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l168 lab=q}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l169 lab=qb}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l170 lab=vss}
C {devices/lab_pin.sym} 1420 1500 0 1 {name=l171 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=MR1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l173 lab=s}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l174 lab=ra}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l175 lab=vdd}
T {qb = NOR(s, q)} 1640 1430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1500 0 0 {name=MR2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 1 {name=l176 lab=ra}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l177 lab=q}
C {devices/lab_pin.sym} 1820 1530 0 1 {name=l178 lab=qb}
C {devices/lab_pin.sym} 1820 1500 0 1 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MR3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l180 lab=qb}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l181 lab=s}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l182 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l183 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=MR4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 1 {name=l184 lab=qb}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l185 lab=q}
C {devices/lab_pin.sym} 2220 1530 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} 2220 1500 0 1 {name=l187 lab=vss}
T {Output: equal inverters on qb and q; out is oa, or ob with the inputs swapped, so out keeps its sense} 0 1680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l188 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l189 lab=qb}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l190 lab=oa}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l191 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1800 0 0 {name=MO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 1 {name=l192 lab=oa}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l193 lab=qb}
C {devices/lab_pin.sym} 220 1830 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 220 1800 0 1 {name=l195 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MO3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l196 lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l197 lab=q}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l198 lab=ob}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l199 lab=vdd}
T {ob = not q, for the swapped inputs} 440 1730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=MO4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l200 lab=ob}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l201 lab=q}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l202 lab=vss}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l203 lab=vss}
T {Input swap: with swap high each follower pair takes its two inputs the other way round, so a second search with swap high cancels the offset} 0 2680 0 0 0.3 0.3 {}
T {Switch only between searches, while the DAC holds the last code: then each gate moves by a few mV and the filter sees little charge.} 0 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2800 0 0 {name=MNT1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l244 lab=inp}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l245 lab=swap_b}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l246 lab=gip}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l247 lab=vss}
T {inp to gip: small transmission gates, since no DC current flows} 40 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2800 0 0 {name=MPT1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2770 0 1 {name=l248 lab=inp}
C {devices/lab_pin.sym} 180 2800 0 0 {name=l249 lab=swap}
C {devices/lab_pin.sym} 220 2830 0 1 {name=l250 lab=gip}
C {devices/lab_pin.sym} 220 2800 0 1 {name=l251 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2800 0 0 {name=MNT2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l252 lab=refp}
C {devices/lab_pin.sym} 380 2800 0 0 {name=l253 lab=swap}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l254 lab=gip}
C {devices/lab_pin.sym} 420 2800 0 1 {name=l255 lab=vss}
T {refp to gip, swapped} 440 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2800 0 0 {name=MPT2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2770 0 1 {name=l256 lab=refp}
C {devices/lab_pin.sym} 580 2800 0 0 {name=l257 lab=swap_b}
C {devices/lab_pin.sym} 620 2830 0 1 {name=l258 lab=gip}
C {devices/lab_pin.sym} 620 2800 0 1 {name=l259 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2800 0 0 {name=MNT3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2770 0 1 {name=l260 lab=refp}
C {devices/lab_pin.sym} 780 2800 0 0 {name=l261 lab=swap_b}
C {devices/lab_pin.sym} 820 2830 0 1 {name=l262 lab=grp}
C {devices/lab_pin.sym} 820 2800 0 1 {name=l263 lab=vss}
T {refp to grp} 840 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 2800 0 0 {name=MPT3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 1 {name=l264 lab=refp}
C {devices/lab_pin.sym} 980 2800 0 0 {name=l265 lab=swap}
C {devices/lab_pin.sym} 1020 2830 0 1 {name=l266 lab=grp}
C {devices/lab_pin.sym} 1020 2800 0 1 {name=l267 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2800 0 0 {name=MNT4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2770 0 1 {name=l268 lab=inp}
C {devices/lab_pin.sym} 1180 2800 0 0 {name=l269 lab=swap}
C {devices/lab_pin.sym} 1220 2830 0 1 {name=l270 lab=grp}
C {devices/lab_pin.sym} 1220 2800 0 1 {name=l271 lab=vss}
T {inp to grp, swapped} 1240 2750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2800 0 0 {name=MPT4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2770 0 1 {name=l272 lab=inp}
C {devices/lab_pin.sym} 1380 2800 0 0 {name=l273 lab=swap_b}
C {devices/lab_pin.sym} 1420 2830 0 1 {name=l274 lab=grp}
C {devices/lab_pin.sym} 1420 2800 0 1 {name=l275 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=MNT5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3070 0 1 {name=l276 lab=inn}
C {devices/lab_pin.sym} -20 3100 0 0 {name=l277 lab=swap_b}
C {devices/lab_pin.sym} 20 3130 0 1 {name=l278 lab=gin}
C {devices/lab_pin.sym} 20 3100 0 1 {name=l279 lab=vss}
T {inn to gin} 40 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 3100 0 0 {name=MPT5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3070 0 1 {name=l280 lab=inn}
C {devices/lab_pin.sym} 180 3100 0 0 {name=l281 lab=swap}
C {devices/lab_pin.sym} 220 3130 0 1 {name=l282 lab=gin}
C {devices/lab_pin.sym} 220 3100 0 1 {name=l283 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 3100 0 0 {name=MNT6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3070 0 1 {name=l284 lab=refn}
C {devices/lab_pin.sym} 380 3100 0 0 {name=l285 lab=swap}
C {devices/lab_pin.sym} 420 3130 0 1 {name=l286 lab=gin}
C {devices/lab_pin.sym} 420 3100 0 1 {name=l287 lab=vss}
T {refn to gin, swapped} 440 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3100 0 0 {name=MPT6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3070 0 1 {name=l288 lab=refn}
C {devices/lab_pin.sym} 580 3100 0 0 {name=l289 lab=swap_b}
C {devices/lab_pin.sym} 620 3130 0 1 {name=l290 lab=gin}
C {devices/lab_pin.sym} 620 3100 0 1 {name=l291 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3100 0 0 {name=MNT7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3070 0 1 {name=l292 lab=refn}
C {devices/lab_pin.sym} 780 3100 0 0 {name=l293 lab=swap_b}
C {devices/lab_pin.sym} 820 3130 0 1 {name=l294 lab=grn}
C {devices/lab_pin.sym} 820 3100 0 1 {name=l295 lab=vss}
T {refn to grn} 840 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3100 0 0 {name=MPT7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3070 0 1 {name=l296 lab=refn}
C {devices/lab_pin.sym} 980 3100 0 0 {name=l297 lab=swap}
C {devices/lab_pin.sym} 1020 3130 0 1 {name=l298 lab=grn}
C {devices/lab_pin.sym} 1020 3100 0 1 {name=l299 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3100 0 0 {name=MNT8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3070 0 1 {name=l300 lab=inn}
C {devices/lab_pin.sym} 1180 3100 0 0 {name=l301 lab=swap}
C {devices/lab_pin.sym} 1220 3130 0 1 {name=l302 lab=grn}
C {devices/lab_pin.sym} 1220 3100 0 1 {name=l303 lab=vss}
T {inn to grn, swapped} 1240 3050 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 3100 0 0 {name=MPT8 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3070 0 1 {name=l304 lab=inn}
C {devices/lab_pin.sym} 1380 3100 0 0 {name=l305 lab=swap_b}
C {devices/lab_pin.sym} 1420 3130 0 1 {name=l306 lab=grn}
C {devices/lab_pin.sym} 1420 3100 0 1 {name=l307 lab=vdd}
T {Swap control and output select} 0 3280 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3400 0 0 {name=MPSW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3370 0 1 {name=l308 lab=vdd}
C {devices/lab_pin.sym} -20 3400 0 0 {name=l309 lab=swap}
C {devices/lab_pin.sym} 20 3430 0 1 {name=l310 lab=swap_b}
C {devices/lab_pin.sym} 20 3400 0 1 {name=l311 lab=vdd}
T {swap_b} 40 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 3400 0 0 {name=MNSW L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 3370 0 1 {name=l312 lab=swap_b}
C {devices/lab_pin.sym} 180 3400 0 0 {name=l313 lab=swap}
C {devices/lab_pin.sym} 220 3430 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 220 3400 0 1 {name=l315 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 3400 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l316 lab=oa}
C {devices/lab_pin.sym} 380 3400 0 0 {name=l317 lab=swap_b}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l318 lab=out}
C {devices/lab_pin.sym} 420 3400 0 1 {name=l319 lab=vss}
T {oa to out} 440 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3400 0 0 {name=MPO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 3370 0 1 {name=l320 lab=oa}
C {devices/lab_pin.sym} 580 3400 0 0 {name=l321 lab=swap}
C {devices/lab_pin.sym} 620 3430 0 1 {name=l322 lab=out}
C {devices/lab_pin.sym} 620 3400 0 1 {name=l323 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 3400 0 0 {name=MNO2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3370 0 1 {name=l324 lab=ob}
C {devices/lab_pin.sym} 780 3400 0 0 {name=l325 lab=swap}
C {devices/lab_pin.sym} 820 3430 0 1 {name=l326 lab=out}
C {devices/lab_pin.sym} 820 3400 0 1 {name=l327 lab=vss}
T {ob to out, swapped} 840 3350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3400 0 0 {name=MPO2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3370 0 1 {name=l328 lab=ob}
C {devices/lab_pin.sym} 980 3400 0 0 {name=l329 lab=swap_b}
C {devices/lab_pin.sym} 1020 3430 0 1 {name=l330 lab=out}
C {devices/lab_pin.sym} 1020 3400 0 1 {name=l331 lab=vdd}
