* kt_core: the drawn core of Keatrip (FIA preamplifier, clocked latch, two trim arrays).
* Ports: INP INN CK CKB LP LN ENP_C ENP_F0..ENP_F30 ENN_C ENN_F0..ENN_F30 VDDA VSSA.
* The leaf netlists (kt_fia, kt_latch, kt_trim_array) are supplied by the bench or by signoff,
* not included here. The wire-load file goes away once the core is drawn and extracted.
.include kt_core_wireload.spice

.subckt kt_core INP INN CK CKB LP LN ENP_C ENP_F0 ENP_F1 ENP_F2
+ ENP_F3 ENP_F4 ENP_F5 ENP_F6 ENP_F7 ENP_F8 ENP_F9 ENP_F10 ENP_F11 ENP_F12 ENP_F13 ENP_F14
+ ENP_F15 ENP_F16 ENP_F17 ENP_F18 ENP_F19 ENP_F20 ENP_F21 ENP_F22 ENP_F23 ENP_F24 ENP_F25 ENP_F26
+ ENP_F27 ENP_F28 ENP_F29 ENP_F30 ENN_C ENN_F0 ENN_F1 ENN_F2 ENN_F3 ENN_F4 ENN_F5 ENN_F6
+ ENN_F7 ENN_F8 ENN_F9 ENN_F10 ENN_F11 ENN_F12 ENN_F13 ENN_F14 ENN_F15 ENN_F16 ENN_F17 ENN_F18
+ ENN_F19 ENN_F20 ENN_F21 ENN_F22 ENN_F23 ENN_F24 ENN_F25 ENN_F26 ENN_F27 ENN_F28 ENN_F29 ENN_F30
+ VDDA VSSA
* preamplifier: INP's inverter drives DN, INN's drives DP (DP > DN while INP > INN)
XFIA INP INN CK CKB DP DN VDDA VSSA kt_fia
* latch: DP's input discharges LP; LP falling first means TRIP = 1
XLATCH DP DN CK CKB LP LN VDDA VSSA kt_latch
* trim on LP (codes k > 0: slows LP, raises the trip point) and on LN (k < 0)
XTRIMP LP ENP_C ENP_F0 ENP_F1 ENP_F2 ENP_F3 ENP_F4 ENP_F5 ENP_F6 ENP_F7 ENP_F8
+ ENP_F9 ENP_F10 ENP_F11 ENP_F12 ENP_F13 ENP_F14 ENP_F15 ENP_F16 ENP_F17 ENP_F18 ENP_F19 ENP_F20
+ ENP_F21 ENP_F22 ENP_F23 ENP_F24 ENP_F25 ENP_F26 ENP_F27 ENP_F28 ENP_F29 ENP_F30 VDDA VSSA
+ kt_trim_array
XTRIMN LN ENN_C ENN_F0 ENN_F1 ENN_F2 ENN_F3 ENN_F4 ENN_F5 ENN_F6 ENN_F7 ENN_F8
+ ENN_F9 ENN_F10 ENN_F11 ENN_F12 ENN_F13 ENN_F14 ENN_F15 ENN_F16 ENN_F17 ENN_F18 ENN_F19 ENN_F20
+ ENN_F21 ENN_F22 ENN_F23 ENN_F24 ENN_F25 ENN_F26 ENN_F27 ENN_F28 ENN_F29 ENN_F30 VDDA VSSA
+ kt_trim_array
* estimated wiring until the core is drawn
XWIRE DP DN LP LN VSSA kt_core_wireload
.ends kt_core
