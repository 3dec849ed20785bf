v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_vmid: latch-input replica, VMID = Vtn,lvt + overdrive} -600 -700 0 0 0.3 0.3 {}
C {devices/opin.sym} 1900 -560 0 0 {name=p1 lab=VMID}
C {devices/iopin.sym} -600 -520 0 0 {name=p2 lab=VDDA}
C {devices/iopin.sym} -600 -480 0 0 {name=p3 lab=VSSA}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -260 0 0 {name=R_BIAS L=220 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -290 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l2 lab=VMID}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l3 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -140 0 0 {name=MN_D1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l4 lab=VMID}
C {devices/lab_pin.sym} 180 -140 0 0 {name=l5 lab=VMID}
C {devices/lab_pin.sym} 220 -110 0 0 {name=l6 lab=S1}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -60 0 0 {name=MN_D2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l8 lab=S1}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l9 lab=VMID}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l10 lab=S2}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l11 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 20 0 0 {name=MN_D3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -10 0 0 {name=l12 lab=S2}
C {devices/lab_pin.sym} 180 20 0 0 {name=l13 lab=VMID}
C {devices/lab_pin.sym} 220 50 0 0 {name=l14 lab=S3}
C {devices/lab_pin.sym} 220 20 0 0 {name=l15 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=MN_D4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l16 lab=S3}
C {devices/lab_pin.sym} 180 100 0 0 {name=l17 lab=VMID}
C {devices/lab_pin.sym} 220 130 0 0 {name=l18 lab=S4}
C {devices/lab_pin.sym} 220 100 0 0 {name=l19 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 180 0 0 {name=MN_D5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 150 0 0 {name=l20 lab=S4}
C {devices/lab_pin.sym} 180 180 0 0 {name=l21 lab=VMID}
C {devices/lab_pin.sym} 220 210 0 0 {name=l22 lab=S5}
C {devices/lab_pin.sym} 220 180 0 0 {name=l23 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 260 0 0 {name=MN_D6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 230 0 0 {name=l24 lab=S5}
C {devices/lab_pin.sym} 180 260 0 0 {name=l25 lab=VMID}
C {devices/lab_pin.sym} 220 290 0 0 {name=l26 lab=S6}
C {devices/lab_pin.sym} 220 260 0 0 {name=l27 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 340 0 0 {name=MN_D7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 310 0 0 {name=l28 lab=S6}
C {devices/lab_pin.sym} 180 340 0 0 {name=l29 lab=VMID}
C {devices/lab_pin.sym} 220 370 0 0 {name=l30 lab=S7}
C {devices/lab_pin.sym} 220 340 0 0 {name=l31 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 420 0 0 {name=MN_D8 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 390 0 0 {name=l32 lab=S7}
C {devices/lab_pin.sym} 180 420 0 0 {name=l33 lab=VMID}
C {devices/lab_pin.sym} 220 450 0 0 {name=l34 lab=S8}
C {devices/lab_pin.sym} 220 420 0 0 {name=l35 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MN_D9 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l36 lab=S8}
C {devices/lab_pin.sym} 180 500 0 0 {name=l37 lab=VMID}
C {devices/lab_pin.sym} 220 530 0 0 {name=l38 lab=S9}
C {devices/lab_pin.sym} 220 500 0 0 {name=l39 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 580 0 0 {name=MN_D10 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 550 0 0 {name=l40 lab=S9}
C {devices/lab_pin.sym} 180 580 0 0 {name=l41 lab=VMID}
C {devices/lab_pin.sym} 220 610 0 0 {name=l42 lab=VSSA}
C {devices/lab_pin.sym} 220 580 0 0 {name=l43 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -60 0 0 {name=C_DEC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -90 0 0 {name=l44 lab=VMID}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l45 lab=VSSA}
T {bias ~4.5 uA from a high-poly resistor (L = 220): it moves far less over the corners
than a pMOS source; no start-up circuit is needed} 260 -300 0 0 0.2 0.2 {}
T {ten lvt 0.42/0.15 in series, gates on VMID: a long diode built of the latch inputs'
short devices, so VMID follows their threshold; the lower bias (L = 150 gave 1.06-1.08 V)
keeps the p pair out of triode at VINN 0.7 V at the hot corners} 260 -120 0 0 0.2 0.2 {}
T {200 fF: holds VMID while DP/DN reset onto it} 560 -100 0 0 0.2 0.2 {}
