v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/gen_core.py (sizes in xschem/gen/sizes_core.py): change those, then rerun it.} -400 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=DP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=LP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=LN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSSA}
T {kt_latch: StrongARM-like latch without tail. DP/DN start at 0 V, so the input pair is off until the FIA outputs rise; DP's input discharges SP under LP, so LP falls first when INP > INN. CK low: LP, LN reset to VDDA; SP, SN precharge to VDDA - Vtn through the cross nMOS (no inner reset devices: faster, and LP's load acts sooner).} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN_INP L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=SP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=DP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
T {latch inputs, lvt: trigger once DP/DN pass ~0.45 V at tt, which sets the FIA gain at latch trigger (~6) and with it the trim law} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN_INN L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=SN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=VSSA}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=DN}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN_XP L=0.15 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=LP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=SP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=LN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSSA}
T {cross-coupled nMOS: regeneration; wide, so LP's own capacitance (~49 fF) keeps a 3 fF trim unit at x = 0.06} 340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN_XN L=0.15 W=6.0 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=LN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=SN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=LP}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP_XP L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=LP}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=LN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
T {cross-coupled pMOS: restore the winner to VDDA} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP_XN L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=LN}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=LP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP_RLP L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=LP}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=CK}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDDA}
T {reset pMOS, CK low: LP/LN to VDDA with full trim within the low phase; SP/SN precharge through the cross nMOS} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP_RLN L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=LN}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l30 lab=VDDA}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=CK}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDDA}
