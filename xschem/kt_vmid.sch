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
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP_BIAS L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l1 lab=VMID}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l2 lab=VSSA}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN_DIODE L=1 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=VMID}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=VMID}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -50 0 0 {name=C_DEC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -80 0 0 {name=l9 lab=VMID}
C {devices/lab_pin.sym} 450 -20 0 0 {name=l10 lab=VSSA}
T {bias ~10 uA, always on: starts with the supply} 260 -240 0 0 0.2 0.2 {}
T {diode, lvt like the latch inputs: VMID tracks their Vt;
0.84/1 sets VMID 0.75-0.9 V, low enough for the p pair at VINN 0.7 V at ff_hot} 260 40 0 0 0.2 0.2 {}
T {200 fF: holds VMID while DP/DN reset onto it} 510 -90 0 0 0.2 0.2 {}
