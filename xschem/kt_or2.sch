v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Y = A OR B: a NOR and an inverter} 40 -480 0 0 0.3 0.3 {}
T {MP_A, MP_B: two in series at 4x the nfet
width (stack of two, hole mobility ~1/2)} 330 -330 0 0 0.2 0.2 {}
T {MN_O, MP_O 3/6: SHORT (~230 fF
of TG gates) rises 0.17-0.25 ns
after the input over the corners} 790 -210 0 0 0.2 0.2 {}
N 40 -360 220 -360 {lab=VDDA}
N 220 -360 700 -360 {lab=VDDA}
N 40 220 220 220 {lab=VSSA}
N 220 220 420 220 {lab=VSSA}
N 420 220 700 220 {lab=VSSA}
N 40 -260 180 -260 {lab=A}
N 40 -140 180 -140 {lab=B}
N 220 -360 220 -290 {lab=VDDA}
N 220 -230 220 -200 {lab=X}
N 220 -200 220 -170 {lab=X}
N 220 -110 220 -20 {lab=NY}
N 220 -20 220 70 {lab=NY}
N 220 -20 420 -20 {lab=NY}
N 420 -20 420 70 {lab=NY}
N 420 -20 520 -20 {lab=NY}
N 520 -20 600 -20 {lab=NY}
N 220 130 220 220 {lab=VSSA}
N 420 130 420 220 {lab=VSSA}
N 220 -260 280 -260 {lab=VDDA}
N 220 -140 280 -140 {lab=VDDA}
N 220 100 280 100 {lab=VSSA}
N 420 100 480 100 {lab=VSSA}
N 600 -140 600 -20 {lab=NY}
N 600 -20 600 100 {lab=NY}
N 600 -140 660 -140 {lab=NY}
N 600 100 660 100 {lab=NY}
N 700 -360 700 -170 {lab=VDDA}
N 700 -110 700 -20 {lab=Y}
N 700 -20 700 70 {lab=Y}
N 700 -20 900 -20 {lab=Y}
N 700 130 700 220 {lab=VSSA}
N 700 -140 760 -140 {lab=VDDA}
N 700 100 760 100 {lab=VSSA}
C {devices/ipin.sym} 40 -260 0 0 {name=p1 lab=A}
C {devices/ipin.sym} 40 -140 0 0 {name=p2 lab=B}
C {devices/opin.sym} 900 -20 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} 40 -360 2 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} 40 220 2 0 {name=p5 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MP_A L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 0 0 {name=MP_B L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MN_A L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN_B L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MN_O L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 680 -140 0 0 {name=MP_O L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 220 -200 0 0 {name=l1 lab=X}
C {devices/lab_wire.sym} 520 -20 0 0 {name=l2 lab=NY}
C {devices/lab_pin.sym} 180 100 0 0 {name=l3 lab=A}
C {devices/lab_pin.sym} 380 100 0 0 {name=l4 lab=B}
C {devices/lab_pin.sym} 280 -260 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 280 -140 0 1 {name=l6 lab=VDDA}
C {devices/lab_pin.sym} 280 100 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 480 100 0 1 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} 760 -140 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 760 100 0 1 {name=l10 lab=VSSA}
