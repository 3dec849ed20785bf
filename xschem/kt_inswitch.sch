v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input switches. SHORT low passes VINP to INP and VINN to INN. SHORT high puts each of INP
and INN on VINN through its own TG and R_CAL, which meet at M.} 40 -920 0 0 0.3 0.3 {}
T {Inverter 3/6. SHORTB drives ~570 fF of TG gates (five switched TGs),
0.13-0.24 ns behind SHORT at tt and ss_cold (mode signal, off the decision path).} 380 -460 0 0 0.2 0.2 {}
T {TG A, lvt 24/0.35 (6 fingers) and 48/0.35 (12 fingers). Worst R_on is
431 Ohm at ss 1.62 V -40 C near 0.86 V, where the pfet carries the current,
under the 500 Ohm limit. Wider adds input capacitance (~300 fF per pin now).
L is 0.35 because the lvt nfet conducts better there than at 0.15 at -40 C.} 600 -125 0 0 0.2 0.2 {}
T {TG B and R_P: INP's CAL path, TG B the same size as TG A.
R_P and R_N (R_CAL): res_high_po 1.41 x 3.0 um, 970 Ohm at tt, 1,068 at ss_cold and 876 at
ff_hot. Each input reaches M through its own R_CAL, so the difference of INP and INN sees
about the sources' 2 x 1 kOhm in CAL mode as in normal mode, and kickback that differs
between the inputs (the clock wiring of the drawn core) is attenuated alike in both modes.} 600 195 0 0 0.2 0.2 {}
T {TG N, same size as TG A and switched like it (on while SHORT is low),
so INN has one gate to its input and one to its CAL path, as INP has} 600 595 0 0 0.2 0.2 {}
T {TG C and R_N: INN's CAL path, the same as INP's} 600 915 0 0 0.2 0.2 {}
T {TG M, same size as TG A, on in CAL mode only, so C_M never loads VINN's pin in normal
mode. Its R_on is under 500 Ohm like every other gate here; C_M recharges through it in
about 3 ns at ss_cold, inside kt_cal's four discarded comparisons.} 600 1235 0 0 0.2 0.2 {}
T {TG MD, dummy, always off, half the width of TG M with both ends on VINP:
VINP carries the same junction as VINN does from TG M} 600 1795 0 0 0.2 0.2 {}
T {C_M, MOS capacitor 150/2 (15 fingers), about 2.1 pF over 0.7-1.1 V. It holds M against
the common mode of the kickback, so in CAL mode the inputs' common mode sees about R_CAL,
as with the sources in normal mode, rather than VINN's one 1 kOhm shared by both inputs.
L = 2 keeps the channel's own RC near 20 ps.} 600 1535 0 0 0.2 0.2 {}
N 40 -500 220 -500 {lab=VDDA}
N 220 -500 220 -450 {lab=VDDA}
N 140 -420 140 -360 {lab=SHORT}
N 140 -360 140 -300 {lab=SHORT}
N 140 -420 180 -420 {lab=SHORT}
N 140 -300 180 -300 {lab=SHORT}
N 40 -360 140 -360 {lab=SHORT}
N 220 -390 220 -360 {lab=SHORTB}
N 220 -360 220 -330 {lab=SHORTB}
N 220 -360 340 -360 {lab=SHORTB}
N 220 -270 220 -240 {lab=VSSA}
N 220 -420 280 -420 {lab=VDDA}
N 220 -300 280 -300 {lab=VSSA}
N 280 -120 280 0 {lab=VINP}
N 280 0 280 120 {lab=VINP}
N 280 -120 420 -120 {lab=VINP}
N 420 -120 420 -90 {lab=VINP}
N 280 120 420 120 {lab=VINP}
N 420 90 420 120 {lab=VINP}
N 420 -30 420 0 {lab=INP}
N 420 0 420 30 {lab=INP}
N 420 0 560 0 {lab=INP}
N 420 -60 480 -60 {lab=VDDA}
N 420 60 480 60 {lab=VSSA}
N 280 200 280 320 {lab=RP}
N 280 320 280 440 {lab=RP}
N 280 200 420 200 {lab=RP}
N 420 200 420 230 {lab=RP}
N 280 440 420 440 {lab=RP}
N 420 410 420 440 {lab=RP}
N 420 290 420 320 {lab=INP}
N 420 320 420 350 {lab=INP}
N 420 320 560 320 {lab=INP}
N 420 260 480 260 {lab=VDDA}
N 420 380 480 380 {lab=VSSA}
N 280 600 280 720 {lab=VINN}
N 280 720 280 840 {lab=VINN}
N 280 600 420 600 {lab=VINN}
N 420 600 420 630 {lab=VINN}
N 280 840 420 840 {lab=VINN}
N 420 810 420 840 {lab=VINN}
N 420 690 420 720 {lab=INN}
N 420 720 420 750 {lab=INN}
N 420 720 560 720 {lab=INN}
N 420 660 480 660 {lab=VDDA}
N 420 780 480 780 {lab=VSSA}
N 280 920 280 1040 {lab=RN}
N 280 1040 280 1160 {lab=RN}
N 280 920 420 920 {lab=RN}
N 420 920 420 950 {lab=RN}
N 280 1160 420 1160 {lab=RN}
N 420 1130 420 1160 {lab=RN}
N 420 1010 420 1040 {lab=INN}
N 420 1040 420 1070 {lab=INN}
N 420 1040 560 1040 {lab=INN}
N 420 980 480 980 {lab=VDDA}
N 420 1100 480 1100 {lab=VSSA}
N 280 1240 280 1360 {lab=VINN}
N 280 1360 280 1480 {lab=VINN}
N 280 1240 420 1240 {lab=VINN}
N 420 1240 420 1270 {lab=VINN}
N 280 1480 420 1480 {lab=VINN}
N 420 1450 420 1480 {lab=VINN}
N 420 1330 420 1360 {lab=M}
N 420 1360 420 1390 {lab=M}
N 420 1360 560 1360 {lab=M}
N 420 1300 480 1300 {lab=VDDA}
N 420 1420 480 1420 {lab=VSSA}
N 280 1800 420 1800 {lab=VINP}
N 420 1770 420 1800 {lab=VINP}
N 420 1800 420 1830 {lab=VINP}
N 420 1710 560 1710 {lab=VINP}
N 420 1890 560 1890 {lab=VINP}
N 560 1710 560 1800 {lab=VINP}
N 560 1800 560 1890 {lab=VINP}
N 420 1740 480 1740 {lab=VDDA}
N 420 1860 480 1860 {lab=VSSA}
N 420 1600 480 1600 {lab=VSSA}
C {devices/ipin.sym} 40 -800 0 0 {name=p1 lab=VINP}
C {devices/ipin.sym} 40 -760 0 0 {name=p2 lab=VINN}
C {devices/ipin.sym} 40 -360 0 0 {name=p3 lab=SHORT}
C {devices/opin.sym} 980 -800 0 0 {name=p4 lab=INP}
C {devices/opin.sym} 980 -760 0 0 {name=p5 lab=INN}
C {devices/iopin.sym} 40 -500 2 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} 40 -720 2 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MN_SHB L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -420 0 0 {name=MP_SHB L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -240 0 1 {name=l1 lab=VSSA}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} 280 -300 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 340 -360 0 1 {name=l4 lab=SHORTB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -60 0 0 {name=MP_A L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 60 0 0 {name=MN_A L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l5 lab=SHORT}
C {devices/lab_pin.sym} 380 60 0 0 {name=l6 lab=SHORTB}
C {devices/lab_pin.sym} 480 -60 0 1 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 480 60 0 1 {name=l8 lab=VSSA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l9 lab=VINP}
C {devices/lab_pin.sym} 560 0 0 1 {name=l10 lab=INP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 260 0 0 {name=MP_B L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 380 0 0 {name=MN_B L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 260 0 0 {name=l11 lab=SHORTB}
C {devices/lab_pin.sym} 380 380 0 0 {name=l12 lab=SHORT}
C {devices/lab_pin.sym} 480 260 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 480 380 0 1 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 280 320 0 0 {name=l15 lab=RP}
C {devices/lab_pin.sym} 560 320 0 1 {name=l16 lab=INP}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 320 0 0 {name=R_P L=3.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 290 0 0 {name=l17 lab=M}
C {devices/lab_pin.sym} 160 350 0 0 {name=l18 lab=RP}
C {devices/lab_pin.sym} 140 320 0 0 {name=l19 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 660 0 0 {name=MP_N L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 780 0 0 {name=MN_N L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 660 0 0 {name=l20 lab=SHORT}
C {devices/lab_pin.sym} 380 780 0 0 {name=l21 lab=SHORTB}
C {devices/lab_pin.sym} 480 660 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 480 780 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 280 720 0 0 {name=l24 lab=VINN}
C {devices/lab_pin.sym} 560 720 0 1 {name=l25 lab=INN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 980 0 0 {name=MP_C L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1100 0 0 {name=MN_C L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 980 0 0 {name=l26 lab=SHORTB}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l27 lab=SHORT}
C {devices/lab_pin.sym} 480 980 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 480 1100 0 1 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l30 lab=RN}
C {devices/lab_pin.sym} 560 1040 0 1 {name=l31 lab=INN}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 1040 0 0 {name=R_N L=3.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 1010 0 0 {name=l32 lab=M}
C {devices/lab_pin.sym} 160 1070 0 0 {name=l33 lab=RN}
C {devices/lab_pin.sym} 140 1040 0 0 {name=l34 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MP_M L=0.35 W=48 nf=12 mult=1 ad=6.96 as=8.12 pd=51.48 ps=60.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1420 0 0 {name=MN_M L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1300 0 0 {name=l35 lab=SHORTB}
C {devices/lab_pin.sym} 380 1420 0 0 {name=l36 lab=SHORT}
C {devices/lab_pin.sym} 480 1300 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 480 1420 0 1 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 280 1360 0 0 {name=l39 lab=VINN}
C {devices/lab_pin.sym} 560 1360 0 1 {name=l40 lab=M}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1740 0 0 {name=MP_MD L=0.35 W=24 nf=6 mult=1 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1860 0 0 {name=MN_MD L=0.35 W=12 nf=3 mult=1 ad=1.74 as=2.32 pd=12.87 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1740 0 0 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 380 1860 0 0 {name=l42 lab=VSSA}
C {devices/lab_pin.sym} 480 1740 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 480 1860 0 1 {name=l44 lab=VSSA}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l45 lab=VINP}
C {devices/lab_pin.sym} 560 1800 0 1 {name=l46 lab=VINP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1600 0 0 {name=MN_CM L=2 W=150 nf=15 mult=1 ad=23.2 as=23.2 pd=164.64 ps=164.64 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l47 lab=M}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l48 lab=VSSA}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 480 1600 0 1 {name=l50 lab=VSSA}
