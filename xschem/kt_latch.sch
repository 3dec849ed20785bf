v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kt_latch: StrongARM latch fired by CKL; LP falling first means TRIP = 1} -600 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=DP}
C {devices/ipin.sym} -600 -520 0 0 {name=p2 lab=DN}
C {devices/ipin.sym} -600 -480 0 0 {name=p3 lab=CKL}
C {devices/opin.sym} 1900 -440 0 0 {name=p4 lab=LP}
C {devices/opin.sym} 1900 -400 0 0 {name=p5 lab=LN}
C {devices/iopin.sym} -600 -360 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -600 -320 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP_RSTP L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -270 0 0 {name=l1 lab=LP}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l2 lab=CKL}
C {devices/lab_pin.sym} 120 -330 0 0 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l4 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=MP_XP L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -270 0 0 {name=l5 lab=LP}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=LN}
C {devices/lab_pin.sym} 320 -330 0 0 {name=l7 lab=VDDA}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l8 lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=MP_XN L=0.35 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l9 lab=LN}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l10 lab=LP}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l12 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP_RSTN L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l13 lab=LN}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l14 lab=CKL}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -140 0 0 {name=MN_XP L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l17 lab=LP}
C {devices/lab_pin.sym} 280 -140 0 0 {name=l18 lab=LN}
C {devices/lab_pin.sym} 320 -110 0 0 {name=l19 lab=SP}
C {devices/lab_pin.sym} 320 -140 0 0 {name=l20 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -140 0 0 {name=MN_XN L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l21 lab=LN}
C {devices/lab_pin.sym} 480 -140 0 0 {name=l22 lab=LP}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l23 lab=SN}
C {devices/lab_pin.sym} 520 -140 0 0 {name=l24 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 20 0 0 {name=MN_INP L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -10 0 0 {name=l25 lab=SP}
C {devices/lab_pin.sym} 280 20 0 0 {name=l26 lab=DP}
C {devices/lab_pin.sym} 320 50 0 0 {name=l27 lab=TS}
C {devices/lab_pin.sym} 320 20 0 0 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 20 0 0 {name=MN_INN L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -10 0 0 {name=l29 lab=SN}
C {devices/lab_pin.sym} 480 20 0 0 {name=l30 lab=DN}
C {devices/lab_pin.sym} 520 50 0 0 {name=l31 lab=TS}
C {devices/lab_pin.sym} 520 20 0 0 {name=l32 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 180 0 0 {name=MN_TAIL L=0.15 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 0 {name=l33 lab=TS}
C {devices/lab_pin.sym} 380 180 0 0 {name=l34 lab=CKL}
C {devices/lab_pin.sym} 420 210 0 0 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 420 180 0 0 {name=l36 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=MP_RSTSP L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l37 lab=SP}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l38 lab=CKL}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l40 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=MP_RSTSN L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l41 lab=SN}
C {devices/lab_pin.sym} 680 -60 0 0 {name=l42 lab=CKL}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l44 lab=VDDA}
T {reset 6/0.15: LP/LN back to VDDA with full trim within the low phase at
ss_cold (2/0.15 left a memory of the last decision; 4/0.15 on the extracted
core left the loaded node 2.6 mV lower at CKL after it had fallen)} 760 -340 0 0 0.2 0.2 {}
T {cross-coupled, both lvt: n 8/0.15, p 8/0.35. At ss_cold the latch nodes
fall to mid-rail before regular-Vt devices conduct; the lower thresholds start
the regeneration earlier (regular n 8/0.15, p 6/0.15 took 2.52 ns extracted
at ss_cold VINN 0.7 V, 1.94 ns with these)} 560 -180 0 0 0.2 0.2 {}
T {inputs, lvt 16/0.15: at VMID (Vtn + ~0.5 V at tt) they still conduct when
the FIA's common mode sags. With the full trim's load the latch nodes' common-mode
fall before regeneration set the decision time at ss_hot (8/0.15 with a 6/0.15
tail: 2.12 ns extracted at ss_hot VINN 0.9 V). Wider inputs cost trim range
(12 against 16 um: about 8% more range, 30 ps slower at ss_hot)} 560 -10 0 0 0.2 0.2 {}
T {tail 16/0.15, fired by CKL: against 9/0.15 it gave 1.936 ns for 1.977 at
ss_hot VINN 0.9 V and a trim range of 24.4 / 24.8 mV for 21.1 / 22.1 at tt
(extracted core)} 460 220 0 0 0.2 0.2 {}
T {inner reset 1.5/0.15: SP/SN back to VDDA in reset, so no decision
leaves its sign on the next (0.42/0.15 left part of it at ss_cold)} 760 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=MN_KP L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 150 0 0 {name=l45 lab=CKL}
C {devices/lab_pin.sym} 80 180 0 0 {name=l46 lab=DP}
C {devices/lab_pin.sym} 120 210 0 0 {name=l47 lab=CKL}
C {devices/lab_pin.sym} 120 180 0 0 {name=l48 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 180 0 0 {name=MN_KN L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 0 {name=l49 lab=CKL}
C {devices/lab_pin.sym} 680 180 0 0 {name=l50 lab=DN}
C {devices/lab_pin.sym} 720 210 0 0 {name=l51 lab=CKL}
C {devices/lab_pin.sym} 720 180 0 0 {name=l52 lab=VSSA}
T {kick cancel 1/0.5, gate on DP/DN, channel on CKL: as CKL rises it gives
DP/DN back the charge that the input pair's gates take when the tail fires,
so their common mode stays near VMID while the latch decides} 120 240 0 0 0.2 0.2 {}
