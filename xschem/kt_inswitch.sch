v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/gen_periph.py (sizes in xschem/gen/sizes.py): change those, then rerun it.} -600 -240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 0 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} -600 40 0 0 {name=p2 lab=VINN}
C {devices/ipin.sym} -600 80 0 0 {name=p3 lab=SHORT}
C {devices/opin.sym} -600 120 0 0 {name=p4 lab=INP}
C {devices/opin.sym} -600 160 0 0 {name=p5 lab=INN}
C {devices/iopin.sym} -600 200 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -600 240 0 0 {name=p7 lab=VSSA}
T {kt_inswitch: input switches. SHORT low: INP=VINP (TG A), INN=VINN (TG N). SHORT high: INP=VINN (TG B), INN=VINN (TG N). One on-gate in series with each input in both modes (R12). Dummy TG D (VINP-INN, always off) mirrors the off TG on INP, so INP and INN carry the same junctions and leakage in both modes.} -600 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN_SHB L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 lab=SHORTB}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=SHORT}
C {devices/lab_pin.sym} 20 130 0 0 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 20 100 0 0 {name=l4 lab=VSSA}
T {inverter 3/6 for SHORT's complement: ~230 fF of TG gates in ~0.2 ns (mode signal, not in the decision path)} -60 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 100 0 0 {name=MP_SHB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 130 0 0 {name=l5 lab=SHORTB}
C {devices/lab_pin.sym} 230 100 0 0 {name=l6 lab=SHORT}
C {devices/lab_pin.sym} 270 70 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 270 100 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 0 {name=MN_A L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l9 lab=INP}
C {devices/lab_pin.sym} 480 100 0 0 {name=l10 lab=SHORTB}
C {devices/lab_pin.sym} 520 130 0 0 {name=l11 lab=VINP}
C {devices/lab_pin.sym} 520 100 0 0 {name=l12 lab=VSSA}
T {lvt TG, nfet 24/0.35 (6 fingers), pfet 48/0.35 (12 fingers; L 0.35: the lvt nfet conducts better at 0.35 than at 0.15 at -40 C): worst R_on 431 Ohm at ss 1.62 V -40 C near 0.86 V, where the nfet runs out of overdrive and the pfet carries the current; bulks on the rails. Smaller fails 500 Ohm; larger adds input capacitance (~300 fF per pin now)} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 100 0 0 {name=MP_A L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 130 0 0 {name=l13 lab=INP}
C {devices/lab_pin.sym} 730 100 0 0 {name=l14 lab=SHORT}
C {devices/lab_pin.sym} 770 70 0 0 {name=l15 lab=VINP}
C {devices/lab_pin.sym} 770 100 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=MN_B L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l17 lab=INP}
C {devices/lab_pin.sym} 980 100 0 0 {name=l18 lab=SHORT}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l19 lab=VINN}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l20 lab=VSSA}
T {TG B: same size as A, so R_on and kickback match between modes} 940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 100 0 0 {name=MP_B L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 130 0 0 {name=l21 lab=INP}
C {devices/lab_pin.sym} 1230 100 0 0 {name=l22 lab=SHORTB}
C {devices/lab_pin.sym} 1270 70 0 0 {name=l23 lab=VINN}
C {devices/lab_pin.sym} 1270 100 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN_N L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=INN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=VDDA}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=VINN}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=VSSA}
T {TG N: always on, same size as A and B} -60 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 300 0 0 {name=MP_N L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 330 0 0 {name=l29 lab=INN}
C {devices/lab_pin.sym} 230 300 0 0 {name=l30 lab=VSSA}
C {devices/lab_pin.sym} 270 270 0 0 {name=l31 lab=VINN}
C {devices/lab_pin.sym} 270 300 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 300 0 0 {name=MN_D L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l33 lab=INN}
C {devices/lab_pin.sym} 480 300 0 0 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} 520 330 0 0 {name=l35 lab=VINP}
C {devices/lab_pin.sym} 520 300 0 0 {name=l36 lab=VSSA}
T {TG D: dummy, always off; balances the off TG on INP} 440 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 300 0 0 {name=MP_D L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 330 0 0 {name=l37 lab=INN}
C {devices/lab_pin.sym} 730 300 0 0 {name=l38 lab=VDDA}
C {devices/lab_pin.sym} 770 270 0 0 {name=l39 lab=VINP}
C {devices/lab_pin.sym} 770 300 0 0 {name=l40 lab=VDDA}
