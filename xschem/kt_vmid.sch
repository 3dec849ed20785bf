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
C {sky130_fd_pr/res_high_po_0p35.sym} 200 -200 0 0 {name=R_BIAS L=150 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 lab=VMID}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN_DIODE L=3 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l4 lab=VMID}
C {devices/lab_pin.sym} 180 0 0 0 {name=l5 lab=VMID}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=VSSA}
C {devices/lab_pin.sym} 220 0 0 0 {name=l7 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -50 0 0 {name=C_DEC model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 -80 0 0 {name=l8 lab=VMID}
C {devices/lab_pin.sym} 450 -20 0 0 {name=l9 lab=VSSA}
T {bias ~6 uA from a high-poly resistor: it moves far less over the corners
than a pMOS source, so VMID stays near 0.9 V; no start-up circuit is needed} 260 -240 0 0 0.2 0.2 {}
T {diode, lvt like the latch inputs, 0.42/1.5: VMID = Vtn + ~0.35 V,
high enough for the latch at ss_cold and low enough for the p pair at VINN 0.7 V at ff_hot} 260 40 0 0 0.2 0.2 {}
T {200 fF: holds VMID while DP/DN reset onto it} 510 -90 0 0 0.2 0.2 {}
