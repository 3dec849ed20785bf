v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/gen_periph.py (sizes in xschem/gen/sizes.py): change those, then rerun it.} -600 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=CKR}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VSSA}
T {kt_retime_ff: falling-edge master-slave flop of transmission gates. CKR high: master transparent (A = D), slave holds; CKR falls: master holds, slave passes B = not D to C, Q = not C = D. Local clock inverters CB, CI.} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN_CB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=CB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=CKR}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSSA}
T {local clock inverters 0.42/0.84: CB = not CKR, CI = CKR buffered; each drives 4 TG gates} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 100 0 0 {name=MP_CB L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 130 0 0 {name=l5 lab=CB}
C {devices/lab_pin.sym} 230 100 0 0 {name=l6 lab=CKR}
C {devices/lab_pin.sym} 270 70 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 270 100 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN_CI L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=CI}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=CB}
C {devices/lab_pin.sym} 520 130 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 520 100 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 750 100 0 0 {name=MP_CI L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 130 0 0 {name=l13 lab=CI}
C {devices/lab_pin.sym} 730 100 0 0 {name=l14 lab=CB}
C {devices/lab_pin.sym} 770 70 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 770 100 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN_TM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l17 lab=A}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=CI}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l19 lab=D}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l20 lab=VSSA}
T {master input TG 0.42/0.42, on while CKR high (drives one minimum inverter)} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 100 0 0 {name=MP_TM L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 130 0 0 {name=l21 lab=A}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l22 lab=CB}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l23 lab=D}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=B}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSSA}
T {master forward inverter} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=MP_M1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 0 {name=l29 lab=B}
C {devices/lab_pin.sym} 230 300 0 0 {name=l30 lab=A}
C {devices/lab_pin.sym} 270 270 0 0 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 270 300 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=MN_M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l33 lab=AF}
C {devices/lab_pin.sym} 480 300 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 520 330 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 520 300 0 0 {name=l36 lab=VSSA}
T {master feedback inverter, minimum (switched by its TG, no contention)} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=MP_M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 330 0 0 {name=l37 lab=AF}
C {devices/lab_pin.sym} 730 300 0 0 {name=l38 lab=B}
C {devices/lab_pin.sym} 770 270 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 770 300 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN_TMF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l41 lab=A}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 lab=CB}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l43 lab=AF}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l44 lab=VSSA}
T {master feedback TG, on while CKR low} 940 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 300 0 0 {name=MP_TMF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l45 lab=A}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l46 lab=CI}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l47 lab=AF}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=MN_TS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l49 lab=C}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=CB}
C {devices/lab_pin.sym} 20 530 0 0 {name=l51 lab=B}
C {devices/lab_pin.sym} 20 500 0 0 {name=l52 lab=VSSA}
T {slave input TG, on while CKR low} -60 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=MP_TS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 530 0 0 {name=l53 lab=C}
C {devices/lab_pin.sym} 230 500 0 0 {name=l54 lab=CI}
C {devices/lab_pin.sym} 270 470 0 0 {name=l55 lab=B}
C {devices/lab_pin.sym} 270 500 0 0 {name=l56 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=MN_S1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 470 0 0 {name=l57 lab=Q}
C {devices/lab_pin.sym} 480 500 0 0 {name=l58 lab=C}
C {devices/lab_pin.sym} 520 530 0 0 {name=l59 lab=VSSA}
C {devices/lab_pin.sym} 520 500 0 0 {name=l60 lab=VSSA}
T {slave forward inverter 0.84/1.68 drives Q (DEC: the OR gate and kt_cal's input); clock-to-Q 0.10-0.28 ns} 440 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 500 0 0 {name=MP_S1 L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 530 0 0 {name=l61 lab=Q}
C {devices/lab_pin.sym} 730 500 0 0 {name=l62 lab=C}
C {devices/lab_pin.sym} 770 470 0 0 {name=l63 lab=VDDA}
C {devices/lab_pin.sym} 770 500 0 0 {name=l64 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MN_S2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l65 lab=CF}
C {devices/lab_pin.sym} 980 500 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l68 lab=VSSA}
T {slave feedback inverter, minimum} 940 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 500 0 0 {name=MP_S2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 530 0 0 {name=l69 lab=CF}
C {devices/lab_pin.sym} 1230 500 0 0 {name=l70 lab=Q}
C {devices/lab_pin.sym} 1270 470 0 0 {name=l71 lab=VDDA}
C {devices/lab_pin.sym} 1270 500 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN_TSF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l73 lab=C}
C {devices/lab_pin.sym} -20 700 0 0 {name=l74 lab=CI}
C {devices/lab_pin.sym} 20 730 0 0 {name=l75 lab=CF}
C {devices/lab_pin.sym} 20 700 0 0 {name=l76 lab=VSSA}
T {slave feedback TG, on while CKR high} -60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 700 0 0 {name=MP_TSF L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 730 0 0 {name=l77 lab=C}
C {devices/lab_pin.sym} 230 700 0 0 {name=l78 lab=CB}
C {devices/lab_pin.sym} 270 670 0 0 {name=l79 lab=CF}
C {devices/lab_pin.sym} 270 700 0 0 {name=l80 lab=VDDA}
