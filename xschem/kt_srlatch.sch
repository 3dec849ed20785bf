v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/gen_periph.py (sizes in xschem/gen/sizes.py): change those, then rerun it.} -600 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=LP}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=LN}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSSA}
T {kt_srlatch: an inverter on each of LP and LN (S = not LP, R = not LN), then cross-coupled NORs (QB = NOR(S, Q), Q = NOR(R, QB)). LP falls: Q = 1 (TRIP); LN falls: Q = 0; both high: hold. LP and LN each see one inverter's gates only, whose output is low while LP/LN are high whatever the latch holds: the load on LP/LN does not depend on the stored decision (the NAND latch it replaces loaded them with a state-dependent stack and Miller charge: 2 mV of hysteresis).} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN_IP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=S}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=LP}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSSA}
T {input inverters nfet 0.84 / pfet 0.42: ~2 fF on LP/LN, equal both sides; strong nfet, weak pfet put the threshold near 0.6 V, so the common dip of LP and LN while the latch regenerates does not set S or R} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 100 0 0 {name=MP_IP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 130 0 0 {name=l5 lab=S}
C {devices/lab_pin.sym} 230 100 0 0 {name=l6 lab=LP}
C {devices/lab_pin.sym} 270 70 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 270 100 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN_IN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=R}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=LN}
C {devices/lab_pin.sym} 520 130 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 520 100 0 0 {name=l12 lab=VSSA}
T {mirror of the LP inverter, same sizes} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MP_IN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 130 0 0 {name=l13 lab=R}
C {devices/lab_pin.sym} 730 100 0 0 {name=l14 lab=LN}
C {devices/lab_pin.sym} 770 70 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 770 100 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN_BS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=S}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l20 lab=VSSA}
T {NOR QB = NOR(S, Q): nfets 0.42 minimum, series pfets 0.84 (stack of two, hole mobility ~1/2); it drives only the other NOR (and QB), well within the half period left after the decision} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 100 0 0 {name=MN_BQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l21 lab=QB}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 1270 130 0 0 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MP_BS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l25 lab=XB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=S}
C {devices/lab_pin.sym} 20 270 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MP_BQ L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 0 {name=l29 lab=QB}
C {devices/lab_pin.sym} 230 300 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 270 270 0 0 {name=l31 lab=XB}
C {devices/lab_pin.sym} 270 300 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN_QR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l33 lab=Q}
C {devices/lab_pin.sym} 480 300 0 0 {name=l34 lab=R}
C {devices/lab_pin.sym} 520 330 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 520 300 0 0 {name=l36 lab=VSSA}
T {NOR Q = NOR(R, QB): mirror of the QB NOR; Q also drives kt_retime_ff's input gate} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=MN_QB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l37 lab=Q}
C {devices/lab_pin.sym} 730 300 0 0 {name=l38 lab=QB}
C {devices/lab_pin.sym} 770 330 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 770 300 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP_QR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l41 lab=XQ}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 lab=R}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1250 300 0 0 {name=MP_QB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l45 lab=Q}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l46 lab=QB}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l47 lab=XQ}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l48 lab=VDDA}
