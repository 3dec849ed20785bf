v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Retiming flop, master-slave. Q takes D on the falling edge of CKR.} 40 -620 0 0 0.3 0.3 {}
T {Local clock inverters 0.42/0.84. CB = not CKR, CI = CKR buffered.
Each drives four TG gates.} 640 -420 0 0 0.2 0.2 {}
T {TM 0.42/0.42, on while CKR is high.
It drives one minimum inverter.} 140 160 0 0 0.2 0.2 {}
T {Master forward inverter 0.42/0.84} 560 -200 0 0 0.2 0.2 {}
T {TMF, master feedback TG, on while CKR is low.
M2 minimum, switched by TMF, so no contention.} 460 460 0 0 0.2 0.2 {}
T {TS 0.42/0.42, on while CKR is low} 940 -200 0 0 0.2 0.2 {}
T {S1 0.84/1.68 drives Q (DEC, the OR gate and kt_cal's input).
Clock-to-Q 0.10-0.28 ns.} 1300 -200 0 0 0.2 0.2 {}
T {TSF, slave feedback TG, on while CKR is high.
S2 minimum.} 1260 460 0 0 0.2 0.2 {}
N 40 -360 140 -360 {lab=CKR}
N 140 -420 140 -360 {lab=CKR}
N 140 -360 140 -300 {lab=CKR}
N 140 -420 180 -420 {lab=CKR}
N 140 -300 180 -300 {lab=CKR}
N 220 -470 220 -450 {lab=VDDA}
N 220 -420 280 -420 {lab=VDDA}
N 220 -270 220 -250 {lab=VSSA}
N 220 -300 280 -300 {lab=VSSA}
N 220 -390 220 -360 {lab=CB}
N 220 -360 220 -330 {lab=CB}
N 220 -360 300 -360 {lab=CB}
N 300 -360 380 -360 {lab=CB}
N 380 -420 380 -360 {lab=CB}
N 380 -360 380 -300 {lab=CB}
N 380 -420 420 -420 {lab=CB}
N 380 -300 420 -300 {lab=CB}
N 460 -470 460 -450 {lab=VDDA}
N 460 -420 520 -420 {lab=VDDA}
N 460 -270 460 -250 {lab=VSSA}
N 460 -300 520 -300 {lab=VSSA}
N 460 -390 460 -360 {lab=CI}
N 460 -360 460 -330 {lab=CI}
N 460 -360 580 -360 {lab=CI}
N 40 0 180 0 {lab=D}
N 180 -120 180 0 {lab=D}
N 180 0 180 120 {lab=D}
N 180 -120 320 -120 {lab=D}
N 320 -120 320 -90 {lab=D}
N 180 120 320 120 {lab=D}
N 320 90 320 120 {lab=D}
N 320 -30 320 0 {lab=A}
N 320 0 320 30 {lab=A}
N 320 -60 380 -60 {lab=VDDA}
N 320 60 380 60 {lab=VSSA}
N 320 0 380 0 {lab=A}
N 380 0 440 0 {lab=A}
N 440 0 560 0 {lab=A}
N 440 0 440 300 {lab=A}
N 560 -60 560 0 {lab=A}
N 560 0 560 60 {lab=A}
N 560 -60 600 -60 {lab=A}
N 560 60 600 60 {lab=A}
N 640 -110 640 -90 {lab=VDDA}
N 640 -60 700 -60 {lab=VDDA}
N 640 90 640 110 {lab=VSSA}
N 640 60 700 60 {lab=VSSA}
N 640 -30 640 0 {lab=B}
N 640 0 640 30 {lab=B}
N 640 0 800 0 {lab=B}
N 800 0 900 0 {lab=B}
N 900 0 960 0 {lab=B}
N 960 -120 960 0 {lab=B}
N 960 0 960 120 {lab=B}
N 960 -120 1100 -120 {lab=B}
N 1100 -120 1100 -90 {lab=B}
N 960 120 1100 120 {lab=B}
N 1100 90 1100 120 {lab=B}
N 1100 -30 1100 0 {lab=C}
N 1100 0 1100 30 {lab=C}
N 1100 -60 1160 -60 {lab=VDDA}
N 1100 60 1160 60 {lab=VSSA}
N 1100 0 1180 0 {lab=C}
N 1180 0 1240 0 {lab=C}
N 1240 0 1360 0 {lab=C}
N 1240 0 1240 300 {lab=C}
N 1360 -60 1360 0 {lab=C}
N 1360 0 1360 60 {lab=C}
N 1360 -60 1400 -60 {lab=C}
N 1360 60 1400 60 {lab=C}
N 1440 -110 1440 -90 {lab=VDDA}
N 1440 -60 1500 -60 {lab=VDDA}
N 1440 90 1440 110 {lab=VSSA}
N 1440 60 1500 60 {lab=VSSA}
N 1440 -30 1440 0 {lab=Q}
N 1440 0 1440 30 {lab=Q}
N 1440 0 1700 0 {lab=Q}
N 1700 0 1800 0 {lab=Q}
N 440 300 560 300 {lab=A}
N 560 270 560 300 {lab=A}
N 560 300 560 330 {lab=A}
N 500 240 560 240 {lab=VDDA}
N 500 360 560 360 {lab=VSSA}
N 700 180 700 300 {lab=AF}
N 700 300 700 420 {lab=AF}
N 560 180 700 180 {lab=AF}
N 560 180 560 210 {lab=AF}
N 560 420 700 420 {lab=AF}
N 560 390 560 420 {lab=AF}
N 700 300 760 300 {lab=AF}
N 760 300 820 300 {lab=AF}
N 820 270 820 300 {lab=AF}
N 820 300 820 330 {lab=AF}
N 820 190 820 210 {lab=VDDA}
N 820 390 820 410 {lab=VSSA}
N 760 240 820 240 {lab=VDDA}
N 760 360 820 360 {lab=VSSA}
N 900 0 900 240 {lab=B}
N 900 240 900 360 {lab=B}
N 860 240 900 240 {lab=B}
N 860 360 900 360 {lab=B}
N 1240 300 1360 300 {lab=C}
N 1360 270 1360 300 {lab=C}
N 1360 300 1360 330 {lab=C}
N 1300 240 1360 240 {lab=VDDA}
N 1300 360 1360 360 {lab=VSSA}
N 1500 180 1500 300 {lab=CF}
N 1500 300 1500 420 {lab=CF}
N 1360 180 1500 180 {lab=CF}
N 1360 180 1360 210 {lab=CF}
N 1360 420 1500 420 {lab=CF}
N 1360 390 1360 420 {lab=CF}
N 1500 300 1560 300 {lab=CF}
N 1560 300 1620 300 {lab=CF}
N 1620 270 1620 300 {lab=CF}
N 1620 300 1620 330 {lab=CF}
N 1620 190 1620 210 {lab=VDDA}
N 1620 390 1620 410 {lab=VSSA}
N 1560 240 1620 240 {lab=VDDA}
N 1560 360 1620 360 {lab=VSSA}
N 1700 0 1700 240 {lab=Q}
N 1700 240 1700 360 {lab=Q}
N 1660 240 1700 240 {lab=Q}
N 1660 360 1700 360 {lab=Q}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} 40 -360 0 0 {name=p2 lab=CKR}
C {devices/opin.sym} 1800 0 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} 40 -520 2 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} 40 520 2 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN_CB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MP_CB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 440 -300 0 0 {name=MN_CI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 -420 0 0 {name=MP_CI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=MN_TM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP_TM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 60 0 0 {name=MN_M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -60 0 0 {name=MP_M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 360 0 1 {name=MN_M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 240 0 1 {name=MP_M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 580 360 0 1 {name=MN_TMF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 580 240 0 1 {name=MP_TMF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1080 60 0 0 {name=MN_TS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -60 0 0 {name=MP_TS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 60 0 0 {name=MN_S1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -60 0 0 {name=MP_S1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1640 360 0 1 {name=MN_S2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1640 240 0 1 {name=MP_S2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1380 360 0 1 {name=MN_TSF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1380 240 0 1 {name=MP_TSF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l4 lab=VSSA}
C {devices/lab_wire.sym} 300 -360 0 0 {name=l5 lab=CB}
C {devices/lab_pin.sym} 460 -470 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l9 lab=VSSA}
C {devices/lab_pin.sym} 580 -360 0 1 {name=l10 lab=CI}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l11 lab=CB}
C {devices/lab_pin.sym} 280 60 0 0 {name=l12 lab=CI}
C {devices/lab_pin.sym} 380 -60 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 380 60 0 1 {name=l14 lab=VSSA}
C {devices/lab_wire.sym} 380 0 0 0 {name=l15 lab=A}
C {devices/lab_pin.sym} 640 -110 0 1 {name=l16 lab=VDDA}
C {devices/lab_pin.sym} 700 -60 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 640 110 0 1 {name=l18 lab=VSSA}
C {devices/lab_pin.sym} 700 60 0 1 {name=l19 lab=VSSA}
C {devices/lab_wire.sym} 800 0 0 0 {name=l20 lab=B}
C {devices/lab_pin.sym} 1060 -60 0 0 {name=l21 lab=CI}
C {devices/lab_pin.sym} 1060 60 0 0 {name=l22 lab=CB}
C {devices/lab_pin.sym} 1160 -60 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1160 60 0 1 {name=l24 lab=VSSA}
C {devices/lab_wire.sym} 1180 0 0 0 {name=l25 lab=C}
C {devices/lab_pin.sym} 1440 -110 0 1 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 1500 -60 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 1440 110 0 1 {name=l28 lab=VSSA}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 600 240 0 1 {name=l30 lab=CI}
C {devices/lab_pin.sym} 600 360 0 1 {name=l31 lab=CB}
C {devices/lab_pin.sym} 500 240 0 0 {name=l32 lab=VDDA}
C {devices/lab_pin.sym} 500 360 0 0 {name=l33 lab=VSSA}
C {devices/lab_wire.sym} 760 300 0 0 {name=l34 lab=AF}
C {devices/lab_pin.sym} 820 190 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 820 410 0 1 {name=l36 lab=VSSA}
C {devices/lab_pin.sym} 760 240 0 0 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 760 360 0 0 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 1400 240 0 1 {name=l39 lab=CB}
C {devices/lab_pin.sym} 1400 360 0 1 {name=l40 lab=CI}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 1300 360 0 0 {name=l42 lab=VSSA}
C {devices/lab_wire.sym} 1560 300 0 0 {name=l43 lab=CF}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l44 lab=VDDA}
C {devices/lab_pin.sym} 1620 410 0 1 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 1560 240 0 0 {name=l46 lab=VDDA}
C {devices/lab_pin.sym} 1560 360 0 0 {name=l47 lab=VSSA}
