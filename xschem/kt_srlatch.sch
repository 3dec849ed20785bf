v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SR latch of the decision. LP low sets Q, LN low clears it.} 40 -480 0 0 0.3 0.3 {}
T {MN_IP, MP_IP 0.84/0.42 (~2 fF on LP, the same on LN).
Strong nfet and weak pfet put the threshold near
0.6 V, so the common dip of LP and LN while the
latch regenerates sets neither S nor R.} 250 -340 0 0 0.2 0.2 {}
T {NOR QB = NOR(S, Q). Minimum nfets 0.42, series
pfets 0.84 (stack of two). It drives only the other
NOR and QB, well within the half period left after
the decision.} 780 -340 0 0 0.2 0.2 {}
T {MN_IN, MP_IN the same as the LP inverter} 250 300 0 0 0.2 0.2 {}
T {NOR Q = NOR(R, QB), a mirror of the QB NOR.
Q also drives the input gate of kt_retime_ff.} 780 300 0 0 0.2 0.2 {}
N 40 -360 220 -360 {lab=VDDA}
N 220 -360 660 -360 {lab=VDDA}
N 220 -360 220 -170 {lab=VDDA}
N 220 -140 280 -140 {lab=VDDA}
N 220 130 220 220 {lab=VSSA}
N 220 100 280 100 {lab=VSSA}
N 40 -20 120 -20 {lab=LP}
N 120 -140 120 -20 {lab=LP}
N 120 -20 120 100 {lab=LP}
N 120 -140 180 -140 {lab=LP}
N 120 100 180 100 {lab=LP}
N 220 -110 220 -20 {lab=S}
N 220 -20 220 70 {lab=S}
N 220 -20 400 -20 {lab=S}
N 400 -20 540 -20 {lab=S}
N 540 -260 540 -20 {lab=S}
N 540 -20 540 100 {lab=S}
N 540 -260 620 -260 {lab=S}
N 540 100 620 100 {lab=S}
N 660 -360 660 -290 {lab=VDDA}
N 660 -260 720 -260 {lab=VDDA}
N 660 -230 660 -200 {lab=XB}
N 660 -200 660 -170 {lab=XB}
N 660 -140 720 -140 {lab=VDDA}
N 660 -110 660 -20 {lab=QB}
N 660 -20 660 70 {lab=QB}
N 660 -20 880 -20 {lab=QB}
N 880 -20 880 70 {lab=QB}
N 880 -20 1100 -20 {lab=QB}
N 660 130 660 220 {lab=VSSA}
N 660 100 720 100 {lab=VSSA}
N 880 130 880 220 {lab=VSSA}
N 880 100 940 100 {lab=VSSA}
N 100 220 220 220 {lab=VSSA}
N 220 220 660 220 {lab=VSSA}
N 660 220 880 220 {lab=VSSA}
N 100 280 220 280 {lab=VDDA}
N 220 280 660 280 {lab=VDDA}
N 220 280 220 470 {lab=VDDA}
N 220 500 280 500 {lab=VDDA}
N 220 770 220 860 {lab=VSSA}
N 220 740 280 740 {lab=VSSA}
N 40 620 120 620 {lab=LN}
N 120 500 120 620 {lab=LN}
N 120 620 120 740 {lab=LN}
N 120 500 180 500 {lab=LN}
N 120 740 180 740 {lab=LN}
N 220 530 220 620 {lab=R}
N 220 620 220 710 {lab=R}
N 220 620 400 620 {lab=R}
N 400 620 540 620 {lab=R}
N 540 380 540 620 {lab=R}
N 540 620 540 740 {lab=R}
N 540 380 620 380 {lab=R}
N 540 740 620 740 {lab=R}
N 660 280 660 350 {lab=VDDA}
N 660 380 720 380 {lab=VDDA}
N 660 410 660 440 {lab=XQ}
N 660 440 660 470 {lab=XQ}
N 660 500 720 500 {lab=VDDA}
N 660 530 660 620 {lab=Q}
N 660 620 660 710 {lab=Q}
N 660 620 880 620 {lab=Q}
N 880 620 880 710 {lab=Q}
N 880 620 1100 620 {lab=Q}
N 660 770 660 860 {lab=VSSA}
N 660 740 720 740 {lab=VSSA}
N 880 770 880 860 {lab=VSSA}
N 880 740 940 740 {lab=VSSA}
N 40 860 220 860 {lab=VSSA}
N 220 860 660 860 {lab=VSSA}
N 660 860 880 860 {lab=VSSA}
C {devices/ipin.sym} 40 -20 0 0 {name=p1 lab=LP}
C {devices/ipin.sym} 40 620 0 0 {name=p2 lab=LN}
C {devices/opin.sym} 1100 620 0 0 {name=p3 lab=Q}
C {devices/opin.sym} 1100 -20 0 0 {name=p4 lab=QB}
C {devices/iopin.sym} 40 -360 2 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} 40 860 2 0 {name=p6 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN_IP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MP_IP L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 740 0 0 {name=MN_IN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=MP_IN L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 100 0 0 {name=MN_BS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 100 0 0 {name=MN_BQ L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -260 0 0 {name=MP_BS L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 -140 0 0 {name=MP_BQ L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 740 0 0 {name=MN_QR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 740 0 0 {name=MN_QB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 380 0 0 {name=MP_QR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 640 500 0 0 {name=MP_QB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 280 100 0 1 {name=l2 lab=VSSA}
C {devices/lab_wire.sym} 400 -20 0 0 {name=l3 lab=S}
C {devices/lab_pin.sym} 720 -260 0 1 {name=l4 lab=VDDA}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l5 lab=Q}
C {devices/lab_wire.sym} 660 -200 0 0 {name=l6 lab=XB}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 720 100 0 1 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} 840 100 0 0 {name=l9 lab=Q}
C {devices/lab_pin.sym} 940 100 0 1 {name=l10 lab=VSSA}
C {devices/lab_pin.sym} 100 220 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 100 280 0 0 {name=l12 lab=VDDA}
C {devices/lab_pin.sym} 280 500 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 280 740 0 1 {name=l14 lab=VSSA}
C {devices/lab_wire.sym} 400 620 0 0 {name=l15 lab=R}
C {devices/lab_pin.sym} 720 380 0 1 {name=l16 lab=VDDA}
C {devices/lab_pin.sym} 620 500 0 0 {name=l17 lab=QB}
C {devices/lab_wire.sym} 660 440 0 0 {name=l18 lab=XQ}
C {devices/lab_pin.sym} 720 500 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 720 740 0 1 {name=l20 lab=VSSA}
C {devices/lab_pin.sym} 840 740 0 0 {name=l21 lab=QB}
C {devices/lab_pin.sym} 940 740 0 1 {name=l22 lab=VSSA}
