v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_fia: floating inverter amplifier, tail-switched reservoir pre-centred on INN, outputs reset to VMID} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -600 -520 0 0 {name=p2 lab=INN}
C {devices/ipin.sym} -600 -480 0 0 {name=p3 lab=CK}
C {devices/ipin.sym} -600 -440 0 0 {name=p4 lab=CKB}
C {devices/ipin.sym} -600 -400 0 0 {name=p5 lab=CKE}
C {devices/ipin.sym} -600 -360 0 0 {name=p6 lab=CKEB}
C {devices/ipin.sym} -600 -320 0 0 {name=p7 lab=CKP}
C {devices/ipin.sym} -600 -280 0 0 {name=p8 lab=CKPB}
C {devices/ipin.sym} -600 -240 0 0 {name=p9 lab=VMID}
C {devices/opin.sym} 1900 -200 0 0 {name=p10 lab=DP}
C {devices/opin.sym} 1900 -160 0 0 {name=p11 lab=DN}
C {devices/iopin.sym} -600 -120 0 0 {name=p12 lab=VDDA}
C {devices/iopin.sym} -600 -80 0 0 {name=p13 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -420 0 0 {name=MP_TAIL L=0.35 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -390 0 0 {name=l1 lab=PS}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l2 lab=CKEB}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l3 lab=CRT}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -260 0 0 {name=MP_INP1 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l5 lab=DN}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l7 lab=PS}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -260 0 0 {name=MP_INP2 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l9 lab=DN}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l10 lab=INP}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l11 lab=PS}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -260 0 0 {name=MP_INN1 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l13 lab=DP}
C {devices/lab_pin.sym} 480 -260 0 0 {name=l14 lab=INN}
C {devices/lab_pin.sym} 520 -290 0 0 {name=l15 lab=PS}
C {devices/lab_pin.sym} 520 -260 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -260 0 0 {name=MP_INN2 L=0.5 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l17 lab=DP}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l18 lab=INN}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l19 lab=PS}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN_INP1 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l21 lab=DN}
C {devices/lab_pin.sym} 180 0 0 0 {name=l22 lab=INP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l23 lab=NS}
C {devices/lab_pin.sym} 220 0 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=MN_INP2 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l25 lab=DN}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 lab=INP}
C {devices/lab_pin.sym} 320 30 0 0 {name=l27 lab=NS}
C {devices/lab_pin.sym} 320 0 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MN_INN1 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l29 lab=DP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l30 lab=INN}
C {devices/lab_pin.sym} 520 30 0 0 {name=l31 lab=NS}
C {devices/lab_pin.sym} 520 0 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MN_INN2 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=DP}
C {devices/lab_pin.sym} 580 0 0 0 {name=l34 lab=INN}
C {devices/lab_pin.sym} 620 30 0 0 {name=l35 lab=NS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 160 0 0 {name=MN_TAIL L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l37 lab=NS}
C {devices/lab_pin.sym} 380 160 0 0 {name=l38 lab=CKE}
C {devices/lab_pin.sym} 420 190 0 0 {name=l39 lab=CRB}
C {devices/lab_pin.sym} 420 160 0 0 {name=l40 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -130 0 0 {name=CRES model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -160 0 0 {name=l41 lab=CRT}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l42 lab=CRB}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -420 0 0 {name=MP_REFT L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -390 0 0 {name=l43 lab=CRT}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l44 lab=CKPB}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l46 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -260 0 0 {name=MP_FT1 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -230 0 0 {name=l47 lab=FT}
C {devices/lab_pin.sym} 1080 -260 0 0 {name=l48 lab=INP}
C {devices/lab_pin.sym} 1120 -290 0 0 {name=l49 lab=CRT}
C {devices/lab_pin.sym} 1120 -260 0 0 {name=l50 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -260 0 0 {name=MP_FT2 L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 0 {name=l51 lab=FT}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=l52 lab=INN}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l53 lab=CRT}
C {devices/lab_pin.sym} 1220 -260 0 0 {name=l54 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -120 0 0 {name=MN_FTS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -150 0 0 {name=l55 lab=FT}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l56 lab=CKB}
C {devices/lab_pin.sym} 1220 -90 0 0 {name=l57 lab=VSSA}
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l58 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 40 0 0 {name=MP_FBS L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l59 lab=FB}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l60 lab=CK}
C {devices/lab_pin.sym} 1220 10 0 0 {name=l61 lab=VDDA}
C {devices/lab_pin.sym} 1220 40 0 0 {name=l62 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 160 0 0 {name=MN_FB1 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 130 0 0 {name=l63 lab=FB}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l64 lab=INP}
C {devices/lab_pin.sym} 1120 190 0 0 {name=l65 lab=CRB}
C {devices/lab_pin.sym} 1120 160 0 0 {name=l66 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 160 0 0 {name=MN_FB2 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l67 lab=FB}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l68 lab=INN}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l69 lab=CRB}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l70 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=MN_REFB L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 290 0 0 {name=l71 lab=CRB}
C {devices/lab_pin.sym} 1080 320 0 0 {name=l72 lab=CKP}
C {devices/lab_pin.sym} 1120 350 0 0 {name=l73 lab=VSSA}
C {devices/lab_pin.sym} 1120 320 0 0 {name=l74 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=MP_RSTP L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l75 lab=DP}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l76 lab=CK}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l77 lab=VMID}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l78 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -300 0 0 {name=MP_RSTN L=0.35 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -270 0 0 {name=l79 lab=DN}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l80 lab=CK}
C {devices/lab_pin.sym} -80 -330 0 0 {name=l81 lab=VMID}
C {devices/lab_pin.sym} -80 -300 0 0 {name=l82 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -130 0 0 {name=MN_RSTP L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -160 0 0 {name=l83 lab=DP}
C {devices/lab_pin.sym} -320 -130 0 0 {name=l84 lab=CKB}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l85 lab=VMID}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l86 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -130 0 0 {name=MN_RSTN L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -80 -160 0 0 {name=l87 lab=DN}
C {devices/lab_pin.sym} -120 -130 0 0 {name=l88 lab=CKB}
C {devices/lab_pin.sym} -80 -100 0 0 {name=l89 lab=VMID}
C {devices/lab_pin.sym} -80 -130 0 0 {name=l90 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 60 0 0 {name=MP_EQ L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 90 0 0 {name=l91 lab=DP}
C {devices/lab_pin.sym} -220 60 0 0 {name=l92 lab=CK}
C {devices/lab_pin.sym} -180 30 0 0 {name=l93 lab=DN}
C {devices/lab_pin.sym} -180 60 0 0 {name=l94 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 220 0 0 {name=MN_EQ L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 190 0 0 {name=l95 lab=DP}
C {devices/lab_pin.sym} -220 220 0 0 {name=l96 lab=CKB}
C {devices/lab_pin.sym} -180 250 0 0 {name=l97 lab=DN}
C {devices/lab_pin.sym} -180 220 0 0 {name=l98 lab=VSSA}
T {p pair, lvt, 1.5x the n width: its start current comes near the n pair's,
so DP/DN's common mode stays within about 0.1 V of VMID; two halves a side (common centroid)} 140 -360 0 0 0.2 0.2 {}
T {n pair, lvt 4/0.5 per half: conducts at VINN 0.7 V at ss_cold;
4 um2 a side for offset} 140 60 0 0 0.2 0.2 {}
T {tail switches, closed from CK rising to CKL rising (CKE): open in reset, so the pairs
draw nothing, and open once the latch fires, so DP/DN hold while it decides} 440 200 0 0 0.2 0.2 {}
T {reservoir ~100 fF: floats while CK is high
and feeds both pairs} 960 -180 0 0 0.2 0.2 {}
T {plate replicas: after the refill pulse they bring CRT down to INN + Vsg
and CRB up to INN - Vgs, so the island starts balanced (halves on INP and INN);
p replicas at L = 1 start CRT higher, leaving the p pair room above DP/DN at ff_hot 0.7 V} 1260 -300 0 0 0.2 0.2 {}
T {refill to the rails in the 0.4 ns pulse after CK falls} 1160 360 0 0 0.2 0.2 {}
T {reset to VMID and equalise while CK is low: lvt transmission gates,
since an nMOS alone barely conducts at VMID at ss_cold; small for little charge injection} -360 300 0 0 0.2 0.2 {}
