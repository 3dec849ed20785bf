v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/gen_periph.py (sizes in xschem/gen/sizes.py): change those, then rerun it.} -600 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} -600 40 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=CKR}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VSSA}
T {kt_clkbuf: CK = I2(I1(CLK)), two inversions; CKB = I3(TG(CLK)), an always-on transmission gate and one inversion; CKR = IR(I1(CLK)). Both phases go through two stages, so CK/CKB skew tracks over the corners (-16..-7 ps at tt, ss 1.62 V -40/125 C, ff 1.98 V 125 C, with the core of 24 Dec 21:39). Loads, from the core's netlists: CK 7.5 um of gate plus two 3x3 um MIM kickback caps to DP/DN (~35 fF with ~5 fF wiring), CKB 5 um of gate (~15 fF), CKR the flop's clock inverter (~6 fF). CLK to CK 71 ps rising at tt; 26.5 uA at 200 MHz, loads included.} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN_I1 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSSA}
T {I1 3/5: drives I2 and IR (~30 fF, fanout ~3); nfet strong enough for CK to rise ~70 ps after CLK, pfet so that CK falls with CKB rising} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 100 0 0 {name=MP_I1 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 130 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} 230 100 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 270 70 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 270 100 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN_I2 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=CK}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 520 130 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 520 100 0 0 {name=l12 lab=VSSA}
T {I2 5/9.5: CK (~35 fF: FIA tail and charge gates, latch reset pfets, the kickback MIMs), fanout ~2.5} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MP_I2 L=0.15 W=9.5 nf=2 mult=1 ad=1.3775 as=2.755 pd=10.08 ps=20.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 130 0 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 730 100 0 0 {name=l14 lab=N1}
C {devices/lab_pin.sym} 770 70 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 770 100 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN_TG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l17 lab=M1}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l19 lab=CLK}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l20 lab=VSSA}
T {TG 1/1, always on: stands in for I1 in the CKB path (its R_on times I3's gate ~ I1's delay), so both phases see two stages} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 100 0 0 {name=MP_TG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 130 0 0 {name=l21 lab=M1}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l23 lab=CLK}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_I3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=CKB}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=M1}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSSA}
T {I3 1.5/1.6: CKB (~15 fF: FIA tail, charge and reset gates); pfet weak so that CKB rises with CK's slower falling edge} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MP_I3 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 0 {name=l29 lab=CKB}
C {devices/lab_pin.sym} 230 300 0 0 {name=l30 lab=M1}
C {devices/lab_pin.sym} 270 270 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 270 300 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN_IR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l33 lab=CKR}
C {devices/lab_pin.sym} 480 300 0 0 {name=l34 lab=N1}
C {devices/lab_pin.sym} 520 330 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 520 300 0 0 {name=l36 lab=VSSA}
T {IR 0.42/0.84: CKR, in phase with CK, for the retiming flop's clock inverter (~6 fF)} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=MP_IR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 330 0 0 {name=l37 lab=CKR}
C {devices/lab_pin.sym} 730 300 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 770 270 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 770 300 0 0 {name=l40 lab=VDDA}
