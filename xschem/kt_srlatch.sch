v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=LP}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=LN}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=Q}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSSA}
T {kt_srlatch: cross-coupled NANDs, S_bar = LP, R_bar = LN. LP falls: Q = 1 (TRIP); LN falls: Q = 0; both high: hold. LP and LN each see one nfet and one pfet gate of equal size (~1 fF).} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP_QL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=Q}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=LP}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VDDA}
T {NAND: LP/LN on the nfet next to the output (late input); pfet 0.42 small and nfet stack 0.84 wide put the threshold low, so a common dip of LP and LN during regeneration does not set both outputs} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 100 0 0 {name=MP_QF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 130 0 0 {name=l5 lab=Q}
C {devices/lab_pin.sym} 230 100 0 0 {name=l6 lab=QB}
C {devices/lab_pin.sym} 270 70 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 270 100 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN_QL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=LP}
C {devices/lab_pin.sym} 520 130 0 0 {name=l11 lab=XQ}
C {devices/lab_pin.sym} 520 100 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=MN_QF L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 0 {name=l13 lab=XQ}
C {devices/lab_pin.sym} 730 100 0 0 {name=l14 lab=QB}
C {devices/lab_pin.sym} 770 130 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 770 100 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MP_BL L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l17 lab=QB}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=LN}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l20 lab=VDDA}
T {mirror of the Q NAND, same sizes} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 100 0 0 {name=MP_BF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 130 0 0 {name=l21 lab=QB}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l22 lab=Q}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_BL L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=QB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=LN}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=XB}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=MN_BF L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l29 lab=XB}
C {devices/lab_pin.sym} 230 300 0 0 {name=l30 lab=Q}
C {devices/lab_pin.sym} 270 330 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 270 300 0 0 {name=l32 lab=VSSA}
