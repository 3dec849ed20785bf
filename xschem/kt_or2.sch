v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/gen_periph.py (sizes in xschem/gen/sizes.py): change those, then rerun it.} -600 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=B}
C {devices/opin.sym} -600 80 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -600 120 0 0 {name=p4 lab=VDDA}
C {devices/iopin.sym} -600 160 0 0 {name=p5 lab=VSSA}
T {kt_or2: Y = A OR B, a NOR and an inverter. Drives SHORT (~230 fF of input TG gates) or the TRIP pin.} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP_A L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l1 lab=X}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 70 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VDDA}
T {NOR: two pfets in series at 4x the nfet width (stack of two, hole mobility ~1/2)} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 100 0 0 {name=MP_B L=0.15 W=3.36 nf=1 mult=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 130 0 0 {name=l5 lab=NY}
C {devices/lab_pin.sym} 230 100 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 270 70 0 0 {name=l7 lab=X}
C {devices/lab_pin.sym} 270 100 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 100 0 0 {name=MN_A L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=NY}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=A}
C {devices/lab_pin.sym} 520 130 0 0 {name=l11 lab=VSSA}
C {devices/lab_pin.sym} 520 100 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 750 100 0 0 {name=MN_B L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 70 0 0 {name=l13 lab=NY}
C {devices/lab_pin.sym} 730 100 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 770 130 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 770 100 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MN_O L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l17 lab=Y}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=NY}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l20 lab=VSSA}
T {output inverter 3/6: SHORT (~230 fF of TG gates) rises 0.17-0.25 ns after the input over the corners} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 100 0 0 {name=MP_O L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 130 0 0 {name=l21 lab=Y}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l22 lab=NY}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l24 lab=VDDA}
