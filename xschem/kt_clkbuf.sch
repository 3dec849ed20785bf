v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_clkbuf: CK/CKB for the FIA, CKL for the latch, CKR for the retiming flop, CKP/CKPB refill pulse, CKE/CKEB FIA window} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=CLK}
C {devices/opin.sym} 1900 -520 0 0 {name=p2 lab=CK}
C {devices/opin.sym} 1900 -480 0 0 {name=p3 lab=CKB}
C {devices/opin.sym} 1900 -440 0 0 {name=p4 lab=CKL}
C {devices/opin.sym} 1900 -400 0 0 {name=p5 lab=CKR}
C {devices/opin.sym} 1900 -360 0 0 {name=p6 lab=CKP}
C {devices/opin.sym} 1900 -320 0 0 {name=p7 lab=CKPB}
C {devices/opin.sym} 1900 -280 0 0 {name=p8 lab=CKE}
C {devices/opin.sym} 1900 -240 0 0 {name=p9 lab=CKEB}
C {devices/iopin.sym} -600 -200 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -600 -160 0 0 {name=p11 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP_I1 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l1 lab=N1}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MN_I1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l5 lab=N1}
C {devices/lab_pin.sym} -20 -140 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 20 -140 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MP_I2 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l9 lab=CK}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l10 lab=N1}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=MN_I2 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l13 lab=CK}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l14 lab=N1}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN_TG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l17 lab=M1}
C {devices/lab_pin.sym} -20 60 0 0 {name=l18 lab=VDDA}
C {devices/lab_pin.sym} 20 90 0 0 {name=l19 lab=CLK}
C {devices/lab_pin.sym} 20 60 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP_TG L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l21 lab=M1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 lab=VSSA}
C {devices/lab_pin.sym} 20 190 0 0 {name=l23 lab=CLK}
C {devices/lab_pin.sym} 20 220 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 200 60 0 0 {name=MP_I3 L=0.15 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 0 {name=l25 lab=CKB}
C {devices/lab_pin.sym} 180 60 0 0 {name=l26 lab=M1}
C {devices/lab_pin.sym} 220 30 0 0 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 220 60 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MN_I3 L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 190 0 0 {name=l29 lab=CKB}
C {devices/lab_pin.sym} 180 220 0 0 {name=l30 lab=M1}
C {devices/lab_pin.sym} 220 250 0 0 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 220 220 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 400 60 0 0 {name=MP_IR L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 90 0 0 {name=l33 lab=CKR}
C {devices/lab_pin.sym} 380 60 0 0 {name=l34 lab=N1}
C {devices/lab_pin.sym} 420 30 0 0 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 420 60 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=MN_IR L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 0 {name=l37 lab=CKR}
C {devices/lab_pin.sym} 380 220 0 0 {name=l38 lab=N1}
C {devices/lab_pin.sym} 420 250 0 0 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 420 220 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP_D1 L=0.7 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l41 lab=D1}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l42 lab=N1}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l44 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MN_D1 L=0.7 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l45 lab=D1}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l46 lab=N1}
C {devices/lab_pin.sym} 620 -110 0 0 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 620 -140 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MP_D2 L=0.7 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -270 0 0 {name=l49 lab=D2}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l50 lab=D1}
C {devices/lab_pin.sym} 820 -330 0 0 {name=l51 lab=VDDA}
C {devices/lab_pin.sym} 820 -300 0 0 {name=l52 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -140 0 0 {name=MN_D2 L=0.7 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l53 lab=D2}
C {devices/lab_pin.sym} 780 -140 0 0 {name=l54 lab=D1}
C {devices/lab_pin.sym} 820 -110 0 0 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP_L L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -270 0 0 {name=l57 lab=CKL}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l58 lab=D2}
C {devices/lab_pin.sym} 1020 -330 0 0 {name=l59 lab=VDDA}
C {devices/lab_pin.sym} 1020 -300 0 0 {name=l60 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=MN_L L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l61 lab=CKL}
C {devices/lab_pin.sym} 980 -140 0 0 {name=l62 lab=D2}
C {devices/lab_pin.sym} 1020 -110 0 0 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 1020 -140 0 0 {name=l64 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MP_E1 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 90 0 0 {name=l65 lab=E1}
C {devices/lab_pin.sym} 580 60 0 0 {name=l66 lab=CK}
C {devices/lab_pin.sym} 620 30 0 0 {name=l67 lab=VDDA}
C {devices/lab_pin.sym} 620 60 0 0 {name=l68 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=MN_E1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 190 0 0 {name=l69 lab=E1}
C {devices/lab_pin.sym} 580 220 0 0 {name=l70 lab=CK}
C {devices/lab_pin.sym} 620 250 0 0 {name=l71 lab=VSSA}
C {devices/lab_pin.sym} 620 220 0 0 {name=l72 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 800 60 0 0 {name=MP_E2 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l73 lab=E2}
C {devices/lab_pin.sym} 780 60 0 0 {name=l74 lab=E1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l75 lab=VDDA}
C {devices/lab_pin.sym} 820 60 0 0 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 800 220 0 0 {name=MN_E2 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 190 0 0 {name=l77 lab=E2}
C {devices/lab_pin.sym} 780 220 0 0 {name=l78 lab=E1}
C {devices/lab_pin.sym} 820 250 0 0 {name=l79 lab=VSSA}
C {devices/lab_pin.sym} 820 220 0 0 {name=l80 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 60 0 0 {name=MP_E3 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l81 lab=E3}
C {devices/lab_pin.sym} 980 60 0 0 {name=l82 lab=E2}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l83 lab=VDDA}
C {devices/lab_pin.sym} 1020 60 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 220 0 0 {name=MN_E3 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l85 lab=E3}
C {devices/lab_pin.sym} 980 220 0 0 {name=l86 lab=E2}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l88 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -20 0 0 {name=MP_NA L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l89 lab=NO}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l90 lab=CK}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=l91 lab=VDDA}
C {devices/lab_pin.sym} 1220 -20 0 0 {name=l92 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MP_NB L=0.15 W=1.68 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l93 lab=CKP}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l94 lab=E3}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l95 lab=NO}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l96 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MN_NA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l97 lab=CKP}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l98 lab=CK}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l99 lab=VSSA}
C {devices/lab_pin.sym} 1220 260 0 0 {name=l100 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1300 260 0 0 {name=MN_NB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l101 lab=CKP}
C {devices/lab_pin.sym} 1280 260 0 0 {name=l102 lab=E3}
C {devices/lab_pin.sym} 1320 290 0 0 {name=l103 lab=VSSA}
C {devices/lab_pin.sym} 1320 260 0 0 {name=l104 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 60 0 0 {name=MP_P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 90 0 0 {name=l105 lab=CKPB}
C {devices/lab_pin.sym} 1480 60 0 0 {name=l106 lab=CKP}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l107 lab=VDDA}
C {devices/lab_pin.sym} 1520 60 0 0 {name=l108 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1500 220 0 0 {name=MN_P L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 190 0 0 {name=l109 lab=CKPB}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l110 lab=CKP}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l112 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -460 0 0 {name=MP_WA L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -430 0 0 {name=l113 lab=WO}
C {devices/lab_pin.sym} 1680 -460 0 0 {name=l114 lab=CKB}
C {devices/lab_pin.sym} 1720 -490 0 0 {name=l115 lab=VDDA}
C {devices/lab_pin.sym} 1720 -460 0 0 {name=l116 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -340 0 0 {name=MP_WB L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -310 0 0 {name=l117 lab=CKE}
C {devices/lab_pin.sym} 1680 -340 0 0 {name=l118 lab=CKL}
C {devices/lab_pin.sym} 1720 -370 0 0 {name=l119 lab=WO}
C {devices/lab_pin.sym} 1720 -340 0 0 {name=l120 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -180 0 0 {name=MN_WA L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 -210 0 0 {name=l121 lab=CKE}
C {devices/lab_pin.sym} 1680 -180 0 0 {name=l122 lab=CKB}
C {devices/lab_pin.sym} 1720 -150 0 0 {name=l123 lab=VSSA}
C {devices/lab_pin.sym} 1720 -180 0 0 {name=l124 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -180 0 0 {name=MN_WB L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -210 0 0 {name=l125 lab=CKE}
C {devices/lab_pin.sym} 1780 -180 0 0 {name=l126 lab=CKL}
C {devices/lab_pin.sym} 1820 -150 0 0 {name=l127 lab=VSSA}
C {devices/lab_pin.sym} 1820 -180 0 0 {name=l128 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -340 0 0 {name=MP_WI L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -310 0 0 {name=l129 lab=CKEB}
C {devices/lab_pin.sym} 1980 -340 0 0 {name=l130 lab=CKE}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l131 lab=VDDA}
C {devices/lab_pin.sym} 2020 -340 0 0 {name=l132 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=MN_WI L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -210 0 0 {name=l133 lab=CKEB}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l134 lab=CKE}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l135 lab=VSSA}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l136 lab=VSSA}
T {I1 1.5/1: drives I2, IR and the CKL chain} -60 -380 0 0 0.2 0.2 {}
T {I2 3/1.5: CK (FIA reset gates, follower switch, E chain, ~10 fF)} 240 -380 0 0 0.2 0.2 {}
T {always-on gate: stands in for I1 so CKB also passes two stages} -60 300 0 0 0.2 0.2 {}
T {I3: CKB; IR: CKR in phase with CK} 240 300 0 0 0.2 0.2 {}
T {D1, D2 at L = 0.7: CKL follows CK late enough for the FIA's gain
to carry the drawn DP/DN wiring (at L = 0.5 the extracted core's
trip points at ss_cold were not proven decisions)} 560 -380 0 0 0.2 0.2 {}
T {CKL driver 3/1.5: latch tail and reset gates (~20 fF)} 1040 -380 0 0 0.2 0.2 {}
T {E chain at L = 0.5: ~0.4 ns, the refill pulse width} 560 300 0 0 0.2 0.2 {}
T {CKP = NOR(CK, E3): high for the E chain's delay after CK falls} 1240 320 0 0 0.2 0.2 {}
T {CKE = NOR(CKB, CKL): the FIA's evaluation window,
from CK rising to CKL rising} 1740 -520 0 0 0.2 0.2 {}
