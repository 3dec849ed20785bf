v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switches. SHORT low passes VINP to INP, SHORT high passes VINN.} 40 -620 0 0 0.3 0.3 {}
T {Inverter 3/6. SHORTB drives ~230 fF of TG gates
in ~0.2 ns (mode signal, off the decision path).} 380 -460 0 0 0.2 0.2 {}
T {TG A, lvt 24/0.35 (6 fingers) and 48/0.35 (12 fingers). Worst R_on is
431 Ohm at ss 1.62 V -40 C near 0.86 V, where the pfet carries the current,
under the 500 Ohm limit. Wider adds input capacitance (~300 fF per pin now).
L is 0.35 because the lvt nfet conducts better there than at 0.15 at -40 C.} 540 -125 0 0 0.2 0.2 {}
T {TG B, same size as TG A, so R_on and kickback match between modes} 540 205 0 0 0.2 0.2 {}
T {TG N, always on, same size as TG A and TG B} 540 525 0 0 0.2 0.2 {}
T {TG D, dummy, always off. It mirrors the off switch on INP,
so INP and INN carry the same junctions and leakage in both modes.} 540 845 0 0 0.2 0.2 {}
N 40 -500 220 -500 {lab=VDDA}
N 220 -500 220 -450 {lab=VDDA}
N 40 -360 140 -360 {lab=SHORT}
N 140 -420 140 -360 {lab=SHORT}
N 140 -360 140 -300 {lab=SHORT}
N 140 -420 180 -420 {lab=SHORT}
N 140 -300 180 -300 {lab=SHORT}
N 220 -390 220 -360 {lab=SHORTB}
N 220 -360 220 -330 {lab=SHORTB}
N 220 -360 340 -360 {lab=SHORTB}
N 220 -270 220 -240 {lab=VSSA}
N 220 -420 280 -420 {lab=VDDA}
N 220 -300 280 -300 {lab=VSSA}
N 40 0 280 0 {lab=VINP}
N 280 -120 280 0 {lab=VINP}
N 280 0 280 120 {lab=VINP}
N 280 -120 420 -120 {lab=VINP}
N 420 -120 420 -90 {lab=VINP}
N 280 120 420 120 {lab=VINP}
N 420 90 420 120 {lab=VINP}
N 420 -30 420 0 {lab=INP}
N 420 0 420 30 {lab=INP}
N 420 0 900 0 {lab=INP}
N 420 -60 480 -60 {lab=VDDA}
N 420 60 480 60 {lab=VSSA}
N 40 480 200 480 {lab=VINN}
N 200 320 200 480 {lab=VINN}
N 200 480 200 640 {lab=VINN}
N 200 320 280 320 {lab=VINN}
N 200 640 280 640 {lab=VINN}
N 280 200 280 320 {lab=VINN}
N 280 320 280 440 {lab=VINN}
N 280 200 420 200 {lab=VINN}
N 420 200 420 230 {lab=VINN}
N 280 440 420 440 {lab=VINN}
N 420 410 420 440 {lab=VINN}
N 420 290 420 320 {lab=INP}
N 420 320 420 350 {lab=INP}
N 420 320 900 320 {lab=INP}
N 420 260 480 260 {lab=VDDA}
N 420 380 480 380 {lab=VSSA}
N 900 0 900 160 {lab=INP}
N 900 160 900 320 {lab=INP}
N 900 160 980 160 {lab=INP}
N 280 520 280 640 {lab=VINN}
N 280 640 280 760 {lab=VINN}
N 280 520 420 520 {lab=VINN}
N 420 520 420 550 {lab=VINN}
N 280 760 420 760 {lab=VINN}
N 420 730 420 760 {lab=VINN}
N 420 610 420 640 {lab=INN}
N 420 640 420 670 {lab=INN}
N 420 640 900 640 {lab=INN}
N 420 580 480 580 {lab=VDDA}
N 420 700 480 700 {lab=VSSA}
N 200 960 280 960 {lab=VINP}
N 280 840 280 960 {lab=VINP}
N 280 960 280 1080 {lab=VINP}
N 280 840 420 840 {lab=VINP}
N 420 840 420 870 {lab=VINP}
N 280 1080 420 1080 {lab=VINP}
N 420 1050 420 1080 {lab=VINP}
N 420 930 420 960 {lab=INN}
N 420 960 420 990 {lab=INN}
N 420 960 900 960 {lab=INN}
N 420 900 480 900 {lab=VDDA}
N 420 1020 480 1020 {lab=VSSA}
N 900 640 900 800 {lab=INN}
N 900 800 900 960 {lab=INN}
N 900 800 980 800 {lab=INN}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} 40 480 0 0 {name=p2 lab=VINN}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=SHORT}
C {devices/opin.sym} 980 160 0 0 {name=p4 lab=INP}
C {devices/opin.sym} 980 800 0 0 {name=p5 lab=INN}
C {devices/iopin.sym} 40 -500 2 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} 40 1160 2 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN_SHB L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MP_SHB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MN_A L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MP_A L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 380 0 0 {name=MN_B L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 0 0 {name=MP_B L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=MN_N L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 580 0 0 {name=MP_N L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1020 0 0 {name=MN_D L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 900 0 0 {name=MP_D L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l1 lab=VSSA}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 340 -360 0 1 {name=l4 lab=SHORTB}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l5 lab=SHORT}
C {devices/lab_pin.sym} 380 60 0 0 {name=l6 lab=SHORTB}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 480 60 0 1 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} 380 260 0 0 {name=l9 lab=SHORTB}
C {devices/lab_pin.sym} 380 380 0 0 {name=l10 lab=SHORT}
C {devices/lab_pin.sym} 480 260 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 480 380 0 1 {name=l12 lab=VSSA}
C {devices/lab_pin.sym} 380 580 0 0 {name=l13 lab=VSSA}
C {devices/lab_pin.sym} 380 700 0 0 {name=l14 lab=VDDA}
C {devices/lab_pin.sym} 480 580 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 480 700 0 1 {name=l16 lab=VSSA}
C {devices/lab_pin.sym} 200 960 0 0 {name=l17 lab=VINP}
C {devices/lab_pin.sym} 380 900 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 380 1020 0 0 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 480 900 0 1 {name=l20 lab=VDDA}
C {devices/lab_pin.sym} 480 1020 0 1 {name=l21 lab=VSSA}
