v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/gen_core.py (sizes in xschem/gen/sizes_core.py): change those, then rerun it.} -400 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=CKB}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=DP}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=DN}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VSSA}
T {kt_fia: floating inverter amplifier. CK low: reservoir CRT/CRB charged to VDDA/VSSA, pairs cut off, DP/DN reset to VSSA. CK high: reservoir floats and feeds both pairs; DP/DN integrate. INP's inverter drives DN, INN's drives DP. CKICKP/N and CLIFT raise the output common mode, which the floating CRES alone would hold at VSSA.} -400 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN_INP1 L=0.5 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=DN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=NS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSSA}
T {nMOS input pair, lvt: conducts at VINN 0.7 V at ss_cold; each device two instances (common centroid); 3 um2 per device for offset, L=0.5 for matching} -60 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN_INP2 L=0.5 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=DN}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=NS}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=INP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MN_INN1 L=0.5 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=DP}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=NS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=INN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN_INN2 L=0.5 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=DP}
C {devices/lab_pin.sym} 620 30 0 0 {name=l14 lab=NS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l15 lab=INN}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MP_INP1 L=0.5 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=DN}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l18 lab=PS}
C {devices/lab_pin.sym} 780 0 0 0 {name=l19 lab=INP}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VDDA}
T {pMOS input pair, lvt: sources DP/DN's rise (see CLIFT); only ~2 uA at VINN 1.1 V and ss_cold (0.52 V source-gate); two instances per device} 740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MP_INP2 L=0.5 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=DN}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l22 lab=PS}
C {devices/lab_pin.sym} 980 0 0 0 {name=l23 lab=INP}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MP_INN1 L=0.5 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l25 lab=DP}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l26 lab=PS}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l27 lab=INN}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MP_INN2 L=0.5 W=3.0 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=DP}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l30 lab=PS}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l31 lab=INN}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP_TAIL L=0.15 W=4.0 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=PS}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l34 lab=CRT}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l35 lab=CKB}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDDA}
T {tail switch CRT-PS, on while CK high (gate CKB at 0 V): drops a few mV of the pMOS headroom} 1540 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN_TAIL L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=NS}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l38 lab=CRB}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l39 lab=CK}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=VSSA}
T {tail switch NS-CRB, on while CK high} 1740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP_CHG L=0.15 W=2.0 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 lab=CRT}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l42 lab=VDDA}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l43 lab=CK}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=VDDA}
T {reservoir chargers, on while CK low: recharge CRT/CRB to the rails within the 2.4 ns low phase} 1940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN_CHG L=0.15 W=1.0 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=CRB}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l46 lab=VSSA}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l47 lab=CKB}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=MN_RSTP L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 lab=DP}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l50 lab=VSSA}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l51 lab=CKB}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 lab=VSSA}
T {DP/DN reset to VSSA while CK low (also clamp the kick's negative step at the falling CK edge)} 2340 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MN_RSTN L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 -30 0 0 {name=l53 lab=DN}
C {devices/lab_pin.sym} 2620 30 0 0 {name=l54 lab=VSSA}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l55 lab=CKB}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l56 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 0 0 0 {name=CRES model=cap_mim_m3_1 W=5.0 L=5.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l57 lab=CRT}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l58 lab=CRB}
T {reservoir, ~50 fF: floats while CK high and feeds both pairs; its droop quenches the FIA (charge per cycle bounded)} 2740 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 0 0 0 {name=CLIFT model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l59 lab=CRT}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l60 lab=VSSA}
T {lift capacitor CRT-VSSA, ~72 fF: the floating CRES alone conserves the output common mode, so DP/DN reset to VSSA could not rise; the pMOS pair's charge drawn from CLIFT is what raises them} 2940 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 0 0 0 {name=CKICKP model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -30 0 0 {name=l61 lab=CK}
C {devices/lab_pin.sym} 3200 30 0 0 {name=l62 lab=DP}
T {kick capacitors CK-DP/DN, ~18 fF: the rising CK edge lifts DP/DN by ~0.6 V toward the latch trigger; MIM mismatch (2.8 %/sqrt(um2)) adds offset} 3140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 0 0 0 {name=CKICKN model=cap_mim_m3_1 W=3.0 L=3.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -30 0 0 {name=l63 lab=CK}
C {devices/lab_pin.sym} 3400 30 0 0 {name=l64 lab=DN}
