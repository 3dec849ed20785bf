v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -600 40 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=CKR}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSSA}
T {kt_clkbuf: CLK -> I1 -> N1; CK = I2(N1) (two inversions); CKB = I3(I4(N1)) (three); CKR = IR(N1) (two). I2 is sized so that its one stage into 150 fF takes as long as I4+I3 into 100 fF: CK/CKB skew < 30 ps at all corners.} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN_I1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSSA}
T {I1 3/6: ~15 fF on the CLK pin; drives I2, I4, IR (fanout ~3.5)} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 100 0 0 {name=MP_I1 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 130 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} 230 100 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 270 70 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 270 100 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN_I2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=CK}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 520 130 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 520 100 0 0 {name=l12 lab=VSSA}
T {I2 4/14: CK (~150 fF); strong pfet for the evaluate edge, weak nfet so CK falls with CKB rising} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MP_I2 L=0.15 W=14 nf=3 mult=1 ad=2.7067 as=2.7067 pd=19.8267 ps=19.8267 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 130 0 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 730 100 0 0 {name=l14 lab=N1}
C {devices/lab_pin.sym} 770 70 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 770 100 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN_I4 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l17 lab=N2}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=N1}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l20 lab=VSSA}
T {I4 3/8: first stage of the CKB path, fast (fanout ~2) so two stages match I2 alone} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 100 0 0 {name=MP_I4 L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 130 0 0 {name=l21 lab=N2}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l22 lab=N1}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_I3 L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=CKB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=N2}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSSA}
T {I3 6/15: CKB (~100 fF); CK/CKB skew -18..+23 ps over the four corners} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MP_I3 L=0.15 W=15 nf=3 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 0 {name=l29 lab=CKB}
C {devices/lab_pin.sym} 230 300 0 0 {name=l30 lab=N2}
C {devices/lab_pin.sym} 270 270 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 270 300 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN_IR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l33 lab=CKR}
C {devices/lab_pin.sym} 480 300 0 0 {name=l34 lab=N1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 520 300 0 0 {name=l36 lab=VSSA}
T {IR 0.84/1.68: CKR, a copy of CK for the retiming flop (~15 fF)} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=MP_IR L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 330 0 0 {name=l37 lab=CKR}
C {devices/lab_pin.sym} 730 300 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 770 270 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 770 300 0 0 {name=l40 lab=VDDA}
