* Track-and-hold switch load

.subckt th_load gate vsrc vss
xswitch hold gate src vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
* Two 101 ohm strips in parallel give the 50 ohm source resistance.
xsource src vsrc vss sky130_fd_pr__res_high_po W=5.73 L=0.5 mult=2 m=2
xhold hold vss sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7 MF=1 m=1
.ends th_load
